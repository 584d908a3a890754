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

.option method=gear reltol=1e-4
.control
op
let vout_op = v(vout)
ac dec 20 100 1meg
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
let regulating = (op1.vout_op gt 1.1) and (op1.vout_op lt 1.3)
if regulating
  echo "psrr_1k_db = $&at1k"
  echo "psrr_100k_db = $&at100k"
end
.endc
.end
