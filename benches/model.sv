`timescale 1ns / 1ps

module model_bench #(
  parameter PARAMS = ""
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = 1.0;
  localparam real REFERENCE_HZ = 10e3;
  localparam real SETTLE_NS = 1000.0;
  localparam real WINDOW_NS = 2000.0;
  localparam real SIGNAL_V = 0.01;
  localparam real RIPPLE_HZ = 1e6;
  localparam real RIPPLE_V = 0.01;
  localparam int BISECTIONS = 12;

  // coarse frequencies of the -3 dB search
  localparam int COARSE = 14;
  real coarse_hz[COARSE] = '{1e6, 2e6, 3e6, 5e6, 7e6, 10e6, 14e6, 20e6, 28e6, 40e6, 56e6, 80e6, 110e6, 160e6};

  real vdd, vref, vmid, inp, inn;
  logic ldo_en, core_en, clamp;
  real outp, outn, vdda;

  real supply, reference, middle;
  real ldo_on_ns, release_ns, sleep_ns, footer_off_ns;

  // stimulus
  real signal_hz = 0.0;
  real signal_v = 0.0;
  real offset_v = 0.0;
  real ripple_v = 0.0;

  // correlation against the stimulus frequency
  bit  correlating = 1'b0;
  real correlate_hz;
  int  samples;
  real out_cos, out_sin, in_cos, in_sin, supply_cos, supply_sin;
  real out_now;

  umbra_drive_model #(.PARAMS(PARAMS), .STEP_NS(STEP_NS)) dut (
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

  function automatic real plusarg(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model_bench: +%s= is not given", name);
    return value;
  endfunction

  // inputs move and outputs are read half a step after each model update
  initial begin
    #(STEP_NS / 2.0);
    forever begin
      real phase;
      phase = 2.0 * PI * signal_hz * $realtime * 1e-9;
      inp = vmid + (offset_v + signal_v * $sin(phase)) / 2.0;
      inn = vmid - (offset_v + signal_v * $sin(phase)) / 2.0;
      vdd = supply + ripple_v * $sin(2.0 * PI * RIPPLE_HZ * $realtime * 1e-9);
      out_now = outp - outn;
      if (correlating) begin
        phase = 2.0 * PI * correlate_hz * $realtime * 1e-9;
        out_cos += out_now * $cos(phase);
        out_sin += out_now * $sin(phase);
        in_cos += (inp - inn) * $cos(phase);
        in_sin += (inp - inn) * $sin(phase);
        supply_cos += vdd * $cos(phase);
        supply_sin += vdd * $sin(phase);
        samples++;
      end
      #(STEP_NS);
    end
  end

  // sums over whole periods of frequency, at least window_ns long
  task automatic correlate(input real frequency, input real window_ns);
    real period_ns;
    int periods;
    int count;
    period_ns = 1e9 / frequency;
    periods = $ceil(window_ns / period_ns);
    count = $rtoi(periods * period_ns / STEP_NS + 0.5);
    out_cos = 0.0;
    out_sin = 0.0;
    in_cos = 0.0;
    in_sin = 0.0;
    supply_cos = 0.0;
    supply_sin = 0.0;
    correlate_hz = frequency;
    samples = 0;
    correlating = 1'b1;
    wait (samples == count);
    correlating = 1'b0;
  endtask

  // differential gain at one frequency
  task automatic measure_gain(input real frequency, output real gain);
    signal_hz = frequency;
    signal_v = SIGNAL_V;
    #(SETTLE_NS);
    correlate(frequency, WINDOW_NS);
    gain = $sqrt(out_cos ** 2 + out_sin ** 2) / $sqrt(in_cos ** 2 + in_sin ** 2);
  endtask

  initial begin
    real final_v;
    int band_exit;
    real wake_out[$];
    real reference_gain;
    real gain;
    real low_hz;
    real high_hz;
    real middle_hz;
    real bandwidth_hz;
    real gain_at_ripple;
    real rejection_db;
    bit found;

    supply = plusarg("vdd");
    reference = plusarg("vref");
    middle = plusarg("vmid");
    ldo_on_ns = plusarg("ldo_on_ns");
    release_ns = plusarg("release_ns");
    sleep_ns = plusarg("sleep_ns");
    footer_off_ns = plusarg("footer_off_ns");
    vdd = supply;
    vref = reference;
    vmid = middle;
    inp = middle;
    inn = middle;

    // wake with 100 mV across the sources, at the timing of the wake deck
    ldo_en = 1'b0;
    core_en = 1'b0;
    clamp = 1'b1;
    offset_v = 0.1;
    #(ldo_on_ns);
    ldo_en = 1'b1;
    core_en = 1'b1;
    #(release_ns - ldo_on_ns);
    clamp = 1'b0;
    repeat ($rtoi((sleep_ns - release_ns) / STEP_NS)) begin
      #(STEP_NS);
      wake_out.push_back(out_now);
    end

    // final value over the last 200 ns, then the last exit from the 0.5 % band
    final_v = 0.0;
    for (int i = wake_out.size() - 200; i < wake_out.size(); i++) final_v += wake_out[i] / 200.0;
    band_exit = 0;
    foreach (wake_out[i])
      if (wake_out[i] - final_v > 0.005 * final_v || final_v - wake_out[i] > 0.005 * final_v) band_exit = i + 1;
    $display("model_final_v = %.6g", final_v);
    $display("model_settle_ns = %.6g", band_exit * STEP_NS);

    // to sleep, footer one period after the clamps
    clamp = 1'b1;
    ldo_en = 1'b0;
    #(footer_off_ns - sleep_ns);
    core_en = 1'b0;

    // awake again for the sine bursts
    offset_v = 0.0;
    ldo_en = 1'b1;
    core_en = 1'b1;
    #(release_ns - ldo_on_ns);
    clamp = 1'b0;

    // closed-loop -3 dB point against the gain at 10 kHz
    measure_gain(REFERENCE_HZ, reference_gain);
    $display("model_gain_db = %.6g", 20.0 * $log10(reference_gain));
    found = 1'b0;
    low_hz = REFERENCE_HZ;
    high_hz = 0.0;
    foreach (coarse_hz[i]) begin
      if (!found) begin
        measure_gain(coarse_hz[i], gain);
        if (gain < reference_gain / $sqrt(2.0)) begin
          high_hz = coarse_hz[i];
          found = 1'b1;
        end else begin
          low_hz = coarse_hz[i];
        end
      end
    end
    if (!found) $fatal(1, "model_bench: the gain does not fall 3 dB below %g Hz", coarse_hz[COARSE - 1]);
    repeat (BISECTIONS) begin
      middle_hz = $sqrt(low_hz * high_hz);
      measure_gain(middle_hz, gain);
      if (gain < reference_gain / $sqrt(2.0)) high_hz = middle_hz;
      else low_hz = middle_hz;
    end
    bandwidth_hz = $sqrt(low_hz * high_hz);
    $display("model_bw_hz = %.6g", bandwidth_hz);

    // 10 mV at 1 MHz on vdd, quiet inputs, referred to the input by the gain at 1 MHz
    measure_gain(RIPPLE_HZ, gain_at_ripple);
    signal_v = 0.0;
    ripple_v = RIPPLE_V;
    #(SETTLE_NS);
    correlate(RIPPLE_HZ, WINDOW_NS);
    rejection_db = 20.0 * $log10($sqrt(supply_cos ** 2 + supply_sin ** 2) * gain_at_ripple /
                                 $sqrt(out_cos ** 2 + out_sin ** 2));
    $display("model_gain_1mhz = %.6g", gain_at_ripple);
    $display("model_psrr_db = %.6g", rejection_db);
    $finish;
  end

endmodule
