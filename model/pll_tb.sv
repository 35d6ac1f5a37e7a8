// Loop model testbench: preset start and a reference phase step

`timescale 1ns/1fs

module pll_tb;

  logic       reference = 0;
  logic       en = 1;
  logic       preset = 0;
  logic [3:0] band = 0;
  logic       fb, f16;
  real        vctrl, frequency;

  string  edges;
  integer code, step_cycle, cycles, record, n, hold;
  real    vctrl_start, start_cycles, first_ns, period_ns, step_ps, edge_ns;
  real    modulation_ps = 0.0;
  real    modulation_cycles = 1.0;
  integer modulation_start = 0;

  // Read the run's settings
  initial begin
    if (!$value$plusargs("edges=%s", edges)) $fatal(1, "pll_tb: +edges= missing");
    if (!$value$plusargs("code=%d", code)) $fatal(1, "pll_tb: +code= missing");
    if (!$value$plusargs("vctrl=%f", vctrl_start)) $fatal(1, "pll_tb: +vctrl= missing");
    if (!$value$plusargs("start_cycles=%f", start_cycles)) $fatal(1, "pll_tb: +start_cycles= missing");
    if (!$value$plusargs("first_ns=%f", first_ns)) $fatal(1, "pll_tb: +first_ns= missing");
    if (!$value$plusargs("period_ns=%f", period_ns)) $fatal(1, "pll_tb: +period_ns= missing");
    if (!$value$plusargs("step_ps=%f", step_ps)) $fatal(1, "pll_tb: +step_ps= missing");
    if (!$value$plusargs("step_cycle=%d", step_cycle)) $fatal(1, "pll_tb: +step_cycle= missing");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "pll_tb: +cycles= missing");
    if ($value$plusargs("preset=%d", hold)) preset = hold != 0;
    if ($value$plusargs("modulation_ps=%f", modulation_ps)) begin
      if (!$value$plusargs("modulation_cycles=%f", modulation_cycles) || modulation_cycles < 2.0)
        $fatal(1, "pll_tb: +modulation_cycles= of at least 2 needed with +modulation_ps=");
      if (!$value$plusargs("modulation_start=%d", modulation_start))
        $fatal(1, "pll_tb: +modulation_start= needed with +modulation_ps=");
    end
  end

  pll_model dut (
    .reference(reference), .en(en), .preset(preset), .band(band),
    .fb(fb), .f16(f16), .vctrl(vctrl), .frequency(frequency)
  );

  // Record every rising edge of both clocks
  always @(posedge reference) $fwrite(record, "reference %.6f\n", $realtime);
  always @(posedge fb) $fwrite(record, "feedback %.6f\n", $realtime);

  // Preset the filter, then run the reference with its step and its sinusoidal phase modulation
  initial begin
    #0;
    record = $fopen(edges, "w");
    if (record == 0) $fatal(1, "pll_tb: cannot write %s", edges);
    band = code;
    wait (dut.ready);
    dut.initialize(vctrl_start, vctrl_start, start_cycles);
    for (n = 0; n < cycles; n++) begin
      edge_ns = first_ns + n * period_ns - (n >= step_cycle ? step_ps * 1e-3 : 0.0);
      if (n >= modulation_start)
        edge_ns -= modulation_ps * 1e-3 * $sin(2.0 * 3.14159265358979 * (n - modulation_start) / modulation_cycles);
      #(edge_ns - $realtime) reference = 1;
      #(period_ns / 2.0) reference = 0;
    end
    $fwrite(record, "end\n");
    $fclose(record);
    $finish;
  end

endmodule
