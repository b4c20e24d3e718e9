// STORC model harness: the unchanged logic around the stage and comparator models, a line a conversion.
module storc_model_tb import storc_rng::*; (
  input logic clk
);
  localparam int YW = 27, F = 10;
  localparam int TABLE_MAX = 64;
  localparam int RESET_CLOCKS = 4;
  localparam logic [1:0] T_NORM = 2'd1;
  // Rising edges from A's last VIN sample (end of clock 15) to the one that reads its DRDY: the
  // conversion that holds it (16), clock 0 of the next, where DOUT is registered (1), and the
  // clock with DRDY high (1).
  localparam int LATENCY = 18;

  // PARAMS FILE KEYS
  localparam int N_SCALAR = 20;
  localparam int N_LIST = 4;
  string scalar_name [0:N_SCALAR-1];
  real   scalar_value [0:N_SCALAR-1];
  bit    scalar_seen [0:N_SCALAR-1];
  string list_prefix [0:N_LIST-1];
  int    list_count [0:N_LIST-1];                 // index of the scalar that holds the count
  real   list_value [0:N_LIST*TABLE_MAX-1];
  bit    list_seen [0:N_LIST*TABLE_MAX-1];

  // DUT AND MODELS
  logic       rst_n, cal;
  logic [2:0] avg;
  real        vin, residue;
  bit         driven;
  // d and q whole for flow/storc_activity_tb.sv
  /* verilator lint_off UNUSEDSIGNAL */
  logic       d;
  wire [28:0] q;
  real        out;
  /* verilator lint_on UNUSEDSIGNAL */

  storc_converter_model #(.TABLE_MAX(TABLE_MAX)) u_conv (
    .clk, .rst_n, .cal, .avg, .vin, .d, .q, .out, .residue, .driven
  );

  wire       drdy = q[17];
  wire       cal_busy = q[18];
  wire [9:0] code = q[28:19];

  // RUN SETTINGS
  string mode, params_file, out_file, inputs_file;
  int    avg_arg, noise_arg, seed_arg, total;
  real   cmp_off_arg, stage_off_arg, stage_off_sigma;
  real   sweep_lo, sweep_hi, sine_amp, sine_cycles;
  real   dc_inputs [$];
  int    out_fd;

  // STATE
  int  cycle, limit, pushed, popped, pending, current;
  int  sample_cycle [];
  real residue_max [];
  real residue_all;
  bit  converting, finished, cmp_off_given;

  function automatic int scalar_index(input string key);
    for (int i = 0; i < N_SCALAR; i++)
      if (scalar_name[i] == key) return i;
    return -1;
  endfunction

  function automatic real value(input string key);
    return scalar_value[scalar_index(key)];
  endfunction

  function automatic real list_at(input int list, input int i);
    return list_value[list * TABLE_MAX + i];
  endfunction

  function automatic bit all_digits(input string s);
    if (s.len() == 0) return 1'b0;
    for (int i = 0; i < s.len(); i++)
      if (s[i] < "0" || s[i] > "9") return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit is_space(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;   // Icarus reads "\r" as "r"
  endfunction

  // Words of a line, up to three. $sscanf cannot tell trailing text: Verilator returns -1 for a
  // format that outruns the line, whatever it matched.
  task automatic split(input string line, output int count, output string first, output string second);
    int i, j;
    count = 0; first = ""; second = "";
    i = 0;
    while (i < line.len() && count < 3) begin
      while (i < line.len() && is_space(line[i])) i++;
      if (i >= line.len()) break;
      j = i;
      while (j < line.len() && !is_space(line[j])) j++;
      if (count == 0) first = line.substr(i, j - 1);
      if (count == 1) second = line.substr(i, j - 1);
      count++;
      i = j;
    end
  endtask

  // a plain real number, read whole
  task automatic to_real(input string word, output bit ok, output real v);
    byte c;
    ok = 1'b1;
    v = 0.0;
    for (int i = 0; i < word.len(); i++) begin
      c = word[i];
      if (!((c >= "0" && c <= "9") || c == "." || c == "-" || c == "+" || c == "e" || c == "E"))
        ok = 1'b0;
    end
    if (ok) ok = ($sscanf(word, "%g", v) == 1);
  endtask

  function automatic string strip_comment(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") begin
        if (i == 0) return "";
        return line.substr(0, i - 1);
      end
    return line;
  endfunction

  // PARAMS FILE
  task automatic read_params(input string file);
    int    fd, words, line_no, idx, n;
    string line, key, word, digits, prefix;
    bit    ok;
    real   v;
    bit    found;
    scalar_name = '{"a_g", "b_g", "a_c1", "a_c0", "b_c1", "b_c0", "h", "hold_c", "beta", "out_clip",
                    "ota_n", "settle_n", "vn_track", "vn_hold_out", "vn_amp_out", "cmp_off",
                    "cmp_vn", "mim_unit_sigma", "a_p", "b_p"};
    list_prefix = '{"ota_vout_", "ota_gain_db_", "settle_vout_", "settle_err_"};
    list_count = '{10, 10, 11, 11};
    for (int i = 0; i < N_SCALAR; i++) scalar_seen[i] = 1'b0;
    for (int i = 0; i < N_LIST * TABLE_MAX; i++) list_seen[i] = 1'b0;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "params file '%s' cannot be read", file);
    line_no = 0;
    while ($fgets(line, fd) > 0) begin
      line_no++;
      split(strip_comment(line), words, key, word);
      if (words == 0) continue;
      to_real(word, ok, v);
      if (words != 2 || !ok)
        $fatal(1, "%s:%0d: expected 'key value', read '%s'", file, line_no, line);
      idx = scalar_index(key);
      if (idx >= 0) begin
        if (scalar_seen[idx]) $fatal(1, "%s:%0d: %s given twice", file, line_no, key);
        scalar_seen[idx] = 1'b1;
        scalar_value[idx] = v;
        continue;
      end
      found = 1'b0;
      for (int l = 0; l < N_LIST; l++) begin
        prefix = list_prefix[l];
        if (!found && key.len() > prefix.len() && key.substr(0, prefix.len() - 1) == prefix) begin
          digits = key.substr(prefix.len(), key.len() - 1);
          if (!all_digits(digits)) $fatal(1, "%s:%0d: unknown key %s", file, line_no, key);
          n = digits.atoi();
          if (n >= TABLE_MAX) $fatal(1, "%s:%0d: %s beyond %0d points", file, line_no, key, TABLE_MAX);
          if (list_seen[l * TABLE_MAX + n]) $fatal(1, "%s:%0d: %s given twice", file, line_no, key);
          list_seen[l * TABLE_MAX + n] = 1'b1;
          list_value[l * TABLE_MAX + n] = v;
          found = 1'b1;
        end
      end
      if (!found) $fatal(1, "%s:%0d: unknown key %s", file, line_no, key);
    end
    $fclose(fd);

    for (int i = 0; i < N_SCALAR; i++)
      if (!scalar_seen[i]) $fatal(1, "%s: key %s missing", file, scalar_name[i]);
    for (int l = 0; l < N_LIST; l++) begin
      v = scalar_value[list_count[l]];
      n = $rtoi(v);
      if (real'(n) != v || n < 2 || n > TABLE_MAX)
        $fatal(1, "%s: %s = %g, must be a whole number of points, 2 to %0d", file,
               scalar_name[list_count[l]], v, TABLE_MAX);
      for (int i = 0; i < TABLE_MAX; i++) begin
        if (i < n && !list_seen[l * TABLE_MAX + i])
          $fatal(1, "%s: key %s%0d missing", file, list_prefix[l], i);
        if (i >= n && list_seen[l * TABLE_MAX + i])
          $fatal(1, "%s: key %s%0d beyond %s", file, list_prefix[l], i, scalar_name[list_count[l]]);
      end
    end
    for (int l = 0; l < N_LIST; l += 2)
      for (int i = 1; i < $rtoi(scalar_value[list_count[l]]); i++)
        if (list_at(l, i) <= list_at(l, i - 1))
          $fatal(1, "%s: %s values must ascend", file, list_prefix[l]);
    if (value("beta") <= 0.0 || value("out_clip") <= 0.0)
      $fatal(1, "%s: beta and out_clip must be positive", file);
  endtask

  task automatic read_inputs(input string file);
    int    fd, words, line_no;
    string line, word, second;
    bit    ok;
    real   v;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "inputs file '%s' cannot be read", file);
    line_no = 0;
    while ($fgets(line, fd) > 0) begin
      line_no++;
      split(strip_comment(line), words, word, second);
      if (words == 0) continue;
      to_real(word, ok, v);
      if (words != 1 || !ok)
        $fatal(1, "%s:%0d: expected one input in volts, read '%s' ('%s')", file, line_no, line, second);
      dc_inputs.push_back(v);
    end
    $fclose(fd);
    if (dc_inputs.size() == 0) $fatal(1, "%s: no inputs", file);
  endtask

  // MODEL SETUP
  task automatic configure();
    real g;
    logic [63:0] s;
    u_conv.u_stage.a_g = value("a_g");   u_conv.u_stage.b_g = value("b_g");
    u_conv.u_stage.a_c1 = value("a_c1"); u_conv.u_stage.a_c0 = value("a_c0");
    u_conv.u_stage.b_c1 = value("b_c1"); u_conv.u_stage.b_c0 = value("b_c0");
    u_conv.u_stage.a_p = value("a_p");   u_conv.u_stage.b_p = value("b_p");
    u_conv.u_stage.h = value("h");       u_conv.u_stage.hold_c = value("hold_c");
    u_conv.u_stage.beta = value("beta"); u_conv.u_stage.out_clip = value("out_clip");
    u_conv.u_stage.ota_n = $rtoi(value("ota_n"));
    u_conv.u_stage.settle_n = $rtoi(value("settle_n"));
    for (int i = 0; i < TABLE_MAX; i++) begin
      u_conv.u_stage.ota_vout[i] = list_at(0, i);
      u_conv.u_stage.ota_gain_db[i] = list_at(1, i);
      u_conv.u_stage.settle_vout[i] = list_at(2, i);
      u_conv.u_stage.settle_err[i] = list_at(3, i);
    end
    u_conv.u_stage.vn_track = value("vn_track");
    u_conv.u_stage.vn_hold_out = value("vn_hold_out");
    u_conv.u_stage.vn_amp_out = value("vn_amp_out");
    u_conv.u_stage.mim_unit_sigma = value("mim_unit_sigma");
    u_conv.u_stage.noise_on = (noise_arg != 0);
    u_conv.u_stage.state = start(64'(seed_arg), 64'd1);

    // added output offset of each set: +stage_off, and one seeded draw of +stage_off_sigma
    s = start(64'(seed_arg), 64'd3);
    g = normal(s); s = advance(s);
    u_conv.u_stage.a_offset = stage_off_arg + stage_off_sigma * g;
    g = normal(s); s = advance(s);
    u_conv.u_stage.b_offset = stage_off_arg + stage_off_sigma * g;
    u_conv.u_stage.configured = 1'b1;

    u_conv.u_cmp.offset = cmp_off_given ? cmp_off_arg : value("cmp_off");
    u_conv.u_cmp.vn = value("cmp_vn");
    u_conv.u_cmp.noise_on = (noise_arg != 0);
    u_conv.u_cmp.state = start(64'(seed_arg), 64'd2);
  endtask

  function automatic real input_at(input int i);
    real t;
    if (mode == "dc") return dc_inputs[i];
    if (mode == "sine") return sine_amp * $sin(6.283185307179586 * sine_cycles * real'(i) / real'(total));
    t = (total > 1) ? real'(i) / real'(total - 1) : 0.0;
    return sweep_lo + (sweep_hi - sweep_lo) * t;
  endfunction

  task automatic need_real(input string name, output real v);
    string pattern;
    pattern = {name, "=%g"};
    if (!$value$plusargs(pattern, v)) $fatal(1, "+%s= is required in mode %s", name, mode);
  endtask

  task automatic need_int(input string name, output int v);
    string pattern;
    pattern = {name, "=%d"};
    if (!$value$plusargs(pattern, v)) $fatal(1, "+%s= is required in mode %s", name, mode);
    if (v < 1) $fatal(1, "+%s= must be at least 1", name);
  endtask

  initial begin
    rst_n = 1'b0; cal = 1'b0; vin = 0.0;
    cycle = 0; pushed = 0; popped = 0; pending = -1; current = -1;
    converting = 1'b0; finished = 1'b0; residue_all = 0.0;
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "+params=FILE is required");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "+mode=dc|ramp|sine|box is required");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "+out=FILE is required");
    if (!$value$plusargs("avg=%d", avg_arg)) avg_arg = 0;
    if (avg_arg < 0 || avg_arg > 7) $fatal(1, "+avg=%0d: 0 to 7", avg_arg);
    if (!$value$plusargs("noise=%d", noise_arg)) noise_arg = 0;
    if (!$value$plusargs("seed=%d", seed_arg)) seed_arg = 1;
    cmp_off_given = $value$plusargs("cmp_off=%g", cmp_off_arg);
    if (!$value$plusargs("stage_off=%g", stage_off_arg)) stage_off_arg = 0.0;
    if (!$value$plusargs("stage_off_sigma=%g", stage_off_sigma)) stage_off_sigma = 0.0;
    avg = 3'(avg_arg);

    if (mode == "dc") begin
      if (!$value$plusargs("inputs=%s", inputs_file)) $fatal(1, "+inputs=FILE is required in mode dc");
      read_inputs(inputs_file);
      total = dc_inputs.size();
    end else if (mode == "ramp") begin
      need_real("ramp_lo", sweep_lo); need_real("ramp_hi", sweep_hi); need_int("ramp_n", total);
    end else if (mode == "box") begin
      need_real("box_lo", sweep_lo); need_real("box_hi", sweep_hi); need_int("box_n", total);
    end else if (mode == "sine") begin
      need_real("sine_amp", sine_amp); need_real("sine_cycles", sine_cycles); need_int("sine_n", total);
    end else begin
      $fatal(1, "+mode=%s: unknown (dc, ramp, sine, box)", mode);
    end

    read_params(params_file);
    configure();
    sample_cycle = new[total];
    residue_max = new[total];
    for (int i = 0; i < total; i++) begin sample_cycle[i] = -1; residue_max[i] = 0.0; end
    // reset, settling, calibration (214 clocks a pass), the division, then the conversions
    limit = RESET_CLOCKS + 64 + 214 * (1 << avg_arg) + 64 + 16 * (total + 8);
    out_fd = $fopen(out_file, "w");
    if (out_fd == 0) $fatal(1, "+out=%s cannot be written", out_file);
  end

  // RUN
  // Roles, counter and DRDY are read before this edge's updates (the logic's registers are
  // nonblocking); vin changes after it.
  always @(posedge clk) begin
    logic [3:0] n;
    logic [1:0] typ;
    real        r;
    cycle++;
    if (cycle > limit) $fatal(1, "time-out: %0d clocks, %0d of %0d codes", cycle, popped, total);
    if (cycle == RESET_CLOCKS) rst_n <= 1'b1;

    if (!converting && cycle > RESET_CLOCKS + 4 && !cal_busy) begin
      for (int i = 1; i <= 12; i++)
        $display("w%0d = %0.4f", i, real'(u_conv.u_top.u_logic.u_cal.w_flat[(i-1)*YW +: YW]) / real'(1 << F));
      converting = 1'b1;
    end

    if (converting && !finished) begin
      n = u_conv.u_top.u_logic.u_seq.n;
      typ = u_conv.u_top.u_logic.u_seq.typ;

      // largest residue of the conversion under way
      r = (residue < 0.0) ? -residue : residue;
      if (current >= 0 && driven && r > residue_max[current]) residue_max[current] = r;

      // A's last VIN sample is taken on this edge
      if (n == 4'd15 && typ == T_NORM) begin
        if (pending >= 0) sample_cycle[pending] = cycle;
        current = pending;
        pending = -1;
      end

      // next input, tracked through clock 15
      if (n == 4'd14 && typ == T_NORM && pushed < total) begin
        vin <= input_at(pushed);
        pending = pushed;
        pushed++;
      end

      // DRDY of a conversion before the sweep is dropped; any other must pair with its sample
      if (drdy) begin
        if (popped < pushed && sample_cycle[popped] == cycle - LATENCY) begin
          if (mode == "box") $fdisplay(out_fd, "%.9g %.9g", input_at(popped), residue_max[popped]);
          else               $fdisplay(out_fd, "%.9g %0d", input_at(popped), code);
          if (residue_max[popped] > residue_all) residue_all = residue_max[popped];
          popped++;
        end else if (!(popped == 0 && (sample_cycle[0] < 0 || cycle - LATENCY < sample_cycle[0]))) begin
          $fatal(1, "DRDY on clock %0d pairs with no input sample", cycle);
        end
      end
      if (popped < pushed && sample_cycle[popped] >= 0 && cycle - LATENCY > sample_cycle[popped])
        $fatal(1, "no DRDY %0d clocks after the sample of input %0d", LATENCY, popped);

      if (popped == total) begin
        finished = 1'b1;
        $fclose(out_fd);
        if (mode == "box") $display("residue_v = %.6g", residue_all);
        $display("conversions = %0d", popped);
        $finish;
      end
    end
  end
endmodule
