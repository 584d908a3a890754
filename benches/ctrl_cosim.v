`timescale 1ns / 1ps

// the synthesised controller as one d_cosim instance; the first bit of each vector in the
// deck is the most significant one here
module ctrl_cosim (
  input  [4:0] pins_in,
  output [4:0] pins_out
);

  bantel_ctrl ctrl (
    .tclk(pins_in[4]),
    .tsel(pins_in[3]),
    .tdi(pins_in[2]),
    .por_n(pins_in[1]),
    .vcore_ok(pins_in[0]),
    .tdo(pins_out[4]),
    .amp_off(pins_out[3]),
    .clamp(pins_out[2]),
    .div_open(pins_out[1]),
    .ref_obs(pins_out[0])
  );

endmodule
