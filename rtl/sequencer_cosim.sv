// Flat-bus wrapper that lets ngspice's d_cosim drive the sequencer.
`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic [23:0] inputs,
  output logic [20:0] outputs
);

  sequencer core (
    .CLK(inputs[23]),
    .RSTN(inputs[22]),
    .TEST(inputs[21]),
    .TRIM_IN(inputs[20:16]),
    .SEL(inputs[15:1]),
    .C7(inputs[0]),
    .NEXT_PHASE(outputs[20:17]),
    .D(outputs[16:8]),
    .DV(outputs[7]),
    .FORCE(outputs[6]),
    .TRIM(outputs[5:1])
  );

  assign outputs[0] = 1'b0;

endmodule
