// Testbench top for the cocotb bench: pll_control with its levels gathered for the plant.
`timescale 1ps / 1fs
module logic_bench (
  input  logic        ref_clock,
  input  logic        reset_n,
  input  logic        fdiv,
  input  logic [2:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic [19:0] levels,
  output logic [3:0]  state
);

  logic [4:0] b;
  logic [2:0] trim;
  logic       nc3;
  logic [1:0] a;
  logic       run, ring_en, pfd_en, cpi_en, cpp_en, iso, bias_en;
  logic [1:0] frc;

  pll_control dut (.*);

  // read as one word a cycle: b in bits 4:0, bias_en in bit 19
  assign levels = {bias_en, frc, iso, cpp_en, cpi_en, pfd_en, ring_en, run, a, nc3, trim, b};
  assign state  = dut.state;

endmodule
