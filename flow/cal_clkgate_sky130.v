// -----------------------------------------------------------------------------------------------
// cal_clkgate_sky130.v  Clock gate of the calibration logic as the library cell
// -----------------------------------------------------------------------------------------------
// Read by the flow in place of rtl/cal_clkgate.sv, so that synthesis and timing see one
// integrated clock-gate cell.

module cal_clkgate (
    input  clk,
    input  en,
    output gclk
);

  sky130_fd_sc_hd__dlclkp_1 u_dlclkp (
      .CLK (clk),
      .GATE(en),
      .GCLK(gclk)
  );

endmodule
