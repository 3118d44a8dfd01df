// Start-up sequencer with band search, Kvco counts and trim, closing, standby and calibration failure.
module sequencer #(
  parameter int BIAS_CYCLES    = 400,    // 1 us
  parameter int SETTLE_CYCLES  = 64,     // after a band or force level change, before a count
  parameter int SEARCH_CYCLES  = 256,
  parameter int KVCO_CYCLES    = 8192,
  parameter int PRESET_CYCLES  = 48,     // vm forced before CLOSE
  parameter int STOP_CYCLES    = 4,
  parameter int ISO_CYCLES     = 8,      // proportional path alone after the start edge
  parameter int TIMEOUT_CYCLES = 4096,   // LOCK_WAIT without lock
  parameter int TIMEOUT_LIMIT  = 3       // timeouts in a row that end in CAL_FAIL (R18)
) (
  input  logic        ref_clock,
  input  logic        reset_n,

  input  logic [3:0]  edges,
  input  logic        lock,
  input  logic        loss,

  input  logic        auto_mode,
  input  logic        standby_request,
  input  logic        start,
  input  logic        n_written,
  input  logic        band_write,
  input  logic        trim_write,
  input  logic [4:0]  band_data,
  input  logic [2:0]  trim_data,

  output logic [3:0]  state,
  output logic        loss_event,
  output logic        timeout_event,
  output logic [4:0]  band,
  output logic [2:0]  trim,
  output logic [15:0] kv_low,
  output logic [15:0] kv_mid,
  output logic [15:0] kv_high,

  output logic        bias_en,
  output logic        ring_en,
  output logic        run,
  output logic        pfd_en,
  output logic        cpp_en,
  output logic        cpi_en,
  output logic        iso,
  output logic [1:0]  frc
);

  `include "trim_thresholds.svh"

  typedef enum logic [3:0] {
    RESET       = 4'd0,
    BIAS_WAIT   = 4'd1,
    BAND_SEARCH = 4'd2,
    KVCO        = 4'd3,
    PRESET      = 4'd4,
    CLOSE       = 4'd5,
    LOCK_WAIT   = 4'd6,
    LOCKED      = 4'd7,
    STANDBY     = 4'd8,
    CAL_FAIL    = 4'd9
  } state_t;

  typedef enum logic [1:0] {SETTLE, COUNT, DECIDE, TRIM} phase_t;
  typedef enum logic [1:0] {AT_VL, AT_VM, AT_VH} level_t;

  localparam logic [1:0] FORCE_OFF = 2'b00, FORCE_VL = 2'b01, FORCE_VM = 2'b10, FORCE_VH = 2'b11;
  localparam logic [11:0] SEARCH_TARGET = 12'(SEARCH_CYCLES);

  state_t      state_q, state_n;
  phase_t      phase_q, phase_n;
  logic [12:0] timer_q, timer_n;
  logic [15:0] total_q, total_n;          // fdiv edges in the count so far
  logic [4:0]  low_q, low_n, high_q, high_n;
  logic        final_q, final_n;          // search done, band low measured once more
  logic [11:0] above_q, above_n;          // count of band low + 1
  level_t      level_q, level_n;          // KVCO's force level: vl, then vm, then vh
  logic        neighbour_q, neighbour_n;
  logic        started_q, started_n;      // CLOSE: ring, divider, PFD and cpp started
  logic        calibrated_q, calibrated_n;
  logic        closed_q, closed_n;        // LOCK_WAIT reached since the last force of vm (R17)
  localparam int TIMEOUT_BITS = $clog2(TIMEOUT_LIMIT + 1);
  logic [TIMEOUT_BITS-1:0] timeouts_q, timeouts_n;    // lock timeouts in a row (R18)
  logic [4:0]  band_n;
  logic [2:0]  trim_n;
  logic [15:0] kv_low_n, kv_mid_n, kv_high_n;

  assign state = state_q;

  // COUNT ARITHMETIC
  logic        timer_done;
  logic [16:0] sum;
  logic [15:0] result;                    // count including this cycle, saturated

  assign timer_done = timer_q == '0;
  assign sum        = {1'b0, total_q} + 17'(edges);
  assign result     = sum[16] ? 16'hFFFF : sum[15:0];

  // Search counts fit 12 bits: at most 15 edges a cycle for 256 cycles.
  logic [11:0] search_count;

  assign search_count = total_q[11:0];

  function automatic logic [11:0] distance(input logic [11:0] count);
    return count > SEARCH_TARGET ? count - SEARCH_TARGET : SEARCH_TARGET - count;
  endfunction

  // KVCO JUDGEMENT
  // The target's vint, extrapolated from the two counts, is
  // vdd (0.50 + 0.11 s / dcount) with s = 2 KVCO_CYCLES - count(vl) - count(vh),
  // and the window of 0.20 V to vdd - 0.20 V at 0.7 V is 0.50 -+ 3/14 of vdd,
  // so the band is accepted when 77 |s| <= 150 dcount. The judgement runs
  // through two register stages, dcount and |s| from the counts, then the
  // compare, since in one cycle it was the routed flow's longest path
  // (doc/logic.md); DECIDE at vh waits JUDGE_CYCLES for it.
  localparam logic [1:0] JUDGE_CYCLES = 2'd2;
  logic signed [17:0] dcount, s, dcount_q;
  logic        [17:0] s_magnitude, s_magnitude_q;
  logic        [25:0] lhs, rhs;
  logic               accept, s_positive_q, accept_q, faster_q;
  logic        [1:0]  judge_q, judge_n;

  assign dcount         = $signed({2'b00, kv_high}) - $signed({2'b00, kv_low});
  assign s              = $signed(18'(2 * KVCO_CYCLES)) - $signed({2'b00, kv_low}) - $signed({2'b00, kv_high});
  assign s_magnitude    = s < 0 ? 18'(-s) : 18'(s);
  assign lhs            = (26'(s_magnitude_q) << 6) + (26'(s_magnitude_q) << 3)
                          + (26'(s_magnitude_q) << 2) + 26'(s_magnitude_q);   // 77 |s|
  assign rhs            = (26'(dcount_q) << 7) + (26'(dcount_q) << 4)
                          + (26'(dcount_q) << 2) + (26'(dcount_q) << 1);      // 150 dcount
  assign accept         = dcount_q > 0 && lhs <= rhs;

  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n) begin
      dcount_q      <= '0;
      s_magnitude_q <= '0;
      s_positive_q  <= 1'b0;
      accept_q      <= 1'b0;
      faster_q      <= 1'b0;
    end else begin
      dcount_q      <= dcount;
      s_magnitude_q <= s_magnitude;
      s_positive_q  <= s > 0;
      accept_q      <= accept;
      faster_q      <= s_positive_q;
    end

  // TRIM (R12)
  // The law takes the slope at the target of the parabola through the three
  // counts, S = D + 4 C E / D with D = count(vh) - count(vl),
  // C = count(vh) - 2 count(vm) + count(vl) and E = KVCO_CYCLES - count(vm),
  // and the code is the number of thresholds T with S < T, that is with
  // D^2 + 4 C E < T D (D > 0 once the band is accepted). One 18 x 18
  // multiplier, registered on both sides so that nothing but the multiply
  // lies between two registers: step s selects the operands (step 0 D and D,
  // step 1 C and E, steps 2 to 8 T_i and D), they are registered, and their
  // product is registered a cycle later, so step 2 takes D^2, step 3 adds
  // 4 C E and steps 4 to 10 compare (model/loopplan.py, trim_code).
  localparam int TRIM_STEPS = 11;
  logic        [3:0]  step_q, step_n;
  logic signed [17:0] curve, excess, mul_a, mul_b, mul_a_q, mul_b_q;
  logic signed [35:0] product_q;
  logic signed [39:0] p_q, p_n;
  logic        [2:0]  code_q, code_n;
  logic               below;

  assign curve  = $signed({2'b00, kv_high}) - ($signed({2'b00, kv_mid}) <<< 1) + $signed({2'b00, kv_low});
  assign excess = $signed(18'(KVCO_CYCLES)) - $signed({2'b00, kv_mid});
  assign below  = p_q < 40'(product_q);

  always_comb begin
    mul_a = dcount;
    mul_b = dcount;
    if (step_q == 4'd1) begin
      mul_a = curve;
      mul_b = excess;
    end else if (step_q >= 4'd2 && step_q <= 4'd8) begin
      mul_a = $signed({2'b00, TRIM_THRESHOLDS[16 * (6 - 32'(step_q - 4'd2)) +: 16]});
    end
  end

  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n) begin
      mul_a_q   <= '0;
      mul_b_q   <= '0;
      product_q <= '0;
    end else if (phase_q == TRIM) begin
      mul_a_q   <= mul_a;
      mul_b_q   <= mul_b;
      product_q <= mul_a_q * mul_b_q;
    end

  // NEXT STATE
  logic go_search, go_preset;

  always_comb begin
    state_n      = state_q;
    phase_n      = phase_q;
    timer_n      = timer_done ? timer_q : timer_q - 1'b1;
    total_n      = total_q;
    low_n        = low_q;
    high_n       = high_q;
    final_n      = final_q;
    above_n      = above_q;
    level_n      = level_q;
    step_n       = step_q;
    p_n          = p_q;
    code_n       = code_q;
    neighbour_n  = neighbour_q;
    judge_n      = '0;
    started_n    = started_q;
    calibrated_n = calibrated_q;
    closed_n     = closed_q;
    timeouts_n   = timeouts_q;
    band_n       = band;
    trim_n       = trim;
    kv_low_n     = kv_low;
    kv_mid_n     = kv_mid;
    kv_high_n    = kv_high;
    loss_event    = 1'b0;
    timeout_event = 1'b0;
    go_search     = 1'b0;
    go_preset     = 1'b0;

    case (state_q)
      RESET:
        if (start) begin
          state_n = BIAS_WAIT;
          timer_n = 13'(BIAS_CYCLES - 1);
        end

      BIAS_WAIT:
        if (timer_done) begin
          if (standby_request) state_n = STANDBY;
          else if (auto_mode)  go_search = 1'b1;
          else                 go_preset = 1'b1;
        end

      // A new N written in standby is calibrated on wake. A standby that cut
      // into the calibration, PRESET or CLOSE wakes through the vm force (R17);
      // one after the loop closed wakes on the start edge at once.
      STANDBY: begin
        if (n_written && auto_mode) begin
          calibrated_n = 1'b0;
          timeouts_n   = '0;
        end
        if (!standby_request) begin
          if (auto_mode && !(calibrated_q && !n_written)) begin
            go_search = 1'b1;
          end else if (!closed_q) begin
            go_preset = 1'b1;
          end else begin
            state_n   = CLOSE;
            started_n = 1'b1;
            timer_n   = 13'(ISO_CYCLES - 1);
          end
        end
      end

      default:
        if (standby_request) begin
          state_n = STANDBY;
        end else if (start) begin
          go_search  = auto_mode;
          go_preset  = !auto_mode;
          timeouts_n = '0;
        end else if (n_written && auto_mode) begin
          go_search  = 1'b1;
          timeouts_n = '0;
        end else begin
          case (state_q)
            BAND_SEARCH, KVCO:
              case (phase_q)
                SETTLE:
                  if (timer_done) begin
                    phase_n = COUNT;
                    timer_n = state_q == KVCO ? 13'(KVCO_CYCLES - 1) : 13'(SEARCH_CYCLES - 1);
                    total_n = '0;
                  end

                COUNT: begin
                  total_n = result;
                  if (timer_done) begin
                    phase_n = DECIDE;
                    if (state_q == KVCO && level_q == AT_VL) kv_low_n  = result;
                    if (state_q == KVCO && level_q == AT_VM) kv_mid_n  = result;
                    if (state_q == KVCO && level_q == AT_VH) kv_high_n = result;
                  end
                end

                default:
                  if (state_q == BAND_SEARCH) begin
                    phase_n = SETTLE;
                    timer_n = 13'(SETTLE_CYCLES - 1);
                    if (!final_q) begin
                      // binary search: the fastest band whose count at vm is at most the target
                      if (total_q <= 16'(SEARCH_TARGET)) begin
                        low_n = band;
                      end else begin
                        high_n  = band - 1'b1;
                        above_n = search_count;
                      end
                      if (low_n == high_n) begin
                        final_n = 1'b1;
                        band_n  = low_n;
                      end else begin
                        band_n = 5'((6'(low_n) + 6'(high_n) + 6'd1) >> 1);
                      end
                    end else begin
                      // the nearer of the two bands around the target, the faster on
                      // a tie: its target lies nearer vm, where the ring is steeper (R48)
                      if (low_q != 5'd31 && distance(above_q) <= distance(search_count))
                        band_n = band + 1'b1;
                      state_n      = KVCO;
                      level_n      = AT_VL;
                      neighbour_n  = 1'b0;
                    end
                  end else if (phase_q == TRIM) begin
                    step_n = step_q + 1'b1;
                    if (step_q == 4'd2) p_n = 40'(product_q);
                    if (step_q == 4'd3) p_n = p_q + (40'(product_q) <<< 2);
                    if (step_q >= 4'd4 && below) code_n = code_q + 1'b1;
                    if (step_q == 4'(TRIM_STEPS - 1)) begin
                      phase_n      = SETTLE;      // the multiplier idles outside TRIM
                      trim_n       = code_n;
                      calibrated_n = 1'b1;
                      state_n      = PRESET;
                      timer_n      = 13'(PRESET_CYCLES - 1);
                    end
                  end else if (level_q != AT_VH) begin
                    if (level_q == AT_VL) level_n = AT_VM;
                    else                  level_n = AT_VH;
                    phase_n = SETTLE;
                    timer_n = 13'(SETTLE_CYCLES - 1);
                  end else if (judge_q != JUDGE_CYCLES) begin
                    judge_n = judge_q + 1'b1;
                  end else if (accept_q) begin
                    phase_n = TRIM;
                    step_n  = '0;
                    code_n  = '0;
                  end else if (!neighbour_q && (faster_q ? band != 5'd31 : band != 5'd0)) begin
                    band_n       = faster_q ? band + 1'b1 : band - 1'b1;
                    neighbour_n  = 1'b1;
                    level_n      = AT_VL;
                    phase_n      = SETTLE;
                    timer_n      = 13'(SETTLE_CYCLES - 1);
                  end else begin
                    state_n = CAL_FAIL;
                  end
              endcase

            PRESET:
              if (timer_done) begin
                state_n   = CLOSE;
                started_n = 1'b0;
                timer_n   = 13'(STOP_CYCLES - 1);
              end

            CLOSE:
              if (timer_done) begin
                if (!started_q) begin
                  started_n = 1'b1;
                  timer_n   = 13'(ISO_CYCLES - 1);
                end else begin
                  state_n  = LOCK_WAIT;
                  timer_n  = 13'(TIMEOUT_CYCLES - 1);
                  closed_n = 1'b1;
                end
              end

            // A timeout is a one-cycle event. Auto mode calibrates again, manual
            // mode holds the loop closed and waits again; TIMEOUT_LIMIT timeouts
            // in a row end in CAL_FAIL (R18).
            LOCK_WAIT:
              if (lock) begin
                state_n    = LOCKED;
                timeouts_n = '0;
              end else if (timer_done) begin
                timeout_event = 1'b1;
                loss_event    = auto_mode;
                timeouts_n    = timeouts_q + 1'b1;
                if (timeouts_q == TIMEOUT_BITS'(TIMEOUT_LIMIT - 1))
                  state_n = CAL_FAIL;
                else if (auto_mode)
                  go_search = 1'b1;
                else
                  timer_n = 13'(TIMEOUT_CYCLES - 1);
              end

            LOCKED:
              if (loss) begin
                loss_event = 1'b1;
                if (auto_mode) begin
                  go_search = 1'b1;
                end else begin
                  state_n = LOCK_WAIT;
                  timer_n = 13'(TIMEOUT_CYCLES - 1);
                end
              end

            default: ;                   // CAL_FAIL holds the loop open at vm
          endcase
        end
    endcase

    if (go_search) begin
      state_n      = BAND_SEARCH;
      phase_n      = SETTLE;
      timer_n      = 13'(SETTLE_CYCLES - 1);
      low_n        = 5'd0;
      high_n       = 5'd31;
      final_n      = 1'b0;
      band_n       = 5'd16;
      calibrated_n = 1'b0;
      closed_n     = 1'b0;
    end
    if (go_preset) begin
      state_n  = PRESET;
      timer_n  = 13'(PRESET_CYCLES - 1);
      closed_n = 1'b0;
    end

    // manual mode only: the register block refuses these writes in auto mode
    if (band_write) band_n = band_data;
    if (trim_write) trim_n = trim_data;
  end

  // OUTPUT LEVELS OF THE NEXT STATE
  logic       bias_en_n, ring_en_n, run_n, pfd_en_n, cpp_en_n, cpi_en_n, iso_n;
  logic [1:0] frc_n;

  always_comb begin
    bias_en_n = 1'b1;
    ring_en_n = 1'b0;
    pfd_en_n  = 1'b0;
    cpp_en_n  = 1'b0;
    cpi_en_n  = 1'b0;
    iso_n     = 1'b1;
    frc_n     = FORCE_OFF;
    case (state_n)
      RESET:
        bias_en_n = 1'b0;
      BIAS_WAIT:
        frc_n = FORCE_VM;
      BAND_SEARCH, PRESET, CAL_FAIL: begin
        ring_en_n = 1'b1;
        frc_n     = FORCE_VM;
      end
      KVCO: begin
        ring_en_n = 1'b1;
        frc_n     = level_n == AT_VH ? FORCE_VH : level_n == AT_VM ? FORCE_VM : FORCE_VL;
      end
      // a running ring is stopped with vm still forced, then started with the PFD and cpp
      CLOSE:
        if (started_n) begin
          ring_en_n = 1'b1;
          pfd_en_n  = 1'b1;
          cpp_en_n  = 1'b1;
        end else begin
          frc_n = FORCE_VM;
        end
      LOCK_WAIT, LOCKED: begin
        ring_en_n = 1'b1;
        pfd_en_n  = 1'b1;
        cpp_en_n  = 1'b1;
        cpi_en_n  = 1'b1;
        iso_n     = 1'b0;
      end
      default: ;                         // STANDBY: bias alone
    endcase
    run_n = ring_en_n;
  end

  // REGISTERS
  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n) begin
      state_q      <= RESET;
      phase_q      <= SETTLE;
      timer_q      <= '0;
      total_q      <= '0;
      low_q        <= '0;
      high_q       <= '0;
      final_q      <= 1'b0;
      above_q      <= '0;
      level_q      <= AT_VL;
      step_q       <= '0;
      p_q          <= '0;
      code_q       <= '0;
      neighbour_q  <= 1'b0;
      judge_q      <= '0;
      started_q    <= 1'b0;
      calibrated_q <= 1'b0;
      closed_q     <= 1'b0;
      timeouts_q   <= '0;
      band         <= 5'd16;
      trim         <= 3'd3;
      kv_low       <= '0;
      kv_mid       <= '0;
      kv_high      <= '0;
      bias_en      <= 1'b0;
      ring_en      <= 1'b0;
      run          <= 1'b0;
      pfd_en       <= 1'b0;
      cpp_en       <= 1'b0;
      cpi_en       <= 1'b0;
      iso          <= 1'b1;
      frc          <= FORCE_OFF;
    end else begin
      state_q      <= state_n;
      phase_q      <= phase_n;
      timer_q      <= timer_n;
      total_q      <= total_n;
      low_q        <= low_n;
      high_q       <= high_n;
      final_q      <= final_n;
      above_q      <= above_n;
      level_q      <= level_n;
      step_q       <= step_n;
      p_q          <= p_n;
      code_q       <= code_n;
      neighbour_q  <= neighbour_n;
      judge_q      <= judge_n;
      started_q    <= started_n;
      calibrated_q <= calibrated_n;
      closed_q     <= closed_n;
      timeouts_q   <= timeouts_n;
      band         <= band_n;
      trim         <= trim_n;
      kv_low       <= kv_low_n;
      kv_mid       <= kv_mid_n;
      kv_high      <= kv_high_n;
      bias_en      <= bias_en_n;
      ring_en      <= ring_en_n;
      run          <= run_n;
      pfd_en       <= pfd_en_n;
      cpp_en       <= cpp_en_n;
      cpi_en       <= cpi_en_n;
      iso          <= iso_n;
      frc          <= frc_n;
    end

endmodule
