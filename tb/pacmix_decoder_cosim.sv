// The decoder's gate netlist as one d_cosim instance in the channel's decks.
`timescale 1ns / 1ps
module pacmix_decoder_cosim (
    input  wire [9:0]  in,      // {CK, PD, CODE[7:0]}
    output wire [18:0] out      // ~{B[3:0], T[14:0]}
);
  wire [14:0] t;
  wire [3:0]  b;

  pacmix_decoder decoder (.CK(in[9]), .PD(in[8]), .CODE(in[7:0]), .T(t), .B(b));

  // Inverted for the bench's inv_1 drivers: a dac_bridge with its levels reversed jumps without
  // its ramp.
  assign out = ~{b, t};
endmodule
