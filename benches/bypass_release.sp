Bantel release of a forced VCORE with the test lines stuck high
.include spice/ldo_core.spice
.include spice/bantel.spice
.param iload=10u cload=100p

* supply, with EN tied to it
* The run starts from a Newton operating point in bypass at 3.3 V, where the bypass hints are,
* with the tester holding 1.30 V and the lines asserted, and walks the supply to its own value
* over 10 us. The tester opens at 30 us.
vsup_base sup_base 0 dc 3.3
bsup sup sup_base v = ({vdd} - 3.3) * min(time / 10u, 1)
rsup sup vin 0.5
ren sup en 1k

* tester on VCORE
vforce force 0 1.3
vconnect connect 0 pwl(0 1 30u 1 30.01u 0)
stester force vout connect 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* stuck controller
* AMP_OFF, CLAMP and DIV_OPEN stay asserted and follow VCORE down and back up, as flip-flops
* that hold their state through the collapse would.
bamp amp_drive 0 v = v(vout)
bclamp clamp_drive 0 v = v(vout)
bdiv div_drive 0 v = v(vout)
vobs obs_drive 0 0
rl1 amp_drive amp_off 1k
rl2 clamp_drive clamp 1k
rl3 div_drive div_open 1k
rl4 obs_drive ref_obs 1k

xdut vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest bantel

* core load and tester
cload vout 0 {cload}
bload vout 0 i = {iload} * tanh(v(vout) / 0.1)
rtester atest 0 100meg
ctester atest 0 100p
cok vcore_ok 0 20f

.save v(vout) v(vcore_ok)

* operating-point hints in bypass at 3.3 V, and the arming latch set, as the controller's
* entry left it with every line low before the first one rose
.include benches/hints_bypass.inc
.ic v(xdut.xlogic.armed)=3.3 v(xdut.xlogic.armed_b)=0
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-7
.control
* the hints are parsed again at the run's own temperature
alterparam hint_temp = $temp
reset

* Newton and the gmin and source steps only: a failed operating point voids the run at once
optran 1 1 1 0 10u 0

tran 20n 100u 0 200n
if time[length(time) - 1] ge 99u
  let after = time ge 30u
  let outside = (v(vout) lt 1.152) or (v(vout) gt 1.248)
  let last_out = vecmax(time * after * outside)
  let recover = (last_out - 30u) * 1e6
  let final = time ge 90u
  let vfinal = mean(v(vout) * final) / mean(final)

  * a collapse must pull vcore_ok down, so the controller resets before the lines let go
  let ok_min = vecmin(v(vcore_ok) * after + 10 * (1 - after))
  let ok_final = v(vcore_ok)[length(time) - 1]
  echo "recover_us = $&recover"
  echo "vout_final_v = $&vfinal"
  echo "vcore_ok_min_v = $&ok_min"
  echo "vcore_ok_final_v = $&ok_final"
else
  echo "bypass_release: transient stopped early"
end
.endc
.end
