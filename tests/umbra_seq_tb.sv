`timescale 1ns / 1ps

module umbra_seq_tb;

  localparam real PERIOD = 100.0;
  localparam real SAMPLE = 20.0;
  localparam real EN_DELAY = 7.0;
  localparam int CLAMP_CYCLES = 8;
  localparam int READY_CYCLES = 3;

  // en is sampled on two falling edges, so the machine moves on the second rising edge
  localparam int START_EDGE = 2;
  localparam int RELEASE_EDGE = START_EDGE + CLAMP_CYCLES;
  localparam int READY_EDGE = RELEASE_EDGE + READY_CYCLES;

  typedef enum {POWER_DOWN, CLAMPED, SETTLING, ACTIVE, DRAINING} phase_t;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic rst_n;
  logic ldo_en;
  logic core_en;
  logic clamp;
  logic ready;

  int passed = 0;
  int failed = 0;
  int illegal = 0;
  int gated_edges = 0;
  bit ready_seen = 1'b0;
  bit clamp_released = 1'b0;
  realtime en_rise;

  umbra_seq dut (
    .clk     (clk),
    .en      (en),
    .rst_n   (rst_n),
    .ldo_en  (ldo_en),
    .core_en (core_en),
    .clamp   (clamp),
    .ready   (ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge dut.clock_gate.GCLK) gated_edges++;
  always @(posedge ready) ready_seen = 1'b1;
  always @(negedge clamp) clamp_released = 1'b1;

  // legal output combinations, checked on every falling clock edge
  always @(negedge clk) begin
    if (rst_n === 1'b1 &&
        !(is_phase(POWER_DOWN) || is_phase(CLAMPED) || is_phase(SETTLING) || is_phase(ACTIVE) ||
          is_phase(DRAINING))) begin
      illegal++;
      $display("illegal outputs at %0.1f ns: ldo_en %b core_en %b clamp %b ready %b",
               $realtime, ldo_en, core_en, clamp, ready);
    end
  end

  function automatic bit is_phase(phase_t phase);
    case (phase)
      POWER_DOWN: return ldo_en === 1'b0 && core_en === 1'b0 && clamp === 1'b1 && ready === 1'b0;
      CLAMPED:    return ldo_en === 1'b1 && core_en === 1'b1 && clamp === 1'b1 && ready === 1'b0;
      SETTLING:   return ldo_en === 1'b1 && core_en === 1'b1 && clamp === 1'b0 && ready === 1'b0;
      ACTIVE:     return ldo_en === 1'b1 && core_en === 1'b1 && clamp === 1'b0 && ready === 1'b1;
      DRAINING:   return ldo_en === 1'b0 && core_en === 1'b1 && clamp === 1'b1 && ready === 1'b0;
      default:    return 1'b0;
    endcase
  endfunction

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.1f ns: %s (ldo_en %b core_en %b clamp %b ready %b)",
               $realtime, what, ldo_en, core_en, clamp, ready);
    end
  endtask

  task automatic check_phase(input phase_t phase, input string what);
    check(is_phase(phase), $sformatf("%s, expected %s", what, phase.name()));
  endtask

  // one clock edge, then settle
  task automatic step();
    @(posedge clk);
    #(SAMPLE);
  endtask

  task automatic steps(input int count);
    repeat (count) step();
  endtask

  task automatic en_after_edge(input logic value);
    @(posedge clk);
    #(EN_DELAY);
    en = value;
    if (value) en_rise = $realtime;
  endtask

  function automatic phase_t wake_phase(input int edge_index);
    if (edge_index < START_EDGE) return POWER_DOWN;
    if (edge_index < RELEASE_EDGE) return CLAMPED;
    if (edge_index < READY_EDGE) return SETTLING;
    return ACTIVE;
  endfunction

  // edges are counted from the first one after en rose
  task automatic check_wake(input string label);
    ready_seen = 1'b0;
    for (int edge_index = 1; edge_index <= READY_EDGE + 2; edge_index++) begin
      step();
      check_phase(wake_phase(edge_index), $sformatf("%s, edge %0d", label, edge_index));
    end
    check(ready_seen, {label, ", ready rose"});
  endtask

  task automatic check_sleep(input string label);
    for (int edge_index = 1; edge_index <= 6; edge_index++) begin
      step();
      if (edge_index < START_EDGE) check_phase(ACTIVE, $sformatf("%s, edge %0d", label, edge_index));
      else if (edge_index == START_EDGE) check_phase(DRAINING, $sformatf("%s, clamp before core_en, edge %0d", label, edge_index));
      else check_phase(POWER_DOWN, $sformatf("%s, edge %0d", label, edge_index));
    end
  endtask

  // en falls just after rising edge drop_edge of a wake and is seen two edges later
  task automatic check_drop(input int drop_edge);
    string label;
    phase_t expected;
    label = $sformatf("en dropped after wake edge %0d", drop_edge);
    clamp_released = 1'b0;
    ready_seen = 1'b0;
    en_after_edge(1'b1);
    for (int edge_index = 1; edge_index <= drop_edge + 6; edge_index++) begin
      step();
      if (edge_index == drop_edge) en = 1'b0;
      if (edge_index <= drop_edge + 1) expected = wake_phase(edge_index);
      else if (edge_index == drop_edge + START_EDGE) expected = DRAINING;
      else expected = POWER_DOWN;
      check_phase(expected, $sformatf("%s, edge %0d", label, edge_index));
    end
    if (drop_edge + START_EDGE <= RELEASE_EDGE) check(!clamp_released, {label, ", clamp held"});
    if (drop_edge + START_EDGE <= READY_EDGE) check(!ready_seen, {label, ", ready stayed low"});
    check_gate_idle(10, label);
  endtask

  task automatic check_gate_idle(input int cycles, input string label);
    int gated_start;
    gated_start = gated_edges;
    steps(cycles);
    check(gated_edges == gated_start, $sformatf("%s, gated clock idle (%0d edges)", label, gated_edges - gated_start));
  endtask

  task automatic assert_reset(input string label);
    @(posedge clk);
    #(PERIOD * 0.3);
    rst_n = 1'b0;
    #2;
    check_phase(POWER_DOWN, {label, ", outputs forced at once"});
    steps(3);
    check_phase(POWER_DOWN, {label, ", held"});
  endtask

  initial begin
    realtime ready_time;
    int gated_start;

    // reset
    rst_n = 1'b0;
    #(PERIOD * 0.3);
    check_phase(POWER_DOWN, "reset");
    steps(3);
    check_phase(POWER_DOWN, "reset held three periods");
    @(posedge clk);
    #(EN_DELAY);
    rst_n = 1'b1;
    check_gate_idle(10, "power-down");
    check_phase(POWER_DOWN, "power-down after reset");

    // wake
    en_after_edge(1'b1);
    gated_start = gated_edges;
    fork
      begin
        @(posedge ready);
        ready_time = $realtime;
      end
      check_wake("wake");
    join
    check(gated_edges > gated_start, "gated clock runs while waking");
    $display("wake: en to ready %0.1f ns", ready_time - en_rise);
    check(ready_time - en_rise > (READY_EDGE - 1) * PERIOD && ready_time - en_rise < (READY_EDGE + 1) * PERIOD,
          "en to ready within one period of the nominal count");
    check_gate_idle(10, "active");
    check_phase(ACTIVE, "active held");

    // sleep
    en_after_edge(1'b0);
    check_sleep("sleep");
    check_gate_idle(10, "asleep");
    check_phase(POWER_DOWN, "asleep held");

    // en dropped during the wake, including on the last clamped and settling edges
    check_drop(1);
    check_drop(START_EDGE);
    check_drop(RELEASE_EDGE - START_EDGE);
    check_drop(RELEASE_EDGE);
    check_drop(READY_EDGE - START_EDGE);

    // reset while clamped, then wake again with en still high
    en_after_edge(1'b1);
    steps(START_EDGE + 2);
    check_phase(CLAMPED, "clamped before reset");
    assert_reset("reset while clamped");
    @(posedge clk);
    #(EN_DELAY);
    rst_n = 1'b1;
    check_wake("wake after reset");

    // reset while active, released with en low
    assert_reset("reset while active");
    en = 1'b0;
    @(posedge clk);
    #(EN_DELAY);
    rst_n = 1'b1;
    check_gate_idle(10, "after reset with en low");
    check_phase(POWER_DOWN, "after reset with en low");

    // en glitch between sampling edges
    ready_seen = 1'b0;
    clamp_released = 1'b0;
    gated_start = gated_edges;
    @(negedge clk);
    #(PERIOD * 0.2);
    en = 1'b1;
    #(PERIOD * 0.4);
    en = 1'b0;
    for (int edge_index = 1; edge_index <= 10; edge_index++) begin
      step();
      check_phase(POWER_DOWN, $sformatf("glitch between sampling edges, edge %0d", edge_index));
    end
    check(gated_edges == gated_start, "glitch between sampling edges, gated clock idle");

    // en glitch across a sampling edge may start a wake, which must fall back
    @(negedge clk);
    #(PERIOD * 0.8);
    en = 1'b1;
    #(PERIOD * 0.4);
    en = 1'b0;
    steps(8);
    check_phase(POWER_DOWN, "glitch across a sampling edge, back in power-down");
    check(!ready_seen && !clamp_released, "glitch across a sampling edge, clamp held and ready low");
    check_gate_idle(10, "glitch across a sampling edge");

    check(illegal == 0, $sformatf("illegal output combinations (%0d)", illegal));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #(PERIOD * 1000);
    failed++;
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
