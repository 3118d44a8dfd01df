// Lock and loss of lock from fdiv's count in 64-cycle windows of ref.
module lock_detector (
  input  logic       ref_clock,
  input  logic       reset_n,
  input  logic       enable,     // loop closed
  input  logic       judge,      // LOCKED: loss is judged
  input  logic [3:0] edges,
  output logic       lock,       // four consecutive good windows
  output logic       loss
);

  localparam int WINDOW = 64;

  logic [5:0]        cycle;
  logic [9:0]        window_count;
  logic [2:0]        good_windows;
  logic              bad_previous;
  logic signed [5:0] difference;        // fdiv count less ref count since entry to LOCKED

  logic [9:0]        window_total;
  logic              window_end, window_good;
  logic signed [5:0] difference_next;

  assign window_total    = window_count + 10'(edges);
  assign window_end      = cycle == 6'(WINDOW - 1);
  assign window_good     = window_total == 10'(WINDOW);
  assign difference_next = difference + $signed({2'b00, edges}) - 6'sd1;

  assign lock = good_windows == 3'd4;
  assign loss = judge && ((window_end && !window_good && bad_previous)
                          || difference_next >= 6'sd2 || difference_next <= -6'sd2);

  // WINDOWS
  // A loss restarts the windows on the edge that leaves LOCKED, so that in
  // manual mode LOCK_WAIT takes four new good windows (R33).
  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n) begin
      cycle        <= '0;
      window_count <= '0;
      good_windows <= '0;
    end else if (!enable || loss) begin
      cycle        <= '0;
      window_count <= '0;
      good_windows <= '0;
    end else begin
      cycle        <= cycle + 1'b1;
      window_count <= window_end ? '0 : window_total;
      if (window_end)
        good_windows <= !window_good ? 3'd0 : lock ? good_windows : good_windows + 1'b1;
    end

  // LOSS
  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n) begin
      bad_previous <= 1'b0;
      difference   <= '0;
    end else if (!judge) begin
      bad_previous <= 1'b0;
      difference   <= '0;
    end else begin
      difference <= difference_next;
      if (window_end)
        bad_previous <= !window_good;
    end

endmodule
