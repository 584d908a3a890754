# Bandgap output filter

With a 500 kOhm filter resistor and a 2 pF cap_cmim, vref took 19 us to settle at tt. The output is a current into R3, so the filter capacitor charges through R3 plus the filter resistor (about 1.2 MOhm), which made the time constant 3.5 us rather than 1 us.

The filter is now 100 kOhm with a 0.5 pF cap_cmim. With the 1 pF load of the error amplifier the time constant is about 1.2 us, and vref settles within 1 % 6.3 us after enable at tt (bg_alone).

The capacitor was later halved to 0.25 pF (cap_cmim w=13u l=13u) to bring the start-up at 1.6 V and 105 C back inside 10 us. The time constant with the 1 pF load is now about 1 us.
