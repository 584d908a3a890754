.subckt tgate a b on onb vin vss
* the well stays at vin, so it never forward-biases with the pin anywhere from 0 to VIN.
* at 1.6 V and ss, -40 C both devices sit near threshold, and the width is what closes
* the switch. Its off-current, below 0.2 nA at ff and 105 C, sets the upper limit.
xnmos a on b vss sg13_hv_nmos w=4u l=0.45u ng=2 $ 0.6 V of drive at 1.6 V, subthreshold
xpmos a onb b vin sg13_hv_pmos w=4u l=0.4u ng=2 $ carries most of the on-current at 1.6 V
xw_b b vss cparasitic c=20f
.ends tgate
