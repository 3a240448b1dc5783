// firmax calibration search

`timescale 1ns / 1ps

module firmax_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       hold,
  input  logic       cmp,
  input  logic       refok,
  output logic [4:0] trim,
  output logic       sel_ref,
  output logic       sel_cmp,
  output logic       done,
  output logic       calfail
);

  localparam logic [4:0] ResetCode = 5'b10000;

  typedef enum logic [2:0] {
    Idle,
    Settle,
    Decide,
    Collect,
    Finish
  } phase_t;

  phase_t     phase;
  logic [1:0] en_sync;
  logic       en_last;
  logic [1:0] hold_sync;
  logic [1:0] refok_sync;
  logic       start;
  logic [4:0] trial;
  logic [4:0] kept;
  logic       absent;
  logic       armed;
  logic       lose;
  logic       lost;
  logic       lost_sampled;
  logic       lost_seen;
  logic       railed;
  logic       failed;

  // synchronise en, hold and refok
  // The synchroniser resets to 0, so en held high through reset counts as a
  // rising edge and starts a calibration once reset is released.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync    <= 2'b00;
      en_last    <= 1'b0;
      hold_sync  <= 2'b00;
      refok_sync <= 2'b00;
    end else begin
      en_sync    <= {en_sync[0], en};
      en_last    <= en_sync[1];
      hold_sync  <= {hold_sync[0], hold};
      refok_sync <= {refok_sync[0], refok};
    end
  end

  assign start = en_sync[1] && !en_last;

  // flag a lost reference
  // refok low at any time while armed sets the flag at once, without a clock,
  // so a dropout between two edges is never missed. The flag is cleared only
  // by the start of the next search, and reset wins over the set.
  assign lose = armed && !refok;

  always_ff @(posedge clk or negedge rst_n or posedge lose) begin
    if (!rst_n) lost <= 1'b0;
    else if (lose) lost <= 1'b1;
    else if (start) lost <= 1'b0;
  end

  // synchronise the flag
  // The first stage samples at the collecting edge, which ends the armed
  // window, and the second on the falling edge after it. Each stage has half
  // a period to resolve, and a fall of refok up to edge 10 still reaches the
  // verdict at edge 11.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) lost_sampled <= 1'b0;
    else lost_sampled <= lost;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) lost_seen <= 1'b0;
    else lost_seen <= lost_sampled;
  end

  // verdict of the search
  assign railed = trim == 5'b00000 || trim == 5'b11111;
  assign failed = absent || lost_seen || railed;

  // search sequence
  // cmp is sampled straight into the trial bit at the deciding edge, with no
  // synchroniser, because two more stages would cost two cycles a bit. calcmp
  // only hovers near its threshold when the trial code is at balance, where
  // either outcome ends within 1 LSB, and a late-resolving bit drives nothing
  // but the DAC, which has the whole next cycle to settle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase   <= Idle;
      trim    <= ResetCode;
      trial   <= 5'b00000;
      kept    <= ResetCode;
      absent  <= 1'b0;
      armed   <= 1'b0;
      sel_ref <= 1'b0;
      sel_cmp <= 1'b0;
      done    <= 1'b0;
      calfail <= 1'b0;
    end else if (start) begin
      // A restart in mid-search keeps the code from before the first search.
      if (phase == Idle) kept <= trim;
      phase   <= Settle;
      trim    <= ResetCode;
      trial   <= ResetCode;
      absent  <= !refok_sync[1];
      armed   <= 1'b1;
      sel_ref <= 1'b1;
      sel_cmp <= 1'b1;
      done    <= 1'b0;
    end else begin
      case (phase)
        Settle: begin
          absent <= absent || !refok_sync[1];
          phase  <= Decide;
        end

        Decide: begin
          trim  <= (cmp ? trim & ~trial : trim) | (trial >> 1);
          trial <= trial >> 1;
          if (trial[0]) phase <= Collect;
        end

        Collect: begin
          armed <= 1'b0;
          phase <= Finish;
        end

        Finish: begin
          if (failed) trim <= kept;
          calfail <= failed;
          sel_cmp <= 1'b0;
          sel_ref <= hold_sync[1];
          done    <= 1'b1;
          phase   <= Idle;
        end

        default: begin
          sel_ref <= sel_ref && hold_sync[1];
          phase   <= Idle;
        end
      endcase
    end
  end

endmodule
