// Vector wrapper of the sequencer for ngspice's d_cosim.

`timescale 1ns / 1ps

module cradig_seq_cosim (
  input  logic [4:0] inputs,   // clk rst_n pd_req start latched_gain
  output logic [8:0] outputs   // pd_n rst rld az win smp gain valid ready
);

  logic pd;

  // pd leaves inverted, so the outputs' all-zero state before the first event is power-down
  assign outputs[8] = !pd;

  cradig_seq sequencer (
    .clk          (inputs[4]),
    .rst_n        (inputs[3]),
    .pd_req       (inputs[2]),
    .start        (inputs[1]),
    .latched_gain (inputs[0]),
    .pd           (pd),
    .rst          (outputs[7]),
    .rld          (outputs[6]),
    .az           (outputs[5]),
    .win          (outputs[4]),
    .smp          (outputs[3]),
    .gain         (outputs[2]),
    .valid        (outputs[1]),
    .ready        (outputs[0])
  );

endmodule
