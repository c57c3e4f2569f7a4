// Reset test of the sequencer in Icarus: no logic output may be X or Z once rst_n is released.
`timescale 1ns/1ps

module reset_test;

  localparam real HALF_NS = 3.125;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        run = 1'b1;
  logic [4:0]  hold = 5'd2;
  logic [12:0] lo, hi, line;
  logic [1:0]  bin;
  logic        valid;
  real         vout;

  sequenced_channel channel (.*, .delay_ns(0.0));

  always #(HALF_NS) clk = ~clk;

  // CHECK
  int unknown = 0;
  int checks = 0;

  logic [41:0] outputs;
  assign outputs = {lo, hi, bin, valid, line};

  task automatic check();
    checks++;
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i])) begin
        unknown++;
        if (unknown <= 20) $display("UNKNOWN %0t: output bit %0d of {enables, bin, valid, lines} is %b",
                                    $realtime, i, outputs[i]);
      end
  endtask

  always @(posedge clk) if (rst_n) begin
    #(HALF_NS / 2);
    if (rst_n) check();
  end

  always @(negedge clk) if (rst_n) begin
    #(HALF_NS / 2);
    if (rst_n) check();
  end

  // SCENARIO
  // run and hold are driven from time zero and change on falling edges. rst_n moves between edges.
  task automatic wait_cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  initial begin
    wait_cycles(3);
    #(HALF_NS / 2) rst_n = 1'b1;
    wait_cycles(2 * (80 + 8 * 2));
    hold = 5'd31;
    wait_cycles(80 + 8 * 31);
    run = 1'b0;
    hold = 5'd0;
    wait_cycles(200);

    // reset again in the middle of a frame
    run = 1'b1;
    wait_cycles(45);
    #(HALF_NS / 2) rst_n = 1'b0;
    wait_cycles(2);
    #(HALF_NS / 2) rst_n = 1'b1;
    wait_cycles(3 * 80);
    @(posedge clk);
    #(HALF_NS / 4);

    // about 1000 cycles run after the releases
    if (checks < 2000) $fatal(1, "reset_test: only %0d checks", checks);
    $display("%0d half-cycle checks of %0d bits", checks, $bits(outputs));
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
