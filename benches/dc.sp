Bantel static accuracy over line and load
.include spice/ldo_core.spice
.include spice/bantel.spice

vsup sup 0 3.3
rsup sup vin 0.5
ren vin en 1k

vlines lines 0 0
rl1 lines amp_off 1k
rl2 lines clamp 1k
rl3 lines div_open 1k
rl4 lines ref_obs 1k

xdut vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest bantel

iload vout 0 1m
rtester atest 0 100meg

.option method=gear reltol=1e-4
.control
op
let offset = (v(xdut.vref) - v(xdut.xcore.fb)) * 1e3
dc vsup 1.6 3.6 0.1 iload 10u 5m 554.444u
let low = vecmin(v(vout))
let high = vecmax(v(vout))
echo "vout_min_v = $&low"
echo "vout_max_v = $&high"
echo "ea_offset_mv = $&offset"
.endc
.end
