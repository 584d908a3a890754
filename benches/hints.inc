* operating-point hints of the whole regulator at 3.3 V and 1 mA on every net, from settled
* runs at tt without mismatch at -40, 27 and 105 C; a deck picks the nearest temperature with
* alterparam hint_temp = $temp and reset
.param hint_temp=27
.if (hint_temp < -6)
.nodeset v(vin)=3.299 v(en)=3.299 v(vout)=1.199 v(amp_off)=0 v(clamp)=0 v(div_open)=0 v(ref_obs)=0
+ v(xdut.bgen)=3.299 v(xdut.kick)=0.01089 v(xdut.bgenb)=0 v(xdut.vref)=1.006 v(xdut.ibias)=0.7261
+ v(xdut.bias_ok)=3.299 v(xdut.amp_off_h)=0 v(xdut.clamp_h)=0 v(xdut.div_open_h)=0
+ v(xdut.ref_obs_h)=0 v(xdut.vcore_ok_h)=3.299 v(xdut.ampen)=3.299 v(xdut.ampenb)=0
+ v(xdut.clampon)=0 v(xdut.clamponb)=3.299 v(xdut.divon)=3.299 v(xdut.divonb)=0
+ v(xdut.atonb)=3.299 v(xdut.aton)=0 v(vcore_ok)=1.199 v(xdut.fb)=1.006 v(atest)=0
+ v(xdut.xstart.enl)=0 v(xdut.xstart.top)=1.392 v(xdut.xstart.mid1)=0 v(xdut.xstart.mid2)=0
+ v(xdut.xbg.ca)=3.042 v(xdut.xbg.pg)=2.286 v(xdut.xbg.cb)=3.042 v(xdut.xbg.cout)=3.042
+ v(xdut.xbg.na)=0.7178 v(xdut.xbg.nb)=0.718 v(xdut.xbg.vraw)=1.006 v(xdut.xbg.nbias)=0.7305
+ v(xdut.xbg.vc)=1.74 v(xdut.xbg.s1)=0.861 v(xdut.xbg.nb2)=0.6359 v(xdut.xbg.d1)=0.8991
+ v(xdut.xbg.tail)=0.4972 v(xdut.xbg.d2)=0.8992 v(xdut.xbg.l1)=2.511 v(xdut.xbg.l2)=2.511
+ v(xdut.xbg.nsink)=0.8626 v(xdut.xbg.sink_ref_source)=0.1263 v(xdut.xbg.sink_source)=0.1267
+ v(xdut.xbg.sense)=0.8952 v(xdut.xbg.sense_pd)=2.482 v(xdut.xbg.sense_nd)=0.6789 v(xdut.xbg.ks)=0
+ v(xdut.xbias.ng)=0.6591 v(xdut.xbias.pgb)=2.362 v(xdut.xbias.ns)=0.0437
+ v(xdut.xbias.sx)=0.005638 v(xdut.xbias.kk)=2.362 v(xdut.xbias.kick_source)=0
+ v(xdut.xlogic.en_b)=0 v(xdut.xlogic.nor_ac_stack)=3.299 v(xdut.xlogic.nor_ac)=3.299
+ v(xdut.xlogic.nor_dr_stack)=3.299 v(xdut.xlogic.nor_dr)=3.299 v(xdut.xlogic.set_b)=0
+ v(xdut.xlogic.set_mid1)=0 v(xdut.xlogic.set_mid2)=0 v(xdut.xlogic.set)=3.299
+ v(xdut.xlogic.reset)=0 v(xdut.xlogic.reset_mid)=0 v(xdut.xlogic.armed_stack)=3.299
+ v(xdut.xlogic.armed)=3.299 v(xdut.xlogic.armed_b)=0 v(xdut.xlogic.armedb_stack)=0.04724
+ v(xdut.xlogic.amp_keep)=3.299 v(xdut.xlogic.amp_keep_mid)=0 v(xdut.xlogic.clamp_keep)=3.299
+ v(xdut.xlogic.clamp_keep_mid)=0 v(xdut.xlogic.ampen_nand)=0 v(xdut.xlogic.ampen_mid1)=0
+ v(xdut.xlogic.ampen_mid2)=0 v(xdut.xlogic.clampon_mid1)=0 v(xdut.xlogic.clampon_mid2)=0
+ v(xdut.xlogic.divon_mid)=0 v(xdut.xlogic.atonb_mid1)=2.566 v(xdut.xlogic.atonb_mid2)=0
+ v(xdut.xls_amp.source)=0.7116 v(xdut.xls_amp.drain)=3.299 v(xdut.xls_amp.enable_b)=0
+ v(xdut.xls_amp.stack)=0.02687 v(xdut.xls_clamp.source)=0.7116 v(xdut.xls_clamp.drain)=3.299
+ v(xdut.xls_clamp.enable_b)=0 v(xdut.xls_clamp.stack)=0.02687 v(xdut.xls_div.source)=0.7116
+ v(xdut.xls_div.drain)=3.299 v(xdut.xls_div.enable_b)=0 v(xdut.xls_div.stack)=0.02687
+ v(xdut.xls_obs.source)=0.7116 v(xdut.xls_obs.drain)=3.299 v(xdut.xls_obs.enable_b)=0
+ v(xdut.xls_obs.stack)=0.02687 v(xdut.xls_ok.source)=0.0004739 v(xdut.xls_ok.drain)=0.00299
+ v(xdut.xls_ok.enable_b)=0 v(xdut.xls_ok.stack)=3.299 v(xdut.xdet.enable_b)=0
+ v(xdut.xdet.bias_n)=0.2642 v(xdut.xdet.cascode_b)=0.583 v(xdut.xdet.degen)=0.05656
+ v(xdut.xdet.bias_c)=1.328 v(xdut.xdet.lift)=0.5064 v(xdut.xdet.mirror)=2.467
+ v(xdut.xdet.kick)=0.007899 v(xdut.xdet.kick_source)=0.007571 v(xdut.xdet.sense_source)=0.2291
+ v(xdut.xdet.sense_degen)=0.209 v(xdut.xdet.sense_low)=0.06267 v(xdut.xdet.sense)=0.2292
+ v(xdut.xdet.extra)=3.299 v(xdut.xdet.ok_h)=3.299 v(xdut.xdet.ok_b)=0 v(xdut.xdet.nand_mid)=0
+ v(xdut.xcore.xamp_mirror)=2.54 v(xdut.xcore.xamp_tail)=0.2611 v(xdut.xcore.gate)=2.548
+ v(xdut.xcore.xamp_ref_soft)=1.006 v(xdut.xcore.irep)=0.7702 v(xdut.xcore.xamp_assist)=0.08943
+ v(xdut.xcore.xamp_assist_p)=2.883 v(xdut.xcore.xamp_floor_sense)=3.299
+ v(xdut.xcore.xamp_floor_pull)=0 v(xdut.xcore.xamp_keep_high)=0.007916
+ v(xdut.xcore.xamp_keep_low)=0.007178 v(xdut.xcore.xpower_miller)=1.199
+ v(xdut.xcore.xpower_divider_ground)=0.001776 v(xdut.xcore.xpower_clamp_d)=2.548
.elseif (hint_temp > 66)
.nodeset v(vin)=3.299 v(en)=3.299 v(vout)=1.199 v(amp_off)=0 v(clamp)=0 v(div_open)=0 v(ref_obs)=0
+ v(xdut.bgen)=3.299 v(xdut.kick)=0.005442 v(xdut.bgenb)=0 v(xdut.vref)=1.006 v(xdut.ibias)=0.6457
+ v(xdut.bias_ok)=3.299 v(xdut.amp_off_h)=0 v(xdut.clamp_h)=0 v(xdut.div_open_h)=0
+ v(xdut.ref_obs_h)=0 v(xdut.vcore_ok_h)=3.299 v(xdut.ampen)=3.299 v(xdut.ampenb)=0
+ v(xdut.clampon)=0 v(xdut.clamponb)=3.299 v(xdut.divon)=3.299 v(xdut.divonb)=0
+ v(xdut.atonb)=3.299 v(xdut.aton)=0 v(vcore_ok)=1.199 v(xdut.fb)=1.006 v(atest)=0.00337
+ v(xdut.xstart.enl)=0 v(xdut.xstart.top)=1.286 v(xdut.xstart.mid1)=0.003525
+ v(xdut.xstart.mid2)=0.001726 v(xdut.xbg.ca)=2.952 v(xdut.xbg.pg)=2.376 v(xdut.xbg.cb)=2.952
+ v(xdut.xbg.cout)=2.953 v(xdut.xbg.na)=0.5035 v(xdut.xbg.nb)=0.5037 v(xdut.xbg.vraw)=1.006
+ v(xdut.xbg.nbias)=0.6126 v(xdut.xbg.vc)=1.416 v(xdut.xbg.s1)=0.6891 v(xdut.xbg.nb2)=0.3674
+ v(xdut.xbg.d1)=0.7424 v(xdut.xbg.tail)=0.419 v(xdut.xbg.d2)=0.7426 v(xdut.xbg.l1)=2.683
+ v(xdut.xbg.l2)=2.683 v(xdut.xbg.nsink)=0.7409 v(xdut.xbg.sink_ref_source)=0.127
+ v(xdut.xbg.sink_source)=0.1274 v(xdut.xbg.sense)=0.7027 v(xdut.xbg.sense_pd)=2.569
+ v(xdut.xbg.sense_nd)=0.5908 v(xdut.xbg.ks)=0 v(xdut.xbias.ng)=0.5458 v(xdut.xbias.pgb)=2.408
+ v(xdut.xbias.ns)=0.06406 v(xdut.xbias.sx)=0.003332 v(xdut.xbias.kk)=2.408
+ v(xdut.xbias.kick_source)=0 v(xdut.xlogic.en_b)=0 v(xdut.xlogic.nor_ac_stack)=3.299
+ v(xdut.xlogic.nor_ac)=3.299 v(xdut.xlogic.nor_dr_stack)=3.299 v(xdut.xlogic.nor_dr)=3.299
+ v(xdut.xlogic.set_b)=0 v(xdut.xlogic.set_mid1)=0 v(xdut.xlogic.set_mid2)=0
+ v(xdut.xlogic.set)=3.299 v(xdut.xlogic.reset)=0 v(xdut.xlogic.reset_mid)=0
+ v(xdut.xlogic.armed_stack)=3.299 v(xdut.xlogic.armed)=3.299 v(xdut.xlogic.armed_b)=0
+ v(xdut.xlogic.armedb_stack)=3.257 v(xdut.xlogic.amp_keep)=3.299 v(xdut.xlogic.amp_keep_mid)=0
+ v(xdut.xlogic.clamp_keep)=3.299 v(xdut.xlogic.clamp_keep_mid)=0 v(xdut.xlogic.ampen_nand)=0
+ v(xdut.xlogic.ampen_mid1)=0 v(xdut.xlogic.ampen_mid2)=0 v(xdut.xlogic.clampon_mid1)=0
+ v(xdut.xlogic.clampon_mid2)=0 v(xdut.xlogic.divon_mid)=0 v(xdut.xlogic.atonb_mid1)=2.707
+ v(xdut.xlogic.atonb_mid2)=0 v(xdut.xls_amp.source)=0.6808 v(xdut.xls_amp.drain)=3.279
+ v(xdut.xls_amp.enable_b)=0 v(xdut.xls_amp.stack)=0.9047 v(xdut.xls_clamp.source)=0.6808
+ v(xdut.xls_clamp.drain)=3.279 v(xdut.xls_clamp.enable_b)=0 v(xdut.xls_clamp.stack)=0.9047
+ v(xdut.xls_div.source)=0.6808 v(xdut.xls_div.drain)=3.279 v(xdut.xls_div.enable_b)=0
+ v(xdut.xls_div.stack)=0.9047 v(xdut.xls_obs.source)=0.6808 v(xdut.xls_obs.drain)=3.279
+ v(xdut.xls_obs.enable_b)=0 v(xdut.xls_obs.stack)=0.9047 v(xdut.xls_ok.source)=0.0005474
+ v(xdut.xls_ok.drain)=0.003374 v(xdut.xls_ok.enable_b)=0 v(xdut.xls_ok.stack)=3.299
+ v(xdut.xdet.enable_b)=0 v(xdut.xdet.bias_n)=0.1818 v(xdut.xdet.cascode_b)=0.4156
+ v(xdut.xdet.degen)=0.09092 v(xdut.xdet.bias_c)=0.9968 v(xdut.xdet.lift)=0.3102
+ v(xdut.xdet.mirror)=2.553 v(xdut.xdet.kick)=0.00818 v(xdut.xdet.kick_source)=0.007074
+ v(xdut.xdet.sense_source)=0.1946 v(xdut.xdet.sense_degen)=0.1316 v(xdut.xdet.sense_low)=0.1063
+ v(xdut.xdet.sense)=0.1949 v(xdut.xdet.extra)=3.299 v(xdut.xdet.ok_h)=3.299 v(xdut.xdet.ok_b)=0
+ v(xdut.xdet.nand_mid)=0 v(xdut.xcore.xamp_mirror)=2.684 v(xdut.xcore.xamp_tail)=0.3387
+ v(xdut.xcore.gate)=2.696 v(xdut.xcore.xamp_ref_soft)=1.006 v(xdut.xcore.irep)=0.6643
+ v(xdut.xcore.xamp_assist)=0.1181 v(xdut.xcore.xamp_assist_p)=3.069
+ v(xdut.xcore.xamp_floor_sense)=3.298 v(xdut.xcore.xamp_floor_pull)=0
+ v(xdut.xcore.xamp_keep_high)=0.8218 v(xdut.xcore.xamp_keep_low)=0.7931
+ v(xdut.xcore.xpower_miller)=1.199 v(xdut.xcore.xpower_divider_ground)=0.001833
+ v(xdut.xcore.xpower_clamp_d)=2.696
.else
.nodeset v(vin)=3.299 v(en)=3.299 v(vout)=1.2 v(amp_off)=0 v(clamp)=0 v(div_open)=0 v(ref_obs)=0
+ v(xdut.bgen)=3.299 v(xdut.kick)=0.007457 v(xdut.bgenb)=0 v(xdut.vref)=1.007 v(xdut.ibias)=0.6916
+ v(xdut.bias_ok)=3.299 v(xdut.amp_off_h)=0 v(xdut.clamp_h)=0 v(xdut.div_open_h)=0
+ v(xdut.ref_obs_h)=0 v(xdut.vcore_ok_h)=3.299 v(xdut.ampen)=3.299 v(xdut.ampenb)=0
+ v(xdut.clampon)=0 v(xdut.clamponb)=3.299 v(xdut.divon)=3.299 v(xdut.divonb)=0
+ v(xdut.atonb)=3.299 v(xdut.aton)=0 v(vcore_ok)=1.2 v(xdut.fb)=1.007 v(atest)=8.693e-05
+ v(xdut.xstart.enl)=0 v(xdut.xstart.top)=1.348 v(xdut.xstart.mid1)=0.00124
+ v(xdut.xstart.mid2)=0.0001968 v(xdut.xbg.ca)=3.002 v(xdut.xbg.pg)=2.321 v(xdut.xbg.cb)=3.002
+ v(xdut.xbg.cout)=3.002 v(xdut.xbg.na)=0.6212 v(xdut.xbg.nb)=0.6213 v(xdut.xbg.vraw)=1.007
+ v(xdut.xbg.nbias)=0.6809 v(xdut.xbg.vc)=1.598 v(xdut.xbg.s1)=0.783 v(xdut.xbg.nb2)=0.5146
+ v(xdut.xbg.d1)=0.8276 v(xdut.xbg.tail)=0.4597 v(xdut.xbg.d2)=0.8278 v(xdut.xbg.l1)=2.582
+ v(xdut.xbg.l2)=2.583 v(xdut.xbg.nsink)=0.8114 v(xdut.xbg.sink_ref_source)=0.1267
+ v(xdut.xbg.sink_source)=0.1271 v(xdut.xbg.sense)=0.8082 v(xdut.xbg.sense_pd)=2.517
+ v(xdut.xbg.sense_nd)=0.6426 v(xdut.xbg.ks)=0 v(xdut.xbias.ng)=0.6115 v(xdut.xbias.pgb)=2.381
+ v(xdut.xbias.ns)=0.05255 v(xdut.xbias.sx)=0.004291 v(xdut.xbias.kk)=2.381
+ v(xdut.xbias.kick_source)=0 v(xdut.xlogic.en_b)=0 v(xdut.xlogic.nor_ac_stack)=3.299
+ v(xdut.xlogic.nor_ac)=3.299 v(xdut.xlogic.nor_dr_stack)=3.299 v(xdut.xlogic.nor_dr)=3.299
+ v(xdut.xlogic.set_b)=0 v(xdut.xlogic.set_mid1)=0 v(xdut.xlogic.set_mid2)=0
+ v(xdut.xlogic.set)=3.299 v(xdut.xlogic.reset)=0 v(xdut.xlogic.reset_mid)=0
+ v(xdut.xlogic.armed_stack)=3.299 v(xdut.xlogic.armed)=3.299 v(xdut.xlogic.armed_b)=0
+ v(xdut.xlogic.armedb_stack)=0.2756 v(xdut.xlogic.amp_keep)=3.299 v(xdut.xlogic.amp_keep_mid)=0
+ v(xdut.xlogic.clamp_keep)=3.299 v(xdut.xlogic.clamp_keep_mid)=0 v(xdut.xlogic.ampen_nand)=0
+ v(xdut.xlogic.ampen_mid1)=0 v(xdut.xlogic.ampen_mid2)=0 v(xdut.xlogic.clampon_mid1)=0
+ v(xdut.xlogic.clampon_mid2)=0 v(xdut.xlogic.divon_mid)=0 v(xdut.xlogic.atonb_mid1)=2.652
+ v(xdut.xlogic.atonb_mid2)=0 v(xdut.xls_amp.source)=0.7006 v(xdut.xls_amp.drain)=3.299
+ v(xdut.xls_amp.enable_b)=0 v(xdut.xls_amp.stack)=0.215 v(xdut.xls_clamp.source)=0.7006
+ v(xdut.xls_clamp.drain)=3.299 v(xdut.xls_clamp.enable_b)=0 v(xdut.xls_clamp.stack)=0.215
+ v(xdut.xls_div.source)=0.7006 v(xdut.xls_div.drain)=3.299 v(xdut.xls_div.enable_b)=0
+ v(xdut.xls_div.stack)=0.215 v(xdut.xls_obs.source)=0.7006 v(xdut.xls_obs.drain)=3.299
+ v(xdut.xls_obs.enable_b)=0 v(xdut.xls_obs.stack)=0.215 v(xdut.xls_ok.source)=0.0005036
+ v(xdut.xls_ok.drain)=0.00323 v(xdut.xls_ok.enable_b)=0 v(xdut.xls_ok.stack)=3.299
+ v(xdut.xdet.enable_b)=0 v(xdut.xdet.bias_n)=0.2279 v(xdut.xdet.cascode_b)=0.509
+ v(xdut.xdet.degen)=0.07206 v(xdut.xdet.bias_c)=1.186 v(xdut.xdet.lift)=0.4202
+ v(xdut.xdet.mirror)=2.502 v(xdut.xdet.kick)=0.007647 v(xdut.xdet.kick_source)=0.007078
+ v(xdut.xdet.sense_source)=0.1991 v(xdut.xdet.sense_degen)=0.164 v(xdut.xdet.sense_low)=0.08144
+ v(xdut.xdet.sense)=0.1992 v(xdut.xdet.extra)=3.299 v(xdut.xdet.ok_h)=3.299 v(xdut.xdet.ok_b)=0
+ v(xdut.xdet.nand_mid)=0 v(xdut.xcore.xamp_mirror)=2.6 v(xdut.xcore.xamp_tail)=0.2949
+ v(xdut.xcore.gate)=2.609 v(xdut.xcore.xamp_ref_soft)=1.007 v(xdut.xcore.irep)=0.7249
+ v(xdut.xcore.xamp_assist)=0.101 v(xdut.xcore.xamp_assist_p)=3.041
+ v(xdut.xcore.xamp_floor_sense)=3.298 v(xdut.xcore.xamp_floor_pull)=0
+ v(xdut.xcore.xamp_keep_high)=0.03375 v(xdut.xcore.xamp_keep_low)=0.03294
+ v(xdut.xcore.xpower_miller)=1.2 v(xdut.xcore.xpower_divider_ground)=0.001778
+ v(xdut.xcore.xpower_clamp_d)=2.609
.endif
