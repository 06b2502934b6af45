`timescale 1ns / 1ps

module umbra_seq_model_tb #(
  parameter PARAMS = ""
);

  localparam real PERIOD = 100.0;
  localparam real EN_DELAY = 7.0;
  localparam real STEP = 1.0;
  localparam real SUPPLY = 1.8;
  localparam real REFERENCE = 0.9;
  localparam real MIDDLE = 0.7;
  localparam real INPUT_V = 0.1;
  localparam real BAND = 0.005;
  localparam real FINAL_WINDOW = 500.0;
  localparam int CLAMP_CYCLES = 8;
  localparam int READY_CYCLES = 3;

  // en is sampled on two falling edges, so the machine moves on the second rising edge
  localparam int START_EDGE = 2;
  localparam int READY_EDGE = START_EDGE + CLAMP_CYCLES + READY_CYCLES;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic rst_n;
  logic ldo_en;
  logic core_en;
  logic clamp;
  logic ready;
  real  vdd = SUPPLY;
  real  vref = REFERENCE;
  real  vmid = MIDDLE;
  real  inp = MIDDLE + INPUT_V / 2.0;
  real  inn = MIDDLE - INPUT_V / 2.0;
  real  outp;
  real  outn;
  real  vdda;

  int passed = 0;
  int failed = 0;

  umbra_seq sequencer (
    .clk     (clk),
    .en      (en),
    .rst_n   (rst_n),
    .ldo_en  (ldo_en),
    .core_en (core_en),
    .clamp   (clamp),
    .ready   (ready)
  );

  umbra_drive_model #(.PARAMS(PARAMS)) model (
    .vdd     (vdd),
    .vref    (vref),
    .vmid    (vmid),
    .inp     (inp),
    .inn     (inn),
    .ldo_en  (ldo_en),
    .core_en (core_en),
    .clamp   (clamp),
    .outp    (outp),
    .outn    (outn),
    .vdda    (vdda)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.1f ns: %s (ldo_en %b core_en %b clamp %b ready %b, out %.4f V, vdda %.3f V)",
               $realtime, what, ldo_en, core_en, clamp, ready, outp - outn, vdda);
    end
  endtask

  function automatic real rail_swing();
    return model.vdda_active * vref / model.vref_nominal - model.vdda_sleep;
  endfunction

  // the phase names of the sequencer's outputs
  function automatic string phase();
    case ({ldo_en, core_en, clamp, ready})
      4'b0010: return "power-down";
      4'b1110: return "clamped";
      4'b1100: return "settling";
      4'b1101: return "active";
      4'b0110: return "draining";
      default: return "illegal";
    endcase
  endfunction

  // legal output combinations, on every falling clock edge out of reset
  always @(negedge clk)
    if (rst_n === 1'b1 && phase() == "illegal")
      check(1'b0, "illegal output combination");

  // outputs held at vmid while clamped
  always @(negedge clk)
    if (clamp === 1'b1)
      check(outp == vmid && outn == vmid, "outputs away from vmid while clamped");

  // the clamps open only on a rail within 1 % of its level
  always @(negedge clamp)
    if (rst_n === 1'b1)
      check(vdda > model.vdda_sleep + 0.99 * rail_swing(), $sformatf("clamps opened on a rail at %.3f V", vdda));

  // on the way to sleep the footer stays on for one period after the LDO turns off,
  // and the rail has drained through the core by the time it opens
  realtime ldo_off_time = 0;
  always @(negedge ldo_en)
    if (rst_n === 1'b1) begin
      ldo_off_time = $realtime;
      check(clamp === 1'b1 && ready === 1'b0, "ldo_en fell without the clamps and ready");
      check(core_en === 1'b1, "core_en fell with ldo_en");
    end

  always @(negedge core_en)
    if (rst_n === 1'b1) begin
      check($realtime - ldo_off_time > 0.5 * PERIOD && $realtime - ldo_off_time < 1.5 * PERIOD,
            $sformatf("core_en fell %0.1f ns after ldo_en, not one period", $realtime - ldo_off_time));
      check(vdda < model.vdda_sleep + 0.05 * rail_swing(),
            $sformatf("footer opened on an undrained rail at %.3f V", vdda));
    end

  // the output after ready, recorded until en falls
  realtime en_rise = 0;
  realtime ready_rise = -1;
  int ready_rises = 0;
  int clamp_releases = 0;
  real after_ready[$];
  realtime after_ready_time[$];

  always @(posedge ready) begin
    ready_rise = $realtime;
    ready_rises++;
    after_ready.delete();
    after_ready_time.delete();
  end

  always @(negedge clamp) if (rst_n === 1'b1) clamp_releases++;

  initial begin
    #(STEP / 2.0);
    forever begin
      if (ready === 1'b1 && en === 1'b1) begin
        after_ready.push_back(outp - outn);
        after_ready_time.push_back($realtime);
      end
      #(STEP);
    end
  end

  // called as en falls: ready rose within one period of its count, on an output
  // inside 0.5 % of the mean over the last 0.5 us, and stayed inside until then
  task automatic check_settled(input string label);
    real final_v;
    int count;
    int outside;
    final_v = 0.0;
    count = 0;
    outside = 0;
    check(ready_rise > en_rise, {label, ": ready rose"});
    check(ready_rise - en_rise > (READY_EDGE - 1) * PERIOD && ready_rise - en_rise < (READY_EDGE + 1) * PERIOD,
          $sformatf("%s: en to ready %0.1f ns, not %0d periods", label, ready_rise - en_rise, READY_EDGE));
    foreach (after_ready[i])
      if (after_ready_time[i] > $realtime - FINAL_WINDOW) begin
        final_v += after_ready[i];
        count++;
      end
    check(count > 0.9 * FINAL_WINDOW / STEP, $sformatf("%s: ready high for the last 0.5 us before en fell", label));
    if (count > 0) final_v /= count;
    check(final_v > 0.37 && final_v < 0.43, $sformatf("%s: final value %.4f V", label, final_v));
    foreach (after_ready[i])
      if (after_ready[i] - final_v > BAND * final_v || final_v - after_ready[i] > BAND * final_v) outside++;
    check(outside == 0, $sformatf("%s: %0d samples outside 0.5 %% of %.4f V after ready", label, outside, final_v));
  endtask

  task automatic en_after_edge(input logic value);
    @(posedge clk);
    #(EN_DELAY);
    en = value;
    if (value) en_rise = $realtime;
  endtask

  task automatic check_asleep(input string label);
    check(phase() == "power-down", {label, ": power-down"});
    check(outp == vmid && outn == vmid, {label, ": outputs at vmid"});
    check(vdda < model.vdda_sleep + 0.05 * rail_swing(), $sformatf("%s: rail at %.3f V", label, vdda));
  endtask

  // en falls after a number of rising edges of a wake; ready must stay low
  task automatic check_drop(input int edges, input string label, input bit released);
    int rises;
    int releases;
    rises = ready_rises;
    releases = clamp_releases;
    en_after_edge(1'b1);
    repeat (edges) @(posedge clk);
    #(EN_DELAY);
    en = 1'b0;
    repeat (6) @(posedge clk);
    #(PERIOD / 2);
    check(ready_rises == rises, {label, ": ready stayed low"});
    check(clamp_releases - releases == released, $sformatf("%s: %0d clamp releases", label, clamp_releases - releases));
    check_asleep(label);
    #(2000.0);
  endtask

  initial begin
    int rises;
    int releases;

    // reset
    rst_n = 1'b0;
    #(PERIOD * 0.3);
    check(phase() == "power-down", "reset: power-down");
    repeat (3) @(posedge clk);
    #(EN_DELAY);
    rst_n = 1'b1;
    #(1000.0);
    check_asleep("after reset");

    // wake, active, sleep
    en_after_edge(1'b1);
    #(4000.0);
    en_after_edge(1'b0);
    check_settled("wake");
    #(3000.0);
    check_asleep("sleep after active");

    // en falls while clamped, on the last clamped edge, and while settling
    check_drop(START_EDGE + 2, "en fell while clamped", 1'b0);
    check_drop(START_EDGE + CLAMP_CYCLES - 2, "en fell on the last clamped edge", 1'b0);
    check_drop(START_EDGE + CLAMP_CYCLES + 1, "en fell while settling", 1'b1);

    // en toggles faster than the clamped wait
    rises = ready_rises;
    releases = clamp_releases;
    repeat (10) begin
      en_after_edge(1'b1);
      #(250.0);
      en = 1'b0;
      #(250.0);
    end
    repeat (6) @(posedge clk);
    check(ready_rises == rises, "en toggling: ready stayed low");
    check(clamp_releases == releases, "en toggling: clamps held");
    #(2000.0);
    check_asleep("en toggling");

    // a whole wake again
    en_after_edge(1'b1);
    #(4000.0);
    en_after_edge(1'b0);
    check_settled("second wake");
    #(3000.0);
    check_asleep("second sleep");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #(PERIOD * 2000);
    failed++;
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
