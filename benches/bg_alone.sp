reference blocks alone, started by enable
.include spice/bg_startup.spice
.include spice/bandgap.spice
.include spice/bias_ref.spice
.param bgos=0
.csparam bgoffset={bgos}

* supplies, one per block for its current
vsupply_bandgap vin_bandgap 0 {vdd}
vsupply_startup vin_startup 0 {vdd}
vsupply_bias vin_bias 0 {vdd}

* enable with a 100 ns edge at 1 us
venable enable_source 0 pwl(0 0 1u 0 1.1u {vdd})
venable_b enable_b_source 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
renable enable_source en 1k
renable_b enable_b_source enb 1k

xstart vin_startup 0 en kick bg_startup
xbg vin_bandgap 0 en enb kick vref bandgap
xbias vin_bias 0 en enb ibias bias_ok bias_ref

* loads: error amplifier input and bias diode
cload vref 0 1p
rload vref 0 10G
vbias_sense ibias ibias_load 0
xload ibias_load ibias_load 0 0 sg13_hv_nmos w=2u l=2u

.control
save v(vref) v(bias_ok) i(vsupply_bandgap) i(vsupply_startup) i(vsupply_bias) i(vbias_sense)
if bgoffset <> 0
  alter @n.xbg.xm1.nsg13_lv_nmos[delvto] = $&bgoffset
end
tran 10n 30u

meas tran vref_final avg v(vref) from=28u to=30u
meas tran ibg_avg avg i(vsupply_bandgap) from=28u to=30u
meas tran istart_avg avg i(vsupply_startup) from=28u to=30u
meas tran iref_avg avg i(vsupply_bias) from=28u to=30u
meas tran ibias_avg avg i(vbias_sense) from=28u to=30u
meas tran bias_ok_final avg v(bias_ok) from=28u to=30u

* settle is the last time vref is outside 1 % of its final value
let outside = abs(v(vref) - vref_final) - 0.01 * abs(vref_final)
let last = length(time) - 1
let index = last
while index > 0
  if outside[index] > 0
    break
  end
  let index = index - 1
end

let vref_v = vref_final
let ibg_ua = -ibg_avg * 1e6
let istart_ua = -istart_avg * 1e6
let iref_ua = -iref_avg * 1e6
let ibias_ua = ibias_avg * 1e6
let bias_ok_v = bias_ok_final
echo "vref_v = $&vref_v"
echo "ibg_ua = $&ibg_ua"
echo "istart_ua = $&istart_ua"
echo "iref_ua = $&iref_ua"
echo "ibias_ua = $&ibias_ua"
echo "bias_ok_v = $&bias_ok_v"

* vref must be near 1 V and settled before the end, or settle_us is left out
if index < last - 10
  if vref_final > 0.9
    let settle_us = (time[index] - 1u) * 1e6
    echo "settle_us = $&settle_us"
  end
end
.endc
.end
