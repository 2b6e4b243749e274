// Reset test of the sequencer: no output may be unknown once rst_n is asserted.

`timescale 1ns / 1ps

module cradig_seq_reset_tb;

  localparam real PERIOD      = 250.0;   // ns
  localparam int  SYNC_STAGES = 2;       // rst_n synchroniser
  localparam int  SHOWN       = 40;      // unknown outputs printed in full

  logic clk = 1'bx;
  logic clock_on = 1'b0;
  logic rst_n;
  logic pd_req = 1'bx;
  logic start = 1'bx;
  logic lownoise = 1'bx;
  logic latched_gain = 1'bx;
  logic pd, rst, rld, az, win, smp, gain, valid, rvalid, ready;

  int unknowns = 0;
  int looks = 0;
  int wake_cycles;

  // DUT
  cradig_seq dut (
    .clk, .rst_n, .pd_req, .start, .lownoise, .latched_gain,
    .pd, .rst, .rld, .az, .win, .smp, .gain, .valid, .rvalid, .ready
  );

  initial wake_cycles = dut.WAKE_CYCLES;

  always begin
    wait (clock_on);
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // GAIN LATCH
  // Powers up unknown and is cleared while az or pd is high; it sets halfway through the window.
  always @(az or pd) if (az === 1'b1 || pd === 1'b1) latched_gain = 1'b0;

  always @(posedge win) begin
    #(96 * PERIOD);
    if (win === 1'b1) latched_gain = 1'b1;
  end

  // LOOKS
  task automatic look(input string where);
    logic [9:0] got;
    got = {pd, rst, rld, az, win, smp, gain, valid, rvalid, ready};
    looks++;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if ($isunknown(got[bit_index])) begin
        unknowns++;
        if (unknowns <= SHOWN)
          $display("%t UNKNOWN %s: outputs {pd rst rld az win smp gain valid rvalid ready} = %b", $realtime, where, got);
      end
  endtask

  // From the assertion of rst_n, and from the synchroniser's last stage after its release, every
  // output is looked at a nanosecond after every clk edge.
  real released = -1.0;

  always @(negedge rst_n) #1 look("rst_n asserted");

  always @(posedge rst_n) released = $realtime;

  always @(clk) begin
    #1;
    if (rst_n === 1'b0) look("in reset");
    else if (released >= 0.0 && $realtime - released > SYNC_STAGES * PERIOD) look("after release");
  end

  // STIMULUS
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  initial begin
    // Asserted with a nonblocking write, so the reset edge lands after every process has started.
    rst_n <= 1'b0;

    // TIME ZERO
    // No clock yet, every input unknown.
    #1 look("time zero, no clock");
    #100 look("before the first clock");
    clk = 1'b0;
    clock_on = 1'b1;
    cycles(4);
    pd_req = 1'b0;
    #40 rst_n = 1'b1;
    cycles(6);
    start = 1'b0;
    cycles(wake_cycles);
    lownoise = 1'b0;
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    lownoise = 1'bx;
    cycles(220);

    // LOW-NOISE FRAMES
    // lownoise is known only on the edge that starts each frame.
    lownoise = 1'b1;
    start = 1'b1;
    cycles(1);
    lownoise = 1'bx;
    cycles(216);
    lownoise = 1'b1;
    cycles(1);
    start = 1'b0;
    lownoise = 1'bx;
    cycles(230);

    // MID-FRAME
    // start, lownoise and pd_req unknown while rst_n is low; start stays unknown through the synchronisers.
    lownoise = 1'b1;
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    lownoise = 1'bx;
    cycles(100);
    #60 rst_n = 1'b0;
    pd_req = 1'bx;
    start = 1'bx;
    cycles(3);
    pd_req = 1'b0;
    #30 rst_n = 1'b1;
    cycles(6);
    start = 1'b0;
    cycles(wake_cycles + 10);

    // ON CLOCK EDGES
    // Asserted on a rising edge during wake-up and released on a rising edge.
    pd_req = 1'b1;
    cycles(5);
    pd_req = 1'b0;
    cycles(wake_cycles / 2);
    @(posedge clk) rst_n = 1'b0;
    start = 1'bx;
    cycles(2);
    @(posedge clk) rst_n = 1'b1;
    cycles(4);
    start = 1'b0;
    cycles(wake_cycles + 10);

    // FALLING EDGE AND GLITCH
    @(negedge clk) rst_n = 1'b0;
    cycles(2);
    #50 rst_n = 1'b1;
    cycles(wake_cycles + 10);
    #80 rst_n = 1'b0;
    #2 rst_n = 1'b1;
    cycles(wake_cycles + 10);

    // IN POWER-DOWN
    pd_req = 1'b1;
    cycles(5);
    #20 rst_n = 1'b0;
    pd_req = 1'bx;
    cycles(3);
    pd_req = 1'b1;
    #20 rst_n = 1'b1;
    cycles(8);

    // CLOCK STOPPED IN RESET
    clock_on = 1'b0;
    #(3 * PERIOD) rst_n = 1'b0;
    #(4 * PERIOD) look("clock stopped");
    pd_req = 1'b0;
    clock_on = 1'b1;
    cycles(2);
    #30 rst_n = 1'b1;
    cycles(wake_cycles + 10);

    $display("looks %0d, wake-up count %0d cycles", looks, wake_cycles);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
