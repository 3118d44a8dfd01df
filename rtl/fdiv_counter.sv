// Counts fdiv rising edges in fdiv's own clock and hands the count to ref's clock in Gray code.
module fdiv_counter #(
  parameter int WIDTH = 4
) (
  input  logic             ref_clock,
  input  logic             reset_n,    // asynchronous; fdiv is parked while run is low
  input  logic             fdiv,
  output logic [WIDTH-1:0] edges       // fdiv edges since the previous ref cycle
);

  // FDIV DOMAIN
  logic [WIDTH-1:0] count, gray;
  logic [WIDTH-1:0] count_next;

  assign count_next = count + 1'b1;

  always_ff @(posedge fdiv or negedge reset_n)
    if (!reset_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

  // CROSSING
  // Both stages take ref's falling edge, half a period from any locked fdiv
  // edge; a Gray sample caught mid-change is off by one count at most.
  logic [WIDTH-1:0] sample, sample_sync;

  always_ff @(negedge ref_clock or negedge reset_n)
    if (!reset_n) begin
      sample      <= '0;
      sample_sync <= '0;
    end else begin
      sample      <= gray;
      sample_sync <= sample;
    end

  // REF DOMAIN
  logic [WIDTH-1:0] binary, previous;

  for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
    assign binary[i] = ^(sample_sync >> i);
  end

  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n) begin
      previous <= '0;
      edges    <= '0;
    end else begin
      previous <= binary;
      edges    <= binary - previous;
    end

endmodule
