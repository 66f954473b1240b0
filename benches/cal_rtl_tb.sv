// cal_rtl_tb: self-checking logic bench of rtl/rhoda_cal.sv around a behavioural model of the
// analog side (bias trim, output and comparator). Icarus Verilog 13, iverilog -g2012.
//
// Clocks as at the top level (benches/top.sp): CALCLK 10 MHz, CLK 100 MHz, exactly 10:1, CLK's
// rising edges 2.5 ns after CALCLK's.
// Model of the analog side, per case with an untrimmed gain error g = G_NUM / g_den:
//   full scale per side  OUTP = 250 mV * (48 + TRIM + TRIM_H/2) / 64 * g,
//   once the decoder's CLK latches hold the forced code 0xFF (a CLK rising edge with CAL_BUSY
//   high); before that OUTP = 0 V (design review R6: without CLK the forced code never reaches
//   the switches);
//   comparator: at each rising edge of CKC it samples CMP = (OUTP > VREF = 250 mV), decided
//   20 ns later (the plan's decision time) and held (SR latch) until the next CKC: valid at the
//   next CALCLK rising edge, as the RTL header says. No offset, no noise.
//   The comparison is made exactly in integers: OUTP > VREF  <=>  (96 + 2 TRIM + TRIM_H) G_NUM >
//   128 g_den, so that the designed ties stay ties.
//   Not modelled: the bias charging from 0 V, settling of OUTP (instead each comparison checks
//   that TRIM and TRIM_H were steady for 350 ns, the plan's trim-step settling, before CKC).
//
// Cycle numbering (the RTL header's): edge 0 is the first CALCLK rising edge with RST_N high.
// The CLK detector is set by the first CLK rising edge after release and crosses two CALCLK
// flops; with m the first CALCLK edge after that CLK edge, settling starts at edge m + 2, the
// comparator fires in the low phase after edges m + 14 + 5 k (k = 0..5) and CAL_DONE rises at
// edge m + 45: edge 45, as in the header, when CLK ran between release and edge 0 (m = 0). The
// final code (TRIM_H low) is written at edge m + 40 and must hold from there on.
//
// Cases (each one failure if any of its checks fails; a check that can't be decided fails):
//   sweep    x = 64/g - 48 (the real code that gives 250 mV) at every code c = 0..31: x = c,
//            c - 0.499, c + 0.499 and the tie c + 0.5; out of range both ways (saturation at 0
//            and 31). Final TRIM must equal the ideal code: the code whose full scale is closest
//            to 250 mV. Ties go to the larger code: the half-step comparison reads OUTP == VREF as
//            not above (CMP = 0) and adds one, so x = c + 0.5 gives c + 1 (31 at x = 31.5).
//   phase    reset release at 10 phases across a CALCLK period (0 to 10 CLK rising edges, odd and
//            even, between release and edge 0; the bench fails if both parities are not met).
//   clk_low, clk_high  CLK held low (high) from before reset: CAL_DONE low, CKC quiet and TRIM at
//            its reset value for 1100 CALCLK cycles, then CLK starts and calibration completes.
//   rereset  a second reset at seven points (synchroniser, settling, during a CKC pulse, mid
//            search, last comparison, while the final code settles, after done) with a new g:
//            the second run completes right.
// Every run also checks, at each CALCLK edge and on every event: no unknown output, CAL_BUSY =
// not CAL_DONE, CAL_DONE low before its edge and high from it, rising exactly once; TRIM = 10000
// and TRIM_H = 0 until the first decision; CKC rises only with CALCLK low, six times, at the
// edges above, never after done; TRIM frozen and TRIM_H low from the final write on; a
// reset forces TRIM = 10000, TRIM_H = 0, CAL_BUSY high, CAL_DONE and CKC low at once.
// Prints one line per failing case, then `cases = N` and `failures = N` last.
`timescale 1ns / 1ps

module cal_rtl_tb;
  localparam real T_CAL = 100.0;            // CALCLK period, ns
  localparam real T_CLK = 10.0;             // CLK period, ns (exactly T_CAL / 10)
  localparam real CLK_PHASE = 2.5;          // CLK rises 2.5 ns after CALCLK, as in benches/top.sp
  localparam real T_DECIDE = 20.0;          // comparator decision after CKC (plan: within 20 ns)
  localparam real T_STEADY = 350.0;         // trim-step settling of the bias (plan: 350 ns)
  localparam logic [4:0] TRIM_RESET = 5'b10000;
  localparam longint G_NUM = 64000;         // g = G_NUM / (48000 + p), x = p / 1000
  localparam int HOLD_AFTER_DONE = 20;      // CALCLK cycles watched after CAL_DONE

  // ---- stimuli ----
  logic calclk = 1'b0;
  logic clk_free = 1'b0;
  logic clk_run = 1'b1;                     // 0: CLK held low
  logic clk_hi = 1'b0;                      // 1: CLK held high
  logic rst_n = 1'b0;
  logic cmp = 1'bx;                         // comparator latch: unknown at power-up
  wire  clk = clk_hi | (clk_free & clk_run);

  wire [4:0] trim;
  wire       trim_h, cal_busy, ckc, cal_done;

  rhoda_cal dut (.calclk(calclk), .rst_n(rst_n), .cmp(cmp), .clk(clk), .trim(trim),
                 .trim_h(trim_h), .cal_busy(cal_busy), .ckc(ckc), .cal_done(cal_done));

  initial forever #(T_CAL / 2) calclk = ~calclk;            // rising at 50 + 100 k ns
  initial begin                                              // rising at 2.5 + 10 k ns
    #(CLK_PHASE);
    forever begin
      clk_free = ~clk_free;
      #(T_CLK / 2);
    end
  end

  // ---- model of the analog side ----
  longint g_den = 64000;                    // g = G_NUM / g_den
  logic   ff_latched = 1'b0;                // the decoder's CLK latches hold the forced 0xFF
  always @(posedge clk) ff_latched <= cal_busy;

  function automatic real gain();
    return real'(G_NUM) / real'(g_den);
  endfunction

  // OUTP > VREF, exactly: 250 mV (48 + c + h/2)/64 g > 250 mV <=> (96 + 2c + h) G_NUM > 128 g_den
  function automatic logic above_vref(input logic [4:0] c, input logic h);
    if (^{c, h} === 1'bx) return 1'bx;
    if (!ff_latched) return 1'b0;          // OUTP = 0 V
    return (longint'(96 + 2 * c + h) * G_NUM) > (128 * g_den);
  endfunction

  // the code whose full scale is closest to 250 mV; ties go to the larger code (see header)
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

  always @(posedge ckc) begin : comparator
    logic decision;
    decision = above_vref(trim, trim_h);
    cmp <= #(T_DECIDE) decision;
  end

  // ---- case bookkeeping ----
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
      if (case_msgs > 3)
        $display("FAIL %s: %s (and %0d more)", case_name, case_why, case_msgs - 3);
      else
        $display("FAIL %s: %s", case_name, case_why);
    end
  endtask

  // ---- monitor of one calibration run (from a reset release to the next reset) ----
  bit         run_on = 0;
  int         n = -1;          // last CALCLK rising edge since release, edge 0 first; -1 before
  realtime    t_edge = 0;
  realtime    t_clk1 = -1;     // first CLK rising edge after release
  int         clk_rises = 0;   // CLK rising edges since release
  int         rises_before0 = -1;
  int         m = -1;          // first CALCLK edge after t_clk1
  int         d_exp = -1;      // expected edge of CAL_DONE's rise
  int         f_exp = -1;      // expected edge of the final trim write (TRIM_H low)
  int         ckc_n = 0;
  int         done_rises = 0;
  realtime    t_done = -1;
  realtime    t_trim = 0;      // last change of TRIM or TRIM_H
  logic [4:0] trim_final = '0;

  task automatic start_run();
    n = -1;
    t_clk1 = -1;
    clk_rises = 0;
    rises_before0 = -1;
    m = -1;
    d_exp = -1;
    f_exp = -1;
    ckc_n = 0;
    done_rises = 0;
    t_done = -1;
    run_on = 1;
  endtask

  always @(posedge clk) if (run_on && rst_n) begin
    clk_rises++;
    if (t_clk1 < 0) t_clk1 = $realtime;
  end

  always @(posedge calclk) if (run_on && rst_n) begin
    n++;
    t_edge = $realtime;
    if (n == 0) rises_before0 = clk_rises;
    if (m < 0 && t_clk1 >= 0 && t_clk1 < t_edge) begin
      m = n;
      f_exp = m + 40;
      d_exp = m + 45;
    end
    #1 check_edge();
  end

  task automatic check_edge();
    if (!(run_on && rst_n)) return;
    // (^{...} === 1'bx, not $isunknown: Icarus 13 returns 1 for $isunknown of a concatenation)
    if (^{trim, trim_h, cal_busy, cal_done, ckc} === 1'bx)
      fail($sformatf("unknown output after edge %0d: TRIM %b/%b BUSY %b DONE %b CKC %b", n, trim,
                     trim_h, cal_busy, cal_done, ckc));
    if (cal_busy !== ~cal_done)
      fail($sformatf("CAL_BUSY not the complement of CAL_DONE after edge %0d", n));
    if (d_exp < 0 || n < d_exp) begin
      if (cal_done !== 1'b0)
        fail($sformatf("CAL_DONE high after edge %0d, expected from edge %0d", n, d_exp));
    end else if (cal_done !== 1'b1) begin
      fail($sformatf("CAL_DONE low after edge %0d, expected high from edge %0d", n, d_exp));
    end
    if ((m < 0 || n <= m + 14) && (trim !== TRIM_RESET || trim_h !== 1'b0))
      fail($sformatf("TRIM %b/%b after edge %0d before the first decision", trim, trim_h, n));
    if (f_exp >= 0 && n >= f_exp) begin
      if (n == f_exp) trim_final = trim;
      else if (trim !== trim_final)
        fail($sformatf("TRIM moved after the final write (edge %0d)", n));
      if (trim_h !== 1'b0) fail($sformatf("TRIM_H high after the final write (edge %0d)", n));
    end
  endtask

  always @(posedge cal_done) if (run_on && rst_n) begin
    done_rises++;
    t_done = $realtime;
    if (d_exp < 0 || n != d_exp)
      fail($sformatf("CAL_DONE rose at edge %0d, expected %0d", n, d_exp));
  end

  always @(posedge ckc) if (run_on && rst_n) begin
    if (calclk !== 1'b0) fail("CKC rose with CALCLK high");
    if (cal_done !== 1'b0) fail($sformatf("CKC pulsed after done (edge %0d)", n));
    else if (m < 0 || n != m + 14 + 5 * ckc_n)
      fail($sformatf("CKC %0d after edge %0d, expected after edge %0d", ckc_n + 1, n,
                     (m < 0) ? -1 : m + 14 + 5 * ckc_n));
    if ($realtime - t_trim < T_STEADY)
      fail($sformatf("CKC %0d only %0.1f ns after a trim change", ckc_n + 1, $realtime - t_trim));
    ckc_n++;
  end

  always @(trim or trim_h) begin
    t_trim = $realtime;
    if (run_on && rst_n && cal_done === 1'b1 && t_done >= 0 && $realtime > t_done)
      fail("TRIM or TRIM_H changed after CAL_DONE");
  end

  // ---- drivers ----
  task automatic set_gain(input int p_milli);   // x = 64/g - 48 = p_milli / 1000
    g_den = 48000 + p_milli;
  endtask

  // asserts RST_N now and checks that it acts at once
  task automatic assert_reset();
    rst_n = 1'b0;
    run_on = 0;
    #0.5;
    if ({cal_busy, cal_done, ckc, trim, trim_h} !== {1'b1, 1'b0, 1'b0, TRIM_RESET, 1'b0})
      fail($sformatf("reset gave BUSY %b DONE %b CKC %b TRIM %b/%b", cal_busy, cal_done, ckc,
                     trim, trim_h));
  endtask

  // releases RST_N ph ns after a CALCLK rising edge (ph not on a clock edge)
  task automatic release_at(input real ph);
    @(posedge calclk);
    #(ph);
    release_now();
  endtask

  task automatic release_now();
    if ({cal_busy, cal_done, ckc, trim, trim_h} !== {1'b1, 1'b0, 1'b0, TRIM_RESET, 1'b0})
      fail("outputs left their reset values during reset");
    start_run();
    rst_n = 1'b1;
  endtask

  task automatic await_edge(input int k);        // until edge k of the run (or 5000 edges)
    int guard;
    guard = 0;
    while (n < k && guard < 5000) begin
      @(posedge calclk);
      guard++;
    end
    #1;
    if (n < k) fail($sformatf("edge %0d never came", k));
  endtask

  task automatic await_done(input int max_edges);
    int guard;
    guard = 0;
    while (cal_done !== 1'b1 && guard < max_edges) begin
      @(posedge calclk);
      guard++;
    end
    #2;
    if (cal_done !== 1'b1)
      fail($sformatf("CAL_DONE not high within %0d CALCLK edges", max_edges));
  endtask

  task automatic finish_run(input int ideal);
    repeat (HOLD_AFTER_DONE) @(posedge calclk);
    #2;
    if (done_rises != 1) fail($sformatf("CAL_DONE rose %0d times", done_rises));
    if (ckc_n != 6) fail($sformatf("%0d comparator pulses, expected 6", ckc_n));
    if (trim !== 5'(ideal) || trim_h !== 1'b0)
      fail($sformatf("final TRIM %0d/%b, expected %0d/0", trim, trim_h, ideal));
    run_on = 0;
  endtask

  // one calibration from reset, with CLK running, release ph ns after a CALCLK edge
  task automatic cal_case(input string name, input int p_milli, input real ph);
    begin_case(name);
    assert_reset();
    set_gain(p_milli);
    repeat (2) @(posedge calclk);
    release_at(ph);
    await_done(60);
    finish_run(ideal_code());
    end_case();
  endtask

  // ---- cases ----
  int c, k, p;
  int par_seen[2];
  real ph_list[10] = '{1.0, 12.0, 23.0, 34.0, 45.0, 56.0, 67.0, 78.0, 89.0, 97.0};

  task automatic sweep_case(input int p_milli, input int expect_code);
    string name;
    name = $sformatf("sweep x%+0.3f (g %0.5f) ideal %0d", p_milli / 1000.0,
                     64000.0 / (48000.0 + p_milli), expect_code);
    // the bench's own ideal code must agree with the case's design, else it is undecided
    g_den = 48000 + p_milli;
    if (ideal_code() != expect_code) begin
      begin_case(name);
      fail($sformatf("bench error: ideal code %0d, case designed for %0d", ideal_code(),
                     expect_code));
      end_case();
    end else begin
      cal_case(name, p_milli, 50.0);    // release 50 ns before edge 0, as in benches/top.sp
    end
  endtask

  task automatic clk_stuck_case(input string name, input bit high, input int p_milli);
    begin_case(name);
    if (high) begin
      @(posedge clk_free);
      clk_hi = 1'b1;
    end else begin
      @(negedge clk_free);
      clk_run = 1'b0;
    end
    ff_latched = 1'b0;       // the latches hold a data code from before: OUTP modelled low
    #1;
    assert_reset();
    set_gain(p_milli);
    repeat (2) @(posedge calclk);
    release_at(50.0);
    await_edge(1100);
    if (n < 1000) fail($sformatf("only %0d CALCLK edges watched with CLK stopped", n));
    if (cal_done !== 1'b0 || ckc_n != 0 || trim !== TRIM_RESET || trim_h !== 1'b0)
      fail($sformatf("with CLK stopped: DONE %b, %0d CKC pulses, TRIM %b/%b", cal_done, ckc_n,
                     trim, trim_h));
    if (t_clk1 >= 0) fail("bench error: CLK rose while held");
    if (high) begin
      @(posedge clk_free);
      clk_hi = 1'b0;         // CLK follows the free clock from its next falling edge
    end else begin
      @(negedge clk_free);
      clk_run = 1'b1;
    end
    await_done(60);
    finish_run(ideal_code());
    end_case();
  endtask

  // a second reset at edge `at_edge` + at_ns of a running calibration, width_ns wide
  task automatic rereset_case(input string name, input int p1, input int p2, input int at_edge,
                              input real at_ns, input real width_ns);
    begin_case(name);
    assert_reset();
    set_gain(p1);
    repeat (2) @(posedge calclk);
    release_at(50.0);
    await_edge(at_edge);
    #(at_ns - 1.0);
    assert_reset();
    set_gain(p2);
    #(width_ns);
    release_now();
    await_done(60);
    finish_run(ideal_code());
    end_case();
  endtask

  initial begin
    #(T_CAL * 3.2);

    // sweep of g over every ideal code, ties, and out of range
    for (c = 0; c < 32; c++) begin
      sweep_case(1000 * c, c);
      sweep_case(1000 * c - 499, c);
      sweep_case(1000 * c + 499, c);
      sweep_case(1000 * c + 500, (c < 31) ? c + 1 : 31);   // tie: rounds up, saturates at 31
    end
    sweep_case(-501, 0);       // g just above 64/47.5: closest code still 0
    sweep_case(-8000, 0);      // g = 1.6
    sweep_case(-20000, 0);     // g = 2.29
    sweep_case(31501, 31);
    sweep_case(32000, 31);
    sweep_case(40000, 31);
    sweep_case(80000, 31);     // g = 0.5

    // reset release across a CALCLK period
    par_seen[0] = 0;
    par_seen[1] = 0;
    for (k = 0; k < 10; k++) begin
      p = 1000 * (3 * k + 2) + 300;
      cal_case($sformatf("phase release %0.1f ns after CALCLK", ph_list[k]), p, ph_list[k]);
      $display("phase %0.1f ns: %0d CLK rising edges between release and edge 0, done at edge %0d",
               ph_list[k], rises_before0, d_exp);
      if (rises_before0 >= 0) par_seen[rises_before0 % 2]++;
    end
    begin_case("phase coverage: odd and even CLK edge counts before edge 0");
    if (par_seen[0] == 0 || par_seen[1] == 0)
      fail($sformatf("even %0d, odd %0d", par_seen[0], par_seen[1]));
    end_case();

    // CLK stopped from before reset (design review R6)
    clk_stuck_case("clk_low: CLK held low 1100 cycles, then started", 0, 12400);
    clk_stuck_case("clk_high: CLK held high 1100 cycles, then started", 1, 20300);

    // a second reset during a calibration
    rereset_case("rereset in the synchroniser (edge 1), 3 ns pulse", 3200, 26700, 1, 20.0, 3.0);
    rereset_case("rereset while settling (edge 6)", 8000, 21000, 6, 60.0, 150.0);
    rereset_case("rereset during the first CKC pulse (edge 14)", 30200, 1000, 14, 70.0, 40.0);
    rereset_case("rereset mid search (edge 27)", 16000, 5400, 27, 33.0, 250.0);
    rereset_case("rereset during the last CKC pulse (edge 39), 3 ns pulse", 600, 31000, 39, 60.0,
                 3.0);
    rereset_case("rereset while the final code settles (edge 42)", 12000, 29000, 42, 30.0, 100.0);
    rereset_case("rereset after done (edge 50)", 24000, 9600, 50, 10.0, 100.0);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #20ms;
    $display("error: cal_rtl_tb watchdog at 20 ms, bench did not finish");
    $fatal(1);
  end
endmodule
