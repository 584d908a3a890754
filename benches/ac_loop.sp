Bantel regulator loop gain by injection at the feedback input
.include spice/ldo_core.spice
.param iload=1m cload=100p supply_sweep=0
.csparam supply_sweep={supply_sweep}

* supply
vsup sup 0 {vdd}
rsup sup vin 0.5

* reference, as in the top level
ven bgen_drive 0 {vdd}
rbgen bgen_drive bgen 1k
venb bgenb_drive 0 0
rbgenb bgenb_drive bgenb 1k
xstart vin 0 bgen kick bg_startup
xbg vin 0 bgen bgenb kick vref bandgap
xbias vin 0 bgen bgenb ibias bias_ok bias_ref
xw_vref vref 0 cparasitic c=50f
xw_ibias ibias 0 cparasitic c=30f
xw_bias_ok bias_ok 0 cparasitic c=10f

* normal-mode control levels
vhigh high 0 {vdd}
vlow low 0 0
rampen high ampen 1k
rampenb low ampenb 1k
rclampon low clampon 1k
rclamponb high clamponb 1k
rdivon high divon 1k
rdivonb low divonb 1k

* the core, broken between its divider tap and its amplifier input
xcore vin 0 vout vref ibias ampen ampenb clampon clamponb divon divonb fb_divider fb_amp ldo_core
vinject fb_amp fb_divider dc 0 ac 1
iinject 0 fb_divider dc 0 ac 0

* core load
* The sink follows tanh below 0.1 V, so VOUT stays off negative values while an operating
* point from the transient ramps the supplies; at 1.2 V it is a plain current sink.
bload vout 0 i = {iload} * tanh(v(vout) / 0.1)
cload vout 0 {cload}

* operating-point hints of the whole regulator at 3.3 V and 1 mA, by temperature, renamed for
* this bench; the nets near VIN follow {vdd}
.include benches/hints_loop.inc

* vntol stays at its default here: with 1e-7 the operating point's transient fallback at slow,
* 1.6 V, -40 C ran for more than 15 minutes, and with 1e-6 it takes under 2.
* itl1 stays at its default too. Newton converges from the hints within 40 iterations or not at
* all (at 105 C not even from a converged solution), and 1000 failed iterations cost 10 s.
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-6
.control
* the hints are parsed again at the run's own temperature
alterparam hint_temp = $temp
reset

* one frequency column and a header in every data file
set wr_singlescale
set wr_vecnames

let tv = 0
let regulating = 0
let first = vector(7)
let second = vector(7)

* Newton from the hints, then gmin and source stepping. Where all of them fail, the point is
* the end of a transient from zero with the supplies ramped over 20 us, as the circuit itself
* starts, which need not be settled.
optran 1 1 1 20n 60u 20u

* The point is held for 10 us in a transient, whose first sample is the operating point itself,
* so no separate op is run. The point is settled where every node below moves by less than
* 0.1 mV over the last 4 us and ends within 0.5 mV of the point.
* Even at Newton solutions the transient comes to rest 0.12 to 0.14 mV away at some cold
* conditions (vref and VOUT, while the bandgap's mirror gate moves 20 uV), so 0.1 mV would
* refuse good points. An unsettled snapshot from the fallback was 2.9 mV away.
* The hold's steps may grow to 200 ns, because the check looks for drift and not for ringing.
tran 20n 10u 0 200n
let end = length(time) - 1
let late = time ge 6u
let first[0] = v(vout)[0]
let first[1] = v(xcore.gate)[0]
let first[2] = v(fb_divider)[0]
let first[3] = v(vref)[0]
let first[4] = v(ibias)[0]
let first[5] = v(xcore.irep)[0]
let first[6] = v(xcore.xamp_tail)[0]
let regulating = (first[0] gt 1.1) and (first[0] lt 1.3) and (first[3] gt 0.9) and (first[3] lt 1.1)
let second[0] = v(vout)[end]
let second[1] = v(xcore.gate)[end]
let second[2] = v(fb_divider)[end]
let second[3] = v(vref)[end]
let second[4] = v(ibias)[end]
let second[5] = v(xcore.irep)[end]
let second[6] = v(xcore.xamp_tail)[end]
let drift = vecmax(abs(second - first))
let motion = 0
foreach node vout xcore.gate fb_divider vref ibias xcore.irep xcore.xamp_tail
  let span = vecmax(v($node) * late - 1e9 * (1 - late)) + vecmax(-v($node) * late - 1e9 * (1 - late))
  let motion = max(motion, span)
end
echo "operating point drift $&drift V, motion $&motion V"
let settled = regulating and (drift lt 5e-4) and (motion lt 1e-4) and (time[end] gt 9.9e-6)

* the ac analyses find the same operating point again
if settled
  * voltage injection, then current injection
  ac dec 40 10 1g
  set voltage_plot = $curplot
  let tv = -v(fb_divider)/v(fb_amp)
  alter vinject acmag=0
  alter iinject acmag=1
  ac dec 40 10 1g
  set current_plot = $curplot
  strcmp both_ran $voltage_plot $current_plot
  if $both_ran ne 0
    let forward = -i(vinject)
    let ti = (1 - forward)/forward
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tphase = cph(t)*180/pi

    * every downward crossing of 0 dB
    * Above the Miller zero the gain can flatten near 0 dB and cross it more than once, so the
    * margin is the smallest over all downward crossings.
    let n = length(tdb)
    let k = 0
    let crossings = 0
    let margin = 360
    let ugf = 0
    while k < n - 1
      if tdb[k] >= 0
        if tdb[k+1] < 0
          let frac = tdb[k]/(tdb[k] - tdb[k+1])
          let phase_margin = 180 + tphase[k] + (tphase[k+1] - tphase[k])*frac
          if phase_margin < margin
            let margin = phase_margin
            let ugf = real(frequency[k])*(real(frequency[k+1])/real(frequency[k]))^frac
          end
          let crossings = crossings + 1
        end
      end
      let k = k + 1
    end

    * gain margin at the first crossing of -180 degrees
    let k = 0
    let phase_found = 0
    while k < n - 1
      if phase_found = 0
        if tphase[k] > -180
          if tphase[k+1] <= -180
            let frac = (tphase[k] + 180)/(tphase[k] - tphase[k+1])
            let gain_margin = -(tdb[k] + (tdb[k+1] - tdb[k])*frac)
            let phase_found = 1
          end
        end
      end
      let k = k + 1
    end

    let gain = tdb[0]
    echo "gain_db = $&gain"
    echo "crossings = $&crossings"
    if phase_found = 1
      echo "gm_db = $&gain_margin"
    end
    if crossings > 0
      echo "ugf_hz = $&ugf"
      echo "pm_deg = $&margin"
    end

    * curves for the datasheet
    wrdata loop_gain.txt tdb tphase
  end

  * Supply rejection around the same point, for the datasheet only. It adds an ac analysis
  * and its operating point, so it runs only when supply_sweep is set.
  if supply_sweep <> 0
    alter vinject acmag=0
    alter iinject acmag=0
    alter vsup acmag=1
    ac dec 40 10 1g
    let psrr = db(v(vin)/v(vout))
    let vref_psrr = db(v(vin)/v(vref))
    wrdata supply_rejection.txt psrr vref_psrr
  end
end
.endc
.end
