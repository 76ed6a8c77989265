// -----------------------------------------------------------------------------------------------
// cal_setlatch.sv  Level-set latch of the calibration logic
// -----------------------------------------------------------------------------------------------

module cal_setlatch (
    input  logic set,
    input  logic rst_n,
    output logic q
);

  // q is set while set is high and cleared while rst_n is low, which wins. The flow maps this
  // module to sky130_fd_sc_hd__dlrtp with D tied high: synthesis of the same latch from this
  // description puts rst_n on the data pin, where its rise races the closing gate.
  always_latch
    if (!rst_n)   q = 1'b0;
    else if (set) q = 1'b1;

endmodule
