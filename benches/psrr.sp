Bantel supply rejection at 1 mA
.include spice/ldo_core.spice
.include spice/bantel.spice
.param cload=100p

* supply with the ac stimulus
vsup sup 0 dc {vdd} ac 1
rsup sup vin 0.5
ren vin en 1k

* test lines held low by the core
vlines lines 0 0
rl1 lines amp_off 1k
rl2 lines clamp 1k
rl3 lines div_open 1k
rl4 lines ref_obs 1k

xdut vin 0 vout en amp_off clamp div_open ref_obs vcore_ok atest bantel

* core load and tester
iload vout 0 1m
cload vout 0 {cload}
rtester atest 0 100meg
cok vcore_ok 0 20f

* operating-point hints
* The reference has a zero-current state and the logic has latches, so the enabled state
* is suggested here. The hints only seed the first iteration.
.nodeset v(vout)=1.2 v(vcore_ok)=1.2
+ v(xdut.vref)=1.0083 v(xdut.xbg.vraw)=1.0083 v(xdut.xbg.pg)={vdd-1.0}
+ v(xdut.xbg.na)=0.65 v(xdut.xbg.nb)=0.65 v(xdut.xbg.nb2)=0.5 v(xdut.xbg.tail)=0.5
+ v(xdut.xbg.d1)=0.8 v(xdut.xbg.d2)=0.8 v(xdut.xbg.l1)={vdd-0.6} v(xdut.xbg.l2)={vdd-0.6}
+ v(xdut.xbg.nbias)=0.6 v(xdut.xbg.nsink)=0.6 v(xdut.xbg.vc)=1.4 v(xdut.kick)=0
+ v(xdut.xbias.pgb)={vdd-0.85} v(xdut.xbias.ng)=0.55 v(xdut.ibias)=0.65 v(xdut.xbias.sx)=0
+ v(xdut.bias_ok)={vdd} v(xdut.bgen)={vdd} v(xdut.bgenb)=0 v(xdut.vcore_ok_h)={vdd}
+ v(xdut.ampen)={vdd} v(xdut.ampenb)=0 v(xdut.clampon)=0 v(xdut.clamponb)={vdd}
+ v(xdut.divon)={vdd} v(xdut.divonb)=0 v(xdut.aton)=0 v(xdut.atonb)={vdd}
+ v(xdut.xcore.fb)=1.0083 v(xdut.xcore.gate)={vdd-0.6} v(xdut.xcore.xamp.mirror)={vdd-0.6}
+ v(xdut.xcore.xamp.tail)=0.38 v(xdut.xcore.irep)=0.62

* vntol stays at its default here: with 1e-7 the operating point's transient fallback at slow,
* 1.6 V, -40 C ran for more than 15 minutes, and with 1e-6 it takes under 2
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-6 itl1=1000
.control
* The operating point tries Newton with gmin and source stepping first. Where that fails
* (slow, 1.6 V, -40 C), it falls back to a transient from zero with the supplies ramped
* over 20 us, which is how the circuit itself starts.
optran 0 1 1 20n 60u 20u

op
let regulating = (v(vout) gt 1.1) and (v(vout) lt 1.3) and (v(xdut.vref) gt 0.9) and (v(xdut.vref) lt 1.1)

ac dec 20 100 1meg
if length(frequency) > 80
  let rejection = -db(v(vout)/v(vin))
  let f = real(frequency)
  let k1 = 0
  let k100 = 0
  let k = 0
  while k < length(f)
    if f[k] le 1.0001e3
      let k1 = k
    end
    if f[k] le 1.0001e5
      let k100 = k
    end
    let k = k + 1
  end
  let at1k = rejection[k1]
  let at100k = rejection[k100]
  let ready = op1.regulating
  if ready
    echo "psrr_1k_db = $&at1k"
    echo "psrr_100k_db = $&at100k"
  end
end
.endc
.end
