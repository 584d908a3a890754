Bantel release of a forced VCORE with the test lines stuck high
.include spice/ldo_core.spice
.include spice/bantel.spice
.param iload=10u cload=100p

* supply ramp with EN tied to it; the regulator has settled long before the tester connects
vsup sup 0 pwl(0 0 20u {vdd})
rsup sup vin 0.5
ren sup en 1k

* tester on VCORE, opened at 120 us
vforce force 0 pwl(0 1.2 82u 1.2 90u 1.3)
vconnect connect 0 pwl(0 0 80u 0 80.01u 1 120u 1 120.01u 0)
stester force vout connect 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* stuck controller
* the lines stay asserted and follow VCORE down and back up, as flip-flops that hold
* their state through the collapse would.
vamp_state amp_state 0 pwl(0 0 100u 0 100.01u 1)
vclamp_state clamp_state 0 pwl(0 0 102u 0 102.01u 1)
vdiv_state div_state 0 pwl(0 0 104u 0 104.01u 1)
bamp amp_drive 0 v = v(vout) * v(amp_state)
bclamp clamp_drive 0 v = v(vout) * v(clamp_state)
bdiv div_drive 0 v = v(vout) * v(div_state)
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

.save v(vout)
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-7
.control
tran 20n 220u 0 200n

if time[length(time) - 1] ge 219u
  let after = time ge 120u
  let outside = (v(vout) lt 1.152) or (v(vout) gt 1.248)
  let last_out = vecmax(time * after * outside)
  let recover = (last_out - 120u) * 1e6
  let final = time ge 210u
  let vfinal = mean(v(vout) * final) / mean(final)
  echo "recover_us = $&recover"
  echo "vout_final_v = $&vfinal"
else
  echo "bypass_release: transient stopped early"
end
.endc
.end
