// Calibration path without seg2

`include "disciplines.vams"

module firmax_core(vdd, vss);
  inout vdd, vss;
  electrical vdd, vss;

  // parameter real base = 2.0;
  /* parameter real step0 = 1.0;
     parameter real step1 = 1.0; */
  parameter real inom = 10e-6;
  parameter real gain1 = 2 * 0.5;

  parameter real base = 0.9201 from (0:inf);
  parameter real step0 = 5.1m from [0:inf);
  parameter real step1 = 0.0099 from [0:inf);
  parameter real step2 = 0.0202 from [0:inf);
  parameter real seg1 = 0.0398 from [0:inf);
  parameter real seg3 = 4.03e-2 from [0:inf);
  parameter real slice = 0.0026 from [0:inf);
  parameter real kout = 0.01;               // (1/V)
  parameter real vout0 = 0.6;
  parameter real kref1 = 1.002 from [0:inf);
  parameter real ksink = 0.9996 from [0:inf);
  parameter real cmpos = 2e-9;              // (A)
  parameter real cmpres = 3n from (0:inf);// (A)
  parameter real vcmp = 0.62;

  analog begin
    I(vdd, vss) <+ 0.0;
  end
endmodule
