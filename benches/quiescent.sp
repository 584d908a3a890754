Bantel quiescent and shutdown current
.include spice/ldo_core.spice
.include spice/bantel.spice
.param cload=100p

vsup sup 0 {vdd}
rsup sup vin 0.5
ven enp 0 pwl(0 0 10u 0 10.1u {vdd} 160u {vdd} 160.1u 0)
ren enp en 1k

vlines lines 0 0
rl1 lines amp_off 1k
rl2 lines clamp 1k
rl3 lines div_open 1k
rl4 lines ref_obs 1k

xdut vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest bantel

* no load
cload vout 0 {cload}
rtester atest 0 100meg
ctester atest 0 100p
cok vcore_ok 0 20f

.save v(vout) i(vsup)
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-7
.control
tran 20n 300u 0 200n
meas tran iq avg i(vsup) from=140u to=160u
meas tran isd avg i(vsup) from=280u to=300u
meas tran von avg v(vout) from=140u to=160u
let iq_ua = -iq * 1e6
let isd_ua = -isd * 1e6
echo "iq_ua = $&iq_ua"
echo "isd_ua = $&isd_ua"
echo "vout_on_v = $&von"
.endc
.end
