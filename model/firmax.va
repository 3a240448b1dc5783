// firmax_core: behavioural model of the analog macro
//
// The macro as its equations, for system simulation and for records too long
// to run on transistors. Its ports are those of the SPICE level firmax_core;
// the logic's signals (trim0..trim4, sel_ref, sel_cmp, cmp, refok) are voltages.
// Continuous time only: no cross, timer, transition, idtmod or absdelay.
//
// Parameters come from block runs of the transistor circuit at one corner
// (the model bench writes them into the instance line). The defaults are the
// typical corner's: scripts/model_defaults.py sets them from the instance line
// of a model bench run at tt, rounded to six digits, and keeps that line in
// model/firmax_tt.txt with the run that printed it.
// Every parameter is an instance parameter, so that one .model card serves
// many drawn dies.

`include "disciplines.vams"

module firmax_core(vdd, vss, site1, site2, site3, site4, iref, iout,
                   trim0, trim1, trim2, trim3, trim4, sel_ref, sel_cmp, cmp, refok,
                   hot1, hot2, hot3, hot4);
  inout vdd, vss, site1, site2, site3, site4, iref, iout;
  input trim0, trim1, trim2, trim3, trim4, sel_ref, sel_cmp;
  output cmp, refok, hot1, hot2, hot3, hot4;
  electrical vdd, vss, site1, site2, site3, site4, iref, iout;
  electrical trim0, trim1, trim2, trim3, trim4, sel_ref, sel_cmp, cmp, refok;
  electrical hot1, hot2, hot3, hot4;

  // inputs: each site pin and the reference pin as a diode, linear about 10 uA
  // current at which the pin voltages are given (A)
  (*type="instance"*) parameter real inom = 1e-05;
  // cell input voltage at inom (V)
  (*type="instance"*) parameter real vsite = 0.726792 from (0:inf);
  // cell input resistance about inom (ohm)
  (*type="instance"*) parameter real rsite = 10271.8 from (0:inf);
  // reference pin voltage at inom (V)
  (*type="instance"*) parameter real vref = 0.761655 from (0:inf);
  // reference pin resistance about inom (ohm)
  (*type="instance"*) parameter real rref = 12408.1 from (0:inf);

  // maximum operator: each cell's output gain (sum over input) and the offset
  // added to the current that its comparator sees; the step's width is the
  // core comparator's resolution
  (*type="instance"*) parameter real gain1 = 1.00321 from (0:inf);
  (*type="instance"*) parameter real gain2 = 1.00321 from (0:inf);
  (*type="instance"*) parameter real gain3 = 1.00321 from (0:inf);
  (*type="instance"*) parameter real gain4 = 1.00321 from (0:inf);
  // comparator offsets (A)
  (*type="instance"*) parameter real os1 = 0;
  (*type="instance"*) parameter real os2 = 2.93e-09;
  (*type="instance"*) parameter real os3 = 0;
  (*type="instance"*) parameter real os4 = 0;
  // resolution (A)
  (*type="instance"*) parameter real wres = 1.95e-09 from (0:inf);
  // relative change of every cell's gain per ampere of its input about inom (1/A)
  (*type="instance"*) parameter real gslope = -519.549;

  // trim DAC: output over the sum current = base + the steps of bits 0 to 2
  // that are set + the segments that trim[4:3] turns on (one, two or all
  // three in thermometer code, nominally 8 LSB each), less the half-LSB slice
  // while sel_cmp is high; kout is its change with the pin voltage about vout0
  (*type="instance"*) parameter real base = 0.923318 from (0:inf);
  (*type="instance"*) parameter real step0 = 0.00518332 from [0:inf);
  (*type="instance"*) parameter real step1 = 0.010158 from [0:inf);
  (*type="instance"*) parameter real step2 = 0.0203043 from [0:inf);
  (*type="instance"*) parameter real seg1 = 0.0402657 from [0:inf);
  (*type="instance"*) parameter real seg2 = 0.0402655 from [0:inf);
  (*type="instance"*) parameter real seg3 = 0.040265 from [0:inf);
  (*type="instance"*) parameter real slice = 0.00264016 from [0:inf);
  // output change with the pin voltage (1/V), and the voltage of no change (V)
  (*type="instance"*) parameter real kout = -0.000523018;
  (*type="instance"*) parameter real vout0 = 0.6;
  // relative change of the DAC's ratio per ampere of its input about inom (1/A)
  (*type="instance"*) parameter real dslope = -868.905;

  // reference distribution: copies of the current entering iref
  // site 1 copy
  (*type="instance"*) parameter real kref1 = 1.0002 from [0:inf);
  // sites 2 to 4
  (*type="instance"*) parameter real kref2 = 0.100632 from [0:inf);
  (*type="instance"*) parameter real kref3 = 0.100632 from [0:inf);
  (*type="instance"*) parameter real kref4 = 0.100632 from [0:inf);
  // icmp sink
  (*type="instance"*) parameter real ksink = 0.999938 from [0:inf);

  // calibration comparator: net current into its input at which cmp turns,
  // its resolution, and the voltage at which it holds its input
  // offset (A)
  (*type="instance"*) parameter real cmpos = 1.0991e-11;
  // resolution (A)
  (*type="instance"*) parameter real cmpres = 2e-9 from (0:inf);
  // input voltage (V)
  (*type="instance"*) parameter real vcmp = 0.723606;

  // reference detector: refok is high while the current entering iref
  // exceeds irefok
  // threshold (A)
  (*type="instance"*) parameter real irefok = 4.77311e-06 from (0:inf);
  // width of the threshold (A)
  (*type="instance"*) parameter real okres = 0.1e-6 from (0:inf);

  // supply current of the core, comparators and references, without the trim DAC (A)
  (*type="instance"*) parameter real idd0 = 0.000102202 from [0:inf);
  // width of a logic input's threshold (V)
  (*type="instance"*) parameter real vlogic = 0.05 from (0:inf);

  real supply, isite1, isite2, isite3, isite4, iin;
  real sr, sc, bit0, bit1, bit2, bit3, bit4, on1, on2, on3, gdac, gdump;
  real x1, x2, x3, x4, y1, y2, y3, y4;
  real lo, hi, mid, f, fprime, level;
  real u1, u2, u3, u4, s1, s2, s3, s4;
  real g1, g2, g3, g4, isum, ratio, idac, ipin, icmp, isink, total;
  integer k;

  // smooth unit step, 0 to 1 over a width of about one unit
  analog function real step;
    input u;
    real u;
    begin
      step = 0.5 * (1.0 + tanh(u));
    end
  endfunction

  analog begin
    supply = V(vdd, vss);

    // logic inputs
    sr = step((V(sel_ref, vss) - supply / 2) / vlogic);
    sc = step((V(sel_cmp, vss) - supply / 2) / vlogic);
    bit0 = step((V(trim0, vss) - supply / 2) / vlogic);
    bit1 = step((V(trim1, vss) - supply / 2) / vlogic);
    bit2 = step((V(trim2, vss) - supply / 2) / vlogic);
    bit3 = step((V(trim3, vss) - supply / 2) / vlogic);
    bit4 = step((V(trim4, vss) - supply / 2) / vlogic);

    // pin currents: the site current enters the pin whether it goes to the
    // cell or to the dump, which holds the pin at the cell's voltage
    isite1 = inom + (V(site1, vss) - vsite) / rsite;
    isite2 = inom + (V(site2, vss) - vsite) / rsite;
    isite3 = inom + (V(site3, vss) - vsite) / rsite;
    isite4 = inom + (V(site4, vss) - vsite) / rsite;
    iin = inom + (V(iref, vss) - vref) / rref;

    // site selectors: the sites, or the reference copies while sel_ref is high
    x1 = (1 - sr) * isite1 + sr * kref1 * iin;
    x2 = (1 - sr) * isite2 + sr * kref2 * iin;
    x3 = (1 - sr) * isite3 + sr * kref3 * iin;
    x4 = (1 - sr) * isite4 + sr * kref4 * iin;

    // maximum operator, I = sum of y_i U(y_i - I), on the currents that the
    // comparators see; f(I) rises with I, so bisection finds its one root
    y1 = x1 + os1;
    y2 = x2 + os2;
    y3 = x3 + os3;
    y4 = x4 + os4;
    lo = 0.0;
    hi = abs(y1) + abs(y2) + abs(y3) + abs(y4) + wres;
    for (k = 0; k < 60; k = k + 1) begin
      mid = 0.5 * (lo + hi);
      f = mid - y1 * step((y1 - mid) / wres) - y2 * step((y2 - mid) / wres)
              - y3 * step((y3 - mid) / wres) - y4 * step((y4 - mid) / wres);
      if (f > 0.0)
        hi = mid;
      else
        lo = mid;
    end
    // one Newton step from the root carries the level's derivatives
    mid = 0.5 * (lo + hi);
    u1 = (y1 - mid) / wres;
    u2 = (y2 - mid) / wres;
    u3 = (y3 - mid) / wres;
    u4 = (y4 - mid) / wres;
    f = mid - y1 * step(u1) - y2 * step(u2) - y3 * step(u3) - y4 * step(u4);
    fprime = 1.0 + (y1 * (1 - tanh(u1) * tanh(u1)) + y2 * (1 - tanh(u2) * tanh(u2))
                  + y3 * (1 - tanh(u3) * tanh(u3)) + y4 * (1 - tanh(u4) * tanh(u4)))
                 / (2.0 * wres);
    level = mid - f / fprime;

    // each cell's share of the level; the winner's copy reaches the sum node
    u1 = (y1 - level) / wres;
    u2 = (y2 - level) / wres;
    u3 = (y3 - level) / wres;
    u4 = (y4 - level) / wres;
    s1 = y1 * step(u1) / max(level, 1e-15);
    s2 = y2 * step(u2) / max(level, 1e-15);
    s3 = y3 * step(u3) / max(level, 1e-15);
    s4 = y4 * step(u4) / max(level, 1e-15);
    g1 = gain1 * (1 + gslope * (x1 - inom));
    g2 = gain2 * (1 + gslope * (x2 - inom));
    g3 = gain3 * (1 + gslope * (x3 - inom));
    g4 = gain4 * (1 + gslope * (x4 - inom));
    isum = s1 * g1 * x1 + s2 * g2 * x2 + s3 * g3 * x3 + s4 * g4 * x4;

    // winner flags: a switch conducts from one resolution below the level,
    // so a tie (each cell about half a resolution below it) keeps every tied
    // flag high
    V(hot1, vss) <+ supply * step(2 * (u1 + 1));
    V(hot2, vss) <+ supply * step(2 * (u2 + 1));
    V(hot3, vss) <+ supply * step(2 * (u3 + 1));
    V(hot4, vss) <+ supply * step(2 * (u4 + 1));

    // trim DAC and output steering
    on1 = bit3 + bit4 - bit3 * bit4;
    on2 = bit4;
    on3 = bit3 * bit4;
    gdac = base + step0 * bit0 + step1 * bit1 + step2 * bit2 + seg1 * on1 + seg2 * on2 + seg3 * on3;
    ratio = 1 + dslope * (isum - inom);
    idac = (gdac - slice * sc) * ratio * isum;
    ipin = (1 - sc) * idac * (1 + kout * (V(iout, vss) - vout0));
    icmp = sc * idac * (1 + kout * (vcmp - vout0));
    I(vdd, iout) <+ ipin;

    // calibration comparator: icmp against the sink's copy of the reference
    isink = ksink * iin;
    V(cmp, vss) <+ supply * step((icmp - sr * isink - cmpos) / cmpres);

    // reference detector
    V(refok, vss) <+ supply * step((iin - irefok) / okres);

    // pins and supply; the DAC's unused branches and the calibration path
    // return to vss
    I(site1, vss) <+ isite1;
    I(site2, vss) <+ isite2;
    I(site3, vss) <+ isite3;
    I(site4, vss) <+ isite4;
    I(iref, vss) <+ iin;
    total = (base + step0 + step1 + step2 + seg1 + seg2 + seg3 + slice) * ratio * isum;
    gdump = total - ipin;
    I(vdd, vss) <+ idd0 + gdump;
  end
endmodule
