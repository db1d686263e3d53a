// Decoder wrapper for d_cosim

`timescale 1ns / 1ps

// The Verilated model lists its ports by width, so the inputs arrive as one
// vector, in = {fine[6:0], en, ref_clk}. The lines leave as eight row vectors
// of at most 16 bits because the vlnggen shim tests output bits with int
// shifts and can't read wide words, so a single 127-bit port doesn't build.
module decoder_cosim (
  input  logic [8:0]  in,
  output logic [15:0] row0,
  output logic [15:0] row1,
  output logic [15:0] row2,
  output logic [15:0] row3,
  output logic [15:0] row4,
  output logic [15:0] row5,
  output logic [15:0] row6,
  output logic [14:0] row7
);

  logic [126:0] th;

  decoder core (
    .ref_clk (in[0]),
    .en      (in[1]),
    .fine    (in[8:2]),
    .th      (th)
  );

  assign {row7, row6, row5, row4, row3, row2, row1, row0} = th;

endmodule
