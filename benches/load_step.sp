Bantel load step from 0.1 to 5 mA and release to 10 uA
.include spice/ldo_core.spice
.include spice/bantel.spice
.param cload=100p

* supply, with EN tied to it
* The run starts from a Newton operating point at 3.3 V and 1 mA, where the hints are, and
* walks the supply to its own value and the load to 0.1 mA over 10 us. No run goes through
* start-up, where the npn13G2 stopped some cold runs on timestep failures.
vsup_base sup_base 0 dc 3.3
bsup sup sup_base v = ({vdd} - 3.3) * min(time / 10u, 1)
rsup sup vin 0.5
ren sup en 1k

* test lines held low by the core
vlines lines 0 0
rl1 lines amp_off 1k
rl2 lines clamp 1k
rl3 lines div_open 1k
rl4 lines ref_obs 1k

xdut vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest bantel

* core load
* 1 mA at the operating point, 0.1 mA from 10 us, the step at 25 us and the release at 33 us;
* the sink follows tanh below 0.1 V, so it is a plain sink at 1.2 V; the table ends far after
* the run, because pwl extrapolates from its last two points
bload vout 0 i = pwl(time, 0,1m, 10u,0.1m, 25u,0.1m, 26u,5m, 33u,5m, 34u,10u, 1,10u) * tanh(v(vout) / 0.1)
cload vout 0 {cload}
rtester atest 0 100meg
cok vcore_ok 0 20f

.save v(vout) @bload[i]

* operating-point hints at 3.3 V and 1 mA
.include benches/hints.inc
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-7
.control
* the hints are parsed again at the run's own temperature
alterparam hint_temp = $temp
reset

* Newton and the gmin and source steps only: a failed operating point voids the run at once
* instead of ending in the transient fallback
optran 1 1 1 0 10u 0

* the 20 ns step limit of the runs that went through start-up is kept
tran 10n 43u 0 20n
if time[length(time) - 1] ge 42.9u
  meas tran settled avg v(vout) from=20u to=25u

  * undershoot, printed only when VOUT is back in the window before the release
  let step = (time ge 25u) and (time lt 33u)
  let lowest = vecmin(v(vout) * step + 10 * (1 - step))
  let under = (settled - lowest) * 1e3
  let before = (time ge 31u) and (time lt 33u)
  let before_low = vecmin(v(vout) * before + 10 * (1 - before))
  let before_high = vecmax(v(vout) * before)
  let settled_ok = (settled gt 1.152) and (settled lt 1.248)
  if settled_ok and (before_low ge 1.152) and (before_high le 1.248)
    echo "undershoot_mv = $&under"
  end

  * release, printed only when VOUT is back in the window at the end
  let release = time ge 33u
  let highest = vecmax(v(vout) * release)
  let last = time ge 41u
  let last_low = vecmin(v(vout) * last + 10 * (1 - last))
  let last_high = vecmax(v(vout) * last)
  if (last_low ge 1.152) and (last_high le 1.248)
    echo "release_peak_v = $&highest"
  end

  * curves for the datasheet
  set wr_singlescale
  set wr_vecnames
  wrdata load_step.txt v(vout) @bload[i]
end
.endc
.end
