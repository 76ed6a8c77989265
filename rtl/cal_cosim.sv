// -----------------------------------------------------------------------------------------------
// cal_cosim.sv  The calibration logic as one d_cosim instance
// -----------------------------------------------------------------------------------------------
// vlnggen reorders separate ports, so the wrapper has one input vector and one output vector. In
// the d_cosim A-device's port lists a vector's bits go MSB first (cells/cal_logic.spice):
//   din  = {tout, pgood, cmp, cal_en, rst_n, clk}
//   dout = {fast, done, cmp_en, cmp_clk, crst, cph, cls, trim[5:0]}

module cal_cosim (
    input  logic [5:0]  din,
    output logic [12:0] dout
);
  cal_sar u_sar (
      .clk    (din[0]),
      .rst_n  (din[1]),
      .cal_en (din[2]),
      .cmp    (din[3]),
      .pgood  (din[4]),
      .tout   (din[5]),
      .trim   (dout[5:0]),
      .cls    (dout[6]),
      .cph    (dout[7]),
      .crst   (dout[8]),
      .cmp_clk(dout[9]),
      .cmp_en (dout[10]),
      .done   (dout[11]),
      .fast   (dout[12])
  );
endmodule
