Bantel load step from 0.1 to 5 mA
.include spice/ldo_core.spice
.include spice/bantel.spice

* supply and enable
* EN rises after the first operating point, so that point is the quiet off state.
vsup sup 0 {vdd}
rsup sup vin 0.5
ven enp 0 pwl(0 0 5u 0 5.1u {vdd})
ren enp en 1k

* test lines held low by the core
vlines lines 0 0
rl1 lines amp_off 1k
rl2 lines clamp 1k
rl3 lines div_open 1k
rl4 lines ref_obs 1k

xdut vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest bantel

* core load
* the sink stays off until start-up is over, so it never pulls vout below ground
iload vout 0 pwl(0 0 60u 0 61u 0.1m 100u 0.1m 101u 5m)
cload vout 0 100p
rtester atest 0 100meg
cok vcore_ok 0 20f

.save v(vout)
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-7
.control
tran 10n 130u
let finished = time[length(time) - 1] gt 129.9u
if finished
  meas tran settled avg v(vout) from=90u to=100u
  let window = (time ge 100u)
  let lowest = vecmin(v(vout)*window + 10*(1 - window))
  let under = (settled - lowest)*1e3
  let regulating = (settled gt 1.1) and (settled lt 1.3)
  if regulating
    echo "undershoot_mv = $&under"
  end
end
.endc
.end
