`timescale 1ns / 1ps

// record: the model's VOUT over the whole grid of supply and load
module grid;
  real  vin, iload, vout, atest;
  logic en, vcore_ok;

  bantel dut (
    .vin(vin), .iload(iload), .cload(100.0e-12), .en(en),
    .amp_off(1'b0), .clamp(1'b0), .div_open(1'b0), .ref_obs(1'b0),
    .tester_on(1'b0), .tester_v(0.0),
    .vout(vout), .vcore_ok(vcore_ok), .atest(atest)
  );

  real loads[10] = '{10.0e-6, 20.0e-6, 50.0e-6, 100.0e-6, 200.0e-6, 500.0e-6, 1.0e-3, 2.0e-3, 3.5e-3, 5.0e-3};

  initial begin
    en = 1'b0;
    vin = 1.6;
    iload = 10.0e-6;
    #1000 en = 1'b1;
    #100000;
    for (int step = 0; step <= 20; step++) begin
      vin = 1.6 + 0.1 * step;
      for (int index = 0; index < 10; index++) begin
        iload = loads[index];
        #50000 $display("grid %0.2f %0.6e %0.6f", vin, iload, vout);
      end
    end
    $finish;
  end
endmodule
