// Cycle-by-cycle check of the sequencer's frame against the timing table, through phase_gen's edge-gate equation.
`timescale 1ns/1ps

module sequencer_tb;

  import frame_reference::*;

  localparam real HALF = 3.125;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       run = 1'b0;
  logic [4:0] hold = 5'd0;
  logic [3:0] phb_lo, phb_hi, phi_lo, phi_hi, rd_lo, rd_hi;
  logic       rst_lo, rst_hi, valid;
  logic [1:0] bin;

  sequencer dut (.*);

  always #(HALF) clk = ~clk;

  // EDGE GATES AS IN PHASE_GEN
  logic [12:0] lo, hi, line;
  assign lo   = {phb_lo, phi_lo, rd_lo, rst_lo};
  assign hi   = {phb_hi, phi_hi, rd_hi, rst_hi};
  assign line = (lo & {13{~clk}}) | (hi & {13{clk}}) | (lo & hi);

  // ENABLE TIMING
  // lo may move only with a rising edge and hi only with a falling edge, each a half cycle before use.
  realtime last_rise = 0, last_fall = 0;
  int failures = 0;
  int checks = 0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;

  always @(lo) if (rst_n && $realtime > 0 && $realtime != last_rise) begin
    failures++;
    $display("FAIL %0t: a lo enable moved away from a rising edge", $realtime);
  end

  always @(hi) if (rst_n && $realtime > 0 && $realtime != last_fall) begin
    failures++;
    $display("FAIL %0t: a hi enable moved away from a falling edge", $realtime);
  end

  // REFERENCE FRAME
  int  cycle = 0;              // rising edges since rst_n went high
  int  frame_start = -1;
  int  frame_hold = 0;
  bit  busy = 0;
  int  frames = 0;
  int  sample_cycle[4];
  int  holds[13] = '{0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 15, 20, 31};

  always @(posedge clk) if (rst_n) begin
    cycle++;
    if (cycle % 8 == 0 && (!busy || cycle == frame_start + frame_length(frame_hold))) begin
      busy = run;
      if (run) begin
        frame_start = cycle;
        frame_hold  = hold;
        frames++;
      end
    end
  end

  // Expected lines in half cycle h of the frame (h = 2f in the high half of frame cycle f, 2f + 1 in the low half)
  function automatic logic [12:0] expected(input int h, input int n);
    logic [3:0] phb, phi, rd;
    logic       rst;
    int         r;
    phb = '0;
    phi = '0;
    rd  = '0;
    rst = 1'b1;
    r   = 16 + 8 * n;
    for (int k = 0; k < 4; k++) begin
      for (int p = 0; p < 2; p++) begin
        if (h >= 2 * (8 * p + 2 * k) + 1 && h < 2 * (8 * p + 2 * k + 2))     phb[k] = 1'b1;
        if (h >= 2 * (8 * p + 2 * k + 1) && h < 2 * (8 * p + 2 * k + 2) + 1) phi[k] = 1'b1;
      end
      if (h >= 2 * (r + 16 * k + 4) && h < 2 * (r + 16 * k + 16))         rst = 1'b0;
      if (h >= 32 && h < 2 * r && (h / 2) % 8 == 4)                       rst = 1'b0;
      if (h >= 2 * (r + 16 * k + 4) + 1 && h < 2 * (r + 16 * k + 15) + 1) rd[k] = 1'b1;
    end
    return {phb, phi, rd, rst};
  endfunction

  // HALF-CYCLE COMPARISON
  logic [12:0] previous = 13'h0001;
  int          previous_h = -1;

  task automatic compare(input bit low_half);
    logic [12:0] want;
    logic [1:0]  want_bin;
    bit          want_valid;
    int          h;
    h = busy ? 2 * (cycle - frame_start) + low_half : -1;
    want       = busy ? expected(h, frame_hold) : {12'h000, cycle % 8 != 4};
    {want_valid, want_bin} = busy ? expected_valid(h, frame_hold) : 3'b000;
    checks++;
    if (line !== want || valid !== want_valid || (want_valid && bin !== want_bin)) begin
      failures++;
      $display("FAIL %0t: frame cycle %0d%s: lines %b valid %b bin %0d, expected %b valid %b bin %0d",
               $realtime, cycle - frame_start, low_half ? " low" : " high",
               line, valid, bin, want, want_valid, want_bin);
    end

    // no two bottom-plate, sampling or read switches together, and no read with reset
    if ($countones(line[12:9]) > 1 || $countones(line[8:5]) > 1 || $countones(line[4:1]) > 1 ||
        (line[4:1] != 0 && (line[0] || line[12:5] != 0))) begin
      failures++;
      $display("FAIL %0t: forbidden overlap %b", $realtime, line);
    end
  endtask

  task automatic check_instants();
    // at the rising edge that ends a bottom-plate phase of the second period only that line moves
    int f;
    f = cycle - frame_start;
    if (!busy) return;
    for (int k = 0; k < 4; k++)
      if (f == 10 + 2 * k) begin
        sample_cycle[k] = cycle;
        if ((previous ^ line) !== (13'h1 << (9 + k)) || line[9 + k] !== 1'b0) begin
          failures++;
          $display("FAIL %0t: at t_%0d lines moved %b", $realtime, k, previous ^ line);
        end
        if (cycle % 8 != (10 + 2 * k) % 8) begin
          failures++;
          $display("FAIL %0t: t_%0d at cycle %0d, not %0d modulo 8", $realtime, k, cycle, (10 + 2 * k) % 8);
        end
      end
  endtask

  always @(posedge clk) if (rst_n) begin
    #0.01;
    check_instants();
    #(HALF / 2);
    compare(1'b0);
    previous = line;
  end

  always @(negedge clk) if (rst_n) begin
    #(HALF / 2);
    compare(1'b1);
    previous = line;
  end

  // SCENARIOS
  // run and hold are synchronous inputs: they change on a rising edge, like the output of a
  // register on the same clock, so that a hazard in the gate netlist falls in the high half.
  task automatic wait_cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic wait_idle();
    wait (!busy);
    @(posedge clk);
  endtask

  initial begin
    wait_cycles(3);
    @(negedge clk);
    rst_n = 1'b1;

    // back-to-back frames with every hold from 0 to 9, the 1 us hold and the longest one
    run <= 1'b1;
    foreach (holds[i]) begin
      hold <= 5'(holds[i]);
      @(negedge clk);
      wait (busy && frame_hold == hold);
      wait_cycles(5);
    end

    // hold changed in the middle of a frame and in the middle of a hold
    hold <= 5'd3;
    @(negedge clk);
    wait (busy && frame_hold == 3);
    wait_cycles(20);
    hold <= 5'd7;
    wait_cycles(frame_length(3) - 30);
    hold <= 5'd20;
    @(negedge clk);
    wait (busy && frame_hold == 20);
    wait_cycles(100);
    hold <= 5'd31;
    wait_cycles(50);
    hold <= 5'd1;
    wait_cycles(frame_length(20) - 160);
    hold <= 5'd0;
    @(negedge clk);
    wait (busy && frame_hold == 0);

    // restarts at every clock offset
    for (int offset = 0; offset < 8; offset++) begin
      run <= 1'b0;
      wait_idle();
      wait_cycles(13 + offset);
      run <= 1'b1;
      wait (busy);
      wait_cycles(2);
    end
    run <= 1'b0;
    wait_idle();
    wait_cycles(20);

    // reset in the middle of a frame
    run <= 1'b1;
    wait (busy);
    wait_cycles(37);
    @(negedge clk);
    rst_n = 1'b0;
    busy = 0;
    cycle = 0;
    wait_cycles(2);
    @(negedge clk);
    rst_n = 1'b1;
    wait (busy);
    wait_cycles(frame_length(0) + 10);

    $display("%0d frames, %0d half-cycle checks", frames, checks);
    if (failures != 0) begin
      $display("%0d passed, %0d failed", 0, 1);
      $fatal(1, "sequencer: %0d failures", failures);
    end
    $display("1 passed, 0 failed");
    $finish;
  end

  initial begin
    #2ms;
    $fatal(1, "sequencer: time-out");
  end

endmodule
