// -----------------------------------------------------------------------------------------------
// tb_reset.sv  Unknown outputs of the calibration SAR after reset
// -----------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

  // ------------------------------------------------------------------------------- device
  // Every input starts unknown
  logic       clk    = 1'bx;
  logic       rst_n  = 1'bx;
  logic       cal_en = 1'bx;
  logic       cmp    = 1'bx;
  logic       pgood  = 1'bx;
  logic       tout   = 1'bx;
  logic [5:0] trim;
  logic       cls, cph, crst, cmp_clk, cmp_en, done, fast;

  cal_sar dut (.*);

  wire [12:0] outputs = {fast, done, cmp_en, cmp_clk, crst, cph, cls, trim};

  // ------------------------------------------------------------------------------- comparator
  // Unknown until its first strobe, then 1 below code 41, so the search ends at 40
  always @(posedge cmp_clk) if (cmp_en === 1'b1) cmp <= (trim < 6'd41);

  // ------------------------------------------------------------------------------- sampling
  // Each output bit, 100 ns after each clock edge and input change, from the fall of rst_n on
  int  samples         = 0;
  int  unknown_outputs = 0;
  bit  armed           = 0;

  task automatic sample();
    #100;
    if (armed) begin
      samples++;
      for (int i = 0; i < 13; i++)
        if ($isunknown(outputs[i])) unknown_outputs++;
    end
  endtask

  always @(clk) sample();

  // ------------------------------------------------------------------------------- clock
  localparam time HALF = 1000;  // 500 kHz
  bit run_clock = 0;
  initial begin
    wait (run_clock);
    clk = 1'b0;
    forever #HALF clk = ~clk;
  end

  // ------------------------------------------------------------------------------- sequence
  int done_rises = 0;
  always @(posedge done) done_rises++;

  // rst_n falls first, then the clock and the other inputs become known one at a time. After
  // done rst_n falls again for a second calibration, then with tout high, which releases the
  // outputs at the reset code with done, and once more with tout low for a third calibration.
  initial begin
    #3000;
    rst_n = 1'b0;
    armed = 1;
    sample();
    #2900 run_clock = 1;
    #6100 cal_en = 1'b1;
    sample();
    #2000 tout = 1'b0;
    sample();
    #2000 pgood = 1'b1;
    sample();
    #5000 rst_n = 1'b1;
    sample();

    wait (done === 1'b1);
    repeat (20) @(posedge clk);
    #300 rst_n = 1'b0;
    sample();
    repeat (3) @(posedge clk);
    #300 rst_n = 1'b1;
    sample();

    wait (done === 1'b1);
    repeat (20) @(posedge clk);
    #300 rst_n = 1'b0;
    sample();
    #200 tout = 1'b1;
    sample();
    repeat (3) @(posedge clk);
    #300 rst_n = 1'b1;
    sample();
    if (done !== 1'b1 || trim !== 6'd32 || cmp_en !== 1'b0)
      $fatal(1, "tb_reset: tout high at reset, done %b, code %0d", done, trim);
    repeat (20) @(posedge clk);
    #300 tout = 1'b0;
    sample();
    repeat (20) @(posedge clk);
    if (done !== 1'b1 || trim !== 6'd32 || cmp_en !== 1'b0)
      $fatal(1, "tb_reset: tout fallen, done %b, code %0d", done, trim);
    #300 rst_n = 1'b0;
    sample();
    repeat (3) @(posedge clk);
    #300 rst_n = 1'b1;
    sample();

    wait (done === 1'b1);
    repeat (20) @(posedge clk);
    #500;
    if (done_rises != 4 || trim !== 6'd40)
      $fatal(1, "tb_reset: %0d calibrations ended, code %0d", done_rises, trim);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // A run that never reaches done has not run
  initial begin
    #2_000_000;
    $fatal(1, "tb_reset: no done within 2 ms");
  end

endmodule
