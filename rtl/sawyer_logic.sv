// sawyer-clock logic

`timescale 1ns/1ps

module sawyer_logic (
  input  logic       reference,
  input  logic       reset_n,
  input  logic       f16,
  input  logic [1:0] address,
  input  logic       write_enable,
  input  logic [7:0] write_data,
  output logic [7:0] read_data,
  output logic       clock,
  output logic       en,
  output logic       preset,
  output logic [3:0] band,
  output logic       m1,
  output logic       m2,
  output logic       m3,
  output logic       load,
  output logic       rstb,
  output logic       stage_rstb
);

  localparam logic [2:0] SEARCH = 3'd2, ACQUIRE = 3'd3, TRACK = 3'd4, ERROR = 3'd5;

  logic reference_reset_n, f16_reset_n, reset_sync_n;
  logic [15:0] f16_gray, reference_gray, f16_count, reference_count;
  logic enable, recalibrate, override;
  logic [3:0] bank_code, search_code, band_next;
  logic search_clear, search_start, search_done, search_error;
  logic arm, locked, lost, cal_done, cal_error, retune;
  logic [2:0] state;

  // Logic clock: the reference halved
  always_ff @(posedge reference or negedge reset_n)
    if (!reset_n) clock <= 1'b0;
    else clock <= ~clock;

  reset_sync reference_reset (.clock(reference), .reset_n(reset_n), .synced_n(reference_reset_n));
  reset_sync f16_reset (.clock(f16), .reset_n(reset_n), .synced_n(f16_reset_n));
  reset_sync logic_reset (.clock(clock), .reset_n(reset_n), .synced_n(reset_sync_n));

  // Free-running counts, each in its own domain, read in Gray code
  gray_counter #(.WIDTH(16)) f16_counter (.clock(f16), .reset_n(f16_reset_n), .gray(f16_gray));
  gray_counter #(.WIDTH(16)) reference_counter (.clock(reference), .reset_n(reference_reset_n), .gray(reference_gray));
  gray_sync #(.WIDTH(16)) f16_sync (.clock(clock), .reset_n(reset_sync_n), .gray(f16_gray), .count(f16_count));
  gray_sync #(.WIDTH(16)) reference_sync (
    .clock(clock), .reset_n(reset_sync_n), .gray(reference_gray), .count(reference_count)
  );

  registers control (
    .clock(clock), .reset_n(reset_sync_n),
    .address(address), .write_enable(write_enable), .write_data(write_data), .read_data(read_data),
    .enable(enable), .recalibrate(recalibrate), .override(override), .bank_code(bank_code),
    .m1(m1), .m2(m2), .m3(m3), .load(load), .stage_rstb(stage_rstb),
    .locked(locked), .lost(lost), .cal_done(cal_done), .cal_error(cal_error), .state(state), .code(band)
  );

  sequencer steps (
    .clock(clock), .reset_n(reset_sync_n),
    .enable(enable), .recalibrate(recalibrate), .override(override), .retune(retune), .f16_count(f16_count),
    .search_done(search_done), .search_error(search_error), .search_clear(search_clear),
    .search_start(search_start), .en(en), .preset(preset), .rstb(rstb), .stage_rstb(stage_rstb), .arm(arm),
    .state(state), .cal_done(cal_done), .cal_error(cal_error)
  );

  band_search search (
    .clock(clock), .reset_n(reset_sync_n), .clear(search_clear), .start(search_start), .f16_count(f16_count),
    .code(search_code), .done(search_done), .error(search_error)
  );

  lock_detector detector (
    .clock(clock), .reset_n(reset_sync_n), .arm(arm),
    .f16_count(f16_count), .reference_count(reference_count), .locked(locked), .lost(lost)
  );

  // Bank code: the override wins except during a search and after a calibration error
  assign band_next = override && state != SEARCH && state != ERROR ? bank_code : search_code;
  assign retune = band_next != band && (state == ACQUIRE || state == TRACK);

  always_ff @(posedge clock or negedge reset_sync_n)
    if (!reset_sync_n) band <= 4'b1000;
    else band <= band_next;

endmodule
