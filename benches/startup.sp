Bantel start-up from enable
.include spice/ldo_core.spice
.include spice/bantel.spice
.param iload=1m cload=100p bgos=0
.csparam bgoffset={bgos}

* supply and enable
vsup sup 0 {vdd}
rsup sup vin 0.5
ven enp 0 pwl(0 0 5u 0 5.1u {vdd} 75u {vdd} 75.1u 0)
ren enp en 1k

* test lines held low by the core
vlines lines 0 0
rl1 lines amp_off 1k
rl2 lines clamp 1k
rl3 lines div_open 1k
rl4 lines ref_obs 1k

xdut vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest bantel

* core load and tester
cload vout 0 {cload}
bload vout 0 i = {iload} * tanh(v(vout) / 0.1)
rtester atest 0 100meg
ctester atest 0 100p
cok vcore_ok 0 20f

.save v(vout) v(en)

* operating-point hints with EN low, by temperature and supply
.include benches/hints_off.inc
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-7

* pivot threshold
* With Sparse's default of 1e-3, the order that the fallback operating point chose at ff,
* -40 C, 1.6 V, 10 uA filled the matrix forty-fold, and those runs took ten times as long.
.option pivrel=1e-2
.control
* the hints are parsed again at the run's own temperature
alterparam hint_temp = $temp
reset

* a deliberate offset on one input of the bandgap amplifier, for the offset rows
* Their rows read only the output after enable, so these runs stop as EN falls.
let tstop = 100u
if bgoffset <> 0
  alter @n.xdut.xbg.xm1.nsg13_lv_nmos[delvto] = $&bgoffset
  let tstop = 75u
end

* the steps shrink by themselves at every edge, so a 200 ns limit only sets the plateaus
tran 20n $&tstop 0 200n
if time[length(time) - 1] ge (tstop - 0.1u)
  meas tran vfinal avg v(vout) from=65u to=75u
  let after = (time ge 5u) and (time le 75u)
  let outside = abs(v(vout) - vfinal) gt (0.02 * vfinal)
  let tlast = vecmax(time * after * outside)
  let settle = (tlast - 5u) * 1e6
  let peak = vecmax(v(vout))
  echo "vout_v = $&vfinal"
  echo "settle_us = $&settle"
  if bgoffset = 0
    echo "vout_peak_v = $&peak"
  end

  * curves for the datasheet
  set wr_singlescale
  set wr_vecnames
  wrdata startup.txt v(vout) v(en)
else
  echo "startup: transient stopped early"
end
.endc
.include build/stress/bantel.inc
.end
