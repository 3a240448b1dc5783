// firmax_cal for d_cosim

`timescale 1ns / 1ps

// Give ngspice one vector each way, because Verilator's wrapper generator
// reorders scalar ports. The a-device lists the most significant bit first:
// [clk rst_n en hold cmp] and [trim4 trim3 trim2 trim1 trim0 sel_ref sel_cmp done].
module firmax_cal_cosim (
  input  logic [4:0] inputs,
  output logic [7:0] outputs
);

  firmax_cal calibration (
    .clk     (inputs[4]),
    .rst_n   (inputs[3]),
    .en      (inputs[2]),
    .hold    (inputs[1]),
    .cmp     (inputs[0]),
    .trim    (outputs[7:3]),
    .sel_ref (outputs[2]),
    .sel_cmp (outputs[1]),
    .done    (outputs[0])
  );

endmodule
