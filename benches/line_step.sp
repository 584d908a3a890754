Bantel line step of VIN from 1.6 to 3.6 V and back
.include spice/ldo_core.spice
.include spice/bantel.spice
.param iload=1m cload=100p tedge=5.6u

* supply steps after start-up
* EN follows VIN, so it stays above its threshold at 3.6 V; it rises after the first
* operating point, so that point is the quiet off state.
vsup sup 0 pwl(0 1.6 40u 1.6 {40u + tedge} 3.6 60u 3.6 {60u + tedge} 1.6)
rsup sup vin 0.5
ven enp 0 pwl(0 0 5u 0 5.1u 1.6 40u 1.6 {40u + tedge} 3.6 60u 3.6 {60u + tedge} 1.6)
ren enp en 1k

* test lines held low by the core
vlines lines 0 0
rl1 lines amp_off 1k
rl2 lines clamp 1k
rl3 lines div_open 1k
rl4 lines ref_obs 1k

xdut vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest bantel

* core load
cload vout 0 {cload}
bload vout 0 i = {iload} * tanh(v(vout) / 0.1)
rtester atest 0 100meg
cok vcore_ok 0 20f

.save v(vout)
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-7
.control
* a 50 ns step limit gives the same figures as 10 ns to within 0.1 mV
tran 10n 80u 0 50n
if time[length(time) - 1] ge 79.9u
  let after = time ge 40u
  let peak = vecmax(v(vout) * after)
  let dip = vecmin(v(vout) * after + 10 * (1 - after))
  let last = time ge 75u
  let final_low = vecmin(v(vout) * last + 10 * (1 - last))
  let final_high = vecmax(v(vout) * last)
  if (final_low ge 1.152) and (final_high le 1.248)
    echo "vout_peak_v = $&peak"
    echo "vout_dip_v = $&dip"
  end
end
.endc
.end
