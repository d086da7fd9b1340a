// pacmix_decoder: CODE[7:0] to the 19 cell controls of the Pacmix I channel.
// CODE[7:4] becomes a 15-bit thermometer T (T[i] = CODE[7:4] > i) for the unary cells, CODE[3:0]
// passes as B for the binary cells (B[3] drives k=8). Two register stages on CK rise: the input
// register, then the output register, so T and B come straight from flops and change once, just
// after CK rise; the cells' retiming latches release them at CK fall (design review R6).
// CK is the gated clock of pacmix_clkgate (CLK or PD); the decoder gates no clock of its own.
// PD gates each CODE bit at the first cell, with nothing ahead of it, so a CODE that keeps
// changing in power-down moves no node of the decoder (second review, case 2).
// Interface timing (second review, case 1): CODE is captured at CK rise, which follows CLK rise
// by the clock gate's delay plus the decoder's clock tree; CODE must be held past that, so the
// user's CODE setup and hold are specified against CLK rise at the pins (see the README).
module pacmix_decoder (
    input  logic        CK,
    input  logic        PD,
    input  logic [7:0]  CODE,
    output logic [14:0] T,
    output logic [3:0]  B
);
  logic [7:0] code_g;   // CODE, forced low in power-down
  logic [7:0] code_q;   // input register

  assign code_g = CODE & {8{~PD}};

  always_ff @(posedge CK) code_q <= code_g;

  always_ff @(posedge CK) begin
    for (int i = 0; i < 15; i++) T[i] <= (code_q[7:4] > i);
    B <= code_q[3:0];
  end
endmodule
