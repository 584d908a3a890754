# Bandgap loop phase margin

The first cut of the bandgap rang after start-up at the slow corner, and vref took about 3 us per swing to settle. The loop, measured by double injection at the mirror gate line `pg` (the bg_loop script), had 27 deg at tt, 3.3 V, 27 C and 31 deg at slow, 1.6 V, -40 C, with unity gain near 400 and 600 kHz.

The loss came from the loop amplifier's own mirror nodes. Its PMOS loads (w=32u l=8u, four fingers) and NMOS sink (w=16u l=16u) put poles near 1 to 2 MHz, close enough to the crossing to take 60 deg. The amplifier's transconductance rises in the cold, so the slow corner was the worst.

The mirrors were shortened to w=16u l=4u (PMOS) and w=8u l=8u (NMOS), the output side of the amplifier was halved (half the current of the load into `pg`), and a 0.94 pF cap_cmim was placed from `pg` to vin. The schematic now gives 58.6 deg at slow, 1.6 V, -40 C, the lowest of all corners and supply and temperature ends (bg_loop, signoff sim at tt, slow and fast).
