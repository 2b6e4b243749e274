// Vector wrapper of the sequencer for ngspice's d_cosim.

`timescale 1ns / 1ps

module cradig_seq_cosim (
  input  logic [5:0] inputs,   // clk rst_n pd_req start lownoise latched_gain
  output logic [9:0] outputs   // pd_n rst rld az win smp gain valid rvalid ready
);

  logic pd;

  // pd leaves inverted, so the outputs' all-zero state before the first event is power-down
  assign outputs[9] = !pd;

  cradig_seq sequencer (
    .clk          (inputs[5]),
    .rst_n        (inputs[4]),
    .pd_req       (inputs[3]),
    .start        (inputs[2]),
    .lownoise     (inputs[1]),
    .latched_gain (inputs[0]),
    .pd           (pd),
    .rst          (outputs[8]),
    .rld          (outputs[7]),
    .az           (outputs[6]),
    .win          (outputs[5]),
    .smp          (outputs[4]),
    .gain         (outputs[3]),
    .valid        (outputs[2]),
    .rvalid       (outputs[1]),
    .ready        (outputs[0])
  );

endmodule
