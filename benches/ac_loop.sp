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

* operating-point hints
* The reference has a zero-current state, so the running state is suggested here.
* The hints only seed the first iteration.
.nodeset v(vout)=1.2 v(vref)=1.0083 v(xbg.vraw)=1.0083 v(xbg.pg)={vdd-1.0}
+ v(xbg.na)=0.65 v(xbg.nb)=0.65 v(xbg.nb2)=0.5 v(xbg.tail)=0.5
+ v(xbg.d1)=0.8 v(xbg.d2)=0.8 v(xbg.l1)={vdd-0.6} v(xbg.l2)={vdd-0.6}
+ v(xbg.nbias)=0.6 v(xbg.nsink)=0.6 v(xbg.vc)=1.4 v(kick)=0
+ v(xbias.pgb)={vdd-0.85} v(xbias.ng)=0.55 v(ibias)=0.65 v(xbias.sx)=0 v(bias_ok)={vdd}
+ v(fb_amp)=1.0083 v(fb_divider)=1.0083 v(gate)={vdd-0.6} v(xamp.mirror)={vdd-0.6}
+ v(xamp.tail)=0.38 v(irep)=0.62

* vntol stays at its default here: with 1e-7 the operating point's transient fallback at slow,
* 1.6 V, -40 C ran for more than 15 minutes, and with 1e-6 it takes under 2
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-6 itl1=1000
.control
* The operating point tries Newton with gmin and source stepping first. Where that fails
* (slow, 1.6 V, -40 C), it falls back to a transient from zero with the supplies ramped
* over 20 us, which is how the circuit itself starts.
optran 0 1 1 20n 60u 20u

op
let regulating = (v(vout) gt 1.1) and (v(vout) lt 1.3) and (v(vref) gt 0.9) and (v(vref) lt 1.1)

* voltage injection, then current injection
ac dec 20 10 100meg
let tv = -v(fb_divider)/v(fb_amp)
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 10 100meg
if length(ac2.frequency) > 1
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
  let regulating = op1.regulating
  let gain = tdb[0]
  if regulating
    echo "gain_db = $&gain"
    if found = 1
      echo "ugf_hz = $&ugf"
      echo "pm_deg = $&margin"
    end
  end
end
.endc
.end
