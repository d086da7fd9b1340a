// The decoder's gate netlist as one d_cosim instance in the channel's decks (Verilator, make decoder).
`timescale 1ns / 1ps
module pacmix_decoder_cosim (
    input  wire [9:0]  in,      // {CK, PD, CODE[7:0]}
    output wire [18:0] out      // ~{B[3:0], T[14:0]}
);
  wire [14:0] t;
  wire [3:0]  b;

  pacmix_decoder decoder (.CK(in[9]), .PD(in[8]), .CODE(in[7:0]), .T(t), .B(b));

  // BENCH START
  // Until the output register first fills, its flops hold no data yet (arbitrary levels in a
  // two-state simulator): the bench starts the outputs at the word of the CODE applied from t = 0
  // (as if that code had run for two periods before), so a deck's first record does not follow an
  // arbitrary word. PD clears both registers, so once it has been high the outputs are known.
  wire [3:0] code_hi = in[7:4];
  wire [3:0] code_lo = in[3:0];
  function automatic logic [18:0] word_of(input logic [3:0] hi, input logic [3:0] lo);
    for (int i = 0; i < 15; i++) word_of[i] = (hi > i);
    word_of[18:15] = lo;
  endfunction
  logic       pd_seen = 1'b0;
  logic [1:0] rises = 2'd0;
  always_latch if (in[8]) pd_seen = 1'b1;
  always @(posedge in[9]) if (rises != 2'd2) rises <= rises + 2'd1;
  wire filled = pd_seen | (rises == 2'd2);
  // the CODE applied at the start, held from CK's first rise on (CODE moves on after it)
  logic [18:0] first_word = 19'd0;
  always @(posedge in[9]) if (rises == 2'd0) first_word <= word_of(code_hi, code_lo);
  wire [18:0] start_word = (rises == 2'd0) ? word_of(code_hi, code_lo) : first_word;

  // Inverted for the bench's inv_1 drivers: a dac_bridge with its levels reversed jumps without
  // its ramp.
  assign out = filled ? ~{b, t} : ~start_word;
endmodule
