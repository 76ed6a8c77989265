// -----------------------------------------------------------------------------------------------
// cal_clkgate.sv  Latch-and-AND clock gate of the calibration logic
// -----------------------------------------------------------------------------------------------

module cal_clkgate (
    input  logic clk,
    input  logic en,
    output logic gclk
);

  // The latch is transparent while clk is low, so en_l changes only while clk is low and
  // gclk = clk & en_l has no glitch. The flow maps this module to sky130_fd_sc_hd__dlclkp.
  logic en_l;
  always_latch
    if (!clk) en_l = en;
  assign gclk = clk & en_l;

endmodule
