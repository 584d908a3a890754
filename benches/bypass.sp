Bantel bypass entry, forced VCORE sweep and exit
.include spice/ldo_core.spice
.include spice/bantel.spice
.param iload=10u cload=100p

* supply, with EN tied to it
* The run starts from a Newton operating point at 3.3 V and 1 mA, where the hints are, and
* walks the supply to its own value over 10 us. EN drops for 5 us while the tester holds 0.9 V,
* as a tester or a board may pulse it in bypass.
vsup_base sup_base 0 dc 3.3
bsup sup sup_base v = ({vdd} - 3.3) * min(time / 10u, 1)
rsup sup vin 0.5
ven_state en_state 0 pwl(0 1 54u 1 54.1u 0 59u 0 59.1u 1)
ben en_drive 0 v = v(sup) * v(en_state)
ren en_drive en 1k

* tester on VCORE
* the tester is switched onto VOUT at 12 us, at the regulated 1.2 V, and moves to 1.30 V
* before the key. It holds 0.9 V through the EN pulse and sweeps to 1.32 V.
* It is opened 16 us after tdo falls at the end of the exit, not after the datasheet's 6 us,
* so that the gate is read settled after the shifters let go of CLAMP (up to 5.3 us).
vforce force 0 pwl(0 1.2 14u 1.2 22u 1.3 40u 1.3 50u 0.9 75u 0.9 250u 1.32 260u 1.3)
vconnect connect 0 pwl(0 0 12u 0 12.01u 1 287u 1 287.01u 0)
stester force vout connect 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* serial port at 10 MHz
* key B47E and bypass (0101) from 30 us, key and normal (0000) from 266 us, MSB first, tdi and
* tsel changed on falling tclk; each burst of 56 clocks runs 8 past the fall of tdo, and
* tclk stays low between bursts
vclock_entry clock_entry 0 pulse(0 1 30u 5n 5n 45n 100n 56)
vclock_exit clock_exit 0 pulse(0 1 266u 5n 5n 45n 100n 56)
vtsel tsel_state 0 pwl(0 0 29.95u 0 29.955u 1 31.55u 1 31.555u 0 31.65u 0 31.655u 1 32.05u 1 32.055u 0
+ 265.95u 0 265.955u 1 267.55u 1 267.555u 0 267.65u 0 267.655u 1 268.05u 1 268.055u 0)
vtdi tdi_state 0 pwl(0 0 29.95u 0 29.955u 1 30.05u 1 30.055u 0 30.15u 0 30.155u 1 30.35u 1 30.355u 0
+ 30.45u 0 30.455u 1 30.55u 1 30.555u 0 30.85u 0 30.855u 1 31.45u 1 31.455u 0 31.75u 0 31.755u 1
+ 31.85u 1 31.855u 0 31.95u 0 31.955u 1 32.05u 1 32.055u 0
+ 265.95u 0 265.955u 1 266.05u 1 266.055u 0 266.15u 0 266.155u 1 266.35u 1 266.355u 0
+ 266.45u 0 266.455u 1 266.55u 1 266.555u 0 266.85u 0 266.855u 1 267.45u 1 267.455u 0)
btclk tclk 0 v = v(vout) * (v(clock_entry) + v(clock_exit))
btsel tsel 0 v = v(vout) * v(tsel_state)
btdi tdi 0 v = v(vout) * v(tdi_state)

* controller on VCORE and its test lines
.include benches/ctrl_cosim.inc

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
.save v(tdo_state) v(amp_state) v(clamp_state) v(div_state) v(obs_state)

* operating-point hints at 3.3 V and 1 mA
.include benches/hints.inc
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-7
.control
* the hints are parsed again at the run's own temperature
alterparam hint_temp = $temp
reset

* ngspice sets trtol to 1 for any XSPICE device unless xtrtol is given
set xtrtol=3

* Newton and the gmin and source steps only: a failed operating point voids the run at once
optran 1 1 1 0 10u 0

* the steps shrink by themselves at every edge, so a 200 ns limit only sets the plateaus
tran 20n 327u 0 200n

