// Register block: control, divide ratio, band, trim, status and the last Kvco counts at vl, vh and vm.
module control_registers (
  input  logic        ref_clock,
  input  logic        reset_n,

  // WRITE AND READ PORT
  input  logic [2:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [15:0] rdata,

  // TO THE SEQUENCER
  output logic        auto_mode,
  output logic        standby_request,
  output logic        start,            // one-cycle pulse
  output logic [3:0]  n,
  output logic        n_written,        // one-cycle pulse, accepted writes only
  output logic        band_write,
  output logic        trim_write,
  output logic [4:0]  band_data,
  output logic [2:0]  trim_data,

  // FROM THE SEQUENCER
  input  logic [3:0]  state,
  input  logic        locked,
  input  logic        cal_fail,
  input  logic        in_standby,
  input  logic        loss_event,
  input  logic        timeout_event,
  input  logic [4:0]  band,
  input  logic [2:0]  trim,
  input  logic [15:0] kv_low,
  input  logic [15:0] kv_mid,
  input  logic [15:0] kv_high
);

  localparam logic [2:0] CTRL    = 3'd0;
  localparam logic [2:0] N       = 3'd1;
  localparam logic [2:0] BAND    = 3'd2;
  localparam logic [2:0] TRIM    = 3'd3;
  localparam logic [2:0] STATUS  = 3'd4;
  localparam logic [2:0] KV_LO   = 3'd5;
  localparam logic [2:0] KV_HI   = 3'd6;
  localparam logic [2:0] KV_MID  = 3'd7;

  logic loss_sticky, timeout_sticky, n_refused, write_refused;

  // WRITE DECODE
  logic write_ctrl, write_n, write_status, n_valid;

  assign write_ctrl   = we && addr == CTRL;
  assign write_n      = we && addr == N;
  assign write_status = we && addr == STATUS;
  assign n_valid      = wdata >= 8'd6 && wdata <= 8'd10;
  assign band_write   = we && addr == BAND && !auto_mode && wdata < 8'd32;
  assign trim_write   = we && addr == TRIM && !auto_mode && wdata < 8'd8;
  assign band_data    = wdata[4:0];
  assign trim_data    = wdata[2:0];

  // Band and trim are the calibration's in auto mode, so writes to them are
  // refused there like writes to read-only or unknown addresses.
  logic refused;

  assign refused = we && (addr == KV_LO || addr == KV_HI || addr == KV_MID
                          || (addr == BAND && !band_write)
                          || (addr == TRIM && !trim_write));

  // REGISTERS
  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n) begin
      auto_mode       <= 1'b1;
      standby_request <= 1'b0;
      start           <= 1'b0;
      n               <= 4'd8;
      n_written       <= 1'b0;
    end else begin
      start     <= write_ctrl && wdata[2];
      n_written <= write_n && n_valid;
      if (write_ctrl) begin
        auto_mode       <= wdata[0];
        standby_request <= wdata[1];
      end
      if (write_n && n_valid)
        n <= wdata[3:0];
    end

  // STICKY STATUS
  // Set wins over a clear in the same cycle.
  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n) begin
      loss_sticky    <= 1'b0;
      timeout_sticky <= 1'b0;
      n_refused      <= 1'b0;
      write_refused  <= 1'b0;
    end else begin
      loss_sticky    <= loss_event    || (loss_sticky    && !(write_status && wdata[2]));
      timeout_sticky <= timeout_event || (timeout_sticky && !(write_status && wdata[3]));
      n_refused      <= (write_n && !n_valid) || (n_refused && !(write_status && wdata[4]));
      write_refused  <= refused        || (write_refused  && !(write_status && wdata[5]));
    end

  // READ
  always_comb
    case (addr)
      CTRL:    rdata = {13'd0, 1'b0, standby_request, auto_mode};
      N:       rdata = {12'd0, n};
      BAND:    rdata = {11'd0, band};
      TRIM:    rdata = {13'd0, trim};
      STATUS:  rdata = {4'd0, state, 1'b0, in_standby, write_refused, n_refused,
                        timeout_sticky, loss_sticky, cal_fail, locked};
      KV_LO:   rdata = kv_low;
      KV_HI:   rdata = kv_high;
      KV_MID:  rdata = kv_mid;
      default: rdata = 16'd0;
    endcase

endmodule
