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

  logic [1:0] en_sync;
  logic       en_last;
  logic [1:0] hold_sync;
  logic [1:0] refok_sync;
  logic       start;
  logic       settling;
  logic [4:0] trial;
  logic [4:0] kept;
  logic       missed;
  logic       railed;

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

  // end codes of a failed search
  assign railed = trim == 5'b00000 || trim == 5'b11111;

  // binary search
  // cmp is sampled straight into the trial bit at the deciding edge, with no
  // synchroniser, because two more stages would cost two cycles a bit. calcmp
  // only hovers near its threshold when the trial code is at balance, where
  // either outcome ends within 1 LSB, and a late-resolving bit drives nothing
  // but the DAC, which has the whole next cycle to settle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim     <= ResetCode;
      trial    <= 5'b00000;
      kept     <= ResetCode;
      missed   <= 1'b0;
      settling <= 1'b0;
      sel_ref  <= 1'b0;
      sel_cmp  <= 1'b0;
      done     <= 1'b0;
      calfail  <= 1'b0;
    end else if (start) begin
      // A restart in mid-search keeps the code from before the first search.
      if (!settling && !sel_cmp) kept <= trim;
      trim     <= ResetCode;
      trial    <= ResetCode;
      missed   <= 1'b0;
      settling <= 1'b1;
      sel_ref  <= 1'b1;
      sel_cmp  <= 1'b1;
      done     <= 1'b0;
    end else if (settling) begin
      settling <= 1'b0;
    end else if (sel_cmp && trial != 5'b00000) begin
      trim   <= (cmp ? trim & ~trial : trim) | (trial >> 1);
      trial  <= trial >> 1;
      missed <= missed || !refok_sync[1];
    end else if (sel_cmp) begin
      if (missed || railed) trim <= kept;
      calfail <= missed || railed;
      sel_cmp <= 1'b0;
      sel_ref <= hold_sync[1];
      done    <= 1'b1;
    end else begin
      sel_ref <= sel_ref && hold_sync[1];
    end
  end

endmodule
