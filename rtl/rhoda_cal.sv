// rhoda_cal: start-up calibration of the RHODA full scale.
//
// A successive-approximation search over the bias trim code TRIM[4:0] (code 16 = nominal full
// scale, full scale = (48 + code)/64 of nominal), followed by a half-step comparison that rounds
// the code, as the calibration sequence of the RHODA plan gives it (cycles of CALCLK counted from
// the first rising edge with RST_N high):
//   0-1    reset synchroniser; CAL_BUSY high forces code 0xFF in the decoder; TRIM = 10000.
//   2-9    start-up settling (the bias charges from 0 V). The settling count starts only once the
//          CLK-edge detector has seen CLK run: the forced code reaches the switches only through
//          the CLK latches, so without CLK the search never starts and CAL_DONE stays low.
//   10-39  six comparisons of 5 cycles each: the code is set at a rising edge, settles for 4
//          cycles, the comparator fires in the low phase of the 5th (CKC = CMP_EN and not CALCLK),
//          and CMP is read at the next rising edge. Comparisons 1-5 decide TRIM[4]..TRIM[0]: a bit is
//          kept while OUTP < VREF (CMP = 0). The sixth turns on TRIM_H (half a step) and adds one to
//          the code if OUTP is still below VREF, saturating at 31.
//   40-44  TRIM final and TRIM_H low: the bias settles to the final full scale (TRIM_H's half
//          step decays in about 300 ns at every corner) while CAL_BUSY still forces 0xFF.
//   45     CAL_BUSY low, CAL_DONE high: the full scale is final; the comparator clock stays off.
// A new reset re-calibrates.
//
// Ports: calclk (10 MHz), rst_n (asynchronous assert, released synchronously here), cmp (1 when
// OUTP > VREF, from rhoda_comp, valid at the rising edge after its evaluation), clk (100 MHz sample
// clock, only watched for edges). All at VDDD.
module rhoda_cal (
    input  logic       calclk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       clk,
    output logic [4:0] trim,
    output logic       trim_h,
    output logic       cal_busy,
    output logic       ckc,
    output logic       cal_done
);
  localparam logic [4:0] TRIM_RESET = 5'b10000;
  localparam int SETTLE_CYCLES = 8;  // cycles 2..9
  localparam int PHASES = 5;         // cycles per comparison
  localparam int STEPS = 6;          // five bits and the half step
  localparam int FINAL_CYCLES = 5;   // cycles 40..44: the final code settles before CAL_DONE

  // Reset synchroniser: asynchronous assert, release after two CALCLK edges.
  logic [1:0] rst_sync;
  always_ff @(posedge calclk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  logic rst_i_n;
  assign rst_i_n = rst_sync[1];

  // CLK-edge detector: a flop set by the first rising CLK edge after reset, synchronised into
  // CALCLK. (A toggle flop would be blind here: CLK is exactly 10 x CALCLK, so it has the same
  // value at every CALCLK sample.)
  logic clk_edge;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) clk_edge <= 1'b0;
    else        clk_edge <= 1'b1;
  logic [1:0] seen_sync;
  always_ff @(posedge calclk or negedge rst_n)
    if (!rst_n) seen_sync <= 2'b00;
    else        seen_sync <= {seen_sync[0], clk_edge};
  logic clk_seen;
  assign clk_seen = seen_sync[1];

  typedef enum logic [2:0] {WAIT_CLK, SETTLE, SEARCH, FINAL, DONE} state_t;
  state_t     state;
  logic [2:0] count;   // settling cycles, then the phase within a comparison
  logic [2:0] step;    // comparison 0..5
  logic       cmp_en;  // high in the 5th cycle of a comparison

  always_ff @(posedge calclk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      state  <= WAIT_CLK;
      count  <= '0;
      step   <= '0;
      trim   <= TRIM_RESET;
      trim_h <= 1'b0;
      cmp_en <= 1'b0;
    end else begin
      cmp_en <= 1'b0;
      unique case (state)
        WAIT_CLK: if (clk_seen) begin
          state <= SETTLE;
          count <= '0;
        end
        SETTLE: begin
          if (count == 3'(SETTLE_CYCLES - 1)) begin
            state <= SEARCH;  // this edge sets the first code to compare: the reset code
            count <= '0;
            step  <= '0;
          end else begin
            count <= count + 3'd1;
          end
        end
        SEARCH: begin
          if (count != 3'(PHASES - 1)) begin
            count  <= count + 3'd1;
            cmp_en <= (count == 3'(PHASES - 2));
          end else begin
            // read the decision of this comparison and set the next code
            count <= '0;
            step  <= step + 3'd1;
            if (step < 3'd5) begin
              // step s decides bit 4 - s: keep it while OUTP < VREF
              if (cmp) trim[3'd4 - step] <= 1'b0;
              if (step < 3'd4) trim[3'd3 - step] <= 1'b1;
              else             trim_h <= 1'b1;
            end else begin
              trim_h <= 1'b0;
              if (!cmp && trim != 5'd31) trim <= trim + 5'd1;
              state <= FINAL;
            end
          end
        end
        FINAL: begin
          if (count == 3'(FINAL_CYCLES - 1)) state <= DONE;
          else                               count <= count + 3'd1;
        end
        DONE: ;
        default: state <= WAIT_CLK;
      endcase
    end
  end

  assign cal_busy = (state != DONE);
  assign cal_done = (state == DONE);
  // The comparator evaluates in the low phase of CALCLK while cmp_en is high. cmp_en changes only
  // after a rising edge, when not-CALCLK has already fallen, so the gate makes no glitch.
  assign ckc = cmp_en & ~calclk;
endmodule
