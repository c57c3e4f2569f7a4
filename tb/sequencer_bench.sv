// Self-checking bench of the sequencer driving the channel model: valid, bin, bin values and phase per frame.
`timescale 1ns/1ps

module sequencer_bench;

  import phase_math::*;
  import frame_reference::*;

  localparam real HALF_NS      = 3.125;
  localparam real PERIOD_NS    = 2.0 * HALF_NS;
  localparam real AMPLITUDE_V  = 0.2;
  localparam real FREQUENCY_HZ = 20.0e6;
  localparam real PI           = 3.14159265358979323846;
  localparam real SWING_V      = 0.25;    // largest vout - vcm within the output range

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        run = 1'b0;
  logic [4:0]  hold = 5'd0;
  logic [12:0] lo, hi, line;
  logic [1:0]  bin;
  logic        valid;
  real         delay_ns = 0.0;
  real         vout;

  sequenced_channel #(.AMPLITUDE_V(AMPLITUDE_V), .FREQUENCY_HZ(FREQUENCY_HZ)) channel (.*);

  always #(HALF_NS) clk = ~clk;

  int failures = 0;
  int checks = 0;

  // REFERENCE FRAME
  // Frames start on a rising edge at a multiple of eight cycles after rst_n, with hold latched there.
  int  cycle = 0;
  int  frame_start = -1;
  real frame_time = 0.0;
  int  frame_hold = 0;
  bit  busy = 1'b0;
  int  frames = 0;
  int  frames_read = 0;
  int  holds_read[32];

  // A new bench phase for every frame, 37 degrees on, so that the frames cover every quadrant
  function automatic real bench_phase(input int f);
    return real'((37 * f) % 360);
  endfunction

  real readings[4];
  bit  read[4];

  always @(posedge clk) if (rst_n) begin
    cycle++;
    if (cycle % 8 == 0 && (!busy || cycle == frame_start + frame_length(frame_hold))) begin
      if (busy) check_frame();
      busy = run;
      if (run) begin
        frame_start = cycle;
        frame_time  = $realtime;
        frame_hold  = hold;
        frames++;
        delay_ns    = frame_time + 10.0 * PERIOD_NS + (bench_phase(frames) - 90.0) / (360.0 * FREQUENCY_HZ) * 1.0e9;
        read        = '{1'b0, 1'b0, 1'b0, 1'b0};
      end
    end
  end

  // BIN VALUES
  // Ideal sample of bin k: the source at the rising edge of frame cycle 10 + 2k
  function automatic real ideal(input int k);
    return channel.model.vcm + AMPLITUDE_V * $sin(2.0 * PI * FREQUENCY_HZ *
                                        (frame_time + (10.0 + 2.0 * k) * PERIOD_NS - delay_ns) * 1.0e-9);
  endfunction

  // Each model term at its largest over the frame: offset, pedestal, gain, nonlinearity, instant
  // (at the sine's steepest slope), carry of a full output swing, droop to the end of the read
  // window, and five sigma of noise.
  function automatic real tolerance(input int k);
    real held_us;
    held_us = ((16.0 + 8.0 * frame_hold + 16.0 * k + 15.5) - (10.0 + 2.0 * k)) * PERIOD_NS * 1.0e-3;
    return magnitude(channel.model.offset) + magnitude(channel.model.pedestal[k])
         + magnitude(channel.model.gain - 1.0) * AMPLITUDE_V
         + magnitude(channel.model.gain) * (magnitude(channel.model.nl2) * AMPLITUDE_V ** 2 + magnitude(channel.model.nl3) * AMPLITUDE_V ** 3)
         + 2.0 * PI * FREQUENCY_HZ * AMPLITUDE_V * magnitude(channel.model.instant[k]) * 1.0e-9
         + magnitude(channel.model.carry[k]) * SWING_V
         + magnitude(channel.model.droop) * held_us
         + 5.0 * channel.model.noise
         + 1.0e-6;
  endfunction

  // The offset cancels in both differences, so the phase may turn by the rest of the four tolerances.
  function automatic real phase_tolerance();
    real across, along, ratio;
    across = tolerance(0) + tolerance(2) - 2.0 * magnitude(channel.model.offset);
    along  = tolerance(1) + tolerance(3) - 2.0 * magnitude(channel.model.offset);
    ratio  = $sqrt(across ** 2 + along ** 2) / (2.0 * AMPLITUDE_V);
    return ratio < 1.0 ? $asin(ratio) * 180.0 / PI : 180.0;
  endfunction

  task automatic check_bin(input int k);
    real want;
    want = ideal(k);
    readings[k] = vout;
    read[k] = 1'b1;
    if (!(magnitude(vout - want) <= tolerance(k))) begin
      failures++;
      $display("FAIL %0t: frame %0d bin %0d reads %.6f V, ideal %.6f V, tolerance %.6f V",
               $realtime, frames, k, vout, want, tolerance(k));
    end
  endtask

  task automatic check_frame();
    real phase, bench, offset;
    if (!(read[0] && read[1] && read[2] && read[3])) begin
      failures++;
      $display("FAIL %0t: frame %0d read bins %b", $realtime, frames, {read[3], read[2], read[1], read[0]});
      return;
    end
    phase  = $atan2(readings[1] - readings[3], readings[0] - readings[2]) * 180.0 / PI;
    bench  = 90.0 + 360.0 * FREQUENCY_HZ * (delay_ns - (frame_time + 10.0 * PERIOD_NS)) * 1.0e-9;
    offset = wrap(phase - bench);
    if (!(magnitude(offset) <= phase_tolerance())) begin
      failures++;
      $display("FAIL %0t: frame %0d phase %.4f deg, bench %.4f deg, tolerance %.4f deg",
               $realtime, frames, phase, bench, phase_tolerance());
    end
    frames_read++;
    holds_read[frame_hold] = 1;
  endtask

  // HALF-CYCLE CHECK
  task automatic compare(input bit low_half);
    logic [1:0] want_bin;
    bit         want_valid;
    int         h;
    h = busy ? 2 * (cycle - frame_start) + low_half : -1;
    {want_valid, want_bin} = busy ? expected_valid(h, frame_hold) : 3'b000;
    checks++;
    if (valid !== want_valid || (want_valid && bin !== want_bin)) begin
      failures++;
      $display("FAIL %0t: frame cycle %0d%s: valid %b bin %0d, expected valid %b bin %0d",
               $realtime, cycle - frame_start, low_half ? " low" : " high", valid, bin, want_valid, want_bin);
    end else if (want_valid) begin
      check_bin(want_bin);
    end
  endtask

  always @(posedge clk) if (rst_n) begin
    #(HALF_NS / 2);
    compare(1'b0);
  end

  always @(negedge clk) if (rst_n) begin
    #(HALF_NS / 2);
    compare(1'b1);
  end

  // SCENARIOS
  // run and hold change on falling edges, so that the rising edge that samples them sees no race.
  int holds[13] = '{0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 15, 20, 31};

  task automatic wait_cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic wait_frame(input int n);
    wait (busy && frame_hold == n);
    @(negedge clk);
  endtask

  task automatic wait_idle();
    wait (!busy);
    @(negedge clk);
  endtask

  initial begin
    if (!$test$plusargs("params=")) $fatal(1, "sequencer_bench: no +params=PATH given");
    // rst_n moves between edges, so that no edge sees it change
    wait_cycles(3);
    #(HALF_NS / 2) rst_n = 1'b1;

    // back-to-back frames with every hold
    run = 1'b1;
    foreach (holds[i]) begin
      hold = 5'(holds[i]);
      wait_frame(holds[i]);
    end

    // hold changed in the middle of a frame and in the middle of a hold
    hold = 5'd3;
    wait_frame(3);
    wait_cycles(20);
    hold = 5'd7;
    wait_cycles(frame_length(3) - 30);
    hold = 5'd20;
    wait_frame(20);
    wait_cycles(100);
    hold = 5'd31;
    wait_cycles(50);
    hold = 5'd1;
    wait_frame(1);
    hold = 5'd0;
    wait_frame(0);

    // run rising at every phase of the free-running count
    for (int offset = 0; offset < 8; offset++) begin
      run = 1'b0;
      wait_idle();
      while ((cycle + 1) % 8 != offset) @(negedge clk);
      run = 1'b1;
      wait (busy);
      @(negedge clk);
    end
    run = 1'b0;
    wait_idle();
    wait_cycles(20);
    @(posedge clk);
    #(HALF_NS / 4);

    foreach (holds[i]) if (holds_read[holds[i]] == 0) begin
      failures++;
      $display("FAIL: no frame with hold %0d was read", holds[i]);
    end
    // the scenario above starts 25 frames
    if (frames_read != frames || frames < 25) begin
      failures++;
      $display("FAIL: %0d of %0d frames read", frames_read, frames);
    end
    $display("%0d frames read, %0d half-cycle checks, phase tolerance %.4f deg", frames_read, checks,
             phase_tolerance());
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    repeat (20000) @(posedge clk);
    $fatal(1, "sequencer_bench: time-out");
  end

endmodule
