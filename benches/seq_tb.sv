`timescale 1ns/1ps
module seq_tb;

  // CLK rises at k us + 0.5 us while it runs; a stopped clock keeps its level
  localparam real HALF      = 500.0;
  localparam int  HOLD_EDGE = 16;   // CFRST falls on this edge after release
  localparam int  READY_EDGE = 60;  // READY rises on this edge after release
`ifdef GATES
  localparam real SETTLE    = 5.0;  // ns allowed for an output to follow, unit cell delays
`else
  localparam real SETTLE    = 2.0;  // ns allowed for an output to follow
`endif
  // AVDD and its power-on flag, as the model states them
  localparam real AVDD_LEVEL = 1.8;       // V, from time 0
  localparam real AVDD_ON    = 1.0;       // V, the flag's threshold
  localparam real AVDD_LOW   = 0.95;      // V, just below it
  localparam real AVDD_SAG   = 1.1;       // V, low but above it
  localparam real T_POR      = 15_000.0;  // ns from AVDD's return to the flag's rise

  real  in_current = 0.0;
  real  avdd = AVDD_LEVEL;
  wire  real out_voltage;
  logic pd, clk, rst_n;
  logic clock_on;
  wire  ready;

  dogwood_fe dut (.IN(in_current), .OUT(out_voltage), .AVDD(avdd), .PD(pd), .CLK(clk),
                  .RST_N(rst_n), .READY(ready),
                  .TSEL(2'b00), .TPEN(1'b0), .TP(avdd));   // 1 us, test pulse off, TP at AVDD

  logic in_reset;
  int   edges = 0;
  real  last_edge = -1.0;
  int   failures = 0;
  int   checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s (cfrst=%b ready=%b edges=%0d)", $realtime, what, dut.cfrst,
               ready, edges);
    end
  endtask

  // CLOCK
  initial begin
    clk = 1'b0;
    forever begin
      #(HALF);
      if (clock_on) clk = ~clk;
    end
  end

  // THE AVDD FLAG AS EXPECTED
  // Up at 1 ns with AVDD at its level from time 0; low at once when AVDD drops
  // below AVDD_ON; up T_POR after AVDD last came back above it. AVDD is set
  // only through set_avdd.
  logic flag = 1'b0;
  int   avdd_returns = 0;
  initial #(1.0) flag = (avdd > AVDD_ON);

  // one timer a return; it sets the flag only if AVDD has not left since
  task automatic flag_timer(input int n);
    #(T_POR) if (avdd > AVDD_ON && avdd_returns == n) flag = 1'b1;
  endtask

  task automatic set_avdd(input real v);
    if (v <= AVDD_ON) flag = 1'b0;
    if (v > AVDD_ON && avdd <= AVDD_ON) begin
      avdd_returns++;
      fork
        flag_timer(avdd_returns);
      join_none
    end
    avdd = v;
  endtask

  // EDGES SINCE RELEASE
  // Edge 1 is the first rising CLK edge after PD falls, RST_N rises or the AVDD
  // flag rises, whichever comes last.
  assign in_reset = (pd !== 1'b0) || (rst_n !== 1'b1) || (flag !== 1'b1);

  always @(posedge in_reset) edges = 0;
  always @(posedge clk) begin
    last_edge = $realtime;
    if (!in_reset) edges++;
  end

  // OUTPUT MONITORS
  // An output may move only on its own edge after a release, or to its reset level
  // while a reset is asserted.
  int cfrst_falls = 0;
  int ready_rises = 0;

  always @(negedge dut.cfrst) begin
    cfrst_falls++;
    check(!in_reset, "CFRST fell while in reset");
    check(edges == HOLD_EDGE, $sformatf("CFRST fell on edge %0d, not %0d", edges, HOLD_EDGE));
    check($realtime - last_edge < SETTLE, "CFRST fell away from a rising CLK edge");
  end

  always @(posedge dut.cfrst)
    if ($realtime > 0) check(in_reset, "CFRST rose with no reset asserted");

  always @(posedge ready) begin
    ready_rises++;
    check(!in_reset, "READY rose while in reset");
    check(edges == READY_EDGE, $sformatf("READY rose on edge %0d, not %0d", edges, READY_EDGE));
    check($realtime - last_edge < SETTLE, "READY rose away from a rising CLK edge");
  end

  always @(negedge ready)
    if ($realtime > 0) check(in_reset, "READY fell with no reset asserted");

  // activity inside the sequencer: gated clock edges and flop changes
  int gclk_edges = 0;
  int flop_changes = 0;
  always @(posedge dut.u_seq.gclk) gclk_edges++;
`ifdef GATES
  wire [5:0] count = {dut.u_seq.\count[5] , dut.u_seq.\count[4] , dut.u_seq.\count[3] ,
                      dut.u_seq.\count[2] , dut.u_seq.\count[1] , dut.u_seq.\count[0] };
`else
  wire [5:0] count = dut.u_seq.count;
`endif
  always @(count or dut.u_seq.sync1 or dut.u_seq.sync2) flop_changes++;

  // CHECKING TASKS
  task automatic wait_edges(input int n);
    repeat (n) @(posedge clk);
  endtask

  // place the next action this many ns after a rising CLK edge
  task automatic after_rise(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic expect_reset(input string where);
    #(SETTLE);
    check(dut.cfrst === 1'b1, {"CFRST not 1 at once after reset ", where});
    check(ready === 1'b0, {"READY not 0 at once after reset ", where});
  endtask

  // after a release, CFRST falls on edge 16 and READY rises on edge 60; count the
  // edges from here and check the levels just before and after each
  task automatic expect_count(input string where);
    int start_falls, start_rises;
    start_falls = cfrst_falls;
    start_rises = ready_rises;
    check(pd === 1'b0 && rst_n === 1'b1 && dut.avdd_ok === 1'b1 && edges == 0,
          {"count not started from release ", where});
    wait (edges == HOLD_EDGE - 1);
    #(HALF / 2);
    check(dut.cfrst === 1'b1 && ready === 1'b0, {"early change before edge 16 ", where});
    wait (edges == HOLD_EDGE);
    #(HALF / 2);
    check(dut.cfrst === 1'b0, {"CFRST not 0 after edge 16 ", where});
    wait (edges == READY_EDGE - 1);
    #(HALF / 2);
    check(dut.cfrst === 1'b0 && ready === 1'b0, {"early READY before edge 60 ", where});
    wait (edges == READY_EDGE);
    #(HALF / 2);
    check(ready === 1'b1 && dut.cfrst === 1'b0, {"READY not 1 after edge 60 ", where});
    check(cfrst_falls == start_falls + 1, {"CFRST did not fall exactly once ", where});
    check(ready_rises == start_rises + 1, {"READY did not rise exactly once ", where});
  endtask

  // once READY is high, no gated clock edge reaches the flops and nothing moves
  task automatic expect_stopped(input int cycles, input string where);
    int start_gclk, start_flops;
    logic [5:0] start_count;
    start_gclk = gclk_edges;
    start_flops = flop_changes;
    start_count = count;
    wait_edges(cycles);
    #(HALF / 2);
    check(gclk_edges == start_gclk,
          $sformatf("%0d gated clock edges after READY %s", gclk_edges - start_gclk, where));
    check(flop_changes == start_flops && count === start_count,
          {"flops changed after READY ", where});
    check(ready === 1'b1 && dut.cfrst === 1'b0, {"outputs moved after READY ", where});
  endtask

  // reset asserted, then nothing moves while it stays asserted, clock running or
  // not, and no gated clock edge reaches the flops
  task automatic expect_held(input real duration, input string where);
    int start_falls, start_rises, start_gclk, start_flops;
    start_falls = cfrst_falls;
    start_rises = ready_rises;
    start_gclk = gclk_edges;
    start_flops = flop_changes;
    #(duration);
    check(dut.cfrst === 1'b1 && ready === 1'b0, {"outputs left reset while held ", where});
    check(cfrst_falls == start_falls && ready_rises == start_rises,
          {"outputs moved while held ", where});
    if (in_reset) begin
      check(gclk_edges == start_gclk,
            $sformatf("%0d gated clock edges in reset %s", gclk_edges - start_gclk, where));
      check(flop_changes == start_flops,
            $sformatf("%0d flop changes in reset %s", flop_changes - start_flops, where));
    end
  endtask

  // AVDD back above AVDD_ON: the flag keeps the sequencer in reset for T_POR,
  // with nothing moving, then rises; the count starts from its rise
  task automatic avdd_back(input string where);
    set_avdd(AVDD_LEVEL);
    expect_held(T_POR - 10.0, {"during the AVDD flag's timer ", where});
    check(dut.avdd_ok === 1'b0, {"AVDD flag up before its timer ran out ", where});
    #(20.0);
    check(dut.avdd_ok === 1'b1 && flag === 1'b1, {"AVDD flag not up T_POR after AVDD came back ", where});
  endtask

  // SEQUENCES
  initial begin
    // power-up with PD high and no clock at all
    clock_on = 1'b0;
    pd = 1'b1;
    rst_n = 1'b1;
    #(SETTLE);
    check(dut.cfrst === 1'b1 && ready === 1'b0, "outputs not in reset at power-up with PD, no clock");
    check(dut.avdd_ok === 1'b1, "AVDD flag not up at 1 ns with AVDD at its level from time 0");
    expect_held(20_000.0, "PD, no clock");

    // the clock starts; PD is still high
    clock_on = 1'b1;
    expect_held(20_000.0, "PD, clock running");

    // release in the clock-low half, then in the clock-high half
    after_rise(700.0);
    pd = 1'b0;
    expect_count("PD released, clock low");
    expect_stopped(20, "PD released, clock low");
    after_rise(300.0);
    pd = 1'b1;
    expect_reset("PD after READY, clock high");
    expect_held(5_000.0, "PD after READY");
    after_rise(200.0);
    pd = 1'b0;
    expect_count("PD released, clock high");
    expect_stopped(20, "PD released, clock high");

    // release a few ns ahead of a rising edge: that edge is edge 1
    after_rise(995.0);
    pd = 1'b1;
    expect_reset("PD 5 ns before an edge");
    wait_edges(3);
    #(HALF * 2 - 3.0);
    pd = 1'b0;
    expect_count("PD released 3 ns before an edge");

    // PD during the count: before CFRST falls, between CFRST and READY
    after_rise(400.0);
    pd = 1'b1;
    expect_reset("PD after READY");
    after_rise(600.0);
    pd = 1'b0;
    wait_edges(8);
    #(250.0);
    pd = 1'b1;
    expect_reset("PD at edge 8, clock high");
    expect_held(3_000.0, "PD from edge 8");
    after_rise(800.0);
    pd = 1'b0;
    wait_edges(30);
    #(750.0);
    check(dut.cfrst === 1'b0, "CFRST not 0 at edge 30");
    pd = 1'b1;
    expect_reset("PD at edge 30, clock low");
    expect_held(3_000.0, "PD from edge 30");
    after_rise(100.0);
    pd = 1'b0;
    expect_count("PD released after a mid-count PD");

    // a 10 ns PD pulse mid-count resets it all
    after_rise(100.0);
    pd = 1'b1;
    expect_reset("PD before a pulse");
    after_rise(550.0);
    pd = 1'b0;
    wait_edges(40);
    #(300.0);
    pd = 1'b1;
    expect_reset("10 ns PD pulse at edge 40");
    #(10.0 - SETTLE);
    pd = 1'b0;
    expect_count("after a 10 ns PD pulse");

    // RST_N low mid clock-high and mid clock-low, during the count and after READY
    after_rise(250.0);
    rst_n = 1'b0;
    expect_reset("RST_N after READY, clock high");
    expect_held(4_000.0, "RST_N, clock running");
    after_rise(650.0);
    rst_n = 1'b1;
    expect_count("RST_N released, clock low");
    after_rise(800.0);
    rst_n = 1'b0;
    expect_reset("RST_N after READY, clock low");
    after_rise(150.0);
    rst_n = 1'b1;
    wait_edges(20);
    #(700.0);
    rst_n = 1'b0;
    expect_reset("RST_N at edge 20, clock low");
    after_rise(350.0);
    rst_n = 1'b1;
    wait_edges(50);
    #(200.0);
    rst_n = 1'b0;
    expect_reset("RST_N at edge 50, clock high");
    after_rise(450.0);
    rst_n = 1'b1;
    expect_count("RST_N released, clock high");

    // RST_N low with the clock stopped low, then stopped high; release while
    // stopped, and the count starts on the first edge once the clock runs again
    after_rise(700.0);
    clock_on = 1'b0;
    #(1_000.0);
    check(clk === 1'b0, "clock did not stop low");
    rst_n = 1'b0;
    expect_reset("RST_N, clock stopped low");
    expect_held(10_000.0, "RST_N, clock stopped low");
    rst_n = 1'b1;
    expect_held(10_000.0, "released, clock stopped low");
    check(edges == 0, "edges counted with the clock stopped");
    clock_on = 1'b1;
    expect_count("released with the clock stopped low");

    after_rise(100.0);
    clock_on = 1'b0;
    #(1_000.0);
    check(clk === 1'b1, "clock did not stop high");
    rst_n = 1'b0;
    expect_reset("RST_N, clock stopped high");
    expect_held(10_000.0, "RST_N, clock stopped high");
    rst_n = 1'b1;
    expect_held(10_000.0, "released, clock stopped high");
    clock_on = 1'b1;
    expect_count("released with the clock stopped high");

    // PD with the clock stopped after READY, released with no clock: nothing moves
    after_rise(600.0);
    clock_on = 1'b0;
    #(1_000.0);
    pd = 1'b1;
    expect_reset("PD, clock stopped after READY");
    expect_held(10_000.0, "PD, clock stopped");
    pd = 1'b0;
    expect_held(10_000.0, "PD released, clock stopped");
    clock_on = 1'b1;
    expect_count("PD released with the clock stopped");

    // PD and RST_N overlap; the count starts when the last of them lets go
    after_rise(300.0);
    pd = 1'b1;
    expect_reset("PD before RST_N");
    after_rise(600.0);
    rst_n = 1'b0;
    after_rise(600.0);
    pd = 1'b0;
    expect_held(5_000.0, "RST_N still low after PD falls");
    after_rise(200.0);
    rst_n = 1'b1;
    expect_count("RST_N released after PD");

    // AVDD gone after READY, clock high; back in the clock-low half, so the
    // flag rises there too (T_POR is a whole number of periods)
    after_rise(300.0);
    set_avdd(0.0);
    expect_reset("AVDD gone after READY, clock high");
    check(dut.avdd_ok === 1'b0, "AVDD flag not low at once with AVDD gone");
    expect_held(10_000.0, "AVDD gone");
    after_rise(750.0);
    avdd_back("AVDD back in the clock-low half");
    expect_count("AVDD back in the clock-low half");
    expect_stopped(20, "AVDD back in the clock-low half");

    // AVDD just below AVDD_ON after READY, clock low; back in the clock-high half
    after_rise(600.0);
    set_avdd(AVDD_LOW);
    expect_reset("AVDD below AVDD_ON after READY, clock low");
    check(dut.avdd_ok === 1'b0, "AVDD flag not low at once below AVDD_ON");
    expect_held(5_000.0, "AVDD below AVDD_ON");
    after_rise(200.0);
    avdd_back("AVDD back in the clock-high half");
    expect_count("AVDD back in the clock-high half");

    // AVDD low during the count: before CFRST falls, clock high, then between
    // CFRST and READY, clock low
    after_rise(400.0);
    pd = 1'b1;
    expect_reset("PD after READY, before AVDD during the count");
    after_rise(600.0);
    pd = 1'b0;
    wait_edges(10);
    #(250.0);
    set_avdd(AVDD_LOW);
    expect_reset("AVDD low at edge 10, clock high");
    expect_held(3_000.0, "AVDD low from edge 10");
    after_rise(350.0);
    avdd_back("after AVDD low at edge 10");
    wait_edges(35);
    #(750.0);
    check(dut.cfrst === 1'b0, "CFRST not 0 at edge 35");
    set_avdd(0.0);
    expect_reset("AVDD gone at edge 35, clock low");
    expect_held(3_000.0, "AVDD gone from edge 35");
    after_rise(650.0);
    avdd_back("after AVDD gone at edge 35");
    expect_count("AVDD back after a mid-count drop");

    // a 10 ns AVDD dip mid-count resets it all, and the count starts again
    // from the flag's rise T_POR after the dip
    after_rise(100.0);
    pd = 1'b1;
    expect_reset("PD before an AVDD dip");
    after_rise(550.0);
    pd = 1'b0;
    wait_edges(40);
    #(300.0);
    check(dut.cfrst === 1'b0, "CFRST not 0 at edge 40");
    set_avdd(AVDD_LOW);
    expect_reset("10 ns AVDD dip at edge 40");
    #(10.0 - SETTLE);
    avdd_back("after a 10 ns AVDD dip");
    expect_count("after a 10 ns AVDD dip");

    // a dip while the flag's timer runs starts the timer again from the dip's end
    after_rise(250.0);
    set_avdd(AVDD_LOW);
    expect_reset("AVDD low after READY, before a dip in the timer");
    expect_held(2_000.0, "AVDD low before a dip in the timer");
    after_rise(700.0);
    set_avdd(AVDD_LEVEL);
    expect_held(7_000.0, "first 7 us of the flag's timer");
    set_avdd(AVDD_LOW);
    expect_held(1_000.0, "1 us AVDD dip in the flag's timer");
    avdd_back("after a 1 us AVDD dip in the flag's timer");
    expect_count("after a 1 us AVDD dip in the flag's timer");

    // AVDD gone with the clock stopped high after READY; the flag rises with
    // the clock stopped, and the count starts on the first edge once it runs
    after_rise(100.0);
    clock_on = 1'b0;
    #(1_000.0);
    check(clk === 1'b1, "clock did not stop high before AVDD");
    set_avdd(0.0);
    expect_reset("AVDD gone, clock stopped high");
    expect_held(5_000.0, "AVDD gone, clock stopped high");
    avdd_back("AVDD back, clock stopped high");
    expect_held(5_000.0, "AVDD flag up, clock stopped high");
    check(edges == 0, "edges counted with the clock stopped after the AVDD flag rose");
    clock_on = 1'b1;
    expect_count("AVDD flag up with the clock stopped high");

    // AVDD and PD overlap; the count starts when the last of them lets go.
    // The flag rises while PD is still high:
    after_rise(300.0);
    pd = 1'b1;
    expect_reset("PD before AVDD");
    after_rise(600.0);
    set_avdd(0.0);
    expect_held(3_000.0, "PD and AVDD gone");
    after_rise(400.0);
    avdd_back("AVDD back while PD is high");
    expect_held(5_000.0, "PD still high after the AVDD flag rose");
    after_rise(200.0);
    pd = 1'b0;
    expect_count("PD released after the AVDD flag");
    // PD falls while the flag's timer runs:
    after_rise(300.0);
    set_avdd(AVDD_LOW);
    expect_reset("AVDD below AVDD_ON before PD");
    after_rise(600.0);
    pd = 1'b1;
    after_rise(800.0);
    set_avdd(AVDD_LEVEL);
    expect_held(5_000.0, "PD high in the AVDD flag's timer");
    pd = 1'b0;
    expect_held(T_POR - 5_000.0 - 10.0, "PD released in the AVDD flag's timer");
    check(dut.avdd_ok === 1'b0, "AVDD flag up before its timer ran out, PD released in it");
    #(20.0);
    check(dut.avdd_ok === 1'b1, "AVDD flag not up T_POR after AVDD came back, PD released in it");
    expect_count("AVDD flag up after PD released");

    // AVDD sagging to AVDD_SAG, above AVDD_ON, neither resets the count nor
    // moves anything after READY
    after_rise(600.0);
    pd = 1'b1;
    expect_reset("PD before an AVDD sag");
    after_rise(200.0);
    pd = 1'b0;
    fork
      expect_count("AVDD sagging above AVDD_ON at edge 20");
      begin
        wait_edges(20);
        #(300.0);
        set_avdd(AVDD_SAG);
        wait_edges(5);
        #(300.0);
        check(dut.avdd_ok === 1'b1, "AVDD flag fell with AVDD above AVDD_ON, during the count");
        set_avdd(AVDD_LEVEL);
      end
    join
    after_rise(700.0);
    set_avdd(AVDD_SAG);
    expect_stopped(10, "AVDD sagging above AVDD_ON after READY");
    check(dut.avdd_ok === 1'b1, "AVDD flag fell with AVDD above AVDD_ON, after READY");
    set_avdd(AVDD_LEVEL);
    expect_stopped(100, "at the end");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("seq_tb: done");
    $finish;
  end

  // guard against a sequence that hangs
  initial begin
    #(4_000_000.0);
    $display("seq_tb: timed out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