if time[length(time) - 1] ge 326u
  * each sequence must have ended, tdo low and the lines set, before its tclk stopped, and
  * the lines must hold through the sweep
  let high = v(tdo_state) gt 0.5
  let entry_clock = (time ge 29.9u) and (time le 35.555u)
  let entry_tdo = vecmax(time * entry_clock * high)
  let entry_set = (time ge 38u) and (time le 266u)
  let entry_lines = vecmin((v(amp_state) + v(clamp_state) + v(div_state) - v(obs_state)) * entry_set + 3 * (1 - entry_set))
  let entry_ok = (entry_tdo gt 30u) and (entry_tdo lt 35.555u) and (entry_lines gt 2.9)
  let entry_margin = (35.555u - entry_tdo) * 1e6
  let exit_clock = (time ge 265.9u) and (time le 271.555u)
  let exit_tdo = vecmax(time * exit_clock * high)
  let exit_set = (time ge 274u) and (time le 287u)
  let exit_lines = vecmax((v(amp_state) + v(clamp_state) + v(div_state) + v(obs_state)) * exit_set)
  let exit_ok = (exit_tdo gt 266u) and (exit_tdo lt 271.555u) and (exit_lines lt 0.1)
  let exit_margin = (271.555u - exit_tdo) * 1e6

  if entry_ok
    echo "entry_tdo_low_us = $&entry_margin"
  else
    echo "bypass: tdo high or the lines not in bypass when tclk stopped at entry"
    quit
  end

  let isink = i(vsink) * 1e6
  let itester = abs(i(vforce)) * 1e3

  * forced sweep from 0.9 to 1.32 V
  let sweep = (time ge 75u) and (time le 248u)
  let isink_max = vecmax(isink * sweep - 1e9 * (1 - sweep))
  let isource_max = vecmax(-isink * sweep - 1e9 * (1 - sweep))
  let vsg = v(vin) - v(xdut.xcore.gate)
  let vsg_max = vecmax(vsg * sweep - 1e9 * (1 - sweep))

  * tester at 0.9 V after EN returns
  let en_back = (time ge 59.2u) and (time le 75u)
  let en_isource_max = vecmax(-isink * en_back - 1e9 * (1 - en_back))

  * a negative isink_ua is the pass device's leakage flowing out into the tester
  let entry = (time ge 30u) and (time le 40u)
  let entry_peak = vecmax(itester * entry)
  echo "isink_ua = $&isink_max"
  echo "isource_ua = $&isource_max"
  echo "en_pulse_isource_ua = $&en_isource_max"
  echo "entry_ipeak_ma = $&entry_peak"
  echo "pass_vsg_max_v = $&vsg_max"

  if exit_ok
    echo "exit_tdo_low_us = $&exit_margin"
  else
    echo "bypass: tdo high or a line still set when tclk stopped at exit"
    quit
  end

  * mode changes
  let exit = (time ge 268u) and (time le 283u)
  let release = time ge 283u
  let exit_peak = vecmax(itester * exit)
  let changes = (entry + exit + release) gt 0
  let vout_peak = vecmax(v(vout) * changes)

  * gate while the tester holds 1.30 V with the amplifier on, before entry and after exit
  let before = (time ge 28u) and (time le 32u)
  let after = (time ge 279u) and (time le 287u)
  let ripple_before = vecmax(v(xdut.xcore.gate) * before - 1e9 * (1 - before)) + vecmax(-v(xdut.xcore.gate) * before - 1e9 * (1 - before))
  let ripple_after = vecmax(v(xdut.xcore.gate) * after - 1e9 * (1 - after)) + vecmax(-v(xdut.xcore.gate) * after - 1e9 * (1 - after))
  let gate_ripple = 1e3 * ((ripple_before gt ripple_after) * ripple_before + (ripple_before le ripple_after) * ripple_after)

  * hand-back after the tester opens
  let handback = time ge 287u
  let release_min = vecmin(v(vout) * handback + 10 * (1 - handback))

  echo "exit_ipeak_ma = $&exit_peak"
  echo "vout_peak_v = $&vout_peak"
  echo "release_min_v = $&release_min"
  echo "hold_gate_ripple_mv = $&gate_ripple"
else
  echo "bypass: transient stopped early"
end
.endc
.include build/stress/bantel.inc
.end
