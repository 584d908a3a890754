Bantel static accuracy over line and load
.include spice/ldo_core.spice
.include spice/bantel.spice

* line and load steps, each held until settled
* ngspice's .dc sweep does not converge on the whole regulator from its first point, while a plain
* operating point does, so the sweep runs as settled plateaus of a transient from that point.
vsup sup 0 pwl(0 3.3 10u 3.3 12u 1.6 57u 1.6 59u 2.4 104u 2.4 106u 3.6 151u 3.6)
rsup sup vin 0.5
ren vin en 1k

vlines lines 0 0
rl1 lines amp_off 1k
rl2 lines clamp 1k
rl3 lines div_open 1k
rl4 lines ref_obs 1k

xdut vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest bantel

* 10 uA, 1 mA, 5 mA at every supply
iload vout 0 pwl(0 1m 10u 1m 10.5u 10u 27u 10u 27.5u 1m 42u 1m 42.5u 5m 57u 5m 57.5u 10u
+ 74u 10u 74.5u 1m 89u 1m 89.5u 5m 104u 5m 104.5u 10u 121u 10u 121.5u 1m 136u 1m 136.5u 5m 151u 5m)
cload vout 0 100p
rtester atest 0 100meg

.save v(vout) v(xdut.vref) v(xdut.xcore.fb)
.option method=gear reltol=1e-4
.control
op
let offset = (v(xdut.vref) - v(xdut.xcore.fb)) * 1e3
echo "ea_offset_mv = $&offset"
tran 100n 151u
let low = 10
let high = 0
foreach finish 27u 42u 57u 74u 89u 104u 121u 136u 151u
  let start = $finish - 2u
  meas tran plateau avg v(vout) from=$&start to=$finish
  let low = min(low, plateau)
  let high = max(high, plateau)
end
echo "vout_min_v = $&low"
echo "vout_max_v = $&high"
.endc
.end
