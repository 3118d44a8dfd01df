// Reset bench: every output of pll_control must be known from reset on.
`timescale 1ps / 1fs
module reset_bench;

  logic        ref_clock = 1'b0;
  logic        reset_n   = 1'b0;
  logic        fdiv      = 1'b0;
  logic [2:0]  addr      = 3'd0;
  logic [7:0]  wdata     = 8'd0;
  logic        we        = 1'b0;
  logic [15:0] rdata;
  logic [4:0]  b;
  logic [2:0]  trim;
  logic        nc3;
  logic [1:0]  a;
  logic        run, ring_en, pfd_en, cpi_en, cpp_en, iso, bias_en;
  logic [1:0]  frc;

  pll_control dut (.*);

  always #1250 ref_clock = ~ref_clock;

  // fdiv a little off 400 MHz while the divider runs
  always #1203 if (run) fdiv = ~fdiv;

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
    addr <= addr + 1'b1;
  end

  // STIMULUS
  initial begin
    repeat (10) @(posedge ref_clock);
    #100 reset_n = 1'b1;
    repeat (20) @(posedge ref_clock);

    // auto mode, start
    @(negedge ref_clock);
    we <= 1'b1; wdata <= 8'b101; addr <= 3'd0;
    @(negedge ref_clock);
    we <= 1'b0;
    repeat (3000) @(posedge ref_clock);

    $display("reset_bench: checked %0d cycles, unknown outputs in %0d", cycles, unknown);
    $finish;
  end

endmodule
