`timescale 1ns / 1ps

// record: start-up after EN over repeated toggles of EN, at both ends of supply and load
module startup;
  real  vin, iload, vout, atest;
  logic en, vcore_ok;

  bantel dut (
    .vin(vin), .iload(iload), .cload(100.0e-12), .en(en),
    .amp_off(1'b0), .clamp(1'b0), .div_open(1'b0), .ref_obs(1'b0),
    .tester_on(1'b0), .tester_v(0.0),
    .vout(vout), .vcore_ok(vcore_ok), .atest(atest)
  );

  // EN low for each of these times, then high for 100 us
  real off_us[5] = '{0.5, 2.0, 10.0, 50.0, 200.0};
  real supplies[2] = '{1.6, 3.6};
  real loads[2] = '{10.0e-6, 5.0e-3};

  real final_v, peak_v, settle_us;
  real samples[1000];

  initial begin
    en = 1'b0;
    #1000;
    foreach (supplies[s]) foreach (loads[l]) foreach (off_us[o]) begin
      vin = supplies[s];
      iload = loads[l];
      en = 1'b0;
      #(off_us[o] * 1000.0);
      en = 1'b1;
      peak_v = 0.0;
      for (int index = 0; index < 1000; index++) begin
        #100 samples[index] = vout;
        if (vout > peak_v) peak_v = vout;
      end

      // settled from the last sample outside 2 % of the final value
      final_v = vout;
      settle_us = 0.0;
      for (int index = 0; index < 1000; index++)
        if (samples[index] < 0.98 * final_v || samples[index] > 1.02 * final_v) settle_us = 0.1 * (index + 1);
      $display("toggle %0.1f %0.6e %0.1f %0.5f %0.5f %0.1f", vin, iload, off_us[o], final_v, peak_v, settle_us);
    end
    $finish;
  end
endmodule
