Bantel static accuracy over line and load
.include spice/ldo_core.spice
.include spice/bantel.spice

* line and load path
* one sweep variable walks from 3.3 V and 1 mA, where the hints below put the operating
* point, through every supply and load of the grid, and back to 3.3 V and 1 mA. Steps of a
* quarter keep each point close enough to the last for Newton to follow.
vsweep sweep 0 dc 0
bsup sup 0 v = pwl(v(sweep), 0,3.3, 1,3.6, 2,3.6, 3,3.6, 4,2.4, 5,2.4, 6,2.4, 7,1.6, 8,1.6, 9,1.6, 10,3.3)
rsup sup vin 0.5
ren vin en 1k
bload vout 0 i = pwl(v(sweep), 0,1m, 1,1m, 2,5m, 3,10u, 4,10u, 5,1m, 6,5m, 7,5m, 8,1m, 9,10u, 10,1m)

vlines lines 0 0
rl1 lines amp_off 1k
rl2 lines clamp 1k
rl3 lines div_open 1k
rl4 lines ref_obs 1k

xdut vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest bantel
rtester atest 0 100meg

* operating-point hints at 3.3 V
.nodeset v(vout)=1.2 v(vcore_ok)=1.2
+ v(xdut.vref)=1.0083 v(xdut.xbg.vraw)=1.0083 v(xdut.xbg.pg)=2.3
+ v(xdut.xbg.na)=0.65 v(xdut.xbg.nb)=0.65 v(xdut.xbg.nb2)=0.5 v(xdut.xbg.tail)=0.5
+ v(xdut.xbg.d1)=0.8 v(xdut.xbg.d2)=0.8 v(xdut.xbg.l1)=2.7 v(xdut.xbg.l2)=2.7
+ v(xdut.xbg.nbias)=0.6 v(xdut.xbg.nsink)=0.6 v(xdut.xbg.vc)=1.4 v(xdut.kick)=0
+ v(xdut.xbias.pgb)=2.45 v(xdut.xbias.ng)=0.55 v(xdut.ibias)=0.65 v(xdut.xbias.sx)=0
+ v(xdut.bias_ok)=3.3 v(xdut.bgen)=3.3 v(xdut.bgenb)=0 v(xdut.vcore_ok_h)=3.3
+ v(xdut.ampen)=3.3 v(xdut.ampenb)=0 v(xdut.clampon)=0 v(xdut.clamponb)=3.3
+ v(xdut.divon)=3.3 v(xdut.divonb)=0 v(xdut.aton)=0 v(xdut.atonb)=3.3
+ v(xdut.fb)=1.0083 v(xdut.xcore.gate)=2.7

.control
* where Newton fails from the hints, the first point comes from a transient with the
* supplies ramped over 20 us, as the circuit itself starts
optran 0 1 1 20n 60u 20u
dc vsweep 0 10 0.25

* grid points sit at whole values of the sweep
let vout_min = 10
let vout_max = 0
let point = 1
while point le 9
  let vout_min = min(vout_min, v(vout)[4 * point])
  let vout_max = max(vout_max, v(vout)[4 * point])
  let point = point + 1
end

* the path must come back to its start, so no point jumped to another state
let last = length(v(vout)) - 1
let drift = abs(v(vout)[last] - v(vout)[0])
let settled = (last = 40) and (drift lt 1e-4)
let settled = settled and (v(xdut.vref)[last] gt 0.9) and (v(xdut.vref)[last] lt 1.1)
if settled
  let offset = (v(xdut.vref)[last] - v(xdut.fb)[last]) * 1e3
  echo "ea_offset_mv = $&offset"
  echo "vout_min_v = $&vout_min"
  echo "vout_max_v = $&vout_max"
else
  echo "dc: the sweep did not return to its starting point"
end
.endc
.end
