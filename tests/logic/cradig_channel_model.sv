// Behavioural channel that answers the sequencer: integrator ramp, strobed comparator, gain latch and S/H.

`timescale 1ns / 1ps

module cradig_channel_model #(
  parameter real VREF      = 0.75,
  parameter real VTH       = 1.25,
  parameter real UNIT      = 125e-15,   // feedback unit, F
  parameter real RATIO     = 32.0,      // feedback units at low gain
  parameter real DISCHARGE = 250.0      // ns of rst before az may clear the latch
) (
  input  logic clk,
  input  logic rst,
  input  logic az,
  input  logic win,
  input  logic smp,
  input  logic pd,
  output logic latched_gain
);

  real current = 0.0;                   // input current, A
  real charge = 0.0;                    // on the feedback capacitance, C
  real updated = 0.0;                   // ns
  real rst_rose = 0.0;                  // ns
  real sample = 0.0;                    // vout held when smp last fell, V
  bit  held = 1'b1;
  int  errors = 0;                      // sequence errors seen from the channel

  function automatic real vout();
    return VREF + charge / (latched_gain === 1'b1 ? RATIO * UNIT : UNIT);
  endfunction

  // The integrator and the bank are held at vref while rst or pd is high. Every change of rst
  // or pd calls this, so held covers the whole time since the last update.
  task automatic advance();
    if (!held) charge += current * ($realtime - updated) * 1e-9;
    held = rst !== 1'b0 || pd !== 1'b0;
    if (held) charge = 0.0;
    updated = $realtime;
  endtask

  task automatic set_current(input real amperes);
    advance();
    current = amperes;
  endtask

  // The latch powers up in either state.
  initial latched_gain = 1'bx;

  // RESET SWITCH
  always @(rst or pd) advance();

  always @(posedge rst) rst_rose = $realtime;

  // GAIN LATCH CLEAR
  // az returns the bank plates to vref, so the reset switch must have emptied the bank first.
  always @(posedge az)
    if (rst !== 1'b1 || $realtime - rst_rose < DISCHARGE) begin
      errors++;
      $display("%t channel: az rises before rst has discharged the bank", $realtime);
    end

  always @(negedge rst)
    if (az === 1'b1) begin
      errors++;
      $display("%t channel: rst falls while az is high", $realtime);
    end

  always @(az or pd or latched_gain)
    if (az === 1'b1 || pd === 1'b1) latched_gain = 1'b0;

  // COMPARATOR
  // Decides on the falling edge of clk, only while win is high. A strobe while smp tracks would
  // switch the gain under a sample, or read a reset sample at low gain.
  always @(negedge clk)
    if (win === 1'b1) begin
      advance();
      if (rst === 1'b1 || az === 1'b1 || pd === 1'b1 || smp === 1'b1) begin
        errors++;
        $display("%t channel: strobe with rst, az, smp or pd high", $realtime);
      end
      if (vout() >= VTH && latched_gain !== 1'b1) latched_gain = 1'b1;
    end

  // SAMPLE AND HOLD
  always @(negedge smp) begin
    advance();
    sample = vout();
  end

endmodule
