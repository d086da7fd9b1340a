// Real-number model of the Pacmix I channel: 19 current cells, steered by their data and commutated by the LO, into the loads.
module pacmix_model #(
  parameter bit MISMATCH  = 1,    // unit errors of the cells
  parameter bit IMPEDANCE = 1,    // output conductance of the cells
  parameter bit SKEW      = 1     // LO driver's P/N skew and duty
) (
  input  logic        clk,        // one time step
  input  logic [18:0] word,       // D[18:0] = T[14:0], B[3:0] of the sample, held through it
  output real         i_p,        // current drawn from OUTP
  output real         i_n,        // current drawn from OUTN
  output real         v_p,
  output real         v_n
);

  localparam int CELLS = 19;
  localparam int TABLE = 128;     // commutation points an LO period
  localparam real TS = 1.0 / 225.0e6;
  localparam real T_LO = TS / 4.0;

  // TIME STEP
  int  points = 256;              // steps a sample (+points=N)
  real step_time = TS / 256;

  // PARAMETERS AT THE CORNER
  real vdd;
  real v_ref;                     // output level of cell_current
  real r_load;                    // each load, terminal to terminal
  real r_carrier;                 // each side's share of the differential resistance at the carrier
  real data_edge;                 // 0-100% ramp of the data pairs' steering
  real lo_delay;                  // data crossing to the next LOP rise
  // Commutation: a data-1 cell's current into OUTP and OUTN over one LO period from LOP's rise, against
  // its mean, from a cell run on the LO driver's own waveforms. The quad starves at each crossing and its
  // source nodes give the charge back after it, which a plain steering ramp leaves out (0.5 dB of sideband).
  real commutation_p [TABLE];
  real commutation_n [TABLE];
  real cell_current [CELLS];      // at v_ref, no unit error
  real cell_conductance [CELLS];
  real unit_error [CELLS];

  // PARAMETER FILE
  // name value lines; a cell line is: cell index weight current conductance unit_error;
  // a commutation line is: commutation index into_p into_n
  task automatic load_parameters(input string path);
    int fd, got, index;
    logic [5:0] seen;
    logic [TABLE-1:0] table_seen;
    string name;
    real value;
    bit [CELLS-1:0] cells_seen;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pacmix_model: cannot open the parameter file %s", path);
    seen = 0;
    cells_seen = '0;
    table_seen = '0;
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%s", name);
      if (got != 1) break;
      if (name == "cell") begin
        int w;
        real current, conductance, error;
        got = $fscanf(fd, "%d %d %f %f %f", index, w, current, conductance, error);
        if (got != 5 || index < 0 || index >= CELLS)
          $fatal(1, "pacmix_model: a cell line of %s does not parse", path);
        if (w != (index < 15 ? 16 : 1 << (index - 15)))
          $fatal(1, "pacmix_model: cell %0d of %s has weight %0d", index, path, w);
        cell_current[index] = current;
        cell_conductance[index] = conductance;
        unit_error[index] = error;
        cells_seen[index] = 1'b1;
      end else if (name == "commutation") begin
        real into_p, into_n;
        got = $fscanf(fd, "%d %f %f", index, into_p, into_n);
        if (got != 3 || index < 0 || index >= TABLE)
          $fatal(1, "pacmix_model: a commutation line of %s does not parse", path);
        commutation_p[index] = into_p;
        commutation_n[index] = into_n;
        table_seen[index] = 1'b1;
      end else begin
        got = $fscanf(fd, "%f", value);
        if (got != 1) $fatal(1, "pacmix_model: %s of %s has no value", name, path);
        if (name == "vdd") begin vdd = value; seen[0] = 1'b1; end
        else if (name == "v_ref") begin v_ref = value; seen[1] = 1'b1; end
        else if (name == "r_load") begin r_load = value; seen[2] = 1'b1; end
        else if (name == "r_carrier") begin r_carrier = value; seen[3] = 1'b1; end
        else if (name == "data_edge") begin data_edge = value; seen[4] = 1'b1; end
        else if (name == "lo_delay") begin lo_delay = value; seen[5] = 1'b1; end
        else $fatal(1, "pacmix_model: %s in %s is no parameter of the model", name, path);
      end
    end
    $fclose(fd);
    if (seen != '1) $fatal(1, "pacmix_model: %s lacks parameters (found mask %b)", path, seen);
    if (cells_seen != '1) $fatal(1, "pacmix_model: %s lacks cells (found mask %h)", path, cells_seen);
    if (table_seen != '1) $fatal(1, "pacmix_model: %s lacks commutation points", path);
    if (vdd <= 0.0 || r_load <= 0.0 || r_carrier <= 0.0 || data_edge <= 0.0 || lo_delay < 0.0 || lo_delay >= T_LO)
      $fatal(1, "pacmix_model: a parameter of %s is out of its range", path);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "pacmix_model: no +params=FILE");
    load_parameters(path);
    if ($value$plusargs("points=%d", points) && points < 16) $fatal(1, "pacmix_model: %0d points a sample is too few", points);
    step_time = TS / points;
  end

  // WAVEFORMS
  function automatic real clamp(input real x, input real low, input real high);
    return x < low ? low : (x > high ? high : x);
  endfunction

  function automatic real wrap(input real x, input real low);
    return x - T_LO * $floor((x - low) / T_LO);
  endfunction

  // commutation at LO phase theta, linear between the table's points
  function automatic real commutation(input real theta, input bit into_p);
    real x, fraction, low, high;
    int index;
    x = wrap(theta, 0.0) / T_LO * TABLE;
    index = int'($floor(x)) % TABLE;
    fraction = x - $floor(x);
    low = into_p ? commutation_p[index] : commutation_n[index];
    high = into_p ? commutation_p[(index + 1) % TABLE] : commutation_n[(index + 1) % TABLE];
    return low + (high - low) * fraction;
  endfunction

  // ONE TIME STEP
  // Time 0 of a sample is the start of its data ramp; the LO runs on the same time base.
  longint step;
  logic [18:0] word_before, word_now;

  initial begin
    step = 0;
    word_before = '0;
    word_now = '0;
  end

  always @(posedge clk) begin
    real t, tau, theta, own, other, swapped_own, swapped_other, ramp, previous, present, data;
    real a_p, a_n, g_p, g_n, alpha, beta, drive_p, drive_n, determinant, sum_p, sum_n, load_p, load_n;
    real share_p [CELLS];
    real share_n [CELLS];
    real current [CELLS];
    real conductance [CELLS];
    logic [18:0] from_word, to_word;
    logic start;
    longint in_sample;

    in_sample = step % longint'(points);
    start = in_sample == 0;
    from_word = start ? word_now : word_before;
    to_word = start ? word : word_now;
    t = real'(step) * step_time;
    tau = real'(in_sample) * step_time;

    // LO commutation of a data-1 cell: own = into OUTP, other = into OUTN. Without skew, only the part that
    // repeats with opposite sign each half period: the driver's P/N skew and duty go.
    theta = t - data_edge / 2.0 - lo_delay;
    own = commutation(theta, 1'b1);
    other = commutation(theta, 1'b0);
    if (!SKEW) begin
      swapped_own = commutation(theta + T_LO / 2.0, 1'b0);
      swapped_other = commutation(theta + T_LO / 2.0, 1'b1);
      own = (own + swapped_own) / 2.0;
      other = (other + swapped_other) / 2.0;
    end

    // data steering, each cell's share into OUTP and OUTN
    ramp = clamp(tau / data_edge, 0.0, 1.0);
    for (int j = 0; j < CELLS; j++) begin
      previous = from_word[j] ? 1.0 : -1.0;
      present = to_word[j] ? 1.0 : -1.0;
      data = previous + (present - previous) * ramp;
      share_p[j] = ((1.0 + data) * own + (1.0 - data) * other) / 2.0;
      share_n[j] = ((1.0 + data) * other + (1.0 - data) * own) / 2.0;
      current[j] = cell_current[j] * (1.0 + (MISMATCH ? unit_error[j] : 0.0));
      conductance[j] = IMPEDANCE ? cell_conductance[j] : 0.0;
    end

    // output levels: each cell's current against the level of the output it feeds; the common mode through
    // the loads, the difference through the loads and the network at the carrier:
    //   i_p = a_p + g_p v_p,  v_p = vdd - alpha i_p - beta i_n (and the same with p and n swapped)
    a_p = 0.0;
    a_n = 0.0;
    g_p = 0.0;
    g_n = 0.0;
    for (int j = 0; j < CELLS; j++) begin
      a_p += share_p[j] * (current[j] - conductance[j] * v_ref);
      a_n += share_n[j] * (current[j] - conductance[j] * v_ref);
      g_p += share_p[j] * conductance[j];
      g_n += share_n[j] * conductance[j];
    end
    alpha = (r_load + r_carrier) / 2.0;
    beta = (r_load - r_carrier) / 2.0;
    drive_p = a_p + g_p * vdd;
    drive_n = a_n + g_n * vdd;
    determinant = (1.0 + g_p * alpha) * (1.0 + g_n * alpha) - g_p * g_n * beta * beta;
    sum_p = (drive_p * (1.0 + g_n * alpha) - g_p * beta * drive_n) / determinant;
    sum_n = (drive_n * (1.0 + g_p * alpha) - g_n * beta * drive_p) / determinant;
    load_p = vdd - alpha * sum_p - beta * sum_n;
    load_n = vdd - beta * sum_p - alpha * sum_n;

    if (start) begin
      word_before <= word_now;
      word_now <= word;
    end
    i_p <= sum_p;
    i_n <= sum_n;
    v_p <= load_p;
    v_n <= load_n;
    step <= step + 1;
  end

endmodule
