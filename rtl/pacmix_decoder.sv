// Binary-to-thermometer decoder with retiming for the Pacmix I channel.
module pacmix_decoder (
    input  logic        CK,     // CLK or PD from pacmix_clkgate: parked high in power-down
    input  logic        PD,
    input  logic [7:0]  CODE,
    output logic [14:0] T,      // unary cells, T[i] = CODE[7:4] > i
    output logic [3:0]  B       // binary cells, B[3] drives k = 8
);
  logic [7:0] code_gated;
  logic [7:0] code_q;

  // PD gates each CODE bit at the first cell, so a CODE that keeps changing in power-down moves
  // no node of the decoder past it (R11). The cell is placed by hand: and2b_1 takes CODE on B, one
  // gate of its NAND stack, and PD on the inverted input A_N, so with PD high CODE switches no
  // inverter and no output; the flow keeps it and buffers nothing ahead of it (flow/dont_touch.tcl).
  for (genvar i = 0; i < 8; i++) begin : gate
    sky130_fd_sc_hd__and2b_1 code_gate (.A_N(PD), .B(CODE[i]), .X(code_gated[i]));
  end

  // input register, cleared by PD
  always_ff @(posedge CK or posedge PD)
    if (PD) code_q <= '0;
    else    code_q <= code_gated;

  // Output register, cleared by PD: every output is known in power-down. T and B come straight
  // from flops and change once, just after CK rise; the cells' retiming latches release them at
  // CK fall (R6).
  always_ff @(posedge CK or posedge PD)
    if (PD) begin
      T <= '0;
      B <= '0;
    end else begin
      for (int i = 0; i < 15; i++) T[i] <= (code_q[7:4] > i);
      B <= code_q[3:0];
    end
endmodule
