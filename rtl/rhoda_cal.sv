//==============================================================================
// rhoda_cal.sv   Full-scale calibration search and force release
//==============================================================================
module rhoda_cal (
    input  logic       calclk,
    input  logic       rst_n,
    input  logic       sleep,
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

  //---- sleep flag ------------------------------------------------------------
  // Set at once by SLEEP, so a pulse shorter than a CALCLK period is caught, and released
  // two CALCLK edges after SLEEP falls, as the reset synchroniser is.
  logic [1:0] sleep_flag;
  always_ff @(posedge calclk or posedge sleep)
    if (sleep) sleep_flag <= 2'b11;
    else       sleep_flag <= {sleep_flag[0], 1'b0};

  logic asleep;
  assign asleep = sleep_flag[1];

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
    end else if (cal_done) begin
      // hold the code through any SLEEP
    end else if (asleep) begin
      // Restart from the wait. The flag rises asynchronously, so the flops may split on that
      // edge. The edge that would raise CAL_DONE keeps the code, because a split there could
      // raise CAL_DONE over a half-reset code. The next edge, still asleep, resets it.
      state  <= WAIT;
      count  <= '0;
      step   <= '0;
      trim_h <= 1'b0;
      cmp_en <= 1'b0;
      if (!(state == FINAL && count == 4'(FINAL_CYCLES - 1))) trim <= TRIM_RESET;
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

  // cmp_en and the sleep flag's release change just after a rising CALCLK edge, while
  // not-CALCLK is already low, so the comparator clock has no glitch. A SLEEP that rises
  // during a pulse cuts it short, with the comparator powering down anyway.
  assign ckc = cmp_en & ~calclk & ~asleep;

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

  // SLEEP closes the gate and leaves FORCE_FS low, so the latches show their code at wake
  logic [1:0] sleep_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sleep_sync <= 2'b00;
    else        sleep_sync <= {sleep_sync[0], sleep};

  assign cken  = done_sync[1] & ~sleep_sync[1];
  assign force_fs = ~release_q[1];
endmodule
