Bantel load step from 0.1 to 5 mA and release to 10 uA
.include spice/ldo_core.spice
.include spice/bantel.spice
.param cload=100p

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
iload vout 0 pwl(0 0 35u 0 36u 0.1m 50u 0.1m 51u 5m 58u 5m 59u 10u)
cload vout 0 {cload}
rtester atest 0 100meg
cok vcore_ok 0 20f

.save v(vout)
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-7
.control
* A 50 ns step limit gave the same figures as 5 ns to within 0.5 mV on the schematic, but two
* runs at -40 C and 3.6 V on the extracted core then stopped on an npn13G2 timestep failure
* during start-up, so the limit is 20 ns.
tran 10n 68u 0 20n
if time[length(time) - 1] ge 67.9u
  meas tran settled avg v(vout) from=45u to=50u

  * undershoot, printed only when VOUT is back in the window before the release
  let step = (time ge 50u) and (time lt 58u)
  let lowest = vecmin(v(vout) * step + 10 * (1 - step))
  let under = (settled - lowest) * 1e3
  let before = (time ge 56u) and (time lt 58u)
  let before_low = vecmin(v(vout) * before + 10 * (1 - before))
  let before_high = vecmax(v(vout) * before)
  let settled_ok = (settled gt 1.152) and (settled lt 1.248)
  if settled_ok and (before_low ge 1.152) and (before_high le 1.248)
    echo "undershoot_mv = $&under"
  end

  * release, printed only when VOUT is back in the window at the end
  let release = time ge 58u
  let highest = vecmax(v(vout) * release)
  let last = time ge 66u
  let last_low = vecmin(v(vout) * last + 10 * (1 - last))
  let last_high = vecmax(v(vout) * last)
  if (last_low ge 1.152) and (last_high le 1.248)
    echo "release_peak_v = $&highest"
  end
end
.endc
.end
