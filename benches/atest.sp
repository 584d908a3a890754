Bantel reference observe on ATEST
.include spice/ldo_core.spice
.include spice/bantel.spice
.param iload=10u cload=100p

* supply, with EN tied to it
* The run starts from a Newton operating point at 3.3 V and 1 mA, where the hints are, and
* walks the supply to its own value over 10 us.
vsup_base sup_base 0 dc 3.3
bsup sup sup_base v = ({vdd} - 3.3) * min(time / 10u, 1)
rsup sup vin 0.5
ren sup en 1k

* tester on VCORE, switched on at 12 us at the regulated 1.2 V, then 1.30 V
vforce force 0 pwl(0 1.2 14u 1.2 22u 1.3)
vconnect connect 0 pwl(0 0 12u 0 12.01u 1)
stester force vout connect 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* serial port at 10 MHz
* key B47E and observe (0111) from 30 us, MSB first, tdi and tsel changed on falling tclk; the
* burst of 68 clocks runs 8 past the fall of tdo, and tclk stays low after it
vclock clock 0 pulse(0 1 30u 5n 5n 45n 100n 68)
vtsel tsel_state 0 pwl(0 0 29.95u 0 29.955u 1 31.55u 1 31.555u 0 31.65u 0 31.655u 1 32.05u 1 32.055u 0)
vtdi tdi_state 0 pwl(0 0 29.95u 0 29.955u 1 30.05u 1 30.055u 0 30.15u 0 30.155u 1 30.35u 1 30.355u 0
+ 30.45u 0 30.455u 1 30.55u 1 30.555u 0 30.85u 0 30.855u 1 31.45u 1 31.455u 0 31.75u 0 31.755u 1
+ 32.05u 1 32.055u 0)
btclk tclk 0 v = v(vout) * v(clock)
btsel tsel 0 v = v(vout) * v(tsel_state)
btdi tdi 0 v = v(vout) * v(tdi_state)

* controller on VCORE and its test lines
.include benches/ctrl_cosim.inc

xdut vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest bantel

* core load and the tester's load on ATEST
cload vout 0 {cload}
bload vout 0 i = {iload} * tanh(v(vout) / 0.1)
rtester atest 0 100meg
ctester atest 0 100p
cok vcore_ok 0 20f

.save v(xdut.vref) v(atest) v(tdo_state) v(amp_state) v(clamp_state) v(div_state) v(obs_state)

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

* the bandgap's output resistance is about 0.2 Mohm, so ATEST settles into the tester's
* 100 pF with a time constant near 20 us. REF_OBS closes at 35.8 us, and the closed reading
* is taken 300 us later.
tran 20n 346u 0 200n

if time[length(time) - 1] ge 345u
  * the sequence must have ended, tdo low and every line set, before tclk stopped, and the
  * lines must hold to the end
  let clocked = (time ge 29.9u) and (time le 36.755u)
  let tdo_last = vecmax(time * clocked * (v(tdo_state) gt 0.5))
  let held = time ge 38u
  let lines = vecmin((v(amp_state) + v(clamp_state) + v(div_state) + v(obs_state)) * held + 4 * (1 - held))
  let margin = (36.755u - tdo_last) * 1e6
  if (tdo_last gt 30u) and (tdo_last lt 36.755u) and (lines gt 3.9)
    echo "entry_tdo_low_us = $&margin"
  else
    echo "atest: tdo high or a line not set when tclk stopped"
    quit
  end

  * the reference before the first line changes, with the tester at 1.30 V
  let open = (time ge 23u) and (time le 32u)
  let closed = (time ge 335.8u)
  let vref_open = mean(v(xdut.vref) * open) / mean(open)
  let atest_closed = mean(v(atest) * closed) / mean(closed)
  let error = (atest_closed - vref_open) * 1e3
  echo "atest_error_mv = $&error"
else
  echo "atest: transient stopped early"
end
.endc
.end
