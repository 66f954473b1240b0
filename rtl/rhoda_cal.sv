//==============================================================================
// rhoda_cal.sv   Full-scale calibration search and force release
//==============================================================================
module rhoda_cal (
    input  logic       calclk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       clk,
    output logic [4:0] trim,
    output logic       trim_h,
    output logic       ckc,
    output logic       cal_done,
    output logic       cken,
    output logic       force_fs
);
  localparam logic [4:0] TRIM_RESET = 5'b10000;
  localparam int WAIT_CYCLES  = 14;  // cycles 2..15, bias and array start-up
  localparam int PHASES       = 3;   // cycles per comparison
  localparam int STEPS        = 6;   // five bits and the half step
  localparam int FINAL_CYCLES = 2;   // final code settles before CAL_DONE

  //---- reset synchroniser --------------------------------------------------
  logic [1:0] rst_sync;
  always_ff @(posedge calclk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  logic rst_i_n;
  assign rst_i_n = rst_sync[1];

  //---- search --------------------------------------------------------------
  typedef enum logic [1:0] {WAIT, SEARCH, FINAL, DONE} state_t;
  state_t     state;
  logic [3:0] count;
  logic [2:0] step;
  logic       cmp_en;

  always_ff @(posedge calclk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      state    <= WAIT;
      count    <= '0;
      step     <= '0;
      trim     <= TRIM_RESET;
      trim_h   <= 1'b0;
      cmp_en   <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      cmp_en <= 1'b0;
      unique case (state)
        // the edge that ends the wait sets the first code to compare: the reset code
        WAIT: begin
          if (count == 4'(WAIT_CYCLES)) begin
            state <= SEARCH;
            count <= '0;
          end else begin
            count <= count + 4'd1;
          end
        end

        SEARCH: begin
          if (count != 4'(PHASES - 1)) begin
            count  <= count + 4'd1;
            cmp_en <= (count == 4'(PHASES - 2));
          end else begin
            count <= '0;
            step  <= step + 3'd1;
            if (step < 3'(STEPS - 1)) begin
              // keep bit 4 - step while OUTP < VREF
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
          if (count == 4'(FINAL_CYCLES - 1)) begin
            state    <= DONE;
            cal_done <= 1'b1;
          end else begin
            count <= count + 4'd1;
          end
        end

        DONE: ;

        default: state <= WAIT;
      endcase
    end
  end

  // cmp_en changes just after a rising CALCLK edge, while not-CALCLK is already low, so the
  // comparator clock has no glitch
  assign ckc = cmp_en & ~calclk;

  //---- release in the CLK domain ---------------------------------------------
  // CAL_DONE is a CALCLK flop of its own and crosses two flops, then opens the clock gate.
  // A decode of the state would glitch on SEARCH to FINAL, where both bits change. FORCE_FS
  // falls two CLK cycles later, once the latches have sampled real codes. Without CLK, FORCE
  // stays high.
  logic [1:0] done_sync;
  logic [1:0] release_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      done_sync <= 2'b00;
      release_q <= 2'b00;
    end else begin
      done_sync <= {done_sync[0], cal_done};
      release_q <= {release_q[0], done_sync[1]};
    end

  assign cken  = done_sync[1];
  assign force_fs = ~release_q[1];
endmodule
