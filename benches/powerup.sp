Bantel power-up with EN tied to VIN
.include spice/ldo_core.spice
.include spice/bantel.spice
.param tramp=1m iload=1m cload=100p bgos=0
.csparam bgoffset={bgos}

* supply ramp, enable tied to it
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vin 0.5
ren vin en 1k

vlines lines 0 0
rl1 lines amp_off 1k
rl2 lines clamp 1k
rl3 lines div_open 1k
rl4 lines ref_obs 1k

xdut vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest bantel

cload vout 0 {cload}
bload vout 0 i = {iload} * tanh(v(vout) / 0.1)
rtester atest 0 100meg
ctester atest 0 100p
cok vcore_ok 0 20f

.save v(vout) v(vin) v(xdut.xlogic.armed)
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-7
.csparam tramp={tramp}
.csparam supply={vdd}
.control
* a deliberate offset on one input of the bandgap amplifier, for the offset rows
if bgoffset <> 0
  alter @n.xdut.xbg.xm1.nsg13_lv_nmos[delvto] = $&bgoffset
end
let tstop = tramp + 100u

* step limit, 200 steps over a slow ramp and 200 ns on a fast one
* The start-up edges within the ramp shrink the steps by themselves, so a 1 ms ramp needs no
* 200 ns limit. The limit also leaves points inside the final average's 10 us window.
let tmax = tramp / 200
if tmax lt 200n
  let tmax = 200n
end
tran 20n $&tstop 0 $&tmax
let tend = tstop - 10u
if time[length(time) - 1] ge (tstop - 0.1u)
  meas tran vfinal avg v(vout) from=$&tend to=$&tstop
  let peak = vecmax(v(vout))
  echo "vout_v = $&vfinal"
  echo "vout_peak_v = $&peak"

  * arming latch of the test lines, from the end of the ramp
  * The test mode takes no request before it sets, so the tester waits this long after VIN is up.
  let armed_end = v(xdut.xlogic.armed)[length(time) - 1]
  if armed_end gt 0.9 * supply
    let half = 0.5 * supply
    let armed_at = -1
    meas tran armed_at when v(xdut.xlogic.armed)=$&half rise=last
    if armed_at gt 0
      let arm_delay = (armed_at - tramp) * 1e6
      echo "arm_delay_us = $&arm_delay"
    else
      echo "powerup: arming latch's edge not found"
    end
  else
    echo "powerup: arming latch clear at the end of the run"
  end
else
  echo "powerup: transient stopped early"
end
.endc
.include build/stress/bantel.inc
.end
