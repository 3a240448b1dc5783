// firmax_cal for d_cosim

`timescale 1ns / 1ps

// Give ngspice one vector each way, because Verilator's wrapper generator
// reorders scalar ports. The a-device lists the most significant bit first:
// [clk rst_n en hold cmp refok] and
// [trim4 trim3 trim2 trim1 trim0 sel_ref sel_cmp done calfail].
module firmax_cal_cosim (
  input  logic [5:0] inputs,
  output logic [8:0] outputs
);

  firmax_cal calibration (
    .clk     (inputs[5]),
    .rst_n   (inputs[4]),
    .en      (inputs[3]),
    .hold    (inputs[2]),
    .cmp     (inputs[1]),
    .refok   (inputs[0]),
    .trim    (outputs[8:4]),
    .sel_ref (outputs[3]),
    .sel_cmp (outputs[2]),
    .done    (outputs[1]),
    .calfail (outputs[0])
  );

endmodule
