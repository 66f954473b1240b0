//==============================================================================
// cal_rtl_tb.sv   Self-checking bench of the calibration logic
//==============================================================================
// The analog side is a model. Full scale per side is 250 mV (48 + TRIM + TRIM_H/2)/64 g, and
// the cells show the code OUT = FORCE_FS ? 0xFF : HELD, where HELD is what the latches sampled
// from the data at the rising edges of the gated clock (the kit's latch clock gate: enable
// latched while CLK is low). The comparator samples OUTP > VREF at CKC's rising edge and holds
// it from 20 ns later. Comparisons are exact in integers, so designed ties stay ties. SLEEP
// powers the comparator and the bias down: its output goes X when SLEEP rises, and a decision
// that overlaps SLEEP or starts within 1 us of SLEEP falling (the bias not yet back) is the
// wrong one, so a calibration that used it ends on a wrong code.
`timescale 1ns / 1ps

module cal_rtl_tb;
  localparam real T_CAL    = 100.0;
  localparam real T_CLK    = 10.0;
  localparam real T_DECIDE = 20.0;
  localparam real T_STEADY = 250.0;            // trim step to comparison
  localparam logic [4:0] TRIM_RESET = 5'b10000;
  localparam longint G_NUM = 64000;            // g = G_NUM / (48000 + p), x = p / 1000
  localparam int FIRST_FIRE = 18;              // CKC after edges 18, 21 .. 33
  localparam int FINAL_EDGE = 34;
  localparam int DONE_EDGE  = 36;
  localparam int HOLD_AFTER_DONE = 12;
  localparam int FLAG_TO_DONE = 35;            // the flag falls at edge 1, as the reset does
  localparam real T_WAKE   = 1000.0;           // bias back after SLEEP falls

  //---- stimuli -------------------------------------------------------------
  logic calclk = 1'b0;
  logic clk = 1'b0;
  real  clk_phase = 2.5;                       // CLK rises this long after CALCLK
  bit   clk_run = 1'b1;
  bit   clk_park_high = 1'b0;
  logic rst_n = 1'b0;
  logic sleep = 1'b0;
  logic cmp = 1'bx;
  logic [7:0] data = 8'h00;

  wire [4:0] trim;
  wire       trim_h, ckc, cal_done, cken, force_fs;

  rhoda_cal dut (.calclk(calclk), .rst_n(rst_n), .sleep(sleep), .cmp(cmp), .clk(clk),
                 .trim(trim), .trim_h(trim_h), .ckc(ckc), .cal_done(cal_done), .cken(cken),
                 .force_fs(force_fs));

  initial forever #(T_CAL / 2) calclk = ~calclk;

  // CLK: ten periods a CALCLK period, rising clk_phase after CALCLK; held low or parked high
  initial forever begin
    @(posedge calclk);
    #(clk_phase);
    for (int i = 0; i < 10; i++) begin
      if (clk_park_high || clk_run) clk = 1'b1;
      #(T_CLK / 2);
      if (!clk_park_high) clk = 1'b0;
      if (i < 9) #(T_CLK / 2);
    end
  end

  // data changes on falling CLK edges
  bit data_run = 1'b1;
  always @(negedge clk) if (data_run) data <= data * 8'd37 + 8'd11;

  //---- model of the analog side --------------------------------------------
  logic gate_en;
  logic gclk;
  logic [7:0] held = 8'hxx;
  always @(clk or cken) if (clk === 1'b0) gate_en = cken;
  assign gclk = clk & gate_en;
  always @(posedge gclk) held <= data;

  logic [7:0] out_code;
  assign out_code = (force_fs === 1'b1) ? 8'hff : (force_fs === 1'b0) ? held : 8'hxx;

  longint g_den = 64000;

  // OUTP > VREF: 250 mV (out/255) (96 + 2c + h)/128 g > 250 mV
  function automatic logic above_vref(input logic [7:0] out, input logic [4:0] c, input logic h);
    if (^{out, c, h} === 1'bx) return 1'bx;
    return longint'(out) * longint'(96 + 2 * c + h) * G_NUM > 255 * 128 * g_den;
  endfunction

  // the code whose full scale is closest to 250 mV, ties to the larger code
  function automatic int ideal_code();
    longint best, d;
    int c, best_c;
    best = -1;
    best_c = -1;
    for (c = 0; c < 32; c++) begin
      d = longint'(96 + 2 * c) * G_NUM - 128 * g_den;
      if (d < 0) d = -d;
      if (best < 0 || d <= best) begin
        best = d;
        best_c = c;
      end
    end
    return best_c;
  endfunction

  realtime t_sleep_rise = -1.0e9;
  realtime t_sleep_fall = -1.0e9;

  always @(posedge ckc) begin : comparator
    logic decision;
    realtime t_fire;
    t_fire = $realtime;
    decision = above_vref(out_code, trim, trim_h);
    #(T_DECIDE);
    if (sleep !== 1'b0 || t_sleep_rise >= t_fire || t_fire - t_sleep_fall < T_WAKE)
      decision = ~decision;
    cmp = decision;
  end

  always @(posedge sleep) begin
    t_sleep_rise = $realtime;
    cmp = 1'bx;
  end

  always @(negedge sleep) t_sleep_fall = $realtime;

  //---- case bookkeeping ----------------------------------------------------
  string case_name = "";
  string case_why = "";
  int    case_msgs = 0;
  int    cases = 0;
  int    failures = 0;

  task automatic fail(input string why);
    if (case_msgs == 0) case_why = why;
    else if (case_msgs < 3) case_why = $sformatf("%s; %s", case_why, why);
    case_msgs++;
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_why = "";
    case_msgs = 0;
    cases++;
  endtask

  task automatic end_case();
    if (case_msgs > 0) begin
      failures++;
      if (case_msgs > 3) $display("FAIL %s: %s (and %0d more)", case_name, case_why, case_msgs - 3);
      else               $display("FAIL %s: %s", case_name, case_why);
    end
  endtask

  //---- monitor of one run, from a reset release to the next reset -----------
  bit         run_on = 0;
  int         n = -1;              // CALCLK rising edges since release, edge 0 first
  int         ckc_n = 0;
  int         done_rises = 0;
  int         clk_since_done = -1; // CLK rising edges since CAL_DONE rose
  int         clk_since_cken = -1; // CLK rising edges since CKEN rose
  int         gclk_since_cken = 0;
  int         cken_rises = 0;
  int         clk_since_sleep = -1; // CLK rising edges since SLEEP rose
  int         clk_since_wake = -1;  // CLK rising edges since SLEEP fell
  bit         released = 0;        // FORCE_FS fell in this run
  realtime    t_done = -1;
  realtime    t_trim = 0;
  realtime    t_code_kept = -1;    // a sleeping edge that kept the code for one edge
  logic [4:0] trim_final = '0;

  task automatic start_run();
    n = -1;
    ckc_n = 0;
    done_rises = 0;
    clk_since_done = -1;
    clk_since_cken = -1;
    gclk_since_cken = 0;
    cken_rises = 0;
    released = 0;
    t_done = -1;
    run_on = 1;
  endtask

  always @(posedge calclk) if (run_on && rst_n) begin
    n++;
    #1 check_edge();
  end

  task automatic check_edge();
    if (!(run_on && rst_n)) return;
    // ^{...} === 1'bx rather than $isunknown: Icarus 13 gets $isunknown of a concatenation wrong
    if (^{trim, trim_h, cal_done, ckc, cken, force_fs} === 1'bx)
      fail($sformatf("unknown output after edge %0d: TRIM %b/%b DONE %b CKC %b CKEN %b FORCE %b",
                     n, trim, trim_h, cal_done, ckc, cken, force_fs));
    if (n < DONE_EDGE && cal_done !== 1'b0)
      fail($sformatf("CAL_DONE high after edge %0d", n));
    if (n >= DONE_EDGE && cal_done !== 1'b1)
      fail($sformatf("CAL_DONE low after edge %0d", n));
    if (n < FIRST_FIRE + 1 && (trim !== TRIM_RESET || trim_h !== 1'b0)
        && !(n == 0 && t_code_kept == $realtime - 1.0 && trim_h === 1'b0))
      fail($sformatf("TRIM %b/%b after edge %0d, before the first decision", trim, trim_h, n));
    if (n == FINAL_EDGE) trim_final = trim;
    if (n > FINAL_EDGE && trim !== trim_final)
      fail($sformatf("TRIM moved after the final write (edge %0d)", n));
    if (n >= FINAL_EDGE && trim_h !== 1'b0)
      fail($sformatf("TRIM_H high after the final write (edge %0d)", n));
    if (cal_done !== 1'b1 && (cken !== 1'b0 || force_fs !== 1'b1))
      fail($sformatf("CKEN %b FORCE %b before CAL_DONE (edge %0d)", cken, force_fs, n));
  endtask

  always @(posedge cal_done) if (run_on && rst_n) begin
    done_rises++;
    t_done = $realtime;
    clk_since_done = 0;
    if (n != DONE_EDGE) fail($sformatf("CAL_DONE rose at edge %0d, expected %0d", n, DONE_EDGE));
  end

  always @(posedge clk) if (run_on && rst_n) begin
    if (clk_since_done >= 0) clk_since_done++;
    if (clk_since_cken >= 0) clk_since_cken++;
  end

  always @(posedge gclk) if (run_on && rst_n && clk_since_cken >= 0) gclk_since_cken++;

  // the release order: CKEN at the second CLK edge after CAL_DONE, FORCE_FS two edges later
  // with at least one gated edge between, so the cells never show a code from before
  always @(posedge cken) if (run_on && rst_n) begin
    if (cken_rises == 0 && clk_since_done != 2)
      fail($sformatf("CKEN rose %0d CLK edges after CAL_DONE, expected 2", clk_since_done));
    if (cken_rises > 0 && clk_since_wake != 2)
      fail($sformatf("CKEN rose again %0d CLK edges after SLEEP fell, expected 2", clk_since_wake));
    cken_rises++;
    clk_since_cken = 0;
    gclk_since_cken = 0;
  end

  always @(negedge cken) if (run_on && rst_n && clk_since_sleep != 2)
    fail($sformatf("CKEN fell %0d CLK edges after SLEEP rose, expected 2", clk_since_sleep));

  always @(posedge force_fs) if (run_on && rst_n) fail("FORCE_FS rose without a reset");

  always @(negedge force_fs) if (run_on && rst_n) begin
    released = 1;
    if (cken !== 1'b1) fail("FORCE_FS fell with the clock gate closed");
    if (clk_since_cken != 2)
      fail($sformatf("FORCE_FS fell %0d CLK edges after CKEN, expected 2", clk_since_cken));
    if (gclk_since_cken < 1) fail("FORCE_FS fell before any gated CLK edge");
  end

  always @(posedge ckc) if (run_on && rst_n) begin
    if (calclk !== 1'b0) fail("CKC rose with CALCLK high");
    if (cal_done !== 1'b0) fail($sformatf("CKC pulsed after CAL_DONE (edge %0d)", n));
    else if (n != FIRST_FIRE + 3 * ckc_n)
      fail($sformatf("CKC %0d after edge %0d, expected after edge %0d", ckc_n + 1, n,
                     FIRST_FIRE + 3 * ckc_n));
    if ($realtime - t_trim < T_STEADY - 0.01)
      fail($sformatf("CKC %0d only %0.1f ns after a trim change", ckc_n + 1, $realtime - t_trim));
    if (out_code !== 8'hff)
      fail($sformatf("CKC %0d compares code %h, not all-ones", ckc_n + 1, out_code));
    ckc_n++;
  end

  always @(trim or trim_h) begin
    t_trim = $realtime;
    if (run_on && rst_n && t_done >= 0 && $realtime > t_done)
      fail("TRIM or TRIM_H changed after CAL_DONE");
  end

  //---- monitor of the sleep flag ---------------------------------------------
  // The flag as the search sees it at a CALCLK edge: set by SLEEP, released by the second
  // edge that finds SLEEP low. At every edge that sees it high the search must sit at its
  // reset values, or hold after CAL_DONE. The edge that would have raised CAL_DONE may keep
  // the code for one edge.
  bit      flag = 0;
  int      low_edges = 0;
  int      flagged_edges = 0;
  int      edge_of_sleep = -100;     // last run edge before SLEEP rose
  realtime t_flag_fall = -1;
  int      gclk_count = 0;

  always @(posedge sleep) begin
    flag = 1;
    low_edges = 0;
    flagged_edges = 0;
    edge_of_sleep = run_on ? n : -100;
    clk_since_sleep = 0;
    #0.1;
    if (ckc !== 1'b0) fail("CKC high 0.1 ns after SLEEP rose");
  end

  always @(negedge sleep) clk_since_wake = 0;

  always @(posedge clk) begin
    if (clk_since_sleep >= 0) clk_since_sleep++;
    if (clk_since_wake >= 0) clk_since_wake++;
  end

  always @(posedge gclk) gclk_count++;

  always @(posedge ckc) if (flag) fail("CKC rose with the sleep flag high");

  always @(posedge calclk) begin : flag_monitor
    bit         flagged;
    bit         was_done;
    logic [4:0] trim_was;
    flagged = flag;
    was_done = (cal_done === 1'b1);
    trim_was = trim;
    if (flag && sleep === 1'b0) begin
      low_edges++;
      if (low_edges == 2) begin
        flag = 0;
        t_flag_fall = $realtime;
      end
    end
    if (flagged) flagged_edges++;
    if (flagged && !was_done && flagged_edges == 1 && edge_of_sleep + 1 == DONE_EDGE)
      t_code_kept = $realtime;
    #1;
    if (flagged && rst_n === 1'b1) begin
      if (was_done && (cal_done !== 1'b1 || trim !== trim_was || trim_h !== 1'b0))
        fail($sformatf("asleep after CAL_DONE: DONE %b TRIM %b/%b, was %b", cal_done, trim,
                       trim_h, trim_was));
      if (!was_done && {cal_done, ckc, cken, force_fs, trim_h} !== 5'b00010)
        fail($sformatf("asleep before CAL_DONE: DONE %b CKC %b CKEN %b FORCE %b TRIM_H %b",
                       cal_done, ckc, cken, force_fs, trim_h));
      if (!was_done && trim !== TRIM_RESET
          && !(t_code_kept == $realtime - 1.0 && trim === trim_was))
        fail($sformatf("asleep before CAL_DONE: TRIM %b at the sleeping edge %0d", trim,
                       flagged_edges));
    end
  end

  //---- drivers -------------------------------------------------------------
  task automatic set_gain(input int p_milli);
    g_den = 48000 + p_milli;
  endtask

  function automatic bit reset_state();
    return {cal_done, ckc, cken, force_fs, trim, trim_h} === {4'b0001, TRIM_RESET, 1'b0};
  endfunction

  // asserts RST_N now and checks that it acts at once
  task automatic assert_reset();
    rst_n = 1'b0;
    run_on = 0;
    #0.5;
    if (!reset_state())
      fail($sformatf("reset gave DONE %b CKC %b CKEN %b FORCE %b TRIM %b/%b", cal_done, ckc, cken,
                     force_fs, trim, trim_h));
    if (out_code !== 8'hff) fail($sformatf("reset left the cells at code %h", out_code));
  endtask

  task automatic release_now();
    if (!reset_state()) fail("outputs left their reset values during reset");
    start_run();
    rst_n = 1'b1;
  endtask

  // releases RST_N ph ns after a CALCLK rising edge
  task automatic release_at(input real ph);
    @(posedge calclk);
    #(ph);
    release_now();
  endtask

  task automatic await_edge(input int k);
    int guard;
    guard = 0;
    while (n < k && guard < 5000) begin
      @(posedge calclk);
      guard++;
    end
    #2;
    if (n < k) fail($sformatf("edge %0d never came", k));
  endtask

  // CAL_DONE, then the release in the CLK domain when CLK runs
  task automatic finish_run(input int ideal, input bit clk_expected);
    await_edge(DONE_EDGE + HOLD_AFTER_DONE);
    if (done_rises != 1) fail($sformatf("CAL_DONE rose %0d times", done_rises));
    if (ckc_n != 6) fail($sformatf("%0d comparator pulses, expected 6", ckc_n));
    if (trim !== 5'(ideal) || trim_h !== 1'b0)
      fail($sformatf("final TRIM %0d/%b, expected %0d/0", trim, trim_h, ideal));
    if (clk_expected) begin
      if (cken !== 1'b1 || force_fs !== 1'b0 || !released)
        fail($sformatf("CLK running: CKEN %b FORCE %b after done", cken, force_fs));
      if (out_code !== held) fail("the cells do not follow the latches after the release");
    end else begin
      if (cken !== 1'b0 || force_fs !== 1'b1)
        fail($sformatf("CLK stopped: CKEN %b FORCE %b, the output must stay at full scale",
                       cken, force_fs));
      if (out_code !== 8'hff) fail($sformatf("CLK stopped: the cells show code %h", out_code));
    end
  endtask

  task automatic cal_case(input string name, input int p_milli, input real ph);
    begin_case(name);
    assert_reset();
    set_gain(p_milli);
    repeat (2) @(posedge calclk);
    release_at(ph);
    finish_run(ideal_code(), 1);
    run_on = 0;
    end_case();
  endtask

  task automatic sweep_case(input int p_milli, input int expect_code);
    string name;
    name = $sformatf("sweep x%+0.3f ideal %0d", p_milli / 1000.0, expect_code);
    g_den = 48000 + p_milli;
    if (ideal_code() != expect_code) begin
      begin_case(name);
      fail($sformatf("bench error: ideal code %0d, case designed for %0d", ideal_code(), expect_code));
      end_case();
    end else begin
      cal_case(name, p_milli, 50.0);
    end
  endtask

  // CLK stopped low or parked high from before reset until `start_edge` of the run
  // (-1: until well after done), then running again
  task automatic clk_stopped_case(input string name, input bit high, input int start_edge,
                                  input int p_milli);
    begin_case(name);
    // a conversion first, with data 0 held in the latches where CLK parks high (R19)
    assert_reset();
    set_gain(p_milli);
    repeat (2) @(posedge calclk);
    release_at(50.0);
    finish_run(ideal_code(), 1);
    run_on = 0;
    @(negedge clk);
    data_run = 1'b0;
    data = 8'h00;
    @(posedge clk);
    @(posedge clk);
    #1;
    if (high) clk_park_high = 1'b1;
    else      clk_run = 1'b0;
    #(T_CLK);
    if (held !== 8'h00) fail($sformatf("bench error: the latches hold %h, not 00", held));
    data_run = 1'b1;
    assert_reset();
    set_gain(p_milli + 3000);
    repeat (2) @(posedge calclk);
    release_at(50.0);
    if (start_edge >= 0) begin
      await_edge(start_edge);
      clk_park_high = 1'b0;
      clk_run = 1'b1;
      finish_run(ideal_code(), 1);
    end else begin
      finish_run(ideal_code(), 0);
      await_edge(DONE_EDGE + 200);
      if (cken !== 1'b0 || force_fs !== 1'b1 || out_code !== 8'hff)
        fail("CLK stopped: the release came without CLK");
      clk_park_high = 1'b0;
      clk_run = 1'b1;
      repeat (6) @(posedge clk);
      #1;
      if (cken !== 1'b1 || force_fs !== 1'b0 || !released)
        fail($sformatf("CLK started late: CKEN %b FORCE %b", cken, force_fs));
    end
    run_on = 0;
    end_case();
  endtask

  // a second reset at edge at_edge + at_ns, width_ns wide
  task automatic rereset_case(input string name, input int p1, input int p2, input int at_edge,
                              input real at_ns, input real width_ns);
    begin_case(name);
    assert_reset();
    set_gain(p1);
    repeat (2) @(posedge calclk);
    release_at(50.0);
    await_edge(at_edge);
    #(at_ns - 2.0);
    assert_reset();
    set_gain(p2);
    #(width_ns);
    release_now();
    finish_run(ideal_code(), 1);
    run_on = 0;
    end_case();
  endtask

  //---- SLEEP cases ---------------------------------------------------------
  // CKEN must reach `level` at the `edges`-th CLK edge from now and not before. Where `shown`
  // is not X, the cells must show it at each of those edges, the gate being closed.
  task automatic expect_cken(input int edges, input logic level, input string after,
                             input logic [7:0] shown);
    for (int i = 1; i <= edges; i++) begin
      @(posedge clk);
      #0.5;
      if (i < edges && cken !== ~level)
        fail($sformatf("CKEN %b at CLK edge %0d after %s", cken, i, after));
      if (i == edges && cken !== level)
        fail($sformatf("CKEN %b at CLK edge %0d after %s, expected %b", cken, i, after, level));
      if (shown !== 8'hxx && out_code !== shown)
        fail($sformatf("cells at %h, not the held %h, at CLK edge %0d after %s", out_code, shown,
                       i, after));
    end
  endtask

  // the gate open again: the cells show the data of each CLK edge
  task automatic expect_data_again();
    logic [7:0] sampled;
    for (int i = 1; i <= 3; i++) begin
      @(posedge clk);
      sampled = data;
      #0.5;
      if (out_code !== sampled)
        fail($sformatf("cells at %h, not the data %h, at CLK edge %0d after the gate opened",
                       out_code, sampled, i));
    end
  endtask

  // a calibration to CAL_DONE with CLK running, then `edges` CALCLK edges of conversion
  task automatic calibrate(input int p_milli, input int edges);
    assert_reset();
    set_gain(p_milli);
    repeat (2) @(posedge calclk);
    release_at(50.0);
    finish_run(ideal_code(), 1);
    await_edge(n + edges);
  endtask

  // SLEEP after CAL_DONE, rising `phase` ns after a CLK edge, for `width_ns`. The gain moves
  // while asleep, which a new calibration would follow.
  task automatic sleep_hold_case(input string name, input int p_milli, input real phase,
                                 input real width_ns);
    logic [4:0] code;
    logic [7:0] shown;
    realtime    t_rise;
    int         gated;
    begin_case(name);
    calibrate(p_milli, 3);
    code = trim;
    @(posedge clk);
    #(phase);
    sleep = 1'b1;
    t_rise = $realtime;
    set_gain(p_milli + 6000);
    expect_cken(2, 1'b0, "SLEEP rose", 8'hxx);
    shown = held;
    gated = gclk_count;
    #(t_rise + width_ns - $realtime);
    if (gclk_count != gated) fail($sformatf("%0d gated CLK edges asleep", gclk_count - gated));
    if (out_code !== shown || force_fs !== 1'b0)
      fail($sformatf("asleep: cells at %h, not %h, FORCE %b", out_code, shown, force_fs));
    sleep = 1'b0;
    expect_cken(2, 1'b1, "SLEEP fell", shown);
    expect_data_again();
    await_edge(n + 40);
    if (trim !== code || trim_h !== 1'b0 || cal_done !== 1'b1 || done_rises != 1 || ckc_n != 6)
      fail($sformatf("after wake: TRIM %0d/%b, was %0d, DONE %b rose %0d times, %0d CKC",
                     trim, trim_h, code, cal_done, done_rises, ckc_n));
    run_on = 0;
    end_case();
  endtask

  // SLEEP after CAL_DONE for `width_ns` from `phase` ns after a CLK edge, across no CLK edge
  // (the gate stays open) or across one (it closes for one CLK cycle)
  task automatic sleep_pulse_done_case(input string name, input int p_milli, input real phase,
                                       input real width_ns, input bit across);
    logic [4:0] code;
    logic [7:0] shown;
    begin_case(name);
    calibrate(p_milli, 3);
    code = trim;
    @(posedge clk);
    #(phase);
    sleep = 1'b1;
    #(width_ns);
    sleep = 1'b0;
    if (across) begin
      expect_cken(1, 1'b0, "a SLEEP across one CLK edge", 8'hxx);
      shown = held;
      expect_cken(1, 1'b1, "CKEN fell", shown);
      expect_data_again();
    end else begin
      repeat (4) begin
        @(posedge clk);
        #0.5;
        if (cken !== 1'b1) fail("CKEN fell after a SLEEP that no CLK edge saw");
      end
    end
    await_edge(n + 20);
    if (trim !== code || cal_done !== 1'b1 || force_fs !== 1'b0 || ckc_n != 6)
      fail($sformatf("after the pulse: TRIM %0d, was %0d, DONE %b FORCE %b, %0d CKC", trim, code,
                     cal_done, force_fs, ckc_n));
    run_on = 0;
    end_case();
  endtask

  // SLEEP at run edge at_edge + at_ns for width_ns during the calibration, with the gain moved
  // at SLEEP; a second SLEEP at edge `again` of the new run where not negative. CAL_DONE must
  // rise FLAG_TO_DONE edges after the flag falls, with the new ideal code.
  task automatic sleep_cal_case(input string name, input int p1, input int p2, input int at_edge,
                                input real at_ns, input real width_ns, input int again,
                                input bit clk_on);
    real first;
    begin_case(name);
    assert_reset();
    set_gain(p1);
    clk_run = clk_on;
    repeat (2) @(posedge calclk);
    release_at(50.0);
    for (int pulse = 0; pulse < 2; pulse++) begin
      await_edge(pulse == 0 ? at_edge : again);
      #(at_ns - 2.0);
      sleep = 1'b1;
      set_gain(pulse == 0 ? p2 : p1);
      first = width_ns < 1.0 ? width_ns / 2 : 0.5;
      #(first);
      run_on = 0;
      #(width_ns - first);
      sleep = 1'b0;
      start_run();
      if (again < 0) break;
    end
    finish_run(ideal_code(), clk_on);
    if (t_done < 0 || t_done - t_flag_fall > FLAG_TO_DONE * T_CAL + 0.5
        || t_done - t_flag_fall < FLAG_TO_DONE * T_CAL - 0.5)
      fail($sformatf("CAL_DONE %0.1f CALCLK periods after the flag fell, expected %0d",
                     (t_done - t_flag_fall) / T_CAL, FLAG_TO_DONE));
    if (!clk_on) begin
      clk_run = 1'b1;
      repeat (6) @(posedge clk);
      #1;
      if (cken !== 1'b1 || force_fs !== 1'b0 || !released)
        fail($sformatf("CLK started after done: CKEN %b FORCE %b", cken, force_fs));
    end
    run_on = 0;
    end_case();
  endtask

  // SLEEP at run edge at_edge + 30 ns, RST_N asserted 500 ns later, then released at t_rst
  // and SLEEP at t_wake, both measured from one CALCLK edge four edges into the reset
  task automatic sleep_reset_case(input string name, input int p1, input int p2, input int at_edge,
                                  input real t_rst, input real t_wake);
    begin_case(name);
    calibrate(p1, 0);
    await_edge(at_edge);
    #28.0;
    sleep = 1'b1;
    #500.0;
    assert_reset();
    set_gain(p2);
    repeat (4) @(posedge calclk);
    if (t_rst < t_wake) begin
      #(t_rst);
      if (!reset_state()) fail("outputs left their reset values during reset");
      rst_n = 1'b1;
      #(t_wake - t_rst);
      sleep = 1'b0;
      start_run();
    end else begin
      #(t_wake);
      sleep = 1'b0;
      #(t_rst - t_wake);
      release_now();
    end
    finish_run(ideal_code(), 1);
    if (t_wake > t_rst && (t_done - t_flag_fall > FLAG_TO_DONE * T_CAL + 0.5
                           || t_done - t_flag_fall < FLAG_TO_DONE * T_CAL - 0.5))
      fail($sformatf("CAL_DONE %0.1f CALCLK periods after the flag fell, expected %0d",
                     (t_done - t_flag_fall) / T_CAL, FLAG_TO_DONE));
    run_on = 0;
    end_case();
  endtask

  // SLEEP after CAL_DONE with CLK stopped low or parked high while it rises, falls, or both
  task automatic sleep_clk_stopped_case(input string name, input int p_milli, input bit high,
                                        input bit stop_before_sleep);
    logic [4:0] code;
    logic [7:0] shown;
    begin_case(name);
    calibrate(p_milli, 3);
    code = trim;
    if (!stop_before_sleep) begin
      @(posedge clk);
      #3.0;
      sleep = 1'b1;
      expect_cken(2, 1'b0, "SLEEP rose", 8'hxx);
    end
    shown = held;
    @(posedge clk);
    #1.0;
    if (high) clk_park_high = 1'b1;
    else      clk_run = 1'b0;
    #(T_CLK);
    if (!stop_before_sleep && held !== shown) fail("bench error: a gated edge came asleep");
    shown = held;
    sleep = 1'b1;
    set_gain(p_milli - 4000);
    #(2 * T_WAKE);
    sleep = 1'b0;
    #(T_WAKE);
    if (cken !== (stop_before_sleep ? 1'b1 : 1'b0))
      fail($sformatf("CKEN %b with CLK stopped through SLEEP", cken));
    if (out_code !== shown || force_fs !== 1'b0)
      fail($sformatf("CLK stopped: cells at %h, not %h, FORCE %b", out_code, shown, force_fs));
    clk_park_high = 1'b0;
    clk_run = 1'b1;
    if (stop_before_sleep) begin
      repeat (3) begin
        @(posedge clk);
        #0.5;
        if (cken !== 1'b1) fail("CKEN fell after a SLEEP that no CLK edge saw");
      end
    end else begin
      expect_cken(2, 1'b1, "CLK started", shown);
      expect_data_again();
    end
    await_edge(n + 20);
    if (trim !== code || cal_done !== 1'b1 || force_fs !== 1'b0 || ckc_n != 6)
      fail($sformatf("after wake: TRIM %0d, was %0d, DONE %b FORCE %b, %0d CKC", trim, code,
                     cal_done, force_fs, ckc_n));
    run_on = 0;
    end_case();
  endtask

  // CLK stopped low from before the reset; SLEEP after CAL_DONE; CLK started after the wake
  task automatic sleep_no_clk_case(input string name, input int p_milli);
    logic [4:0] code;
    begin_case(name);
    assert_reset();
    set_gain(p_milli);
    clk_run = 1'b0;
    repeat (2) @(posedge calclk);
    release_at(50.0);
    finish_run(ideal_code(), 0);
    code = trim;
    #333.0;
    sleep = 1'b1;
    set_gain(p_milli + 5000);
    #(3 * T_WAKE);
    sleep = 1'b0;
    #(T_WAKE);
    if (cken !== 1'b0 || force_fs !== 1'b1 || out_code !== 8'hff)
      fail($sformatf("CLK stopped: CKEN %b FORCE %b cells at %h", cken, force_fs, out_code));
    clk_run = 1'b1;
    repeat (6) @(posedge clk);
    #1;
    if (cken !== 1'b1 || force_fs !== 1'b0 || !released)
      fail($sformatf("CLK started after the wake: CKEN %b FORCE %b", cken, force_fs));
    await_edge(n + 20);
    if (trim !== code || cal_done !== 1'b1 || done_rises != 1 || ckc_n != 6)
      fail($sformatf("after wake: TRIM %0d, was %0d, DONE %b rose %0d times, %0d CKC", trim,
                     code, cal_done, done_rises, ckc_n));
    run_on = 0;
    end_case();
  endtask

  //---- cases ---------------------------------------------------------------
  int c, k;
  real ph_list[10] = '{1.0, 12.0, 23.0, 34.0, 45.0, 56.0, 67.0, 78.0, 89.0, 97.0};
  real clk_phases[5] = '{0.5, 2.5, 5.0, 7.5, 9.5};

  initial begin
    #(T_CAL * 3.2);

    // every ideal code, ties, and out of range
    for (c = 0; c < 32; c++) begin
      sweep_case(1000 * c, c);
      sweep_case(1000 * c - 499, c);
      sweep_case(1000 * c + 499, c);
      sweep_case(1000 * c + 500, (c < 31) ? c + 1 : 31);
    end
    sweep_case(-501, 0);
    sweep_case(-8000, 0);
    sweep_case(-20000, 0);
    sweep_case(31501, 31);
    sweep_case(32000, 31);
    sweep_case(40000, 31);
    sweep_case(80000, 31);

    // reset release across a CALCLK period
    for (k = 0; k < 10; k++)
      cal_case($sformatf("release %0.1f ns after CALCLK", ph_list[k]), 1000 * (3 * k + 2) + 300,
               ph_list[k]);

    // CLK phase against CALCLK; the phase moves at the next CLK period
    for (k = 0; k < 5; k++) begin
      clk_phase = clk_phases[k];
      #(3 * T_CAL);
      cal_case($sformatf("CLK %0.1f ns after CALCLK", clk_phases[k]), 9000 + 2000 * k, 50.0);
    end
    clk_phase = 2.5;

    // CLK absent or parked high through the calibration
    clk_stopped_case("CLK low through the calibration, started after done", 0, -1, 12300);
    clk_stopped_case("CLK high through the calibration, started after done", 1, -1, 20700);
    clk_stopped_case("CLK low until edge 5", 0, 5, 4400);
    clk_stopped_case("CLK low until edge 25", 0, 25, 27600);
    clk_stopped_case("CLK high until edge 25", 1, 25, 6100);
    clk_stopped_case("CLK low until edge 37", 0, 37, 15500);

    // a second reset while calibrating and while converting
    rereset_case("reset at edge 1", 3000, 25000, 1, 10.0, 30.0);
    rereset_case("reset at edge 10", 25000, 3000, 10, 60.0, 5.0);
    rereset_case("reset during the first CKC", 14000, 18400, 18, 60.0, 20.0);
    rereset_case("reset mid search", 7600, 29100, 24, 30.0, 150.0);
    rereset_case("reset in the last comparison", 30500, 1200, 33, 70.0, 40.0);
    rereset_case("reset while the final code settles", 11100, 21900, 35, 20.0, 20.0);
    rereset_case("reset at CAL_DONE", 16000, 8800, 36, 3.0, 10.0);
    rereset_case("reset between CKEN and the release", 19300, 4700, 36, 22.0, 15.0);
    rereset_case("reset while converting", 22200, 13300, 45, 33.0, 60.0);

    // SLEEP after CAL_DONE: code held, the gate closed and opened on the synchroniser
    sleep_hold_case("SLEEP 2 us after CAL_DONE, 3.3 ns after CLK", 12400, 3.3, 2000.0);
    sleep_hold_case("SLEEP 5 us after CAL_DONE, 8.8 ns after CLK", 26600, 8.8, 5000.0);
    sleep_hold_case("SLEEP 10 us after CAL_DONE, 0.4 ns after CLK", 1700, 0.4, 10000.0);
    sleep_pulse_done_case("SLEEP of 4 ns after CAL_DONE between CLK edges", 17100, 2.0, 4.0, 0);
    sleep_pulse_done_case("SLEEP of 6 ns after CAL_DONE across a CLK edge", 8300, 7.0, 6.0, 1);

    // SLEEP before CAL_DONE: the search restarts from its wait
    sleep_cal_case("SLEEP in the reset synchroniser", 5200, 23300, 0, 40.0, 150.0, -1, 1);
    sleep_cal_case("SLEEP in the wait", 21000, 4100, 5, 37.0, 800.0, -1, 1);
    sleep_cal_case("SLEEP pulse of 2 ns in the wait", 9900, 28400, 9, 55.0, 2.0, -1, 1);
    sleep_cal_case("SLEEP during the first CKC", 14500, 6600, 18, 60.0, 250.0, -1, 1);
    sleep_cal_case("SLEEP mid search", 30200, 11800, 25, 30.0, 1500.0, -1, 1);
    sleep_cal_case("SLEEP pulse of 30 ns mid search", 2600, 19700, 27, 20.0, 30.0, -1, 1);
    sleep_cal_case("SLEEP pulse of 20 ns across a CALCLK edge", 16900, 7300, 21, 90.0, 20.0, -1, 1);
    sleep_cal_case("SLEEP in the last comparison", 7000, 27100, 33, 60.0, 300.0, -1, 1);
    sleep_cal_case("SLEEP as the final code settles", 29300, 1400, 34, 40.0, 500.0, -1, 1);
    sleep_cal_case("SLEEP in FINAL just before CAL_DONE", 24800, 3500, 35, 97.0, 400.0, -1, 1);
    sleep_cal_case("SLEEP pulse of 3 ns just before CAL_DONE", 13600, 25900, 35, 96.0, 3.0, -1, 1);
    sleep_cal_case("SLEEP twice, the second in the new search", 19100, 10200, 12, 45.0, 600.0, 30,
                   1);

    // reset while asleep
    sleep_reset_case("reset asleep after CAL_DONE, SLEEP falls 5 edges after RST_N", 22900, 6900,
                     40, 50.0, 540.0);
    sleep_reset_case("reset asleep mid search, SLEEP falls during reset", 4600, 29900, 24, 260.0,
                     70.0);
    sleep_reset_case("reset asleep, SLEEP falls 30 ns after RST_N", 15300, 800, 40, 20.0, 50.0);
    sleep_reset_case("reset asleep, SLEEP falls 30 ns before RST_N", 28700, 12100, 30, 50.0, 20.0);

    // SLEEP with CLK stopped
    sleep_no_clk_case("SLEEP after CAL_DONE, CLK low from reset until after the wake", 18200);
    sleep_cal_case("SLEEP mid search, CLK low until after CAL_DONE", 25300, 9100, 26, 30.0, 700.0,
                   -1, 0);
    sleep_clk_stopped_case("CLK stopped low while asleep", 6300, 0, 0);
    sleep_clk_stopped_case("CLK parked high while asleep", 20900, 1, 0);
    sleep_clk_stopped_case("SLEEP with CLK stopped low throughout", 11200, 0, 1);
    sleep_clk_stopped_case("SLEEP with CLK parked high throughout", 27400, 1, 1);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(T_CAL * 400000);
    $display("cal_rtl_tb: time limit reached before the last case");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
