// Harness of the real-number model: codes in, the differential output current out, one error set chosen at run time.
module pacmix_model_tb;
  logic clk = 0;
  logic [18:0] word = '0;
  logic [4:0] run_clock;
  real i_p [5], i_n [5];
  real v_p [5], v_n [5];         // output levels, for a look in a waveform
  int variant;

  // VARIANTS
  // all sources, none, then each alone; only the chosen one is clocked
  pacmix_model #(.MISMATCH(1), .IMPEDANCE(1), .SKEW(1)) all_on (
    .clk(run_clock[0]), .word(word), .i_p(i_p[0]), .i_n(i_n[0]), .v_p(v_p[0]), .v_n(v_n[0]));
  pacmix_model #(.MISMATCH(0), .IMPEDANCE(0), .SKEW(0)) none (
    .clk(run_clock[1]), .word(word), .i_p(i_p[1]), .i_n(i_n[1]), .v_p(v_p[1]), .v_n(v_n[1]));
  pacmix_model #(.MISMATCH(1), .IMPEDANCE(0), .SKEW(0)) mismatch_only (
    .clk(run_clock[2]), .word(word), .i_p(i_p[2]), .i_n(i_n[2]), .v_p(v_p[2]), .v_n(v_n[2]));
  pacmix_model #(.MISMATCH(0), .IMPEDANCE(1), .SKEW(0)) impedance_only (
    .clk(run_clock[3]), .word(word), .i_p(i_p[3]), .i_n(i_n[3]), .v_p(v_p[3]), .v_n(v_n[3]));
  pacmix_model #(.MISMATCH(0), .IMPEDANCE(0), .SKEW(1)) skew_only (
    .clk(run_clock[4]), .word(word), .i_p(i_p[4]), .i_n(i_n[4]), .v_p(v_p[4]), .v_n(v_n[4]));

  assign run_clock = clk ? 5'b1 << variant : 5'b0;

  // thermometer of CODE[7:4], binary CODE[3:0], as the decoder gives them
  function automatic logic [18:0] decode(input int code);
    logic [18:0] d;
    for (int i = 0; i < 15; i++) d[i] = (code >> 4) > i;
    d[18:15] = code[3:0];
    return d;
  endfunction

  initial begin
    string codes_path, out_path, sources;
    int fd, out, got, code, first, decimate, points;
    int codes [$];
    real sum;
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "pacmix_model_tb: no +codes=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "pacmix_model_tb: no +out=FILE");
    if (!$value$plusargs("first=%d", first)) first = 0;
    if (!$value$plusargs("points=%d", points)) points = 256;
    if (!$value$plusargs("decimate=%d", decimate)) decimate = 1;
    if (!$value$plusargs("sources=%s", sources)) sources = "all";
    if (sources == "all") variant = 0;
    else if (sources == "none") variant = 1;
    else if (sources == "mismatch") variant = 2;
    else if (sources == "impedance") variant = 3;
    else if (sources == "skew") variant = 4;
    else $fatal(1, "pacmix_model_tb: +sources=%s is none of all, none, mismatch, impedance, skew", sources);
    if (decimate < 1 || points % decimate != 0) $fatal(1, "pacmix_model_tb: decimate %0d does not divide %0d", decimate, points);

    fd = $fopen(codes_path, "r");
    if (fd == 0) $fatal(1, "pacmix_model_tb: cannot open %s", codes_path);
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%d", code);
      if (got != 1) break;
      if (code < 0 || code > 255) $fatal(1, "pacmix_model_tb: code %0d in %s is out of range", code, codes_path);
      codes.push_back(code);
    end
    $fclose(fd);
    if (codes.size() <= first) $fatal(1, "pacmix_model_tb: %s holds %0d codes, none past sample %0d", codes_path, codes.size(), first);

    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "pacmix_model_tb: cannot write %s", out_path);
    for (int n = 0; n < codes.size(); n++) begin
      word = decode(codes[n]);
      sum = 0.0;
      for (int k = 0; k < points; k++) begin
        #1 clk = 1;
        #1 clk = 0;
        sum += i_p[variant] - i_n[variant];
        if ((k + 1) % decimate == 0) begin
          if (n >= first) $fwrite(out, "%.9e\n", sum / decimate);
          sum = 0.0;
        end
      end
    end
    $fclose(out);
    $finish;
  end
endmodule
