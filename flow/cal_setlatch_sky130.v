// -----------------------------------------------------------------------------------------------
// cal_setlatch_sky130.v  Level-set latch of the calibration logic as the library cell
// -----------------------------------------------------------------------------------------------
// Read by the flow in place of rtl/cal_setlatch.sv, so that the latch keeps its data tied high.

module cal_setlatch (
    input  set,
    input  rst_n,
    output q
);

  sky130_fd_sc_hd__dlrtp_1 u_dlrtp (
      .D      (1'b1),
      .GATE   (set),
      .RESET_B(rst_n),
      .Q      (q)
  );

endmodule
