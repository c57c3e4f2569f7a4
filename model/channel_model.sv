// Real-number model of one channel: four bottom-plate samples read out by the flip-around amplifier.
`timescale 1ns/1ps

module channel_model #(
  parameter real AMPLITUDE_V  = 0.2,
  parameter real FREQUENCY_HZ = 20.0e6
) (
  input  logic [3:0] phb,        // switch lines, 1 = closed
  input  logic [3:0] phi,
  input  logic [3:0] rd,
  input  logic       rst,
  input  real        delay_ns,   // source delay, set by the bench
  output real        vout
);

  localparam int COUNT = 21;
  localparam real PI = 3.14159265358979323846;

  // PARAMETERS
  string names[COUNT] = '{
    "vcm_v",
    "instant0_ps", "instant1_ps", "instant2_ps", "instant3_ps",
    "pedestal0_mv", "pedestal1_mv", "pedestal2_mv", "pedestal3_mv",
    "gain", "offset_mv", "nl2_per_v", "nl3_per_v2",
    "carry0_ratio", "carry1_ratio", "carry2_ratio", "carry3_ratio",
    "droop_mv_per_us", "noise_uv", "seed", "excursion_ratio"
  };
  real values[COUNT];
  bit  seen[COUNT];

  real vcm, gain, offset, nl2, nl3, droop, noise, excursion_ratio;
  real instant[4], pedestal[4], carry[4];
  bit  ready = 1'b0;
  longint unsigned state;        // generator state, from the seed

  // Plain decimal number with an optional exponent. Checked by hand because $sscanf returns
  // different counts for a trailing remainder in Icarus and Verilator.
  function automatic bit is_number(input string text);
    int  i, n, digits;
    byte c;
    n = text.len();
    i = 0;
    digits = 0;
    if (n == 0) return 1'b0;
    c = text[0];
    if (c == "+" || c == "-") i++;
    while (i < n && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < n && text[i] == ".") begin
      i++;
      while (i < n && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < n && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < n && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < n && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return i == n;
  endfunction

  // Seeds stay below 2^53, so that they pass through a real exactly
  function automatic bit is_integer(input string text);
    int i;
    if (text.len() == 0 || text.len() > 15) return 1'b0;
    i = (text[0] == "-" || text[0] == "+") ? 1 : 0;
    if (i == text.len()) return 1'b0;
    for (; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9") return 1'b0;
    return 1'b1;
  endfunction

  // Split a line into whitespace-separated words, dropping a # comment
  task automatic split(input string line, output int count, output string first,
                       output string second, output string third);
    int  start, stop;
    byte c;
    count  = 0;
    first  = "";
    second = "";
    third  = "";
    stop   = line.len();
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#" && stop == line.len()) stop = i;
    start = -1;
    for (int i = 0; i <= stop; i++) begin
      c = i < stop ? line[i] : " ";
      if (c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13) begin   // Icarus reads "\r" as r
        if (start >= 0) begin
          if (count == 0) first = line.substr(start, i - 1);
          else if (count == 1) second = line.substr(start, i - 1);
          else if (count == 2) third = line.substr(start, i - 1);
          count++;
          start = -1;
        end
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  task automatic read_parameters();
    string path, line, name, text, extra;
    int    file, number, errors, index, words;
    errors = 0;
    number = 0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "channel_model: no +params=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "channel_model: cannot open %s", path);

    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      number++;
      split(line, words, name, text, extra);
      if (words == 0) continue;
      index = -1;
      foreach (names[i]) if (names[i] == name) index = i;
      if (index < 0) begin
        $display("channel_model: %s:%0d: unknown parameter %s", path, number, name);
        errors++;
      end else if (seen[index]) begin
        $display("channel_model: %s:%0d: %s given twice", path, number, name);
        errors++;
      end else if (extra.len() > 0 || !(name == "seed" ? is_integer(text) : is_number(text))) begin
        $display("channel_model: %s:%0d: %s has no readable value", path, number, name);
        errors++;
      end else begin
        values[index] = text.atoreal();
        seen[index] = 1'b1;
      end
    end
    $fclose(file);

    foreach (names[i]) if (!seen[i]) begin
      $display("channel_model: %s: %s is missing", path, names[i]);
      errors++;
    end
    if (errors != 0) $fatal(1, "channel_model: %0d errors in %s", errors, path);

    vcm    = values[0];
    gain   = values[9];
    offset = values[10] * 1.0e-3;
    nl2    = values[11];
    nl3    = values[12];
    droop  = values[17] * 1.0e-3;
    noise  = values[18] * 1.0e-6;
    for (int k = 0; k < 4; k++) begin
      instant[k]  = values[1 + k] * 1.0e-3;
      pedestal[k] = values[5 + k] * 1.0e-3;
      carry[k]    = values[13 + k];
    end
    state = 64'(longint'(values[19]));
    excursion_ratio = values[20];
  endtask

  // GAUSSIAN GENERATOR
  // splitmix64 and Box-Muller, so that Icarus and Verilator draw the same numbers
  bit              spare_ready = 1'b0;
  real             spare;

  function automatic real uniform();
    longint unsigned z;
    state = state + 64'h9E3779B97F4A7C15;
    z = state;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 1.0) * (2.0 ** -53);   // (0, 1]
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle  = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1'b1;
    return radius * $cos(angle);
  endfunction

  // SOURCE
  function automatic real source(input real t_ns);
    return vcm + AMPLITUDE_V * $sin(2.0 * PI * FREQUENCY_HZ * (t_ns - delay_ns) * 1.0e-9);
  endfunction

  // SAMPLING
  // A bin keeps the input at its clock edge plus its effective instant. Its noise is drawn when
  // the sample is first read, because a zero-width glitch on a phb line would draw twice.
  real sample_time[4];
  real sample_x[4];
  real sample_noise[4];
  real excursion[4] = '{0.0, 0.0, 0.0, 0.0};
  bit  fresh[4] = '{1'b0, 1'b0, 1'b0, 1'b0};

  task automatic take_sample(input int k);
    if (!ready) return;
    sample_time[k] = $realtime + instant[k];
    sample_x[k]    = source(sample_time[k]) - vcm;
    fresh[k]       = 1'b1;
  endtask

  // The island follows its top plate from the sampling instant until BS_k opens, and is held that
  // far from vcm until it is read.
  task automatic release_top(input int k);
    if (!ready) return;
    excursion[k] = source($realtime + instant[k]) - vcm - sample_x[k];
  endtask

  // READOUT
  real previous;                 // vout - vcm at the end of the last readout slot

  task automatic read_bin(input int k);
    real x, deviation, carried;
    if (!ready) return;
    if (fresh[k]) begin
      sample_noise[k] = noise * gaussian();
      fresh[k] = 1'b0;
    end
    x = sample_x[k];
    x = x + nl2 * x * x + nl3 * x * x * x;
    carried = k == 0 ? offset : previous;   // slot 0 follows the long reset
    deviation = offset + pedestal[k] + gain * x + carry[k] * carried
              + excursion_ratio * excursion[k]
              + droop * ($realtime - sample_time[k]) * 1.0e-3 + sample_noise[k];
    vout = vcm + deviation;
  endtask

  genvar k;
  for (k = 0; k < 4; k = k + 1) begin : bin_events
    always @(negedge phb[k]) take_sample(k);
    always @(negedge phi[k]) release_top(k);
    always @(posedge rd[k])  read_bin(k);
    always @(negedge rd[k])  if (ready) previous = vout - vcm;
  end

  always @(posedge rst) if (ready) vout = vcm + offset;

  initial begin
    vout = 0.0;
    previous = 0.0;
    read_parameters();
    previous = offset;
    vout = vcm + offset;
    ready = 1'b1;
  end

endmodule
