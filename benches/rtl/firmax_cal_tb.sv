// firmax_cal testbench

`timescale 1ns / 1ps

module firmax_cal_tb;

  localparam real Period = 2000.0;
  localparam real SettleDelay = 300.0;
  localparam real Reference = 10e-6;
  localparam real OffsetSpread = 10e-9;
  localparam int  StepsPerLsb = 10;
  localparam int  CyclesToDone = 10;
  localparam logic [4:0] ResetCode = 5'b10000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       hold;
  logic       cmp;
  logic       model_cmp = 1'b0;
  logic       cmp_unknown = 1'b0;
  logic       cmp_at_edge;
  logic       reference_on = 1'b1;
  logic       refok;
  logic       refok_unknown = 1'b0;
  logic [1:0] refok_seen = 2'b00;
  logic       refok_at_edge;
  logic [4:0] trim;
  logic       sel_ref;
  logic       sel_cmp;
  logic       done;
  logic       calfail;

  // calibration path of the Verilog-A model, one plusarg each
  real dac_base;
  real dac_step [5];
  real dac_slice;
  real model_offset;
  real resolution;
  real sink_copy;
  real site_copy;
  real output_slope;
  real comparator_voltage;
  real pin_voltage;

  real    gain = 1.0;
  real    offset = 0.0;
  integer random_seed = 1;
  int     checks = 0;
  int     failures = 0;
  logic [8:0] unknown_mask = 9'h000;

  // reference level in the cycle after each edge of a calibration, set at
  // 0.4 of the period after the edge (index 0 from the rise of en)
  logic       reference_plan [0:CyclesToDone + 2];
  logic       search_failed;

  firmax_cal dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .hold    (hold),
    .cmp     (cmp),
    .refok   (refok),
    .trim    (trim),
    .sel_ref (sel_ref),
    .sel_cmp (sel_cmp),
    .done    (done),
    .calfail (calfail)
  );

  always #(Period / 2) clk = ~clk;

  // read the model parameters
  task automatic read_parameter(input string name, output real value);
    if (!$value$plusargs({name, "=%g"}, value))
      $fatal(1, "model parameter +%s is missing", name);
    $display("model: %s %.17g", name, value);
  endtask

  task automatic read_model();
    read_parameter("base", dac_base);
    // Icarus 13 crashes when a loop index selects the array element of an output
    // argument, so the steps are read one by one.
    read_parameter("step0", dac_step[0]);
    read_parameter("step1", dac_step[1]);
    read_parameter("step2", dac_step[2]);
    read_parameter("step3", dac_step[3]);
    read_parameter("step4", dac_step[4]);
    read_parameter("slice", dac_slice);
    read_parameter("cmpos", model_offset);
    read_parameter("cmpres", resolution);
    read_parameter("ksink", sink_copy);
    read_parameter("kref1", site_copy);
    read_parameter("kout", output_slope);
    read_parameter("vcmp", comparator_voltage);
    read_parameter("vout0", pin_voltage);
  endtask

  // model the analog
  // gain is the core's, I_MAX over the current of site 1, which carries kref1
  // times the reference during the search. The pin is taken at vout0, while
  // icmp sits at the comparator's own input voltage.
  function automatic real dac_gain(input logic [4:0] code);
    real total;
    total = dac_base;
    for (int k = 0; k < 5; k++)
      if (code[k]) total += dac_step[k];
    return total;
  endfunction

  function automatic real pin_current(input logic [4:0] code, input real core_gain);
    return dac_gain(code) * core_gain * site_copy * Reference;
  endfunction

  function automatic real icmp_current(input logic [4:0] code, input real core_gain);
    return (dac_gain(code) - dac_slice) * core_gain * site_copy * Reference
           * (1.0 + output_slope * (comparator_voltage - pin_voltage));
  endfunction

  // calcmp on the net current into icmp
  // Within the resolution of the trip point the output is no valid logic
  // level, so the bench takes a seeded random one there. Without the
  // reference both the site-1 copy and the sink carry nothing.
  function automatic logic comparator_level();
    real net;
    real present;
    present = reference_on === 1'b1 ? 1.0 : 0.0;
    net = present * ((sel_cmp === 1'b1 ? icmp_current(trim, gain) : 0.0)
                     - (sel_ref === 1'b1 ? sink_copy * Reference : 0.0)) - offset;
    if (net > -resolution && net < resolution) return ($random(random_seed) & 1) != 0;
    return net > 0.0;
  endfunction

  always @(trim, sel_cmp, sel_ref, gain, offset, reference_on)
    model_cmp <= #(SettleDelay) comparator_level();

  assign cmp = cmp_unknown ? 1'bx : model_cmp;

  // refok follows the reference, as refdist's detector does
  assign refok = refok_unknown ? 1'bx : reference_on;

  // two-stage view of refok, the level that a decision at an edge reads
  always @(posedge clk or negedge rst_n)
    if (rst_n === 1'b0) refok_seen <= 2'b00;
    else refok_seen <= {refok_seen[0], refok};

  // DAC gain at which the pin matches the reference
  // Between codes the ideal position follows the codes' own outputs, and
  // beyond the span it goes on at the mean step.
  function automatic real target_gain(input real position);
    real mean_step;
    int  code;
    mean_step = (dac_gain(5'd31) - dac_gain(5'd0)) / 31.0;
    if (position <= 0.0) return dac_gain(5'd0) + position * mean_step;
    if (position >= 31.0) return dac_gain(5'd31) + (position - 31.0) * mean_step;
    code = int'($floor(position));
    return dac_gain(code[4:0])
           + (position - code) * (dac_gain(code[4:0] + 5'd1) - dac_gain(code[4:0]));
  endfunction

  function automatic real core_gain_at(input real position);
    return 1.0 / (target_gain(position) * site_copy);
  endfunction

  // exhaustive sweep at the pin, hold high and no slice
  function automatic real pin_error(input int code, input real core_gain);
    real error;
    error = pin_current(code[4:0], core_gain) - Reference;
    return error < 0.0 ? -error : error;
  endfunction

  function automatic int nearest_code(input real core_gain);
    int best = 0;
    for (int code = 1; code < 32; code++)
      if (pin_error(code, core_gain) < pin_error(best, core_gain)) best = code;
    return best;
  endfunction

  // target gain at which the search trips between high - 1 and high
  // net is the current into icmp at code high, zero for the trip point itself
  // and plus or minus the resolution for the edges of its undecided zone.
  function automatic real search_trip(input int high, input real net);
    return (dac_gain(high[4:0]) - dac_slice) * (1.0 + output_slope * (comparator_voltage - pin_voltage))
           * Reference / (sink_copy * Reference + offset + net);
  endfunction

  function automatic real pin_boundary(input int high);
    return 0.5 * (dac_gain(high[4:0] - 5'd1) + dac_gain(high[4:0]));
  endfunction

  // offset of the search's trip from the pin's rounding boundary, in steps
  function automatic real trip_shift(input int high);
    return (search_trip(high, 0.0) - pin_boundary(high))
           / (dac_gain(high[4:0]) - dac_gain(high[4:0] - 5'd1));
  endfunction

  // true where the ideal position lies between the pin's rounding boundary
  // and the search's trip (with its resolution), so either code may result
  function automatic bit near_boundary(input int high, input real core_gain);
    real target;
    real lower;
    real upper;
    if (high < 1 || high > 31) return 1'b0;
    target = 1.0 / (core_gain * site_copy);
    lower = search_trip(high, resolution);
    upper = search_trip(high, -resolution);
    if (pin_boundary(high) < lower) lower = pin_boundary(high);
    if (pin_boundary(high) > upper) upper = pin_boundary(high);
    return target >= lower && target <= upper;
  endfunction

  // 0 for a wrong code, 1 for the nearest, 2 for the neighbour accepted near a boundary
  function automatic int judge_code(input int code, input real core_gain);
    int nearest;
    int high;
    nearest = nearest_code(core_gain);
    if (pin_error(code, core_gain) <= pin_error(nearest, core_gain) + 1e-9 * Reference) return 1;
    if (code != nearest + 1 && code != nearest - 1) return 0;
    high = code > nearest ? code : nearest;
    return near_boundary(high, core_gain) ? 2 : 0;
  endfunction

  // record one check
  task automatic check(input bit passed, input string what);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic check_outputs(input logic [4:0] code, input logic ref_level,
                               input logic cmp_level, input logic done_level,
                               input logic fail_level, input string when);
    check(trim === code && sel_ref === ref_level && sel_cmp === cmp_level && done === done_level
          && calfail === fail_level,
          $sformatf("%s: trim %b sel_ref %b sel_cmp %b done %b calfail %b, expected %b %b %b %b %b",
                    when, trim, sel_ref, sel_cmp, done, calfail,
                    code, ref_level, cmp_level, done_level, fail_level));
  endtask

  task automatic note_unknown_outputs();
    logic [8:0] outputs;
    outputs = {trim, sel_ref, sel_cmp, done, calfail};
    for (int i = 0; i < 9; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_mask[i] = 1'b1;
  endtask

  // step to just after the next rising edge
  // cmp only moves SettleDelay after an input of the model, never at an edge,
  // so the level sampled here is the one that the design took.
  task automatic next_edge();
    @(posedge clk);
    cmp_at_edge = cmp;
    refok_at_edge = refok_seen[1];
    #10;
  endtask

  // keep the reference through the whole search
  task automatic plan_reference_on();
    for (int n = 0; n <= CyclesToDone + 2; n++) reference_plan[n] = 1'b1;
  endtask

  // reference level n edges into the search: first low from edge first_low
  // up to edge last_low, high otherwise
  task automatic plan_reference_low(input int first_low, input int last_low);
    for (int n = 0; n <= CyclesToDone + 2; n++)
      reference_plan[n] = n < first_low || n > last_low;
  endtask

  // run one calibration
  // en rises at phase (a fraction of the period) after a rising edge, and the
  // reference follows reference_plan. The outputs are checked after every
  // edge against the sequence, with each trial bit cleared or kept by the cmp
  // level that the design sampled. A decision that reads refok low through its
  // synchroniser, or an end code of 0 or 31, fails the search, which then
  // restores the code from before it. result is the search's own end code and
  // search_failed its verdict.
  task automatic calibrate(input real core_gain, input real phase, input logic hold_level,
                           output logic [4:0] result);
    logic [4:0] expected;
    logic [4:0] code_before;
    logic       ref_before;
    logic       done_before;
    logic       fail_before;
    logic       missed;
    logic       failed;
    int         cycles;
    string      when;

    gain = core_gain;
    hold = hold_level;
    en = 1'b0;
    repeat (3) next_edge();
    ref_before = sel_ref;
    done_before = done;
    fail_before = calfail;
    code_before = trim;
    expected = trim;
    missed = 1'b0;
    failed = 1'b0;
    @(posedge clk);
    #(phase * Period);
    en = 1'b1;
    reference_on = reference_plan[0];

    cycles = 0;
    for (int edge_number = 1; edge_number <= CyclesToDone + 2; edge_number++) begin
      next_edge();
      when = $sformatf("gain %f edge %0d", core_gain, edge_number);
      if (edge_number <= 2) begin
        check_outputs(expected, ref_before, 1'b0, done_before, fail_before, when);
      end else if (edge_number <= 4) begin
        expected = ResetCode;
        check_outputs(expected, 1'b1, 1'b1, 1'b0, fail_before, when);
      end else if (edge_number <= 9) begin
        if (cmp_at_edge === 1'b1) expected[9 - edge_number] = 1'b0;
        if (edge_number < 9) expected[8 - edge_number] = 1'b1;
        if (refok_at_edge !== 1'b1) missed = 1'b1;
        check_outputs(expected, 1'b1, 1'b1, 1'b0, fail_before, when);
      end else begin
        if (edge_number == CyclesToDone) begin
          result = expected;
          failed = missed || expected == 5'd0 || expected == 5'd31;
          if (failed) expected = code_before;
        end
        check_outputs(expected, hold_level, 1'b0, 1'b1, failed, when);
      end
      if (done === 1'b1 && cycles == 0 && edge_number > 2) cycles = edge_number;
      #(0.4 * Period - 10);
      reference_on = reference_plan[edge_number];
    end
    check(cycles == CyclesToDone,
          $sformatf("gain %f: done after %0d cycles, expected %0d", core_gain, cycles, CyclesToDone));
    search_failed = failed;
  endtask

  // hold a known level on the inputs
  task automatic idle_inputs();
    en = 1'b0;
    hold = 1'b0;
    cmp_unknown = 1'b0;
    refok_unknown = 1'b0;
    reference_on = 1'b1;
  endtask

  task automatic apply_reset();
    #(0.3 * Period);
    rst_n = 1'b0;
    #(2.0 * Period);
    rst_n = 1'b1;
  endtask

  // sweep the core gain over the span and past both ends
  // Where the comparator offset puts the ideal position between the pin's
  // rounding boundary and the search's trip, either code is accepted, because
  // the specification's calibration row allows 1 LSB against the exhaustive
  // sweep. Everywhere else the search must end on the nearest code.
  task automatic sweep_gain(input real offset_value, input bit list_boundaries);
    logic [4:0] result;
    int         nearest;
    int         verdict;
    int         count = 0;
    int         misses = 0;
    int         near = 0;
    int         neighbours = 0;
    int         below = 0;
    int         below_zero = 0;
    int         above = 0;
    int         above_top = 0;
    int         worst = 0;
    int         restored = 0;
    real        shift_low;
    real        shift_high;
    real        position;
    real        core_gain;
    real        phase;

    offset = offset_value;
    shift_low = trip_shift(1);
    shift_high = shift_low;
    for (int high = 2; high < 32; high++) begin
      if (trip_shift(high) < shift_low) shift_low = trip_shift(high);
      if (trip_shift(high) > shift_high) shift_high = trip_shift(high);
    end
    $display("gain sweep, comparator offset %+.1f nA: ideal code -3 to 34 in steps of 1/%0d LSB",
             offset * 1e9, StepsPerLsb);
    $display("  search trips %+.3f to %+.3f LSB from the pin's rounding boundaries",
             shift_low, shift_high);

    for (int index = -3 * StepsPerLsb; index <= 34 * StepsPerLsb; index++) begin
      position = real'(index) / StepsPerLsb;
      core_gain = core_gain_at(position);
      phase = 0.05 + 0.9 * ((index * 37 + 10000) % 97) / 97.0;
      calibrate(core_gain, phase, 1'b0, result);
      nearest = nearest_code(core_gain);
      verdict = judge_code(result, core_gain);
      count++;
      if (search_failed) restored++;

      if (near_boundary(nearest, core_gain) || near_boundary(nearest + 1, core_gain)) begin
        near++;
        if (list_boundaries)
          $display("  ideal code %6.2f: within the offset of a rounding boundary, search %2d, nearest %2d",
                   position, result, nearest);
      end
      if (verdict == 2) neighbours++;
      if (verdict == 0) misses++;
      if (verdict != 1 && int'(result) - nearest > worst) worst = int'(result) - nearest;
      if (verdict != 1 && nearest - int'(result) > worst) worst = nearest - int'(result);
      if (position < 0.0) begin
        below++;
        if (result == 0) below_zero++;
      end
      if (position > 31.0) begin
        above++;
        if (result == 31) above_top++;
      end

      check(verdict != 0, $sformatf("offset %+.1f nA, ideal code %.2f: search gave %0d, nearest is %0d",
                                    offset * 1e9, position, result, nearest));
      if (index % (5 * StepsPerLsb) == 0)
        $display("  ideal code %6.2f: search %2d, nearest %2d", position, result, nearest);
    end

    $display("  %0d calibrations, %0d wrong; %0d within the offset of a boundary, %0d of them on the neighbouring code",
             count, misses, near, neighbours);
    $display("  below the span %0d of %0d ended at 0, above it %0d of %0d at 31; code error at most %0d LSB",
             below_zero, below, above_top, above, worst);
    $display("  %0d searches ended at 0 or 31 and restored the code before them", restored);
  endtask

  // hold keeps the sites on the reference
  task automatic test_hold();
    logic [4:0] result;
    logic [4:0] kept;

    $display("hold: sel_ref stays high after the search");
    calibrate(core_gain_at(15.3), 0.4, 1'b1, result);
    kept = trim;
    repeat (20) begin
      next_edge();
      check_outputs(kept, 1'b1, 1'b0, 1'b1, 1'b0, "hold high after the search");
    end
    #(0.5 * Period);
    hold = 1'b0;
    for (int edge_number = 1; edge_number <= 4; edge_number++) begin
      next_edge();
      check_outputs(kept, edge_number < 3, 1'b0, 1'b1, 1'b0,
                    $sformatf("edge %0d after hold falls", edge_number));
    end

    $display("hold: raised during the search");
    en = 1'b0;
    repeat (3) next_edge();
    gain = core_gain_at(13.2);
    @(posedge clk);
    #(0.6 * Period);
    en = 1'b1;
    repeat (5) next_edge();
    hold = 1'b1;
    repeat (CyclesToDone - 5) next_edge();
    check_outputs(trim, 1'b1, 1'b0, 1'b1, 1'b0, "hold raised at edge 5");
    hold = 1'b0;
    repeat (4) next_edge();
    check(sel_ref === 1'b0, "sel_ref still high after hold fell");

    $display("hold: raised after the search");
    hold = 1'b1;
    repeat (4) next_edge();
    check(sel_ref === 1'b0, "sel_ref rose on hold alone");
    hold = 1'b0;
  endtask

  // reset returns the code to 16
  task automatic test_reset_mid_search();
    logic [4:0] result;

    $display("reset: during the search");
    idle_inputs();
    repeat (3) next_edge();
    gain = core_gain_at(26.2);
    @(posedge clk);
    #(0.25 * Period);
    en = 1'b1;
    repeat (6) next_edge();
    check(sel_cmp === 1'b1 && trim !== ResetCode, "search not under way before the reset");
    #(0.4 * Period);
    rst_n = 1'b0;
    #1;
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, 1'b0, "at once after reset mid-search");
    repeat (2) next_edge();
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, 1'b0, "reset held over two edges");
    en = 1'b0;
    #(0.3 * Period);
    rst_n = 1'b1;
    repeat (6) begin
      next_edge();
      check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, 1'b0, "idle after reset with en low");
    end

    $display("reset: after a search");
    calibrate(core_gain_at(7.8), 0.5, 1'b1, result);
    #(0.4 * Period);
    rst_n = 1'b0;
    #1;
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, 1'b0, "at once after reset when done");
    en = 1'b0;
    hold = 1'b0;
    #(Period);
    rst_n = 1'b1;
    repeat (3) next_edge();
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, 1'b0, "idle after reset when done");

    $display("reset: en held high through reset");
    #(0.4 * Period);
    rst_n = 1'b0;
    #(0.2 * Period);
    en = 1'b1;
    #(Period);
    rst_n = 1'b1;
    for (int edge_number = 1; edge_number <= CyclesToDone; edge_number++) begin
      next_edge();
      if (edge_number == 3)
        check_outputs(ResetCode, 1'b1, 1'b1, 1'b0, 1'b0, "edge 3 after reset with en high");
    end
    check(done === 1'b1 && sel_cmp === 1'b0, "no search after reset with en high");
  endtask

  // outputs known after reset with unknown inputs
  task automatic test_unknown_inputs();
    $display("reset: every input unknown but the clock");
    en = 1'bx;
    hold = 1'bx;
    cmp_unknown = 1'b1;
    refok_unknown = 1'b1;
    rst_n = 1'bx;
    #(0.3 * Period);
    rst_n = 1'b0;
    #1;
    note_unknown_outputs();
    repeat (2) begin
      next_edge();
      note_unknown_outputs();
    end
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, 1'b0, "in reset with unknown inputs");
    en = 1'b0;
    hold = 1'b0;
    #(0.3 * Period);
    rst_n = 1'b1;
    repeat (4) begin
      next_edge();
      note_unknown_outputs();
    end
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, 1'b0, "after reset, cmp and refok still unknown");
    cmp_unknown = 1'b0;
    refok_unknown = 1'b0;
  endtask

  // a search from 16 ends on an accepted code
  task automatic test_restart(input real position, input real phase);
    logic [4:0] result;
    calibrate(core_gain_at(position), phase, 1'b0, result);
    check(judge_code(result, core_gain_at(position)) != 0,
          $sformatf("search at ideal code %.1f gave %0d, nearest is %0d", position, result,
                    nearest_code(core_gain_at(position))));
  endtask

  // one search with its verdict and the code that it must leave
  task automatic expect_search(input real position, input logic hold_level, input bit failing,
                               input logic [4:0] code, input string what);
    logic [4:0] result;
    calibrate(core_gain_at(position), 0.3, hold_level, result);
    check(search_failed == failing && trim === code && calfail === failing && done === 1'b1,
          $sformatf("%s: search %0d, trim %0d calfail %b done %b, expected trim %0d calfail %b",
                    what, result, trim, calfail, done, code, failing));
  endtask

  // a search without the reference at any decision fails and keeps the code
  // The offset gives calcmp a known level without the reference: cmp stays
  // high (the search runs to 0) for a negative offset and low (towards 31)
  // for a positive one. Either is 0.08 LSB at the reference.
  task automatic test_reference();
    logic [4:0] good;
    logic [4:0] result;
    int         decision;
    int         change;
    string      what;

    for (int sign = -1; sign <= 1; sign += 2) begin
      offset = sign * 2.0 * resolution;
      $display("reference: lost, arriving and missing for one cycle at each decision, cmp %s without it",
               sign < 0 ? "high" : "low");
      plan_reference_on();
      calibrate(core_gain_at(12.2), 0.3, 1'b0, result);
      check(!search_failed && calfail === 1'b0 && judge_code(trim, core_gain_at(12.2)) != 0,
            $sformatf("good search at ideal code 12.2 gave %0d with calfail %b", trim, calfail));
      good = trim;

      for (int bit_number = 4; bit_number >= 0; bit_number--) begin
        // A level set after edge n reaches the decision at edge n + 3 through
        // the two-stage synchroniser.
        decision = 9 - bit_number;
        change = decision - 3;

        what = $sformatf("reference lost before the decision of bit %0d", bit_number);
        plan_reference_low(change, CyclesToDone + 2);
        expect_search(20.2, 1'b0, 1'b1, good, what);

        what = $sformatf("reference missing at the decision of bit %0d alone", bit_number);
        plan_reference_low(change, change);
        expect_search(20.2, 1'b0, 1'b1, good, what);

        what = $sformatf("reference arriving in time for the decision of bit %0d", bit_number);
        plan_reference_low(0, change - 1);
        if (bit_number == 4) begin
          calibrate(core_gain_at(20.2), 0.3, 1'b0, result);
          check(!search_failed && calfail === 1'b0 && judge_code(trim, core_gain_at(20.2)) != 0,
                $sformatf("%s: trim %0d calfail %b", what, trim, calfail));
          plan_reference_on();
          expect_search(12.2, 1'b0, 1'b0, good, "good search after the reference arrived in time");
        end else begin
          expect_search(20.2, 1'b0, 1'b1, good, what);
        end
      end
      plan_reference_on();
      expect_search(12.2, 1'b0, 1'b0, good, "good search after the failures");
    end
    offset = model_offset;

    $display("reference: absent through a whole search with hold high");
    plan_reference_low(0, CyclesToDone + 2);
    expect_search(20.2, 1'b1, 1'b1, good, "reference absent with hold high");
    plan_reference_on();
    repeat (3) next_edge();
    check_outputs(good, 1'b1, 1'b0, 1'b1, 1'b1, "hold still high after a failed search");
    hold = 1'b0;
    repeat (3) next_edge();
    check_outputs(good, 1'b0, 1'b0, 1'b1, 1'b1, "hold low after a failed search");

    $display("reference: present, the search ends at code 0 and at 31");
    expect_search(0.2, 1'b0, 1'b1, good, "search ending at code 0");
    expect_search(30.8, 1'b0, 1'b1, good, "search ending at code 31");
    expect_search(-2.0, 1'b0, 1'b1, good, "search below the span");
    expect_search(33.0, 1'b0, 1'b1, good, "search above the span");

    $display("reference: a good search clears calfail and keeps its code");
    calibrate(core_gain_at(9.2), 0.6, 1'b0, result);
    check(!search_failed && calfail === 1'b0 && trim === result && judge_code(trim, core_gain_at(9.2)) != 0,
          $sformatf("recovery at ideal code 9.2: trim %0d calfail %b", trim, calfail));
    good = trim;

    $display("reference: gated after the search");
    reference_on = 1'b0;
    repeat (6) begin
      next_edge();
      check_outputs(good, 1'b0, 1'b0, 1'b1, 1'b0, "reference gated after a good search");
    end
    reference_on = 1'b1;

    $display("reference: a restart in mid-search keeps the code from before it");
    offset = -2.0 * resolution;
    gain = core_gain_at(25.2);
    en = 1'b0;
    repeat (3) next_edge();
    #(0.3 * Period);
    en = 1'b1;
    reference_on = 1'b0;
    repeat (4) next_edge();
    en = 1'b0;
    next_edge();
    en = 1'b1;
    repeat (2) next_edge();
    check(sel_cmp === 1'b1 && trim === 5'b00010, $sformatf("search at %b before the restart", trim));
    repeat (CyclesToDone) next_edge();
    check_outputs(good, 1'b0, 1'b0, 1'b1, 1'b1, "restarted search without the reference");
    reference_on = 1'b1;
    offset = model_offset;

    $display("reference: reset clears calfail and sets code 16");
    apply_reset();
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, 1'b0, "after reset with calfail high");
    plan_reference_low(0, CyclesToDone + 2);
    expect_search(7.2, 1'b0, 1'b1, ResetCode, "first search after reset without the reference");
    plan_reference_on();
    expect_search(7.2, 1'b0, 1'b0, nearest_code(core_gain_at(7.2)), "recovery after reset");
  endtask

  initial begin
    real wide_offset;
    int  unknown_outputs;

    read_model();
    offset = model_offset;
    plan_reference_on();

    test_unknown_inputs();

    $display("reset: code before the first calibration");
    idle_inputs();
    apply_reset();
    repeat (5) begin
      next_edge();
      check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, 1'b0, "idle before the first calibration");
    end

    // sweep at the model's offset, then at its offset plus three spreads either way
    sweep_gain(model_offset, 1'b1);
    wide_offset = (model_offset < 0.0 ? -model_offset : model_offset) + 3.0 * OffsetSpread;
    sweep_gain(wide_offset, 1'b0);
    sweep_gain(-wide_offset, 1'b0);
    offset = model_offset;

    test_hold();
    test_reset_mid_search();

    $display("restart: a second search starts from 16");
    test_restart(3.2, 0.7);
    test_restart(27.8, 0.2);

    test_reference();

    unknown_outputs = 0;
    for (int i = 0; i < 9; i++) unknown_outputs += unknown_mask[i];
    $display("summary: %0d checks, %0d failures, %0d unknown outputs", checks, failures,
             unknown_outputs);
    $finish;
  end

endmodule
