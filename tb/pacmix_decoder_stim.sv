// Stimulus run of pacmix_decoder for the channel's decks (make stimuli): reads one line 'PD CODE'
// (hex) per CLK period from +codes=FILE, clocks the decoder with CK = CLK or PD as pacmix_clkgate
// does, and writes T and B after each CLK rise to +out=FILE, one line a period: 'n T B' in binary.
// Two periods of the first line's code run before period 0, so the registers hold real data at 0.
`timescale 1ns / 1ps
module pacmix_decoder_stim;
  logic        clk, pd, ck;
  logic [7:0]  code;
  logic [14:0] t;
  logic [3:0]  b;
  integer      in, out, n, got, pd_in, code_in;
  string       codes_file, out_file;

  assign ck = clk | pd;
  pacmix_decoder dut (.CK(ck), .PD(pd), .CODE(code), .T(t), .B(b));

  initial begin
    if (!$value$plusargs("codes=%s", codes_file) || !$value$plusargs("out=%s", out_file)) begin
      $display("usage: +codes=FILE +out=FILE");
      $fatal(1);
    end
    in = $fopen(codes_file, "r");
    out = $fopen(out_file, "w");
    if (in == 0 || out == 0) $fatal(1, "cannot open %s or %s", codes_file, out_file);
    got = $fscanf(in, "%h %h\n", pd_in, code_in);
    if (got != 2) $fatal(1, "%s: first line does not parse", codes_file);
    clk = 1'b0; pd = 1'b0; code = code_in[7:0];
    repeat (2) begin
      #2.222 clk = 1'b1;
      #2.222 clk = 1'b0;
    end
    n = 0;
    while (got == 2) begin
      pd = pd_in[0];
      #1.0 code = code_in[7:0];    // the user's CODE for the next capture
      #1.222 clk = 1'b1;           // period n's CLK rise (at the deck's tclk0 + n Ts)
      #0.5 $fdisplay(out, "%0d %b %b", n, t, b);
      #1.722 clk = 1'b0;
      n = n + 1;
      got = $fscanf(in, "%h %h\n", pd_in, code_in);
    end
    $fclose(out);
    $finish;
  end
endmodule
