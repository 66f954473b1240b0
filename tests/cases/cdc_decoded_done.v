//==============================================================================
// cdc_decoded_done.v   Planted fault: CAL_DONE decoded before the synchroniser
//==============================================================================
module rhoda_cal(calclk, clk, rst_n, state_next, cal_done, cken);
  input calclk;
  wire calclk;
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] state_next;
  wire [1:0] state_next;
  output cal_done;
  wire cal_done;
  output cken;
  wire cken;
  wire [1:0] state;
  wire [1:0] done_sync;

  //---- CALCLK domain ---------------------------------------------------------
  sg13g2_dfrbpq_1 state_0 (
    .CLK(calclk),
    .D(state_next[0]),
    .Q(state[0]),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 state_1 (
    .CLK(calclk),
    .D(state_next[1]),
    .Q(state[1]),
    .RESET_B(rst_n)
  );
  sg13g2_and2_1 done_decode (
    .A(state[0]),
    .B(state[1]),
    .X(cal_done)
  );

  //---- CLK domain --------------------------------------------------------------
  sg13g2_dfrbpq_1 done_sync_0 (
    .CLK(clk),
    .D(cal_done),
    .Q(done_sync[0]),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 done_sync_1 (
    .CLK(clk),
    .D(done_sync[0]),
    .Q(done_sync[1]),
    .RESET_B(rst_n)
  );
  assign cken = done_sync[1];
endmodule
