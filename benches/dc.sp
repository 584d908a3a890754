Bantel static accuracy over line and load
.include spice/ldo_core.spice
.include spice/bantel.spice

* line and load path
* One sweep variable walks from 3.3 V and 1 mA through every supply and load of the grid and
* back to 3.3 V and 1 mA. In time it ramps to each whole value in 50 us and holds it for 100 us,
* where the steps grow to 50 us, so every node, the slow ones at 10 uA included, comes to its
* DC value within the plateau.
vsweep sweep 0 dc 0 pwl(0 0 100u 0 150u 1 250u 1 300u 2 400u 2 450u 3 550u 3 600u 4 700u 4 750u 5
+ 850u 5 900u 6 1000u 6 1050u 7 1150u 7 1200u 8 1300u 8 1350u 9 1450u 9 1500u 10 1600u 10 1650u 11)
* supply
vsup_base sup_base 0 dc 3.3
bsup sup sup_base v = pwl(v(sweep), 0,0, 1,0, 2,0.3, 3,0.3, 4,0.3, 5,-0.9, 6,-0.9, 7,-0.9, 8,-1.7, 9,-1.7, 10,-1.7, 11,0)
rsup sup vin 0.5
ren vin en 1k
bload vout 0 i = pwl(v(sweep), 0,1m, 1,1m, 2,1m, 3,5m, 4,10u, 5,10u, 6,1m, 7,5m, 8,5m, 9,1m, 10,10u, 11,1m) * tanh(v(vout) / 0.1)

vlines lines 0 0
rl1 lines amp_off 1k
rl2 lines clamp 1k
rl3 lines div_open 1k
rl4 lines ref_obs 1k

xdut vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest bantel
rtester atest 0 100meg

* operating-point hints at 3.3 V and 1 mA
* the control section picks the nearest temperature
.include benches/hints.inc

.control
* the hints are parsed again at the run's own temperature
alterparam hint_temp = $temp
reset

* Newton from the hints, then the gmin and source steps. A few hot samples fail all three, and
* for those the operating point is the end of a 100 us transient with the supplies ramped over
* 20 us, as the chip itself starts. The path holds its first point for 250 us before any figure,
* and the return test below refuses a start that was not settled.
optran 1 1 1 20n 100u 20u
let settled = 0
let last = 0

tran 1u 1.75m 0 50u
if time[length(time) - 1] ge 1.7499m
  let ends = vector(12)
  let mids = vector(12)
  echo "point vin vout" > dc_plateaus.txt
  let point = 1
  while point le 11
    let tend = 100e-6 + 150e-6 * point
    let tmid = tend - 50e-6
    meas tran out_end find v(vout) at=$&tend
    meas tran out_mid find v(vout) at=$&tmid
    let ends[point] = out_end
    let mids[point] = out_mid

    * plateau for the datasheet
    let plateau = (time ge tend - 60e-6) and (time le tend)
    let vin_end = mean(v(vin) * plateau) / mean(plateau)
    echo "$&point $&vin_end $&out_end" >> dc_plateaus.txt
    let point = point + 1
  end

  * grid points are the plateaus of whole values 2 to 10
  let vout_min = 10
  let vout_max = 0
  let point = 2
  while point le 10
    let vout_min = min(vout_min, ends[point])
    let vout_max = max(vout_max, ends[point])
    let point = point + 1
  end

  * every plateau still over its last 50 us, and the path back at its first point
  let motion = vecmax(abs(ends - mids))
  let drift = abs(ends[11] - ends[1])
  let last = length(time) - 1
  let ref_last = v(xdut.vref)[last]
  let settled = (motion lt 1e-4) and (drift lt 1e-4) and (ref_last gt 0.9) and (ref_last lt 1.1)
end

if settled
  let offset = (v(xdut.vref)[last] - v(xdut.fb)[last]) * 1e3
  echo "ea_offset_mv = $&offset"
  echo "vout_min_v = $&vout_min"
  echo "vout_max_v = $&vout_max"
else
  echo "dc: the path did not settle or did not return to its starting point"
end
.endc
.end
