// Calibration, sequencing and standby logic of the PLL, clocked from the reference.
module pll_control (
  input  logic        ref_clock,          // ref (400 MHz); ref is a reserved word
  input  logic        reset_n,            // asynchronous assertion
  input  logic        fdiv,

  input  logic [2:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [15:0] rdata,

  output logic [4:0]  b,
  output logic [2:0]  trim,
  output logic        nc3,
  output logic [1:0]  a,
  output logic        run,
  output logic        ring_en,
  output logic        pfd_en,
  output logic        cpi_en,
  output logic        cpp_en,
  output logic        iso,
  output logic [1:0]  frc,
  output logic        bias_en
);

  // RESET RELEASE ON REF
  logic [1:0] reset_sync;
  logic       reset_ref_n;

  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n) reset_sync <= '0;
    else          reset_sync <= {reset_sync[0], 1'b1};

  assign reset_ref_n = reset_sync[1];

  // FDIV COUNT AND LOCK
  logic [3:0] edges;
  logic       lock, loss;
  logic [3:0] state;

  localparam logic [3:0] LOCK_WAIT = 4'd6, LOCKED = 4'd7;

  fdiv_counter #(.WIDTH(4)) counter (
    .ref_clock, .reset_n, .fdiv, .edges);

  lock_detector detector (
    .ref_clock, .reset_n(reset_ref_n),
    .enable(state == LOCK_WAIT || state == LOCKED),
    .judge(state == LOCKED),
    .edges, .lock, .loss);

  // REGISTERS
  logic        auto_mode, standby_request, start, n_written, band_write, trim_write;
  logic [3:0]  n;
  logic [4:0]  band_data;
  logic [2:0]  trim_data;
  logic        loss_event, timeout_event;
  logic [15:0] kv_low, kv_mid, kv_high;

  control_registers registers (
    .ref_clock, .reset_n(reset_ref_n),
    .addr, .wdata, .we, .rdata,
    .auto_mode, .standby_request, .start, .n, .n_written,
    .band_write, .trim_write, .band_data, .trim_data,
    .state, .locked(state == LOCKED), .cal_fail(state == 4'd9), .in_standby(state == 4'd8),
    .loss_event, .timeout_event, .band(b), .trim, .kv_low, .kv_mid, .kv_high);

  // SEQUENCER
  sequencer control (
    .ref_clock, .reset_n(reset_ref_n),
    .edges, .lock, .loss,
    .auto_mode, .standby_request, .start, .n_written,
    .band_write, .trim_write, .band_data, .trim_data,
    .state, .loss_event, .timeout_event,
    .band(b), .trim, .kv_low, .kv_mid, .kv_high,
    .bias_en, .ring_en, .run, .pfd_en, .cpp_en, .cpi_en, .iso, .frc);

  // DIVIDER WORD
  // N = 3 Nc + A with Nc = 2 + nc3 and A <= Nc: 6, 7, 8 on Nc = 2, then 9, 10 on Nc = 3.
  always_ff @(posedge ref_clock or negedge reset_ref_n)
    if (!reset_ref_n) begin
      nc3 <= 1'b0;
      a   <= 2'd2;
    end else begin
      nc3 <= n >= 4'd9;
      a   <= n >= 4'd9 ? 2'(n - 4'd9) : 2'(n - 4'd6);
    end

endmodule
