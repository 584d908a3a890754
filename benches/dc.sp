Bantel static accuracy over line and load
.include spice/ldo_core.spice
.include spice/bantel.spice

* line and load steps, each held until settled
* ngspice's .dc sweep does not converge on the whole regulator from its first point, and an
* operating point of the whole circuit fails for some mismatch samples, so the bench starts
* from VIN = 0, ramps to 3.3 V with EN tied, and then runs the sweep as settled plateaus.
vsup sup 0 pwl(0 0 10u 3.3 40u 3.3 42u 1.6 70u 1.6 72u 2.4 100u 2.4 102u 3.6 130u 3.6)
rsup sup vin 0.5
ren vin en 1k

vlines lines 0 0
rl1 lines amp_off 1k
rl2 lines clamp 1k
rl3 lines div_open 1k
rl4 lines ref_obs 1k

xdut vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest bantel

* 10 uA, 1 mA, 5 mA at every supply, each plateau ending at a listed finish below
iload vout 0 pwl(0 1m 40u 1m 40.5u 10u 52u 10u 52.5u 1m 61u 1m 61.5u 5m 70u 5m
+ 70.5u 10u 82u 10u 82.5u 1m 91u 1m 91.5u 5m 100u 5m
+ 100.5u 10u 112u 10u 112.5u 1m 121u 1m 121.5u 5m 130u 5m)
cload vout 0 100p
rtester atest 0 100meg

.save v(vout) v(xdut.vref) v(xdut.xcore.fb)
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-7
.control
tran 100n 130u
if time[length(time) - 1] ge 129.9u
  * the amplifier's offset, on the 3.3 V, 1 mA plateau before the sweep
  meas tran vref_avg avg v(xdut.vref) from=35u to=40u
  meas tran fb_avg avg v(xdut.xcore.fb) from=35u to=40u
  let offset = (vref_avg - fb_avg) * 1e3
  echo "ea_offset_mv = $&offset"
  let low = 10
  let high = 0
  foreach finish 52u 61u 70u 82u 91u 100u 112u 121u 130u
    let start = $finish - 2u
    meas tran plateau avg v(vout) from=$&start to=$finish
    let low = min(low, plateau)
    let high = max(high, plateau)
  end
  echo "vout_min_v = $&low"
  echo "vout_max_v = $&high"
else
  echo "dc: transient stopped early"
end
.endc
.end
