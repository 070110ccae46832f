// Self-checking testbench of the phase generator against its phase table, with a reset test from power-up.
`timescale 1ns / 1ps

module phasegen_tb;

  localparam real CLK_PERIOD = 976.5625;
  localparam real CHECK_DELAY = 200.0;  // after each rising CLK edge
  localparam real NEAR_EDGE = 10.0;
  localparam real MID_CYCLE = 400.0;
  localparam real PD_SETTLE = 2.0;  // from PD rising to its check, no CLK edge between
  localparam real SHORT_PULSE = 50.0;
  localparam real OUTPUT_SETTLE = 1.0;  // the cell models carry no delay

  localparam int PERIOD_COUNTS = 32;
  localparam int FIRST_PHI1_EDGE = 3;  // PD release passes two flip-flops
  localparam int RST_FALL_EDGE = FIRST_PHI1_EDGE + PERIOD_COUNTS + 31;  // count 31 of the second period
  localparam int MAX_EDGES = 3000;
  localparam int REPORTED = 10;

  logic clk;
  logic pd;
  logic phi1, phi1e, phi2, phi2e, rst, sample;

  int edges_since_release;  // 0 while PD is high
  int clock_edges;
  realtime last_edge_at;
  int checks;
  int failures;

  phasegen dut (.clk, .pd, .phi1, .phi1e, .phi2, .phi2e, .rst, .sample);

  // CLOCK
  // Each rising edge is numbered and timed before CLK moves. The gate-level outputs
  // change in the same time step as the edge, and must never be seen ahead of it.
  initial clk = 1'b0;
  always #(CLK_PERIOD / 2) begin
    if (!clk) begin
      clock_edges = clock_edges + 1;
      last_edge_at = $realtime;
    end
    clk = ~clk;
  end

  // REFERENCE MODEL
  typedef struct packed {
    logic phi1, phi1e, phi2, phi2e, rst, sample;
  } outputs_t;

  function automatic outputs_t expected(int edges);
    outputs_t want = '0;
    int count;

    want.rst = edges < RST_FALL_EDGE;
    if (edges < FIRST_PHI1_EDGE) return want;

    count = (edges - FIRST_PHI1_EDGE) % PERIOD_COUNTS;
    want.phi1 = count <= 13;
    want.phi1e = count <= 12;
    want.phi2 = count >= 16 && count <= 29;
    want.phi2e = count >= 16 && count <= 28;
    want.sample = !want.rst && count >= 2 && count <= 11;
    return want;
  endfunction

  always @(posedge pd) edges_since_release = 0;

  always @(posedge clk)
    if (!pd) edges_since_release = edges_since_release + 1;

  // CHECKS
  task automatic check_signal(string name, logic actual, logic want, string where);
    checks = checks + 1;
    if (actual !== want) begin
      failures = failures + 1;
      if (failures <= REPORTED)
        $display("FAIL at %0.3f ns, %s, edge %0d since release: %s is %b, expected %b", $realtime,
                 where, edges_since_release, name, actual, want);
    end
  endtask

  task automatic check_outputs(string where);
    outputs_t want = expected(edges_since_release);

    check_signal("PHI1", phi1, want.phi1, where);
    check_signal("PHI1E", phi1e, want.phi1e, where);
    check_signal("PHI2", phi2, want.phi2, where);
    check_signal("PHI2E", phi2e, want.phi2e, where);
    check_signal("RST", rst, want.rst, where);
    check_signal("SAMPLE", sample, want.sample, where);
  endtask

  task automatic check_rule(logic held, string rule);
    checks = checks + 1;
    if (held !== 1'b1) begin
      failures = failures + 1;
      if (failures <= REPORTED)
        $display("FAIL at %0.3f ns, edge %0d since release: %s", $realtime, edges_since_release, rule);
    end
  endtask

  // SAMPLE TIMING
  // Only what moves while PD is low is timed here, because PD takes every output low at once.
  int sample_moved_edge = -1;
  int phases_moved_edge = -1;
  int sample_fell_edge = -1;  // -1 once PHI1 has fallen after it
  int phi1_fell_edge = -1;

  always @(sample)
    if (pd === 1'b0) begin
      sample_moved_edge = clock_edges;
      if (sample === 1'b0) sample_fell_edge = clock_edges;
      check_rule($realtime - last_edge_at <= OUTPUT_SETTLE, "SAMPLE moved between CLK edges");
    end

  always @(phi1 or phi1e or phi2 or phi2e)
    if (pd === 1'b0) phases_moved_edge = clock_edges;

  always @(negedge phi1)
    if (pd === 1'b0) phi1_fell_edge = clock_edges;
    else sample_fell_edge = -1;

  // The outputs that one event moves change in successive delta cycles, so the
  // window is judged once they have all settled.
  always @(sample or phi1 or phi1e or rst)
    fork
      begin
        #(OUTPUT_SETTLE);
        check_rule(sample === 1'b0 || (phi1 === 1'b1 && phi1e === 1'b1 && rst === 1'b0),
                   $sformatf("SAMPLE is %b with PHI1 %b, PHI1E %b and RST %b", sample, phi1, phi1e, rst));
      end
    join_none

  always @(posedge clk) begin
    #(CHECK_DELAY);
    check_outputs("after CLK");
    check_rule(sample_moved_edge != clock_edges || phases_moved_edge != clock_edges,
               "SAMPLE moved on the same CLK edge as a phase");
    if (phi1_fell_edge == clock_edges) begin
      if (sample_fell_edge >= 0)
        check_rule(sample_fell_edge < clock_edges, "SAMPLE fell less than one CLK period before PHI1");
      sample_fell_edge = -1;
    end
  end

  always @(posedge clk)
    if (clock_edges > MAX_EDGES) begin
      failures = failures + 1;
      $display("FAIL at %0.3f ns: stimulus still running after %0d CLK edges", $realtime, MAX_EDGES);
      report();
    end

  // STIMULUS
  function automatic int edge_of(int period, int count);
    return FIRST_PHI1_EDGE + period * PERIOD_COUNTS + count;
  endfunction

  task automatic assert_pd(string where);
    pd = 1'b1;
    #(PD_SETTLE);
    check_outputs(where);
  endtask

  // Period 0 starts with the first PHI1 after release, and RST falls late in period 1.
  task automatic power_down(int period, int count, real assert_at, int held_edges, real release_at);
    wait (edges_since_release == edge_of(period, count));
    #(assert_at);
    assert_pd("PD asserted");
    repeat (held_edges) @(posedge clk);
    #(release_at);
    pd = 1'b0;
  endtask

  task automatic pd_pulse(int period, int count, real assert_at, real width);
    wait (edges_since_release == edge_of(period, count));
    #(assert_at);
    assert_pd("PD pulse");
    #(width - PD_SETTLE);
    pd = 1'b0;
  endtask

  task automatic report();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "phase generator outputs differ from the reference model");
    $finish;
  endtask

  initial begin
    // POWER-UP WITH PD HIGH
    assert_pd("power-up");
    repeat (4) @(posedge clk);
    #(MID_CYCLE) pd = 1'b0;

    // POWER-DOWN ACROSS A PERIOD
    //         period  count  asserted at              held  released at
    power_down(2,      6,     MID_CYCLE,               2,    MID_CYCLE);
    power_down(2,      12,    NEAR_EDGE,               1,    CLK_PERIOD - NEAR_EDGE);
    power_down(2,      13,    CLK_PERIOD - NEAR_EDGE,  3,    NEAR_EDGE);
    power_down(2,      14,    MID_CYCLE,               1,    CLK_PERIOD - NEAR_EDGE);
    power_down(2,      15,    CLK_PERIOD - NEAR_EDGE,  2,    NEAR_EDGE);
    power_down(2,      22,    NEAR_EDGE,               2,    MID_CYCLE);
    power_down(2,      28,    CLK_PERIOD - NEAR_EDGE,  1,    NEAR_EDGE);
    power_down(2,      30,    MID_CYCLE,               1,    CLK_PERIOD - NEAR_EDGE);
    power_down(2,      31,    CLK_PERIOD - NEAR_EDGE,  2,    MID_CYCLE);
    power_down(3,      0,     NEAR_EDGE,               1,    MID_CYCLE);

    // POWER-DOWN WHILE RST IS HIGH
    power_down(0,      20,    MID_CYCLE,               1,    MID_CYCLE);
    power_down(1,      30,    CLK_PERIOD - NEAR_EDGE,  2,    CLK_PERIOD - NEAR_EDGE);

    // SHORT PD PULSES
    // The first falls between two edges, the second spans one.
    pd_pulse(2, 4, MID_CYCLE, SHORT_PULSE);
    pd_pulse(2, 29, CLK_PERIOD - NEAR_EDGE, 2 * NEAR_EDGE);

    // FREE RUN
    wait (edges_since_release == edge_of(6, 0));
    report();
  end

endmodule
