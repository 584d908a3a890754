Bantel static accuracy over line and load
.include spice/ldo_core.spice
.include spice/bantel.spice

* line and load path
* One sweep variable walks from 3.3 V and 1 mA, where the hints below put the operating point,
* through every supply and load of the grid and back to 3.3 V and 1 mA. Steps of a quarter
* keep each point close enough to the last for Newton to follow. The first unit of the path
* changes nothing, so where the first point is only a transient snapshot, the points after
* it are Newton solutions at the same bias.
vsweep sweep 0 dc 0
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

* operating-point hints at 3.3 V, from a Newton solution at tt and 27 C
.nodeset v(vout)=1.2 v(vcore_ok)=1.2
+ v(xdut.vref)=1.007 v(xdut.xbg.vraw)=1.007 v(xdut.xbg.pg)=2.32
+ v(xdut.xbg.ca)=3.0 v(xdut.xbg.cb)=3.0 v(xdut.xbg.cout)=3.0
+ v(xdut.xbg.na)=0.62 v(xdut.xbg.nb)=0.62 v(xdut.xbg.nb2)=0.51 v(xdut.xbg.tail)=0.46
+ v(xdut.xbg.d1)=0.83 v(xdut.xbg.d2)=0.83 v(xdut.xbg.l1)=2.58 v(xdut.xbg.l2)=2.58
+ v(xdut.xbg.s1)=0.78 v(xdut.xbg.nbias)=0.68 v(xdut.xbg.nsink)=0.81 v(xdut.xbg.vc)=1.6
+ v(xdut.xbg.sense)=0.81 v(xdut.xbg.sense_nd)=0.64 v(xdut.xbg.sense_pd)=2.52
+ v(xdut.xbg.sink_source)=0.127 v(xdut.xbg.sink_ref_source)=0.127 v(xdut.kick)=0.007
+ v(xdut.xbias.pgb)=2.38 v(xdut.xbias.kk)=2.38 v(xdut.xbias.ng)=0.61 v(xdut.ibias)=0.69
+ v(xdut.xbias.ns)=0.053 v(xdut.xbias.sx)=0.004
+ v(xdut.bias_ok)=3.3 v(xdut.bgen)=3.3 v(xdut.bgenb)=0 v(xdut.vcore_ok_h)=3.3
+ v(xdut.ampen)=3.3 v(xdut.ampenb)=0 v(xdut.clampon)=0 v(xdut.clamponb)=3.3
+ v(xdut.divon)=3.3 v(xdut.divonb)=0 v(xdut.aton)=0 v(xdut.atonb)=3.3
+ v(xdut.fb)=1.007 v(xdut.xcore.gate)=2.61 v(xdut.xcore.irep)=0.725
+ v(xdut.xcore.xamp.mirror)=2.6 v(xdut.xcore.xamp.tail)=0.295 v(xdut.xcore.xamp.ref_soft)=1.007

.control
* Where Newton fails from the hints, the first point comes from a transient with the
* supply ramped over 20 us, as the circuit itself starts. The supply is an independent
* source because optran ramps only those, and the load follows tanh so that it pulls
* VOUT no lower than ground during the ramp. At 1.2 V both are plain DC sources.
optran 0 1 1 20n 60u 20u
dc vsweep 0 11 0.25

* grid points sit at whole values of the sweep
let vout_min = 10
let vout_max = 0
let point = 2
while point le 10
  let vout_min = min(vout_min, v(vout)[4 * point])
  let vout_max = max(vout_max, v(vout)[4 * point])
  let point = point + 1
end

* the path must come back to its first Newton point, so no point jumped to another state
let last = length(v(vout)) - 1
let drift = abs(v(vout)[last] - v(vout)[4])
let settled = (last = 44) and (drift lt 1e-4)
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
