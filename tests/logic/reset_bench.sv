// Reset bench: every output of pll_control must be known from reset on,
// through every state of the sequencer: a manual start that locks, a standby
// and its wake, and an auto start on a ring that does not tune (fdiv the
// same at vl, vm and vh), which the logic refuses into CAL_FAIL.
`timescale 1ps / 1fs
module reset_bench;

  logic        ref_clock = 1'b0;
  logic        reset_n   = 1'b1;    // asserted by a falling edge, as from power-up
  logic        fdiv      = 1'b0;
  logic [2:0]  read_addr = 3'd0;    // the check walks the read port
  logic [2:0]  addr;                // a write takes address 0 (CTRL)
  logic [7:0]  wdata     = 8'd0;
  logic        we        = 1'b0;
  logic [15:0] rdata;
  logic [4:0]  b;
  logic [2:0]  trim;
  logic        nc3;
  logic [1:0]  a;
  logic        run, ring_en, pfd_en, cpi_en, cpp_en, iso, bias_en;
  logic [1:0]  frc;

  assign addr = we ? 3'd0 : read_addr;

  pll_control dut (.*);

  always #1250 ref_clock = ~ref_clock;

  // fdiv while the divider runs: 400 MHz for the manual lock, a little off
  // it for the calibration; its edges sit between ref's
  int half = 1250;
  initial #600 forever #(half) if (run) fdiv = ~fdiv;

  // the states the sequencer has been in, one bit each
  logic [15:0] visited = '0;
  always @(posedge ref_clock) visited[dut.control.state_q] <= 1'b1;

  int cycles = 0, unknown = 0;

  // Icarus's $isunknown misreads a concatenation, so the outputs are gathered first.
  logic [35:0] outputs;

  assign outputs = {rdata, b, trim, nc3, a, run, ring_en, pfd_en, cpi_en, cpp_en, iso, frc, bias_en};

  // CHECK
  // Outputs are read mid-cycle, on every address of the read port.
  always @(negedge ref_clock) begin
    cycles++;
    if ($isunknown(outputs)) begin
      unknown++;
      if (unknown <= 5)
        $display("reset_bench: unknown output at cycle %0d, addr %0d: rdata %h b %b trim %b nc3 %b a %b run %b ring_en %b pfd_en %b cpi_en %b cpp_en %b iso %b frc %b bias_en %b",
                 cycles, addr, rdata, b, trim, nc3, a, run, ring_en, pfd_en, cpi_en, cpp_en, iso, frc, bias_en);
    end
    read_addr <= read_addr + 1'b1;
  end

  // STIMULUS
  // CTRL (address 0): bit 0 auto, bit 1 standby, bit 2 start
  task automatic write_control(input logic [2:0] value);
    @(negedge ref_clock);
    we <= 1'b1; wdata <= {5'b0, value};
    @(negedge ref_clock);
    we <= 1'b0;
  endtask

  initial begin
    // an initial 0 is no event, and the flops' asynchronous reset needs its edge
    #100 reset_n = 1'b0;
    repeat (10) @(posedge ref_clock);
    #100 reset_n = 1'b1;
    repeat (20) @(posedge ref_clock);

    // manual mode, start: BIAS_WAIT, PRESET, CLOSE, LOCK_WAIT, LOCKED
    write_control(3'b100);
    repeat (1500) @(posedge ref_clock);
    // standby, then the wake into CLOSE and LOCKED again
    write_control(3'b010);
    repeat (200) @(posedge ref_clock);
    write_control(3'b000);
    repeat (1000) @(posedge ref_clock);
    // auto mode, start, fdiv fixed a little off 400 MHz: BAND_SEARCH, KVCO,
    // the band and its neighbour refused (the same count at vl and vh), CAL_FAIL
    half = 1203;
    write_control(3'b101);
    repeat (56000) @(posedge ref_clock);

    $display("reset_bench: states visited %h", visited);
    $display("reset_bench: checked %0d cycles, unknown outputs in %0d", cycles, unknown);
    $finish;
  end

endmodule
