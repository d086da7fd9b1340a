// sky130_fd_sc_hd__dfrtp_1 as its behaviour, for the decoder's d_cosim build under Verilator (make
// decoder), which takes it in place of the kit's model (-DSKY130_FD_SC_HD__DFRTP_1_V): the kit's flop
// is a sequential UDP, which Verilator evaluates without non-blocking semantics, so a flop fed by a
// flop took the new value at the same edge (B a period early). The same function: Q takes D at CLK
// rise, and RESET_B low clears it.
module sky130_fd_sc_hd__dfrtp_1 (Q, CLK, D, RESET_B);
  output reg Q;
  input      CLK;
  input      D;
  input      RESET_B;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else          Q <= D;
endmodule
