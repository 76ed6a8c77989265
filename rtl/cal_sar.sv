// -----------------------------------------------------------------------------------------------
// cal_sar.sv  Power-up offset calibration of the Drovane OTA
// -----------------------------------------------------------------------------------------------

module cal_sar (
    input  logic       clk,      // 500 kHz
    input  logic       rst_n,    // asynchronous, active low (start-up rdy)
    input  logic       cal_en,   // 1: calibrate at power-up
    input  logic       cmp,      // comparator's latched decision: 1 = OTA output rose
    input  logic       pgood,    // supply detector: 1 = supply high enough to calibrate
    input  logic       tout,     // clock detector: 1 = no clock edge for some tens of us
    output logic [5:0] trim,     // trim code, offset binary, 32 = zero trim
    output logic       cls,      // 1: OTA output switch closed onto vg
    output logic       cph,      // 1: COMPARE phase (inputs to A and the tap, Cc floated)
    output logic       crst,     // 1: comparator inputs reset to its common mode
    output logic       cmp_clk,  // comparator strobe, 1 = evaluate
    output logic       cmp_en,   // comparator powered
    output logic       done,     // calibration finished, code held
    output logic       fast      // 1: the OTA's bias filter bypassed
);

  // ---------------------------------------------------------------- reset
  // Two flops on the free-running clock: assertion asynchronous, release on
  // the second rising edge. They stay on clk (not the gated clock) so that a
  // later rst_n pulse is seen and released after done.
  logic [1:0] rsync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};
  wire rst_i_n = rsync[1];

  // pgood is asynchronous: two flops on the free-running clock.
  logic [1:0] psync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) psync <= 2'b00;
    else        psync <= {psync[0], pgood};
  wire pgood_s = psync[1];

  // ------------------------------------------------------- lost clock
  // tout comes from an analog detector that every clock edge resets, so it
  // is the one input that acts without a clock. tout high with rst_n high
  // sets lost at once, and lost holds the outputs at the reset code with the
  // loop closed and done high until rst_n falls (power-up or re-arm), even
  // after the clock returns.
  //
  // lost is a latch set by the level of tout, not a flop on its rise: a
  // re-arm without a clock leaves tout high as rst_n rises, and lost must
  // still be set then.
  logic lost;
  cal_setlatch u_lost (
      .set  (tout),
      .rst_n(rst_n),
      .q    (lost)
  );

  // ------------------------------------------------------- clock gate
  // done rises at a rising edge, is latched in the following low phase, and
  // gclk stays low from then on (no falling edge is lost: the one after the
  // done edge still reaches the negative-edge flops).
  logic done_q;
  logic gclk;
  cal_clkgate u_clkgate (
      .clk (clk),
      .en  (~(done_q | lost)),
      .gclk(gclk)
  );

  // ------------------------------------------------------- state machine
  // WAIT 32 clocks at mid-scale with the loop closed, fast = 1 for the first 24, then held
  // until pgood has been seen. Per bit, 5 down to 0: REFRESH 4 clocks with the trial code and
  // the loop closed, COMPARE 4 clocks with the loop open and the comparator strobed in clocks 3
  // and 4; the bit is kept on cmp = 1, since the OTA output rises while the code is below the
  // one that cancels the offset. FINAL 2 clocks, then DONE with the clock gated off. About
  // 2 + 32 + 6 x 8 + 2 = 84 clocks, 168 us, from rst_n.
  //
  // Every flop resets to 0 and the all-zero state is the reset state: the trim register holds
  // the code with its MSB inverted, so mid-scale 32 is stored as 0, and the outputs are right
  // from the first evaluation of a two-state simulation. rst_n low at any time returns the
  // outputs to trim = 32, cls = 1, done = 0 at once, so a brown-out recalibrates.
  typedef enum logic [2:0] {
    S_WAIT    = 3'd0,
    S_REFRESH = 3'd1,
    S_COMPARE = 3'd2,
    S_FINAL   = 3'd3,
    S_DONE    = 3'd4
  } state_t;

  state_t     state;
  logic [4:0] cnt;      // clocks in the current phase
  logic [2:0] kk;       // 5 - k: 0 for bit 5 ... 5 for bit 0
  logic [5:0] code_x;   // code with its MSB inverted (reset 0 = code 32)
  logic       cal_q;    // cmp_en: cal_en sampled in WAIT, held in the search, cleared at done
  logic       cph_p;    // COMPARE, on rising edges: 1 from its first edge to the edge that ends it
  logic       slow_q;   // 0 in the first 24 clocks of WAIT (fast = 1)

  wire [5:0] code = code_x ^ 6'b100000;
  wire [2:0] k    = 3'd5 - kk;
  wire [5:0] mask = 6'b000001 << k;          // bit under decision
  wire [5:0] next = (k == 3'd0) ? 6'b000000 : (6'b000001 << (k - 3'd1)); // next trial bit

  always_ff @(posedge gclk or negedge rst_i_n)
    if (!rst_i_n) begin
      state  <= S_WAIT;
      cnt    <= '0;
      kk     <= '0;
      code_x <= '0;
      cal_q  <= 1'b0;
      cph_p  <= 1'b0;
      slow_q <= 1'b0;
      done_q <= 1'b0;
    end else begin
      cnt <= cnt + 5'd1;
      case (state)
        S_WAIT: begin
          cal_q <= cal_en;
          if (cnt == 5'd23) slow_q <= 1'b1;
          if (cnt == 5'd31) begin
            cnt <= '0;
            if (cal_en && !pgood_s) begin
              cnt <= cnt;          // hold at the end of WAIT until the supply is good
            end else if (cal_en) begin
              state <= S_REFRESH;  // trial for bit 5 is 32: the code already held
            end else begin
              state  <= S_DONE;
              cal_q  <= 1'b0;
              done_q <= 1'b1;
            end
          end
        end
        S_REFRESH: if (cnt == 5'd3) begin
          cnt   <= '0;
          state <= S_COMPARE;
          cph_p <= 1'b1;
        end
        S_COMPARE: if (cnt == 5'd3) begin
          cnt   <= '0;
          cph_p <= 1'b0;
          // Keep bit k on cmp = 1, clear it on cmp = 0 (sign chain above);
          // set the next trial bit (none after bit 0).
          code_x <= ((cmp ? code : (code & ~mask)) | next) ^ 6'b100000;
          if (kk == 3'd5) begin
            state <= S_FINAL;
          end else begin
            state <= S_REFRESH;
            kk    <= kk + 3'd1;
          end
        end
        S_FINAL: if (cnt == 5'd1) begin
          cnt    <= '0;
          state  <= S_DONE;
          cal_q  <= 1'b0;
          done_q <= 1'b1;
        end
        default: cnt <= cnt;  // S_DONE: hold (the clock is gated off anyway)
      endcase
    end

  // Half-clock delays on the falling edge.
  logic cph_n;  // cph_p delayed half a clock
  logic stb_n;  // strobe enable: from the falling edge in clock 2 to the one in clock 4
  always_ff @(negedge gclk or negedge rst_i_n)
    if (!rst_i_n) begin
      cph_n <= 1'b0;
      stb_n <= 1'b0;
    end else begin
      cph_n <= cph_p;
      stb_n <= (state == S_COMPARE) && ((cnt == 5'd1) || (cnt == 5'd2));
    end

  // Outputs: each is a flop, or a gate of one flop changed on rising edges and
  // one changed on falling edges, which never change together: no glitch.
  // lost overrides them all once, asynchronously.
  assign trim    = lost ? 6'd32 : code;
  assign cph     = cph_p & cph_n & ~lost;     // rises on a falling edge, falls on a rising edge
  assign cls     = ~(cph_p | cph_n) | lost;   // falls on a rising edge, rises on a falling edge
  assign crst    = ~cph_p | lost;             // falls as the loop opens, rises before it closes
  assign cmp_clk = gclk & stb_n & ~lost;      // enable changed on falling edges only
  assign cmp_en  = cal_q & ~lost;             // cal_en in WAIT, held through the search, 0 at done
  assign done    = done_q | lost;
  assign fast    = ~slow_q & ~lost;

endmodule
