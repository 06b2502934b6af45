`timescale 1ns / 1ps

module umbra_seq_reset_tb;

  localparam real PERIOD = 100.0;
  localparam int RESET_CYCLES = 3;
  localparam int RUN_CYCLES = 200;

  logic clk = 1'bx;
  logic en = 1'bx;
  logic rst_n;
  logic ldo_en;
  logic core_en;
  logic clamp;
  logic ready;

  int seed = 11;
  int passed = 0;
  int failed = 0;
  int unknowns = 0;
  bit checking = 1'b0;

  umbra_seq dut (
    .clk     (clk),
    .en      (en),
    .rst_n   (rst_n),
    .ldo_en  (ldo_en),
    .core_en (core_en),
    .clamp   (clamp),
    .ready   (ready)
  );

  function automatic int random_below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  function automatic logic random_level();
    case (random_below(3))
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  task automatic check_known(input string phase);
    // reduction xor, because Icarus gets $isunknown wrong on a concatenation
    if ((^{ldo_en, core_en, clamp, ready}) === 1'bx) begin
      failed++;
      unknowns++;
      if (failed <= 10)
        $display("FAIL at %0.1f ns: unknown output %s (ldo_en %b core_en %b clamp %b ready %b)",
                 $realtime, phase, ldo_en, core_en, clamp, ready);
    end else begin
      passed++;
    end
  endtask

  // every output change is checked as well as the periodic samples
  always @(ldo_en or core_en or clamp or ready)
    if (checking) #0 check_known("on change");

  initial begin
    rst_n = 1'b0;

    // clock and en unknown, then random, with rst_n held low
    #(PERIOD * 0.5);
    checking = 1'b1;
    check_known("with clk and en unknown");
    repeat (RESET_CYCLES * 8) begin
      #(random_below(25) + 1);
      clk = random_level();
      en = random_level();
      #1 check_known("with clk and en random");
    end

    // running clock, en still random
    clk = 1'b0;
    repeat (RESET_CYCLES * 2) begin
      #(PERIOD / 2) clk = ~clk;
      en = random_level();
    end
    check_known("with rst_n held low");
    if (!(ldo_en === 1'b0 && core_en === 1'b0 && clamp === 1'b1 && ready === 1'b0)) begin
      failed++;
      $display("FAIL: outputs not in power-down with rst_n low");
    end

    // released, with en asynchronous but known
    fork
      repeat (RUN_CYCLES * 2) #(PERIOD / 2) clk = ~clk;
      begin
        #(PERIOD * 0.37);
        rst_n = 1'b1;
      end
      repeat (RUN_CYCLES / 4) begin
        #(PERIOD * (random_below(8) + 0.13));
        en = random_below(2);
      end
      repeat (RUN_CYCLES) #(PERIOD) check_known("after release");
    join

    $display("%0d unknown outputs", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
