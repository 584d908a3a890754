Bantel supply rejection at 1 mA
.include spice/ldo_core.spice
.include spice/bantel.spice
.param cload=100p

* supply and the two tones
* The run starts from a Newton operating point at 3.3 V and 1 mA, where the hints are, and
* walks the supply to its own value over 10 us. Each tone has its own transient, and the
* tone that is not measured is switched off by its gate source.
vsup_base sup_base 0 dc 3.3
bsup ramp sup_base v = ({vdd} - 3.3) * min(time / 10u, 1)
vburst burst 0 dc 1
vslow slow 0 dc 0
btone sup ramp v = 20m * (v(burst) * sin(2 * pi * 1e5 * (time - 90u)) * (time > 90u) * (time < 140u)
+ + v(slow) * sin(2 * pi * 1e3 * (time - 150u)) * (time > 150u) * (time < 1.15m))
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
* the sink follows tanh below 0.1 V, so VOUT cannot be pulled below ground while the supply ramps
bload vout 0 i = 1m * tanh(v(vout) / 0.1)
cload vout 0 {cload}
rtester atest 0 100meg
cok vcore_ok 0 20f

* operating-point hints at 3.3 V and 1 mA
.include benches/hints.inc

* The rejection is taken from a transient rather than an ac analysis. Newton finds no
* operating point at slow, 1.6 V, -40 C, and the transient fallback's snapshot there was not
* settled: it gave 35.2 dB with 0 pF and 37.3 dB with 100 pF, which cannot differ at 1 kHz.
* Once the output and reference have settled after the supply walk, VIN carries 5 periods at
* 100 kHz from 90 us in one transient, with steps of at most a tenth of its period, and one
* period at 1 kHz from 150 us in another, with steps of at most a hundredth. Each tone is read
* from its own bin of the sampled waveforms. Both figures agree within 0.1 dB with an ac
* analysis around a Newton point where one converges.
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=3 abstol=1e-14 rshunt=1e12 vntol=1e-6
.control
* the hints are parsed again at the run's own temperature
alterparam hint_temp = $temp
reset

* Newton and the gmin and source steps only: a failed operating point voids the run at once
* instead of ending in the transient fallback
optran 1 1 1 0 10u 0

save v(vout) v(xdut.vref) v(vin) v(xdut.kick)
set regulating = 0

* 100 kHz
tran 50n 140u 0 1u
if time[length(time) - 1] ge 139.99u
  meas tran out_early find v(vout) at=70u
  meas tran out_start find v(vout) at=88u
  meas tran ref_early find v(xdut.vref) at=70u
  meas tran ref_start find v(xdut.vref) at=88u
  meas tran kick_start find v(xdut.kick) at=88u
  let settled = (abs(out_start - out_early) lt 0.1m) and (abs(ref_start - ref_early) lt 0.1m)
  let inside = (out_start gt 1.152) and (out_start lt 1.248) and (ref_start gt 0.9) and (ref_start lt 1.1)
  if settled and inside and (kick_start lt 0.1)
    set regulating = 1
  else
    echo "psrr: the output or reference was not settled and regulating before the tones"
  end
else
  echo "psrr: transient stopped early"
end

if $regulating
  linearize v(vout) v(xdut.vref) v(vin)
  let burst = (time gt 89.99u) and (time lt 139.99u)
  let s100 = sin(2 * pi * 1e5 * (time - 90u))
  let c100 = cos(2 * pi * 1e5 * (time - 90u))

  * each waveform less its mean over the window, so a sample more or less at either end of a
  * window leaves no dc in the bin
  let in100 = v(vin) - mean(v(vin) * burst) / mean(burst)
  let out100 = v(vout) - mean(v(vout) * burst) / mean(burst)
  let ref100 = v(xdut.vref) - mean(v(xdut.vref) * burst) / mean(burst)
  let in100_bin = sqrt(mean(in100 * s100 * burst)^2 + mean(in100 * c100 * burst)^2)
  let out100_bin = sqrt(mean(out100 * s100 * burst)^2 + mean(out100 * c100 * burst)^2)
  let ref100_bin = sqrt(mean(ref100 * s100 * burst)^2 + mean(ref100 * c100 * burst)^2)
  let psrr100k = 20 * log10(in100_bin / out100_bin)
  let vref100k = 20 * log10(in100_bin / ref100_bin)
  set psrr100k = "$&psrr100k"
  set vref100k = "$&vref100k"

  * 1 kHz
  set regulating = 0
  alter vburst dc=0
  alter vslow dc=1
  tran 50n 1.15m 0 10u
  if time[length(time) - 1] ge 1.1499m
    meas tran out_end avg v(vout) from=150u to=1.15m
    if (out_end gt 1.152) and (out_end lt 1.248)
      set regulating = 1
    else
      echo "psrr: the output left the window during the 1 kHz tone"
    end
  else
    echo "psrr: transient stopped early"
  end
end

if $regulating
  linearize v(vout) v(xdut.vref) v(vin)
  let tone = (time gt 149.99u) and (time lt 1.14999m)
  let s1 = sin(2 * pi * 1e3 * (time - 150u))
  let c1 = cos(2 * pi * 1e3 * (time - 150u))
  let in1 = v(vin) - mean(v(vin) * tone) / mean(tone)
  let out1 = v(vout) - mean(v(vout) * tone) / mean(tone)
  let ref1 = v(xdut.vref) - mean(v(xdut.vref) * tone) / mean(tone)
  let in1_bin = sqrt(mean(in1 * s1 * tone)^2 + mean(in1 * c1 * tone)^2)
  let out1_bin = sqrt(mean(out1 * s1 * tone)^2 + mean(out1 * c1 * tone)^2)
  let ref1_bin = sqrt(mean(ref1 * s1 * tone)^2 + mean(ref1 * c1 * tone)^2)
  let psrr1k = 20 * log10(in1_bin / out1_bin)
  let vref1k = 20 * log10(in1_bin / ref1_bin)
  echo "psrr_1k_db = $&psrr1k"
  echo "psrr_100k_db = $psrr100k"
  echo "vref_psrr_1k_db = $&vref1k"
  echo "vref_psrr_100k_db = $vref100k"

  * tones for the datasheet
  echo "frequency psrr vref_psrr" > psrr_tones.txt
  echo "1e3 $&psrr1k $&vref1k" >> psrr_tones.txt
  echo "1e5 $psrr100k $vref100k" >> psrr_tones.txt
end
.endc
.end
