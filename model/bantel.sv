`timescale 1ns / 1ps

// Real-number model of the Bantel regulator for the chip's simulations.
// Every parameter is one corner and temperature of the block benches that the model bench
// runs (benches/model.py); the defaults are its run at tt, 27 C. Supply-dependent figures
// are measured at vin_low_v and vin_high_v and interpolated in between.
module bantel #(
  // supply points of the block benches
  parameter real vin_low_v = 1.6,
  parameter real vin_high_v = 3.6,

  // reference: bandgap output, its start after enable, and the bias reference's ready time
  parameter real vref_low_v = 1.0067,
  parameter real vref_high_v = 1.0069,
  parameter real reference_settle_s = 12.0e-6,
  parameter real bias_ready_s = 3.0e-6,

  // feedback divider: tap over output, and its resistance from VOUT to ground
  parameter real divider_ratio = 0.83871,
  parameter real divider_resistance_ohm = 24.0e3,

  // error amplifier, referred to its input at 1 mA: offset from vref, and gate over input
  parameter real offset_low_v = 0.0,
  parameter real offset_high_v = 0.0,
  parameter real gain_low = 300.0,
  parameter real gain_high = 300.0,

  // pass device: gate drive (VIN - gate) and on-resistance at the currents of 10 uA, 1 mA
  // and 5 mA of load with the divider, and at the amplifier's lowest gate (the floor)
  parameter real drive_light_low_v = 0.70,
  parameter real drive_mid_low_v = 0.85,
  parameter real drive_full_low_v = 1.00,
  parameter real drive_floor_low_v = 1.20,
  parameter real ron_light_low_ohm = 5.0e3,
  parameter real ron_mid_low_ohm = 380.0,
  parameter real ron_full_low_ohm = 78.0,
  parameter real ron_floor_low_ohm = 40.0,
  parameter real drive_light_high_v = 0.70,
  parameter real drive_mid_high_v = 0.85,
  parameter real drive_full_high_v = 1.00,
  parameter real drive_floor_high_v = 3.00,
  parameter real ron_light_high_ohm = 40.0e3,
  parameter real ron_mid_high_ohm = 2.3e3,
  parameter real ron_full_high_ohm = 470.0,
  parameter real ron_floor_high_ohm = 20.0,

  // VCORE detector trips and the VCORE at which the level shifters let go of a held line
  parameter real vcore_ok_rise_v = 0.65,
  parameter real vcore_ok_fall_v = 0.52,
  parameter real shifter_release_v = 0.24,

  // Not from a block bench: the closed loop's settling, which no DC figure depends on,
  // and the output's own capacitance beside the load's
  parameter real loop_time_constant_s = 2.0e-6,
  parameter real internal_capacitance_f = 20.0e-12,
  parameter real step_ns = 10.0
) (
  input  real  vin,
  input  real  iload,
  input  real  cload,
  input  logic en,
  input  logic amp_off,
  input  logic clamp,
  input  logic div_open,
  input  logic ref_obs,
  input  logic tester_on,
  input  real  tester_v,
  output real  vout,
  output logic vcore_ok,
  output real  atest
);

  function automatic real between(real low, real high, real share);
    return low + (high - low) * share;
  endfunction

  function automatic real supply_share(real supply);
    real share;
    share = (supply - vin_low_v) / (vin_high_v - vin_low_v);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    return share;
  endfunction

  // gate drive the pass device needs for a current, by straight lines in ln(current)
  // between the measured points; the currents are those points' VIN - VOUT over Ron
  function automatic real drive_for(real current, real share, real headroom);
    real drive[4], ln_current[4];
    real ln_wanted;
    int k;
    drive[0] = between(drive_light_low_v, drive_light_high_v, share);
    drive[1] = between(drive_mid_low_v, drive_mid_high_v, share);
    drive[2] = between(drive_full_low_v, drive_full_high_v, share);
    drive[3] = between(drive_floor_low_v, drive_floor_high_v, share);
    ln_current[0] = $ln(headroom / between(ron_light_low_ohm, ron_light_high_ohm, share));
    ln_current[1] = $ln(headroom / between(ron_mid_low_ohm, ron_mid_high_ohm, share));
    ln_current[2] = $ln(headroom / between(ron_full_low_ohm, ron_full_high_ohm, share));
    ln_current[3] = $ln(headroom / between(ron_floor_low_ohm, ron_floor_high_ohm, share));
    ln_wanted = $ln(current);
    k = 0;
    while (k < 2 && ln_wanted > ln_current[k + 1]) k++;
    return drive[k] + (drive[k + 1] - drive[k]) * (ln_wanted - ln_current[k])
                      / (ln_current[k + 1] - ln_current[k]);
  endfunction

  // regulated output:  fb = vref + offset - (drive - drive at 1 mA) / gain,  vout = fb / ratio,
  // unless the pass device at the amplifier's floor cannot carry the current (dropout)
  function automatic real regulated(real supply, real load, real reference, logic divided);
    real share, ratio, headroom, pass_current, drive, feedback, output_v, ron_floor;
    share = supply_share(supply);
    ratio = divided ? divider_ratio : 1.0;
    output_v = reference / ratio;
    headroom = between(vin_low_v, vin_high_v, share) - output_v;
    pass_current = load + (divided ? output_v / divider_resistance_ohm : 0.0);
    ron_floor = between(ron_floor_low_ohm, ron_floor_high_ohm, share);
    if (headroom <= pass_current * ron_floor || pass_current <= 0.0)
      return supply - pass_current * ron_floor;
    drive = drive_for(pass_current, share, headroom);
    feedback = reference + between(offset_low_v, offset_high_v, share)
               - (drive - between(drive_mid_low_v, drive_mid_high_v, share))
                 / between(gain_low, gain_high, share);
    output_v = feedback / ratio;
    if (supply - output_v < pass_current * ron_floor)
      output_v = supply - pass_current * ron_floor;
    return output_v;
  endfunction

  // state
  real    vref_now, enabled_s, dt, settling, capacitance, drain, target;
  logic   bias_ok, lines_live, armed, amp_on, clamp_on, divided, observe;

  initial begin
    vout = 0.0;
    vref_now = 0.0;
    enabled_s = 0.0;
    vcore_ok = 1'b0;
    armed = 1'b0;
    atest = 0.0;
  end

  always #(step_ns) begin
    dt = step_ns * 1.0e-9;

    // reference and bias after enable
    if (en) enabled_s += dt;
    else enabled_s = 0.0;
    // the reference heads for its level while enabled and for zero while not, within 1 % in
    // reference_settle_s
    settling = 1.0 - $exp(-dt * $ln(100.0) / reference_settle_s);
    vref_now += ((en ? between(vref_low_v, vref_high_v, supply_share(vin)) : 0.0) - vref_now) * settling;
    bias_ok = en && enabled_s >= bias_ready_s;

    // test lines read as normal while EN is low or below the shifters' release; the macro
    // arms with vcore_ok high and every line low, and disarms on vcore_ok alone
    lines_live = en && vout >= shifter_release_v;
    if (!vcore_ok) armed = 1'b0;
    else if (!(lines_live && (amp_off || clamp || div_open || ref_obs))) armed = 1'b1;
    amp_on = bias_ok && !(armed && lines_live && amp_off);
    clamp_on = !bias_ok || (armed && lines_live && clamp);
    divided = !(armed && lines_live && div_open);
    observe = armed && lines_live && ref_obs;

    // output
    capacitance = cload + internal_capacitance_f;
    drain = iload * ((vout > 0.0) ? ($exp(2.0 * vout / 0.1) - 1.0) / ($exp(2.0 * vout / 0.1) + 1.0) : 0.0)
            + (divided ? vout / divider_resistance_ohm : 0.0);
    if (tester_on)
      vout = tester_v;
    else if (amp_on && !clamp_on) begin
      target = regulated(vin, iload, vref_now, divided);
      if (target >= vout)
        vout += (target - vout) * (1.0 - $exp(-dt / loop_time_constant_s));
      else if (vout - drain * dt / capacitance > target)
        vout -= drain * dt / capacitance;
      else
        vout = target;
    end else begin
      vout -= drain * dt / capacitance;
      if (vout < 0.0) vout = 0.0;
    end

    // detector, which reports VCORE alone, and test pin
    if (vout < vcore_ok_fall_v) vcore_ok = 1'b0;
    else if (vout > vcore_ok_rise_v) vcore_ok = 1'b1;
    atest = observe ? vref_now : 0.0;
  end

endmodule
