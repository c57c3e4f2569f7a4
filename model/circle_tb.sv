// Phase sweep of the channel model over the full circle, one frame of the sequencer per delay.
`timescale 1ns/1ps

module circle_tb;

  import phase_math::*;

  localparam real HALF_NS      = 3.125;
  localparam real PERIOD_NS    = 2.0 * HALF_NS;
  localparam real FREQUENCY_HZ = 20.0e6;
  localparam real PI           = 3.14159265358979323846;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        run = 1'b0;
  logic [4:0]  hold = 5'd0;
  logic [12:0] lo, hi, line;
  logic [1:0]  bin;
  logic        valid;
  real         delay_ns = 0.0;
  real         vout;

  sequenced_channel #(.FREQUENCY_HZ(FREQUENCY_HZ)) channel (.*);

  always #(HALF_NS) clk = ~clk;

  // OPTIONS
  int  frames = 360;
  bit  single = 1'b0;
  real single_deg = 0.0;
  int  hold_periods = 0;

  // FRAMES
  // The delay of each frame is set when phb_0 first closes, 9.5 cycles before t_0.
  int  frame = -1;
  int  closings = 0;
  real t0_expected = 0.0;
  real t0 = 0.0;
  real readings[4];
  bit  got[4];
  real offsets[];

  function automatic real target_deg(input int f);
    return single ? single_deg : 360.0 * f / frames;
  endfunction

  always @(posedge line[9]) if (rst_n) begin
    if (closings % 2 == 0) begin
      frame++;
      t0_expected = $realtime + 9.5 * PERIOD_NS;
      delay_ns    = t0_expected + (target_deg(frame) - 90.0) / (360.0 * FREQUENCY_HZ) * 1.0e9;
      got         = '{1'b0, 1'b0, 1'b0, 1'b0};
    end
    closings++;
  end

  always @(negedge line[9]) if (rst_n) t0 = $realtime;

  always @(posedge valid) begin
    #1;
    readings[bin] = vout;
    got[bin]      = 1'b1;
    if (bin == 2'd3) finish_frame();
  end

  task automatic finish_frame();
    real phase, bench;
    if (!(got[0] && got[1] && got[2] && got[3])) $fatal(1, "circle_tb: frame %0d has no valid bins", frame);
    if (magnitude(t0 - t0_expected) > 1.0e-3)
      $fatal(1, "circle_tb: frame %0d sampled bin 0 at %.3f ns, not %.3f ns", frame, t0, t0_expected);
    phase = $atan2(readings[1] - readings[3], readings[0] - readings[2]) * 180.0 / PI;
    bench = 90.0 + 360.0 * FREQUENCY_HZ * (delay_ns - t0) * 1.0e-9;
    offsets[frame] = wrap(phase - bench);
    if (frame == frames - 1) begin
      report();
      $finish;
    end
  endtask

  // FIGURES
  // The p99 is the nearest-rank percentile of the error magnitude once the mean is removed.
  task automatic report();
    real mean, errors[], swap;
    int  rank;
    if (single) begin
      $display("phase_offset_deg = %.6f", offsets[0]);
      for (int k = 0; k < 4; k++) $display("bin%0d_v = %.6f", k, readings[k]);
      return;
    end

    mean = 0.0;
    foreach (offsets[f]) mean += offsets[f];
    mean /= frames;
    errors = new[frames];
    foreach (offsets[f]) errors[f] = magnitude(wrap(offsets[f] - mean));
    for (int i = 1; i < frames; i++)
      for (int j = i; j > 0 && errors[j - 1] > errors[j]; j--) begin
        swap = errors[j];
        errors[j] = errors[j - 1];
        errors[j - 1] = swap;
      end
    rank = int'($ceil(0.99 * frames));
    $display("p99_error_deg = %.6f", errors[rank - 1]);
    $display("max_error_deg = %.6f", errors[frames - 1]);
    $display("mean_offset_deg = %.6f", mean);
  endtask

  // SEQUENCE
  initial begin
    string text;
    if ($value$plusargs("delays=%d", frames) && frames < 1) $fatal(1, "circle_tb: no delays");
    if ($value$plusargs("delay_deg=%s", text)) begin
      single     = 1'b1;
      single_deg = text.atoreal();
      frames     = 1;
    end
    if ($value$plusargs("hold=%d", hold_periods) && (hold_periods < 0 || hold_periods > 31))
      $fatal(1, "circle_tb: hold %0d is out of range", hold_periods);
    offsets = new[frames];
    hold = 5'(hold_periods);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    run = 1'b1;
  end

  initial begin
    #1;
    repeat ((frames + 3) * (80 + 8 * hold_periods)) @(posedge clk);
    $fatal(1, "circle_tb: time-out after %0d of %0d frames", frame, frames);
  end

endmodule
