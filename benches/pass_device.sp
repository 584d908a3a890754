Bantel pass device on-current and off-current
* supply
vsup sup 0 {vdd}
rsup sup vin 0.5

* gate drive, divider open, clamp off
vgate gate_drive 0 {vdd}
rgate gate_drive gate 1k
vhigh high 0 {vdd}
vlow low 0 0
rclampon low clampon 1k
rclamponb high clamponb 1k
rdivon low divon 1k
rdivonb high divonb 1k

xpower vin 0 vout gate fb irep clampon clamponb divon divonb power_stage

* replica load as in the amplifier
xrep_load irep irep 0 0 sg13_hv_nmos w=4u l=4u ng=1

* output held by the tester
vforce vout 0 {vdd - 0.35}

.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-7
.control
* off-current, gate at VIN
dc vforce 0.9 1.32 0.02
let leak = vecmax(i(vforce))*1e6

* on-current, 0.35 V across and the gate 0.1 V above the amplifier's floor
alter vgate dc = 0.45
op
let drive = i(vforce)*1e3
echo "ioff_ua = $&dc1.leak"
echo "ion_ma = $&drive"
.endc
.end
