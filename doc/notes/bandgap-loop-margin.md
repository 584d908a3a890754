# Bandgap loop phase margin

The first cut of the bandgap rang after start-up at the slow corner, and vref took about 3 us per swing to settle. The loop, measured by double injection at the mirror gate line `pg` (the bg_loop script), had 27 deg at tt, 3.3 V, 27 C and 31 deg at slow, 1.6 V, -40 C, with unity gain near 400 and 600 kHz.

The loss came from the loop amplifier's own mirror nodes. Its PMOS loads (w=32u l=8u, four fingers) and NMOS sink (w=16u l=16u) put poles near 1 to 2 MHz, close enough to the crossing to take 60 deg. The amplifier's transconductance rises in the cold, so the slow corner was the worst.

The mirrors were shortened to w=16u l=4u (PMOS) and w=8u l=8u (NMOS), the output side of the amplifier was halved (half the current of the load into `pg`), and a 0.94 pF cap_cmim was placed from `pg` to vin. The schematic now gives 58.6 deg at slow, 1.6 V, -40 C, the lowest of all corners and supply and temperature ends (bg_loop, signoff sim at tt, slow and fast).

With the cascoded mirror of whole units (about 50 pF of gates on `pg`), full-size amplifier output mirrors and w=48u l=12u loads, the compensation cap_cmim grew to the largest device that MIM.g allows (w=75u l=75u, about 8.4 pF), which added 4 to 5 deg. The lowest margin is now 59.1 deg (slow, 1.6 V, -40 C) and the highest 75.7 deg (fast, 1.6 V, 105 C), with unity gain between 32 and 91 kHz (`signoff sim signoff/bantel.toml bg_loop --corner tt,slow,fast`, schematic). The bench now takes its figure only from a Newton operating point with vref between 0.9 and 1.1 V and the kick below 0.1 V.
