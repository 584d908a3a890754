Bantel regulator loop gain by injection at the feedback input
.param iload=1m cload=100p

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

* the core, broken at fb
xamp vin 0 ampen ampenb vref fb_amp gate ibias irep error_amp
xpower vin 0 vout gate fb_divider irep clampon clamponb divon divonb power_stage
vinject fb_amp fb_divider dc 0 ac 1
iinject 0 fb_divider dc 0 ac 0

* core load
iload vout 0 {iload}
cload vout 0 {cload}

.option method=gear reltol=1e-4
.control
op
let vout_op = v(vout)
let vref_op = v(vref)

* voltage injection, then current injection
ac dec 20 10 100meg
let tv = -v(fb_divider)/v(fb_amp)
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 10 100meg
let forward = -i(vinject)
let ti = (1 - forward)/forward
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tphase = cph(t)*180/pi

* first downward crossing of 0 dB
let n = length(tdb)
let k = 0
let found = 0
while k < n - 1
  if found = 0
    if tdb[k] >= 0
      if tdb[k+1] < 0
        let frac = tdb[k]/(tdb[k] - tdb[k+1])
        let ugf = real(frequency[k])*(real(frequency[k+1])/real(frequency[k]))^frac
        let margin = 180 + tphase[k] + (tphase[k+1] - tphase[k])*frac
        let found = 1
      end
    end
  end
  let k = k + 1
end

* figures only from a regulating operating point
let regulating = (op1.vout_op gt 1.1) and (op1.vout_op lt 1.3) and (op1.vref_op gt 0.8)
let gain = tdb[0]
if regulating
  echo "gain_db = $&gain"
  if found = 1
    echo "ugf_hz = $&ugf"
    echo "pm_deg = $&margin"
  end
end
.endc
.end
