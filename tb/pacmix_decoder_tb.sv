// Bench of pacmix_decoder. Reset test: PD asserted before any CK edge must clear every output to a
// known 0 (an X or Z output fails). Then every code in order and a fixed-seed random run, each
// checked against the reference thermometer two CK rises after it was sent; then power-down, where
// CK parks high (CK = CLK or PD) and CODE keeps changing, and T and B must read the cleared word.
// Prints 'failures = N' (the decoder_bench row) and 'checks = N'.
`timescale 1ns / 1ps
module pacmix_decoder_tb;
  logic        ck, pd;
  logic [7:0]  code;
  logic [14:0] t;
  logic [3:0]  b;
  integer      failures, checks, seed;
  logic [7:0]  sent [$];

  pacmix_decoder dut (.CK(ck), .PD(pd), .CODE(code), .T(t), .B(b));

  function automatic logic [18:0] expect_of(input logic [7:0] c);
    logic [14:0] th;
    for (int i = 0; i < 15; i++) th[i] = (c[7:4] > i);
    return {c[3:0], th};
  endfunction

  // the cleared word, with no X or Z on any output
  task automatic check_cleared(input string what);
    checks = checks + 1;
    if ((^{b, t} === 1'bx) || ({b, t} !== 19'd0)) begin
      failures = failures + 1;
      if (failures < 10) $display("FAIL %s: T=%b B=%b, not the cleared word", what, t, b);
    end
  endtask

  task automatic check(input logic [7:0] c, input string what);
    checks = checks + 1;
    if ({b, t} !== expect_of(c)) begin
      failures = failures + 1;
      if (failures < 10) $display("FAIL %s: code %0d gave T=%b B=%b", what, c, t, b);
    end
  endtask

  // One CK period of 4.444 ns, starting just after a rise: CODE changes 1 ns after the rise; T and B
  // are checked 0.1 ns before the next rise, where they hold the code sent two periods earlier.
  task automatic cycle(input logic [7:0] next);
    #1.0 code = next;
    sent.push_back(next);
    #1.222 ck = 1'b0;
    #2.122 if (sent.size() > 2) check(sent.pop_front(), "running");
    #0.1 ck = 1'b1;
  endtask

  initial begin
    failures = 0; checks = 0; seed = 20261219;
    // RESET
    ck = 1'b1; pd = 1'b0; code = 8'd0;
    #1.0 pd = 1'b1;
    #1.0 check_cleared("reset");
    #2.0 pd = 1'b0;
    #0.444;
    for (int n = 0; n < 256; n++) cycle(n[7:0]);
    for (int n = 0; n < 2000; n++) cycle($urandom(seed) % 256);
    // POWER-DOWN
    #1.0 pd = 1'b1;
    for (int n = 0; n < 50; n++) begin
      #2.222 code = $urandom(seed) % 256;
      #2.222 check_cleared("power-down");
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
