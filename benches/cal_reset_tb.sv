//==============================================================================
// cal_reset_tb.sv   Reset test of the calibration logic
//==============================================================================
`timescale 1ns / 1ps

//---- one run from an unknown start --------------------------------------------
// Every register of the copy starts at X. RST_N, the clocks and CMP stay X until T_ASSERT;
// the clocks start at T_CLOCKS (before T_ASSERT where it is smaller) and CMP takes 0, 1 and X
// in turn while RST_N is asserted. After the release CMP stays X until the first decision,
// as the comparator's output latch does. SLEEP is low from the start, high from T_SLEEP to
// T_WAKE where T_SLEEP is not negative.
module cal_reset_run #(
    parameter real T_ASSERT   = 20.0,
    parameter real T_CLOCKS   = 300.0,
    parameter real T_RELEASE  = 973.0,
    parameter real T_CALCLK   = 100.0,
    parameter real T_CLK      = 10.0,
    parameter real CLK_PHASE  = 3.3,
    parameter real T_CLK_LATE = 0.0,
    parameter real T_SLEEP    = -1.0,
    parameter real T_WAKE     = 0.0,
    parameter real T_REPORT   = 7999.0,
    parameter int  RUN        = 0,
    parameter int  SEED       = 1
) (
    output logic [9:0] unknown,
    output logic [9:0] known_at_start
);
  localparam real T_DECIDE = 20.0;
  localparam real T_STEP   = 0.5;

  logic calclk = 1'bx;
  logic clk    = 1'bx;
  logic rst_n  = 1'bx;
  logic cmp    = 1'bx;
  logic sleep  = 1'b0;

  wire [4:0] trim;
  wire       trim_h, ckc, cal_done, cken, force_fs;

  rhoda_cal dut (.calclk(calclk), .rst_n(rst_n), .sleep(sleep), .cmp(cmp), .clk(clk), .trim(trim),
                 .trim_h(trim_h), .ckc(ckc), .cal_done(cal_done), .cken(cken),
                 .force_fs(force_fs));

  logic [9:0] outputs;
  assign outputs = {trim, trim_h, ckc, cal_done, cken, force_fs};

  string   names [10] = '{"force_fs", "cken", "cal_done", "ckc", "trim_h",
                          "trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]"};
  realtime first_seen [10];

  //---- clocks ---------------------------------------------------------------
  initial begin
    #(T_CLOCKS);
    calclk = 1'b0;
    forever #(T_CALCLK / 2) calclk = ~calclk;
  end

  // CLK is held low from T_CLOCKS until T_CLK_LATE where that is later
  initial begin
    #(T_CLOCKS);
    clk = 1'b0;
    if (T_CLK_LATE > T_CLOCKS) #(T_CLK_LATE - T_CLOCKS);
    #(CLK_PHASE);
    forever begin
      clk = 1'b1;
      #(T_CLK / 2);
      clk = 1'b0;
      #(T_CLK / 2);
    end
  end

  //---- reset and comparator -------------------------------------------------
  initial begin
    #(T_ASSERT);
    rst_n = 1'b0;
    #(T_RELEASE - T_ASSERT);
    rst_n = 1'b1;
  end

  initial if (T_SLEEP >= 0.0) begin
    #(T_SLEEP);
    sleep = 1'b1;
    #(T_WAKE - T_SLEEP);
    sleep = 1'b0;
  end

  int seed = SEED;
  initial begin
    #(T_ASSERT);
    while ($realtime < T_RELEASE - 7.0) begin
      case ($unsigned($random(seed)) % 3)
        0: cmp = 1'b0;
        1: cmp = 1'b1;
        default: cmp = 1'bx;
      endcase
      #7.0;
    end
    cmp = 1'bx;
  end

  always @(posedge ckc) if (rst_n === 1'b1) cmp <= #(T_DECIDE) $random(seed);

  //---- monitor ----------------------------------------------------------------
  // Outputs are sampled every 0.5 ns from 1 ns after RST_N is asserted. The bench also records
  // which outputs were known at 1 ns, before any clock edge or reset, since a known start
  // would make the test pass for no reason.
  initial begin
    unknown = '0;
    known_at_start = '0;
    for (int i = 0; i < 10; i++) first_seen[i] = -1.0;

    #1.0;
    for (int i = 0; i < 10; i++)
      if (outputs[i] === 1'b0 || outputs[i] === 1'b1) known_at_start[i] = 1'b1;

    #(T_ASSERT + T_STEP / 2);
    forever begin
      for (int i = 0; i < 10; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
          unknown[i] = 1'b1;
          first_seen[i] = $realtime;
        end
      #(T_STEP);
    end
  end

  initial begin
    #(T_REPORT);
    for (int i = 0; i < 10; i++)
      if (unknown[i]) $display("UNKNOWN run %0d: %s from %0.2f ns", RUN, names[i], first_seen[i]);
  end
endmodule

//---- runs ---------------------------------------------------------------------
module cal_reset_tb;
  localparam int  RUNS  = 6;
  localparam real T_END = 8000.0;

  // run 0: clocks start during reset, release 23 ns after a CALCLK edge
  // run 1: clocks run before RST_N is known, CLK off the CALCLK grid, release 2 ns before a
  //        CALCLK edge
  // run 2: no CLK until well after CAL_DONE
  // run 3: release on a CALCLK and a CLK rising edge, short reset
  // run 4: SLEEP rises during reset and falls after the release
  // run 5: SLEEP rises before the clocks and RST_N and falls during reset
  logic [9:0] unknown [RUNS];
  logic [9:0] known_at_start [RUNS];

  cal_reset_run #(.T_ASSERT(20.0), .T_CLOCKS(300.0), .T_RELEASE(973.0), .RUN(0), .SEED(11))
    run0 (.unknown(unknown[0]), .known_at_start(known_at_start[0]));
  cal_reset_run #(.T_ASSERT(437.0), .T_CLOCKS(10.0), .T_RELEASE(1358.0), .T_CLK(9.93),
                  .CLK_PHASE(0.71), .RUN(1), .SEED(23))
    run1 (.unknown(unknown[1]), .known_at_start(known_at_start[1]));
  cal_reset_run #(.T_ASSERT(50.0), .T_CLOCKS(120.0), .T_RELEASE(850.0), .T_CLK_LATE(6500.0),
                  .RUN(2), .SEED(37))
    run2 (.unknown(unknown[2]), .known_at_start(known_at_start[2]));
  cal_reset_run #(.T_ASSERT(30.0), .T_CLOCKS(40.0), .T_RELEASE(190.0), .CLK_PHASE(0.0),
                  .RUN(3), .SEED(41))
    run3 (.unknown(unknown[3]), .known_at_start(known_at_start[3]));
  cal_reset_run #(.T_ASSERT(20.0), .T_CLOCKS(300.0), .T_RELEASE(973.0), .T_SLEEP(140.0),
                  .T_WAKE(1717.0), .RUN(4), .SEED(43))
    run4 (.unknown(unknown[4]), .known_at_start(known_at_start[4]));
  cal_reset_run #(.T_ASSERT(200.0), .T_CLOCKS(450.0), .T_RELEASE(1210.0), .T_SLEEP(60.0),
                  .T_WAKE(818.0), .RUN(5), .SEED(47))
    run5 (.unknown(unknown[5]), .known_at_start(known_at_start[5]));

  initial begin
    logic [9:0] any;
    int count;
    bit start_known;

    #(T_END);
    any = '0;
    start_known = 0;
    for (int r = 0; r < RUNS; r++) begin
      if (known_at_start[r] != '0) begin
        start_known = 1;
        $display("cal_reset_tb: error: run %0d starts with known outputs %b", r,
                 known_at_start[r]);
      end
      any |= unknown[r];
    end

    // a start that is already known tests nothing, so it gives no figure
    if (start_known) $finish;

    count = 0;
    for (int i = 0; i < 10; i++) count += any[i];
    $display("runs = %0d", RUNS);
    $display("unknown_outputs = %0d", count);
    $finish;
  end
endmodule
