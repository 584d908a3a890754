* controller on VCORE
* The synthesised netlist runs in Icarus. Its reset input is held low for the first
* microsecond, as start-up would have left it. Both bridge thresholds sit at half of VCORE,
* because an unknown input on a clock edge makes the kit's flip-flop models unknown. The
* bridges take 0.1 ns in and give 0.2 ns edges out, in place of XSPICE's 1 ns.
vpor por_n vout 0
vreset_hold ok_enable 0 pwl(0 0 1u 0 1.01u 1)
bok ctrl_ok 0 v = v(vcore_ok) * v(ok_enable)
bhalf half 0 v = 0.5 * v(vout)
ain [%vd(tclk half) %vd(tsel half) %vd(tdi half) %vd(por_n half) %vd(ctrl_ok half)]
+ [tclk_d tsel_d tdi_d por_d ok_d] ctrl_inputs
actrl [tclk_d tsel_d tdi_d por_d ok_d] [tdo_d amp_d clamp_d div_d obs_d] ctrl_gates
aout [tdo_d amp_d clamp_d div_d obs_d] [tdo_state amp_state clamp_state div_state obs_state] ctrl_outputs
.model ctrl_inputs adc_bridge in_low=0 in_high=0 rise_delay=0.1n fall_delay=0.1n
.model ctrl_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_cosim.vvp"]
.model ctrl_outputs dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n

* test lines at VCORE level
bamp amp_drive 0 v = v(vout) * v(amp_state)
bclamp clamp_drive 0 v = v(vout) * v(clamp_state)
bdiv div_drive 0 v = v(vout) * v(div_state)
bobs obs_drive 0 v = v(vout) * v(obs_state)
rl1 amp_drive amp_off 1k
rl2 clamp_drive clamp 1k
rl3 div_drive div_open 1k
rl4 obs_drive ref_obs 1k
