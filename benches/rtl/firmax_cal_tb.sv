// firmax_cal testbench

`timescale 1ns / 1ps

module firmax_cal_tb;

  localparam real Period = 2000.0;
  localparam real SettleDelay = 300.0;
  localparam real Reference = 1.0;
  localparam int  CyclesToDone = 10;
  localparam logic [4:0] ResetCode = 5'b10000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       hold;
  logic       cmp;
  logic       model_cmp = 1'b0;
  logic       cmp_unknown = 1'b0;
  logic [4:0] trim;
  logic       sel_ref;
  logic       sel_cmp;
  logic       done;

  real gain = 1.0;
  int  checks = 0;
  int  failures = 0;
  logic [7:0] unknown_mask = 8'h00;

  firmax_cal dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .hold    (hold),
    .cmp     (cmp),
    .trim    (trim),
    .sel_ref (sel_ref),
    .sel_cmp (sel_cmp),
    .done    (done)
  );

  always #(Period / 2) clk = ~clk;

  // model the analog
  // I_MAX relative to the reference. While sel_cmp is high the half-LSB slice
  // is dumped, so the search rounds to the nearest code.
  function automatic real output_current(input logic [4:0] code, input logic slice_dumped,
                                         input real core_gain);
    return (0.9225 + 0.005 * code - (slice_dumped ? 0.0025 : 0.0)) * core_gain;
  endfunction

  always @(trim, sel_cmp, gain)
    model_cmp <= #(SettleDelay) output_current(trim, sel_cmp, gain) > Reference;

  assign cmp = cmp_unknown ? 1'bx : model_cmp;

  // exhaustive sweep of the codes
  function automatic real code_error(input int code, input real core_gain);
    real error;
    error = output_current(code[4:0], 1'b0, core_gain) - Reference;
    return error < 0.0 ? -error : error;
  endfunction

  function automatic int nearest_code(input real core_gain);
    int best = 0;
    for (int code = 1; code < 32; code++)
      if (code_error(code, core_gain) < code_error(best, core_gain)) best = code;
    return best;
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
                               input logic cmp_level, input logic done_level, input string when);
    check(trim === code && sel_ref === ref_level && sel_cmp === cmp_level && done === done_level,
          $sformatf("%s: trim %b sel_ref %b sel_cmp %b done %b, expected %b %b %b %b", when,
                    trim, sel_ref, sel_cmp, done, code, ref_level, cmp_level, done_level));
  endtask

  task automatic note_unknown_outputs();
    logic [7:0] outputs;
    outputs = {trim, sel_ref, sel_cmp, done};
    for (int i = 0; i < 8; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_mask[i] = 1'b1;
  endtask

  // step to just after the next rising edge
  task automatic next_edge();
    @(posedge clk);
    #10;
  endtask

  // run one calibration
  // en rises at phase (a fraction of the period) after a rising edge, and the
  // outputs are checked after every edge against the sequence and a reference
  // search on the same model.
  task automatic calibrate(input real core_gain, input real phase, input logic hold_level,
                           output logic [4:0] result);
    logic [4:0] expected;
    logic       ref_before;
    logic       done_before;
    int         cycles;
    string      when;

    gain = core_gain;
    hold = hold_level;
    en = 1'b0;
    repeat (3) next_edge();
    ref_before = sel_ref;
    done_before = done;
    expected = trim;
    @(posedge clk);
    #(phase * Period);
    en = 1'b1;

    cycles = 0;
    for (int edge_number = 1; edge_number <= CyclesToDone + 2; edge_number++) begin
      next_edge();
      when = $sformatf("gain %f edge %0d", core_gain, edge_number);
      if (edge_number <= 2) begin
        check_outputs(expected, ref_before, 1'b0, done_before, when);
      end else if (edge_number <= 4) begin
        expected = ResetCode;
        check_outputs(expected, 1'b1, 1'b1, 1'b0, when);
      end else if (edge_number <= 9) begin
        if (output_current(expected, 1'b1, core_gain) > Reference)
          expected[9 - edge_number] = 1'b0;
        if (edge_number < 9) expected[8 - edge_number] = 1'b1;
        check_outputs(expected, 1'b1, 1'b1, 1'b0, when);
      end else begin
        check_outputs(expected, hold_level, 1'b0, 1'b1, when);
      end
      if (done === 1'b1 && cycles == 0 && edge_number > 2) cycles = edge_number;
    end
    check(cycles == CyclesToDone,
          $sformatf("gain %f: done after %0d cycles, expected %0d", core_gain, cycles, CyclesToDone));
    result = trim;
  endtask

  // hold a known level on the inputs
  task automatic idle_inputs();
    en = 1'b0;
    hold = 1'b0;
    cmp_unknown = 1'b0;
  endtask

  task automatic apply_reset();
    #(0.3 * Period);
    rst_n = 1'b0;
    #(2.0 * Period);
    rst_n = 1'b1;
  endtask

  // sweep the core gain in tenths of an LSB
  task automatic sweep_gain();
    logic [4:0] result;
    int         nearest;
    int         count = 0;
    int         misses = 0;
    real        position;
    real        core_gain;
    real        phase;

    $display("gain sweep: ideal code -3.0 to 34.0 in steps of 0.1 LSB");
    for (int tenth = -30; tenth <= 340; tenth++) begin
      position = tenth / 10.0;
      core_gain = Reference / (0.9225 + 0.005 * position);
      phase = 0.05 + 0.9 * ((tenth * 37 + 10000) % 97) / 97.0;
      calibrate(core_gain, phase, 1'b0, result);
      nearest = nearest_code(core_gain);
      count++;
      if (code_error(result, core_gain) > code_error(nearest, core_gain) + 1e-12) misses++;
      check(code_error(result, core_gain) <= code_error(nearest, core_gain) + 1e-12,
            $sformatf("ideal code %.1f: search gave %0d, nearest is %0d", position, result, nearest));
      if (tenth % 50 == 0)
        $display("  ideal code %5.1f: search %2d, nearest %2d", position, result, nearest);
    end
    $display("gain sweep: %0d calibrations, %0d off the nearest code", count, misses);
  endtask

  // hold keeps the sites on the reference
  task automatic test_hold();
    logic [4:0] result;
    logic [4:0] kept;

    $display("hold: sel_ref stays high after the search");
    calibrate(1.0, 0.4, 1'b1, result);
    kept = trim;
    repeat (20) begin
      next_edge();
      check_outputs(kept, 1'b1, 1'b0, 1'b1, "hold high after the search");
    end
    #(0.5 * Period);
    hold = 1'b0;
    for (int edge_number = 1; edge_number <= 4; edge_number++) begin
      next_edge();
      check_outputs(kept, edge_number < 3, 1'b0, 1'b1,
                    $sformatf("edge %0d after hold falls", edge_number));
    end

    $display("hold: raised during the search");
    en = 1'b0;
    repeat (3) next_edge();
    gain = 1.01;
    @(posedge clk);
    #(0.6 * Period);
    en = 1'b1;
    repeat (5) next_edge();
    hold = 1'b1;
    repeat (CyclesToDone - 5) next_edge();
    check_outputs(trim, 1'b1, 1'b0, 1'b1, "hold raised at edge 5");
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
    gain = 0.95;
    @(posedge clk);
    #(0.25 * Period);
    en = 1'b1;
    repeat (6) next_edge();
    check(sel_cmp === 1'b1 && trim !== ResetCode, "search not under way before the reset");
    #(0.4 * Period);
    rst_n = 1'b0;
    #1;
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, "at once after reset mid-search");
    repeat (2) next_edge();
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, "reset held over two edges");
    en = 1'b0;
    #(0.3 * Period);
    rst_n = 1'b1;
    repeat (6) begin
      next_edge();
      check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, "idle after reset with en low");
    end

    $display("reset: after a search");
    calibrate(1.04, 0.5, 1'b1, result);
    #(0.4 * Period);
    rst_n = 1'b0;
    #1;
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, "at once after reset when done");
    en = 1'b0;
    hold = 1'b0;
    #(Period);
    rst_n = 1'b1;
    repeat (3) next_edge();
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, "idle after reset when done");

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
        check_outputs(ResetCode, 1'b1, 1'b1, 1'b0, "edge 3 after reset with en high");
    end
    check(done === 1'b1 && sel_cmp === 1'b0, "no search after reset with en high");
  endtask

  // outputs known after reset with unknown inputs
  task automatic test_unknown_inputs();
    $display("reset: every input unknown but the clock");
    en = 1'bx;
    hold = 1'bx;
    cmp_unknown = 1'b1;
    rst_n = 1'bx;
    #(0.3 * Period);
    rst_n = 1'b0;
    #1;
    note_unknown_outputs();
    repeat (2) begin
      next_edge();
      note_unknown_outputs();
    end
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, "in reset with unknown inputs");
    en = 1'b0;
    hold = 1'b0;
    #(0.3 * Period);
    rst_n = 1'b1;
    repeat (4) begin
      next_edge();
      note_unknown_outputs();
    end
    check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, "after reset, cmp still unknown");
    cmp_unknown = 1'b0;
  endtask

  initial begin
    logic [4:0] result;
    int         unknown_outputs;

    test_unknown_inputs();

    $display("reset: code before the first calibration");
    idle_inputs();
    apply_reset();
    repeat (5) begin
      next_edge();
      check_outputs(ResetCode, 1'b0, 1'b0, 1'b0, "idle before the first calibration");
    end

    sweep_gain();
    test_hold();
    test_reset_mid_search();

    $display("restart: a second search starts from 16");
    calibrate(Reference / (0.9225 + 0.005 * 3.2), 0.7, 1'b0, result);
    check(result == 3, $sformatf("first search gave %0d, expected 3", result));
    calibrate(Reference / (0.9225 + 0.005 * 27.8), 0.2, 1'b0, result);
    check(result == 28, $sformatf("second search gave %0d, expected 28", result));

    unknown_outputs = 0;
    for (int i = 0; i < 8; i++) unknown_outputs += unknown_mask[i];
    $display("summary: %0d checks, %0d failures, %0d unknown outputs", checks, failures,
             unknown_outputs);
    $finish;
  end

endmodule
