Bantel core loop gain by injection at the feedback input, core alone
.param iload=1m cload=100p

* supply
vsup sup 0 {vdd}
rsup sup vin 0.5

* reference source
* The bandgap's output at vref is its 180 kohm load resistor at vraw, then the 20 kohm and
* 0.26 pF filter. Fitted to its output impedance from 10 Hz to 1 GHz within 1 % (schematic, tt,
* 3.3 V, 27 C, 1.0068 V open circuit): 199.8 kohm at DC, 175 kohm and -28 degrees at 1 MHz,
* 36 kohm and -75 degrees at 10 MHz. Over the corners and the row's points the DC value
* spans 178 to 223 kohm and the open-circuit voltage 1.0006 to 1.0130 V.
vbandgap bandgap_source 0 1.0068
rbandgap_load bandgap_source vraw 180.8k
cbandgap_raw vraw 0 210f
rbandgap_filter vraw vref 19k
cbandgap_filter vref 0 260f

* bias current source
* The bias_ref output is a PMOS drain: 2.05 uA with 320 Mohm and about 4 fF to VIN (schematic,
* tt, 3.3 V, 27 C, into the amplifier's bias diode), so its impedance sets no pole. Its
* current follows temperature, from about 1.5 uA at -40 C to 2.8 uA at 105 C, and the loop's
* margin follows the tail current, so the source takes that slope. A fixed 2.05 uA read the
* margin 3 degrees high at fast, 105 C and 14 degrees low at slow, -40 C (schematic).
bbias_source vin ibias i = 2.05u + 8.9n * (temper - 27)
rbias_out vin ibias 320meg
cbias_out vin ibias 4f

* wire loads, as in the top level
xw_vref vref 0 cparasitic c=50f
xw_ibias ibias 0 cparasitic c=30f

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
* point from the transient ramps the supply. At 1.2 V it is a plain current sink.
bload vout 0 i = {iload} * tanh(v(vout) / 0.1)
cload vout 0 {cload}

* operating-point hints of the core at 3.3 V and 1 mA, by temperature; the nets near VIN
* follow {vdd}
.include benches/hints_core.inc

* vntol stays at 1e-6, as in the whole regulator's loop testbench, to keep the transient
* fallback of the operating point short
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-6
.control
* the hints are parsed again at the run's own temperature
alterparam hint_temp = $temp
reset

let tv = 0
let regulating = 0
let first = vector(7)
let second = vector(7)

* operating point
* Newton from the hints, then gmin and source stepping, then the end of a transient from zero
* with the supply ramped over 20 us, which need not be settled.
optran 1 1 1 20n 60u 20u

* settling check
* The point is held for 10 us, from the transient's own operating point at its first sample. It
* is settled where every node below ends within 0.5 mV of the point and moves by less than
* 0.1 mV over the last 4 us, and only then is a margin printed.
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
let regulating = (first[0] gt 1.1) and (first[0] lt 1.3)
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
if settled = 0
  echo "operating point not settled or not regulating, no margin"
end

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
  end
end
.endc
.end
