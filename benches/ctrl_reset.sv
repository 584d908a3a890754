`timescale 1ns / 1ps

// reset test: every output known once vcore_ok has been low, whatever the other inputs were
module ctrl_reset;
  logic tclk, tsel, tdi, por_n, vcore_ok;
  logic tdo, amp_off, clamp, div_open, ref_obs;
  int unknown = 0, samples = 0;

  bantel_ctrl ctrl (
    .tclk(tclk), .tsel(tsel), .tdi(tdi), .por_n(por_n), .vcore_ok(vcore_ok), .tdo(tdo),
    .amp_off(amp_off), .clamp(clamp), .div_open(div_open), .ref_obs(ref_obs)
  );

  task automatic sample();
    logic [4:0] outputs;
    outputs = {tdo, amp_off, clamp, div_open, ref_obs};
    samples++;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
  endtask

  initial begin
    // in reset, with the clock and the port still unknown
    tclk = 1'bx;
    tsel = 1'bx;
    tdi = 1'bx;
    por_n = 1'bx;
    vcore_ok = 1'b0;
    #50 sample();
    tclk = 1'b0;
    repeat (4) begin
      #50 tclk = 1'b1;
      #50 tclk = 1'b0;
      sample();
    end

    // out of reset, port idle
    tsel = 1'b0;
    tdi = 1'b0;
    por_n = 1'b1;
    #20 vcore_ok = 1'b1;
    repeat (40) begin
      #50 tclk = 1'b1;
      #50 tclk = 1'b0;
      sample();
    end

    // a core reset alone
    por_n = 1'b0;
    repeat (4) begin
      #50 tclk = 1'b1;
      #50 tclk = 1'b0;
      sample();
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
