Bantel reference observe on ATEST
.include spice/ldo_core.spice
.include spice/bantel.spice
.param iload=10u cload=100p

* supply ramp with EN tied to it; the regulator has settled long before the tester connects
vsup sup 0 pwl(0 0 20u {vdd})
rsup sup vin 0.5
ren sup en 1k

* tester on VCORE
vforce force 0 pwl(0 1.2 82u 1.2 90u 1.3)
vconnect connect 0 pwl(0 0 80u 0 80.01u 1)
stester force vout connect 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* bypass, then reference observe at 120 us
vamp_state amp_state 0 pwl(0 0 100u 0 100.01u 1)
vclamp_state clamp_state 0 pwl(0 0 102u 0 102.01u 1)
vdiv_state div_state 0 pwl(0 0 104u 0 104.01u 1)
vobs_state obs_state 0 pwl(0 0 120u 0 120.01u 1)
bamp amp_drive 0 v = v(vout) * v(amp_state)
bclamp clamp_drive 0 v = v(vout) * v(clamp_state)
bdiv div_drive 0 v = v(vout) * v(div_state)
bobs obs_drive 0 v = v(vout) * v(obs_state)
rl1 amp_drive amp_off 1k
rl2 clamp_drive clamp 1k
rl3 div_drive div_open 1k
rl4 obs_drive ref_obs 1k

xdut vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest bantel

* core load and the tester's load on ATEST
cload vout 0 {cload}
bload vout 0 i = {iload} * tanh(v(vout) / 0.1)
rtester atest 0 100meg
ctester atest 0 100p
cok vcore_ok 0 20f

.save v(xdut.vref) v(atest)
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-7
.control
* the bandgap's output resistance is about 0.2 Mohm, so ATEST settles into the tester's
* 100 pF with a time constant near 20 us. The closed reading is taken 300 us after closing.
tran 20n 430u 0 200n

if time[length(time) - 1] ge 429u
  let open = (time ge 110u) and (time le 119u)
  let closed = (time ge 420u)
  let vref_open = mean(v(xdut.vref) * open) / mean(open)
  let atest_closed = mean(v(atest) * closed) / mean(closed)
  let error = (atest_closed - vref_open) * 1e3
  echo "atest_error_mv = $&error"
else
  echo "atest: transient stopped early"
end
.endc
.end
