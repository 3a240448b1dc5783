// firmax_cal testbench

`timescale 1ns / 1ps

module firmax_cal_tb;

  localparam real Period = 2000.0;
  localparam real SettleDelay = 300.0;
  localparam real Reference = 10e-6;
  localparam real OffsetSpread = 10e-9;
  localparam int  StepsPerLsb = 10;
  localparam int  CyclesToDone = 11;
  localparam int  EdgesChecked = CyclesToDone + 3;
  localparam logic [4:0] ResetCode = 5'b10000;

  // edges of a search counted from the rise of en
  localparam int  StartEdge = 3;
  localparam int  FirstDecision = 5;
  localparam int  LastDecision = 9;
  localparam int  CollectEdge = 10;

  // reference path stepped on a 10 ns grid that never meets a clock edge
  localparam real Tick = 10.0;
  localparam real TickPhase = 5.0;

  // dropout plans before and after a search, in periods from edge 0
  localparam real AlreadyOff = -4.0;
  localparam real StaysOff = 100.0;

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
  logic       refok_level = 1'b1;
  logic       refok_unknown = 1'b0;
  logic [1:0] refok_seen = 2'b00;
  logic       refok_at_edge;
  logic [1:0] hold_seen = 2'b00;
  logic       hold_at_edge;
  logic [4:0] trim;
  logic       sel_ref;
  logic       sel_cmp;
  logic       done;
  logic       calfail;

  // calibration path of the Verilog-A model, one plusarg each
  real dac_base;
  real dac_step [3];
  real dac_segment [3];
  real dac_slice;
  real model_offset;
  real resolution;
  real sink_copy;
  real site_copy;
  real output_slope;
  real comparator_voltage;
  real pin_voltage;

  // reference path timing in ns (see set_nominal_timing)
  real refok_fall;
  real refok_rise;
  real sink_fall_tau;
  real sink_delay;
  real sink_rise_tau;
  real copy_fall_tau;
  real copy_dead;
  real copy_rise_tau;

  // state of the reference path
  real sink_level = 1.0;
  real copy_level = 1.0;
  real reference_changed_at = 0.0;

  // analog inputs as the DAC and the sink see them, SettleDelay after the logic
  logic [4:0] dac_trim = ResetCode;
  logic       dac_on = 1'b0;
  logic       sink_on = 1'b0;

  real    gain = 1.0;
  real    offset = 0.0;
  integer random_seed = 1;
  integer timing_seed = 7;
  integer dropout_seed = 11;
  int     checks = 0;
  int     failures = 0;
  int     searches = 0;
  logic [8:0] unknown_mask = 9'h000;

  // plan of the next search, back to its defaults after each one
  real        drop_from = 0.0;
  real        drop_to = 0.0;
  real        hold_toggle_at = -1.0;
  real        en_width = -1.0;
  bit         restarting = 1'b0;
  logic [4:0] restart_code;

  // edges of the search under way and the bench's view of its verdict
  bit         watching = 1'b0;
  int         edge_count = 0;
  bit         window_open = 1'b0;
  bit         window_lost = 1'b0;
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
    // argument, so the steps and segments are read one by one.
    read_parameter("step0", dac_step[0]);
    read_parameter("step1", dac_step[1]);
    read_parameter("step2", dac_step[2]);
    read_parameter("seg1", dac_segment[0]);
    read_parameter("seg2", dac_segment[1]);
    read_parameter("seg3", dac_segment[2]);
    read_parameter("slice", dac_slice);
    read_parameter("cmpos", model_offset);
    read_parameter("cmpres", resolution);
    read_parameter("ksink", sink_copy);
    read_parameter("kref1", site_copy);
    read_parameter("kout", output_slope);
    read_parameter("vcmp", comparator_voltage);
    read_parameter("vout0", pin_voltage);
  endtask

  // reference path timing
  // Whole-circuit runs at tt, ss_cold and ff_hot_lowvdd, with the code fixed
  // and the reference switched off for 0.2 to 3 us, gave these figures. refok
  // falls 0.2 to 0.4 us after the reference and rises 0.15 to 0.55 us after it
  // returns. The icmp sink falls at once, starts to rise about 0.1 us after
  // the return and settles within about 1 us. The DAC's current into icmp,
  // which follows the site-1 copy through the core, decays with a time
  // constant of 0.6 to 1 us, goes on falling for 0.5 to 1 us after the return,
  // and then settles within a quarter of an LSB 1.5 to 3 us after it. cmp is
  // therefore high while the reference is missing and low while it recovers.
  // The nominal set is the tt run.
  task automatic set_nominal_timing();
    refok_fall = 290.0;
    refok_rise = 300.0;
    sink_fall_tau = 150.0;
    sink_delay = 100.0;
    sink_rise_tau = 200.0;
    copy_fall_tau = 800.0;
    copy_dead = 600.0;
    copy_rise_tau = 190.0;
  endtask

  // scale a draw of $random to the range from low to high
  function automatic real scale(input integer draw, input real low, input real high);
    return low + (high - low) * ((draw & 32'h7fffffff) / 2147483648.0);
  endfunction

  // draw a timing set from the spread of the three corners
  task automatic draw_timing();
    refok_fall = scale($random(timing_seed), 200.0, 400.0);
    refok_rise = scale($random(timing_seed), 150.0, 550.0);
    sink_fall_tau = scale($random(timing_seed), 100.0, 250.0);
    sink_delay = scale($random(timing_seed), 50.0, 150.0);
    sink_rise_tau = scale($random(timing_seed), 150.0, 250.0);
    copy_fall_tau = scale($random(timing_seed), 500.0, 1000.0);
    copy_dead = scale($random(timing_seed), 500.0, 1000.0);
    copy_rise_tau = scale($random(timing_seed), 150.0, 300.0);
  endtask

  // model the analog
  // gain is the core's, I_MAX over the current of site 1, which carries kref1
  // times the reference during the search. The pin is taken at vout0, while
  // icmp sits at the comparator's own input voltage.
  function automatic real dac_gain(input logic [4:0] code);
    real total;
    total = dac_base;
    for (int k = 0; k < 3; k++)
      if (code[k]) total += dac_step[k];

    // trim[4:3] turns on one, two or three segments
    if (code[3] || code[4]) total += dac_segment[0];
    if (code[4]) total += dac_segment[1];
    if (code[3] && code[4]) total += dac_segment[2];
    return total;
  endfunction

  function automatic real pin_current(input logic [4:0] code, input real core_gain);
    return dac_gain(code) * core_gain * site_copy * Reference;
  endfunction

  function automatic real icmp_current(input logic [4:0] code, input real core_gain);
    return (dac_gain(code) - dac_slice) * core_gain * site_copy * Reference
           * (1.0 + output_slope * (comparator_voltage - pin_voltage));
  endfunction

  // step one level of the reference path towards its target
  function automatic real approach(input real level, input real target, input real tau);
    real next;
    next = target + (level - target) * $exp(-Tick / tau);
    return (next - target < 1e-7 && target - next < 1e-7) ? target : next;
  endfunction

  function automatic bit path_settled();
    real final_level;
    final_level = reference_on === 1'b1 ? 1.0 : 0.0;
    return sink_level == final_level && copy_level == final_level && refok_level === reference_on;
  endfunction

  task automatic step_path();
    real since;
    real sink_target;
    real copy_target;
    since = $realtime - reference_changed_at;
    if (reference_on === 1'b1) begin
      sink_target = since >= sink_delay ? 1.0 : 0.0;
      copy_target = since >= copy_dead ? 1.0 : 0.0;
      if (since >= refok_rise) refok_level = 1'b1;
    end else begin
      sink_target = 0.0;
      copy_target = 0.0;
      if (since >= refok_fall) refok_level = 1'b0;
    end
    sink_level = approach(sink_level, sink_target,
                          sink_target > sink_level ? sink_rise_tau : sink_fall_tau);
    copy_level = approach(copy_level, copy_target,
                          copy_target > copy_level ? copy_rise_tau : copy_fall_tau);
  endtask

  always @(reference_on) reference_changed_at = $realtime;

  // A short dropout that ends before refok_fall leaves refok high, as the
  // detector's own delay does.
  always begin
    if (path_settled()) @(reference_on);
    #(Tick - ($realtime - TickPhase - Tick * $floor(($realtime - TickPhase) / Tick)));
    step_path();
  end

  // DAC and selects settle SettleDelay after the logic moves them
  always @(trim) dac_trim <= #(SettleDelay) trim;
  always @(sel_cmp) dac_on <= #(SettleDelay) sel_cmp === 1'b1;
  always @(sel_ref) sink_on <= #(SettleDelay) sel_ref === 1'b1;

  // calcmp on the net current into icmp
  // Within the resolution of the trip point the output is no valid logic
  // level, so the bench takes a seeded random one there.
  function automatic logic comparator_level();
    real net;
    net = (dac_on ? icmp_current(dac_trim, gain) * copy_level : 0.0)
          - (sink_on ? sink_copy * Reference * sink_level : 0.0) - offset;
    if (net > -resolution && net < resolution) return ($random(random_seed) & 1) != 0;
    return net > 0.0;
  endfunction

  always @(dac_trim, dac_on, sink_on, gain, offset, sink_level, copy_level)
    model_cmp = comparator_level();

  assign cmp = cmp_unknown ? 1'bx : model_cmp;
  assign refok = refok_unknown ? 1'bx : refok_level;

  // two-stage views of refok and hold, the levels that the design reads at an edge
  always @(posedge clk or negedge rst_n)
    if (rst_n === 1'b0) begin
      refok_seen <= 2'b00;
      hold_seen <= 2'b00;
    end else begin
      refok_seen <= {refok_seen[0], refok};
      hold_seen <= {hold_seen[0], hold};
    end

  // a fall of refok while the search is armed
  always @(refok) if (window_open && refok !== 1'b1) window_lost = 1'b1;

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
  // cmp and refok only move on the reference path's grid or SettleDelay after
  // an output of the design, never at an edge, so the levels sampled here are
  // the ones that the design took. The armed window of a search opens at its
  // start edge and closes at the collecting edge.
  task automatic next_edge();
    @(posedge clk);
    cmp_at_edge = cmp;
    refok_at_edge = refok_seen[1];
    hold_at_edge = hold_seen[1];
    if (watching) begin
      edge_count++;
      if (edge_count == StartEdge) begin
        window_open = 1'b1;
        if (refok !== 1'b1) window_lost = 1'b1;
      end
      if (edge_count == CollectEdge) window_open = 1'b0;
    end
    #10;
    note_unknown_outputs();
  endtask

  // plans for the next search
  task automatic plan_dropout(input real from_period, input real to_period);
    drop_from = from_period;
    drop_to = to_period;
  endtask

  task automatic plan_defaults();
    drop_from = 0.0;
    drop_to = 0.0;
    hold_toggle_at = -1.0;
    en_width = -1.0;
    restarting = 1'b0;
  endtask

  // run one calibration
  // en rises at phase (a fraction of the period) after edge 0. The reference
  // is off from drop_from to drop_to (in periods from edge 0), hold starts at
  // hold_level and toggles at hold_toggle_at, and en falls after en_width ns.
  // The outputs are checked after every edge against the sequence, with each
  // trial bit cleared or kept by the cmp level that the design sampled. The
  // search fails when refok reads low through its synchroniser at the two
  // edges before the first decision, when refok is low at any time from the
  // start edge to the collecting edge, or when its code ends at 0 or 31, and
  // it then restores the code from before it. A restart (restarting set) is
  // judged from edge 3 on and restores restart_code, the code before the
  // search that it interrupted. result is the search's own end code and
  // search_failed its verdict.
  task automatic calibrate(input real core_gain, input real phase, input logic hold_level,
                           output logic [4:0] result);
    logic [4:0] expected;
    logic [4:0] code_before;
    logic       ref_expected;
    logic       done_before;
    logic       fail_before;
    logic       absent;
    logic       failed;
    real        edge_zero;
    int         cycles;
    string      when;

    gain = core_gain;
    if (!restarting) begin
      en = 1'b0;
      hold = hold_level;
      reference_on = !(drop_from <= AlreadyOff && drop_to > AlreadyOff);
      @(posedge clk);
      #10;
      edge_zero = $realtime - 10.0 + 4.0 * Period;
      fork
        begin
          if (drop_to > drop_from && drop_from > AlreadyOff) begin
            #(edge_zero + drop_from * Period - $realtime);
            reference_on = 1'b0;
          end
          if (drop_to > drop_from && drop_to < StaysOff) begin
            #(edge_zero + drop_to * Period - $realtime);
            reference_on = 1'b1;
          end
        end
      join_none
      repeat (3) next_edge();
    end

    @(posedge clk);
    watching = 1'b1;
    edge_count = 0;
    window_open = 1'b0;
    window_lost = 1'b0;
    #(phase * Period);
    ref_expected = sel_ref;
    done_before = done;
    fail_before = calfail;
    code_before = restarting ? restart_code : trim;
    expected = trim;
    absent = 1'b0;
    failed = 1'b0;
    en = 1'b1;
    if (en_width > 0.0) fork
      begin
        #(en_width);
        en = 1'b0;
      end
    join_none
    if (hold_toggle_at > 0.0) fork
      begin
        #((hold_toggle_at - phase) * Period);
        hold = !hold;
      end
    join_none

    cycles = 0;
    for (int edge_number = 1; edge_number <= EdgesChecked; edge_number++) begin
      next_edge();
      when = $sformatf("gain %f edge %0d", core_gain, edge_number);
      if (edge_number < StartEdge) begin
        ref_expected = ref_expected && hold_at_edge;
        if (restarting) fail_before = calfail;
        else check_outputs(expected, ref_expected, 1'b0, done_before, fail_before, when);
      end else if (edge_number < FirstDecision) begin
        expected = ResetCode;
        ref_expected = 1'b1;
        if (refok_at_edge !== 1'b1) absent = 1'b1;
        check_outputs(expected, 1'b1, 1'b1, 1'b0, fail_before, when);
      end else if (edge_number <= LastDecision) begin
        if (cmp_at_edge === 1'b1) expected[LastDecision - edge_number] = 1'b0;
        if (edge_number < LastDecision) expected[LastDecision - 1 - edge_number] = 1'b1;
        check_outputs(expected, 1'b1, 1'b1, 1'b0, fail_before, when);
      end else if (edge_number < CyclesToDone) begin
        check_outputs(expected, 1'b1, 1'b1, 1'b0, fail_before, when);
      end else begin
        if (edge_number == CyclesToDone) begin
          result = expected;
          failed = absent || window_lost || expected == 5'd0 || expected == 5'd31;
          if (failed) expected = code_before;
          ref_expected = hold_at_edge;
        end else begin
          ref_expected = ref_expected && hold_at_edge;
        end
        check_outputs(expected, ref_expected, 1'b0, 1'b1, failed, when);
      end
      if (done === 1'b1 && cycles == 0 && edge_number >= StartEdge) cycles = edge_number;
    end
    watching = 1'b0;
    wait fork;
    check(cycles == CyclesToDone,
          $sformatf("gain %f: done after %0d cycles, expected %0d", core_gain, cycles, CyclesToDone));
    search_failed = failed;
    searches++;
    plan_defaults();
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

  // one search with its verdict and the code that it must leave
  task automatic expect_search(input real position, input logic hold_level, input bit failing,
                               input logic [4:0] code, input string what);
    logic [4:0] result;
    calibrate(core_gain_at(position), 0.3, hold_level, result);
    check(search_failed == failing && trim === code && calfail === failing && done === 1'b1,
          $sformatf("%s: search %0d, trim %0d calfail %b done %b, expected trim %0d calfail %b",
                    what, result, trim, calfail, done, code, failing));
  endtask

  // a good search that must end on an accepted code with calfail low
  task automatic good_search(input real position, input real phase, input logic hold_level,
                             input string what);
    logic [4:0] result;
    calibrate(core_gain_at(position), phase, hold_level, result);
    check(!search_failed && calfail === 1'b0 && judge_code(trim, core_gain_at(position)) != 0,
          $sformatf("%s at ideal code %.2f: trim %0d calfail %b, nearest %0d", what, position,
                    trim, calfail, nearest_code(core_gain_at(position))));
  endtask

  // hold keeps the sites on the reference
  // hold is read through two stages, so sel_ref takes the level that hold had
  // at edge 9 when the search ends at edge 11, and falls at the third edge
  // after hold falls. calibrate checks both at every edge.
  task automatic test_hold();
    logic [4:0] kept;
    int         toggles = 0;

    $display("hold: sel_ref stays high after the search");
    good_search(15.3, 0.4, 1'b1, "search with hold high");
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

    $display("hold: raised and dropped at every edge of the search, at two phases");
    for (int level = 0; level <= 1; level++)
      for (int edge_number = 1; edge_number <= CyclesToDone + 1; edge_number++)
        for (int half = 0; half <= 1; half++) begin
          hold_toggle_at = edge_number + (half ? 0.7 : 0.2);
          good_search(8.4 + edge_number, 0.5, level[0],
                      $sformatf("hold %s at edge %0d + %0.1f", level ? "dropped" : "raised",
                                edge_number, half ? 0.7 : 0.2));
          toggles++;
          hold = 1'b0;
          repeat (4) next_edge();
        end
    $display("  %0d searches with hold changed", toggles);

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

    $display("reset: during a search that has lost its reference");
    en = 1'b0;
    repeat (3) next_edge();
    gain = core_gain_at(18.2);
    @(posedge clk);
    #(0.3 * Period);
    en = 1'b1;
    repeat (5) next_edge();
    reference_on = 1'b0;
    repeat (2) next_edge();
    #(0.4 * Period);
    rst_n = 1'b0;
    #1;
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, 1'b0, "at once after reset with the reference lost");
    en = 1'b0;
    reference_on = 1'b1;
    #(Period);
    rst_n = 1'b1;
    repeat (3) next_edge();
    good_search(18.2, 0.6, 1'b0, "first search after a reset with the reference lost");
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
    repeat (2) next_edge();
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, 1'b0, "in reset with unknown inputs");
    en = 1'b0;
    hold = 1'b0;
    #(0.3 * Period);
    rst_n = 1'b1;
    repeat (4) next_edge();
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, 1'b0, "after reset, cmp and refok still unknown");
    cmp_unknown = 1'b0;
    refok_unknown = 1'b0;

    // Every flop of the search must leave reset known, which shows at the end
    // of the first search and of the first failed one.
    $display("reset: first searches after reset with unknown inputs");
    good_search(11.6, 0.4, 1'b0, "first search after reset with unknown inputs");
    plan_dropout(AlreadyOff, StaysOff);
    expect_search(21.6, 1'b0, 1'b1, trim, "first failed search after reset");
    reference_on = 1'b1;
  endtask

  // start a search and drop en after some edges, for a restart
  task automatic start_partial(input real position, input int high_edges);
    gain = core_gain_at(position);
    en = 1'b0;
    hold = 1'b0;
    repeat (4) next_edge();
    restart_code = trim;
    @(posedge clk);
    #(0.3 * Period);
    en = 1'b1;
    repeat (high_edges) next_edge();
    #(0.2 * Period);
    en = 1'b0;
  endtask

  // a restart in mid-search starts the sequence again and keeps the code
  // from before the first search
  task automatic test_restart();
    logic [4:0] result;
    logic [4:0] good;
    int         restarts = 0;

    $display("restart: a second search starts from 16");
    good_search(3.2, 0.7, 1'b0, "second search");
    good_search(27.8, 0.2, 1'b0, "third search");
    good = trim;

    $display("restart: en raised again at each edge of a search, reference present");
    for (int high_edges = 1; high_edges <= 7; high_edges++) begin
      start_partial(25.2 - high_edges, high_edges);
      restarting = 1'b1;
      good_search(6.4 + high_edges, 0.4, 1'b0,
                  $sformatf("restart after %0d edges", high_edges));
      restarts++;
    end
    good = trim;

    $display("restart: en raised again at each edge of a search, reference absent");
    reference_on = 1'b0;
    for (int high_edges = 1; high_edges <= 7; high_edges++) begin
      start_partial(25.2, high_edges);
      restarting = 1'b1;
      calibrate(core_gain_at(4.2 + high_edges), 0.6, 1'b0, result);
      check(search_failed && calfail === 1'b1 && trim === good,
            $sformatf("failed restart after %0d edges: trim %0d calfail %b, expected the code %0d from before the first search",
                      high_edges, trim, calfail, good));
      restarts++;
    end
    reference_on = 1'b1;
    good_search(12.2, 0.3, 1'b0, "good search after the failed restarts");
    $display("  %0d restarts", restarts);
  endtask

  // en's least high time is one period, so that one edge surely samples it
  task automatic test_enable_width();
    logic [4:0] code_before;
    logic       ref_before;
    logic       done_before;
    logic       fail_before;
    int         pulses = 0;

    $display("enable: pulses one period long at ten phases");
    for (int index = 0; index < 10; index++) begin
      en_width = Period + 1.0;
      good_search(9.1 + 1.3 * index, 0.05 + 0.1 * index, 1'b0,
                  $sformatf("en high for one period at phase %0.2f", 0.05 + 0.1 * index));
      pulses++;
    end

    $display("enable: pulses of 0.8 us between two edges start no search");
    for (int index = 0; index < 4; index++) begin
      en = 1'b0;
      repeat (3) next_edge();
      code_before = trim;
      ref_before = sel_ref;
      done_before = done;
      fail_before = calfail;
      @(posedge clk);
      #((0.1 + 0.1 * index) * Period);
      en = 1'b1;
      #(0.4 * Period);
      en = 1'b0;
      for (int edge_number = 1; edge_number <= EdgesChecked; edge_number++) begin
        next_edge();
        check_outputs(code_before, ref_before, 1'b0, done_before, fail_before,
                      $sformatf("edge %0d after a short en pulse", edge_number));
      end
      pulses++;
    end
    $display("  %0d pulses", pulses);
  endtask

  // the reference lost, arriving or missing around each edge
  // The offset gives calcmp a known level once both currents have gone: cmp
  // stays high (the search runs to 0) for a negative offset and low (towards
  // 31) for a positive one. Either is 0.08 LSB at the reference.
  task automatic test_reference();
    logic [4:0] good;
    int         cases = 0;
    string      what;

    set_nominal_timing();
    for (int sign = -1; sign <= 1; sign += 2) begin
      offset = sign * 2.0 * resolution;
      $display("reference: lost, arriving and missing at each edge, cmp %s without it",
               sign < 0 ? "high" : "low");
      good_search(12.2, 0.3, 1'b0, "good search before the dropouts");
      good = trim;

      for (int edge_number = 1; edge_number <= CollectEdge; edge_number++) begin
        what = $sformatf("reference lost 0.2 period before edge %0d", edge_number);
        plan_dropout(edge_number - 0.2, StaysOff);
        expect_search(20.2, 1'b0, 1'b1, good, what);

        what = $sformatf("reference off for 1 us across edge %0d", edge_number);
        plan_dropout(edge_number - 0.25, edge_number + 0.25);
        expect_search(20.2, 1'b0, 1'b1, good, what);

        // Only a reference back before edge 1 has refok high at both checks,
        // and the core then settles long before the first decision.
        what = $sformatf("reference arriving 0.2 period before edge %0d", edge_number);
        plan_dropout(AlreadyOff, edge_number - 0.2);
        if (edge_number == 1) begin
          good_search(20.2 - edge_number, 0.3, 1'b0, what);
          good = trim;
        end else begin
          expect_search(20.2, 1'b0, 1'b1, good, what);
        end
        cases += 3;
      end

      // cmp goes wrong within a few tens of ns, while refok falls only after
      // the decision edge, so only the armed window up to the collecting edge
      // sees a loss before the last decision.
      $display("reference: lost 0.1 period before each decision, refok falling after it");
      for (int edge_number = FirstDecision; edge_number <= LastDecision; edge_number++) begin
        what = $sformatf("reference lost 0.1 period before edge %0d", edge_number);
        plan_dropout(edge_number - 0.1, StaysOff);
        expect_search(21.2, 1'b0, 1'b1, good, what);
        cases++;
      end

      $display("reference: lost after the collecting edge and back before the first decision");
      plan_dropout(CollectEdge + 0.1, StaysOff);
      good_search(20.2, 0.3, 1'b0, "reference lost after the collecting edge");
      plan_dropout(AlreadyOff, -0.5);
      good_search(12.2, 0.3, 1'b0, "reference back 0.5 period before edge 0");
      good = trim;
      cases += 2;
    end
    offset = model_offset;
    $display("  %0d searches", cases);

    $display("reference: absent through a whole search with hold high");
    plan_dropout(AlreadyOff, StaysOff);
    expect_search(20.2, 1'b1, 1'b1, good, "reference absent with hold high");
    reference_on = 1'b1;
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
    good_search(9.2, 0.6, 1'b0, "recovery");
    good = trim;

    $display("reference: gated after the search");
    reference_on = 1'b0;
    repeat (6) begin
      next_edge();
      check_outputs(good, 1'b0, 1'b0, 1'b1, 1'b0, "reference gated after a good search");
    end
    reference_on = 1'b1;

    $display("reference: reset clears calfail and sets code 16");
    plan_dropout(AlreadyOff, StaysOff);
    expect_search(7.2, 1'b0, 1'b1, good, "search without the reference before reset");
    reference_on = 1'b1;
    apply_reset();
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, 1'b0, "after reset with calfail high");
    plan_dropout(AlreadyOff, StaysOff);
    expect_search(7.2, 1'b0, 1'b1, ResetCode, "first search after reset without the reference");
    expect_search(7.2, 1'b0, 1'b0, nearest_code(core_gain_at(7.2)), "recovery after reset");
  endtask

  // judge a search with a dropout
  // A search fails where the bench saw refok low at its checks, and must then
  // restore the code before it. Otherwise the dropout lay wholly outside the
  // armed window and the code must be within 1 LSB of the nearest.
  task automatic dropout_search(input real position, input real from_period, input real to_period,
                                input real phase, inout int failed_count, inout int outside_count,
                                input string what);
    logic [4:0] code_before;
    logic [4:0] result;
    int         nearest;
    int         error;

    code_before = trim;
    plan_dropout(from_period, to_period);
    calibrate(core_gain_at(position), phase, 1'b0, result);
    nearest = nearest_code(core_gain_at(position));
    if (search_failed) begin
      failed_count++;
      check(trim === code_before && calfail === 1'b1,
            $sformatf("%s: trim %0d calfail %b, expected the code %0d restored", what, trim, calfail, code_before));
    end else begin
      outside_count++;
      error = int'(trim) - nearest;
      check(calfail === 1'b0 && error >= -1 && error <= 1,
            $sformatf("%s outside the armed window: trim %0d calfail %b, nearest %0d", what, trim,
                      calfail, nearest));
    end
  endtask

  // dropouts between edges and at random phases
  task automatic test_dropouts();
    int  failed_count = 0;
    int  outside_count = 0;
    real from_period;
    real length;
    real position;

    $display("dropouts: 0.5 and 1 us between two edges, nominal timing");
    set_nominal_timing();
    for (int edge_number = -2; edge_number <= CyclesToDone; edge_number++) begin
      dropout_search(9.3 + 0.5 * (edge_number + 2), edge_number + 0.15, edge_number + 0.65, 0.3,
                     failed_count, outside_count,
                     $sformatf("1 us from edge %0d + 0.15", edge_number));
      dropout_search(22.7 - 0.5 * (edge_number + 2), edge_number + 0.45, edge_number + 0.7, 0.6,
                     failed_count, outside_count,
                     $sformatf("0.5 us from edge %0d + 0.45", edge_number));
    end
    $display("  %0d failed and restored, %0d outside the armed window", failed_count, outside_count);

    $display("dropouts: 1 to 3 us at seeded phases, timing drawn from the corners' spread");
    failed_count = 0;
    outside_count = 0;
    for (int index = 0; index < 400; index++) begin
      draw_timing();
      from_period = scale($random(dropout_seed), -3.5, CyclesToDone + 0.5);
      length = scale($random(dropout_seed), 0.5, 1.5);
      position = scale($random(dropout_seed), 2.0, 29.0);
      dropout_search(position, from_period, from_period + length, scale($random(dropout_seed), 0.05, 0.95),
                     failed_count, outside_count,
                     $sformatf("dropout %0d from %.3f to %.3f periods", index, from_period,
                               from_period + length));
    end
    $display("  %0d failed and restored, %0d outside the armed window", failed_count, outside_count);
    set_nominal_timing();
  endtask

  initial begin
    real wide_offset;
    int  unknown_outputs;

    read_model();
    set_nominal_timing();
    offset = model_offset;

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
    test_restart();
    test_enable_width();
    test_reference();
    test_dropouts();

    unknown_outputs = 0;
    for (int i = 0; i < 9; i++) unknown_outputs += unknown_mask[i];
    $display("summary: %0d checks, %0d failures, %0d unknown outputs, %0d searches", checks, failures,
             unknown_outputs, searches);
    $finish;
  end

endmodule
