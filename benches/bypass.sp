Bantel bypass entry, forced VCORE sweep and exit
.include spice/ldo_core.spice
.include spice/bantel.spice
.param iload=10u cload=100p

* supply ramp with EN tied to it; the regulator has settled long before the tester connects
* EN drops for 5 us while the tester holds 0.9 V, as a tester or a board may pulse it in bypass.
vsup sup 0 pwl(0 0 20u {vdd})
rsup sup vin 0.5
ven_state en_state 0 pwl(0 1 124u 1 124.1u 0 129u 0 129.1u 1)
ben en_drive 0 v = v(sup) * v(en_state)
ren en_drive en 1k

* tester on VCORE
* the tester is switched onto VOUT at 80 us, already at the regulated 1.2 V, and moves
* to 1.30 V before any test line changes. It holds 0.9 V through the EN pulse, sweeps to
* 1.32 V, and after the exit it is opened again at 360 us.
vforce force 0 pwl(0 1.2 82u 1.2 90u 1.3 110u 1.3 120u 0.9 145u 0.9 320u 1.32 330u 1.3)
vconnect connect 0 pwl(0 0 80u 0 80.01u 1 360u 1 360.01u 0)
stester force vout connect 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* controller outputs at VCORE level
* each line is the controller's own supply times its state, so it follows the forced VCORE
* across the sweep. Entry is AMP_OFF, CLAMP, DIV_OPEN, then REF_OBS for the reference on
* ATEST through the sweep; the exit runs in reverse.
vamp_state amp_state 0 pwl(0 0 100u 0 100.01u 1 342u 1 342.01u 0)
vclamp_state clamp_state 0 pwl(0 0 102u 0 102.01u 1 344u 1 344.01u 0)
vdiv_state div_state 0 pwl(0 0 104u 0 104.01u 1 340u 1 340.01u 0)
bamp amp_drive 0 v = v(vout) * v(amp_state)
bclamp clamp_drive 0 v = v(vout) * v(clamp_state)
bdiv div_drive 0 v = v(vout) * v(div_state)
vobs_state obs_state 0 pwl(0 0 106u 0 106.01u 1 338u 1 338.01u 0)
bobs obs_drive 0 v = v(vout) * v(obs_state)
rl1 amp_drive amp_off 1k
rl2 clamp_drive clamp 1k
rl3 div_drive div_open 1k
rl4 obs_drive ref_obs 1k

* current into the regulator's VOUT pin
vsink vout vout_pin 0
xdut vin 0 vout_pin en amp_off clamp div_open ref_obs vcore_ok atest bantel

* core load and tester
cload vout 0 {cload}
bload vout 0 i = {iload} * tanh(v(vout) / 0.1)
rtester atest 0 100meg
ctester atest 0 100p
cok vcore_ok 0 20f

.save v(vout) v(vin) v(en) v(vcore_ok) v(xdut.xcore.gate) i(vsink) i(vforce)
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-7
.control
* the steps shrink by themselves at every edge, so a 200 ns limit only sets the plateaus
tran 20n 400u 0 200n

if time[length(time) - 1] ge 399u
  let isink = i(vsink) * 1e6
  let itester = abs(i(vforce)) * 1e3

  * forced sweep from 0.9 to 1.32 V
  let sweep = (time ge 145u) and (time le 318u)
  let isink_max = vecmax(isink * sweep - 1e9 * (1 - sweep))
  let isource_max = vecmax(-isink * sweep - 1e9 * (1 - sweep))
  let vsg = v(vin) - v(xdut.xcore.gate)
  let vsg_max = vecmax(vsg * sweep - 1e9 * (1 - sweep))

  * tester at 0.9 V after EN returns
  let en_back = (time ge 129.2u) and (time le 145u)
  let en_isource_max = vecmax(-isink * en_back - 1e9 * (1 - en_back))

  * mode changes
  let entry = (time ge 98u) and (time le 110u)
  let exit = (time ge 338u) and (time le 356u)
  let release = (time ge 356u)
  let entry_peak = vecmax(itester * entry)
  let exit_peak = vecmax(itester * exit)
  let changes = entry + exit + release
  let vout_peak = vecmax(v(vout) * changes)

  * gate while the tester holds 1.30 V with the amplifier on, before entry and after exit
  let before = (time ge 96u) and (time le 100u)
  let after = (time ge 352u) and (time le 360u)
  let ripple_before = vecmax(v(xdut.xcore.gate) * before - 1e9 * (1 - before)) + vecmax(-v(xdut.xcore.gate) * before - 1e9 * (1 - before))
  let ripple_after = vecmax(v(xdut.xcore.gate) * after - 1e9 * (1 - after)) + vecmax(-v(xdut.xcore.gate) * after - 1e9 * (1 - after))
  let gate_ripple = 1e3 * ((ripple_before gt ripple_after) * ripple_before + (ripple_before le ripple_after) * ripple_after)

  * hand-back after the tester opens
  let handback = time ge 360u
  let release_min = vecmin(v(vout) * handback + 10 * (1 - handback))

  * a negative isink_ua is the pass device's leakage flowing out into the tester
  echo "isink_ua = $&isink_max"
  echo "isource_ua = $&isource_max"
  echo "en_pulse_isource_ua = $&en_isource_max"
  echo "entry_ipeak_ma = $&entry_peak"
  echo "exit_ipeak_ma = $&exit_peak"
  echo "vout_peak_v = $&vout_peak"
  echo "pass_vsg_max_v = $&vsg_max"
  echo "release_min_v = $&release_min"
  echo "hold_gate_ripple_mv = $&gate_ripple"
else
  echo "bypass: transient stopped early"
end
.endc
.include build/stress/bantel.inc
.end
