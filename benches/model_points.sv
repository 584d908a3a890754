`timescale 1ns / 1ps

// the real-number model at the model bench's points of supply and load
module model_points;
  real  vin, iload, vout, atest;
  logic en, vcore_ok;

  bantel dut (
    .vin(vin), .iload(iload), .cload(100.0e-12), .en(en),
    .amp_off(1'b0), .clamp(1'b0), .div_open(1'b0), .ref_obs(1'b0),
    .tester_on(1'b0), .tester_v(0.0),
    .vout(vout), .vcore_ok(vcore_ok), .atest(atest)
  );

  real supplies[6] = '{3.6, 3.6, 3.6, 1.6, 1.6, 1.6};
  real loads[6] = '{1.0e-3, 5.0e-3, 10.0e-6, 5.0e-3, 1.0e-3, 10.0e-6};

  initial begin
    en = 1'b0;
    vin = 3.3;
    iload = 1.0e-3;
    #1000 en = 1'b1;
    #200000;
    for (int point = 0; point < 6; point++) begin
      vin = supplies[point];
      iload = loads[point];
      #200000 $display("point %0.2f %0.6e %0.6f", vin, iload, vout);
    end
    $finish;
  end
endmodule
