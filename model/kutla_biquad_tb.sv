// Testbench of the real-number model, clocked through the chip's own phase generator.
`timescale 1ns / 1fs

module kutla_biquad_tb;

  import kutla_parameters::*;

  localparam real TWO_PI = 6.283185307179586;
  localparam real CLOCK_PERIOD = 976.5625;  // ns, 1.024 MHz
  localparam real CLOCK_EDGE = 20.0;  // ns, bench clock edges, taken at their end
  localparam real PD_EDGE = 5.0;  // ns
  localparam real RAMP = 100.0;  // ns, rise of the input step

  logic clk = 1'b1;
  logic pd = 1'b0;
  logic phi1, phi1e, phi2, phi2e, rst, sample;
  real vin = 0.0;
  real v1, vout, adc;

  string stimulus, record;
  real pd_fall, stop_time;
  real step_time, step_low, step_high;  // s, V, V
  real tone_amplitude, tone_frequency;  // V, Hz
  real rst_fall = -1.0;  // ns
  integer file;

  phasegen phases (
      .clk(clk), .pd(pd), .phi1(phi1), .phi1e(phi1e), .phi2(phi2), .phi2e(phi2e), .rst(rst),
      .sample(sample)
  );
  kutla_biquad dut (
      .phi1(phi1), .phi1e(phi1e), .phi2(phi2), .phi2e(phi2e), .rst(rst), .sample(sample),
      .vin(vin), .v1(v1), .vout(vout), .adc(adc)
  );

  // STIMULUS
  function automatic real source(input real at);
    if (stimulus == "step") begin
      if (at < step_time) return step_low;
      if (at < step_time + RAMP * 1.0e-9) return step_low + (step_high - step_low) * (at - step_time) / (RAMP * 1.0e-9);
      return step_high;
    end
    return tone_amplitude * $sin(TWO_PI * tone_frequency * at);
  endfunction

  initial begin
    stimulus = required_text("stimulus");
    record = required_text("record");
    pd_fall = required("pd_fall");
    stop_time = required("stop_time");
    if (stimulus == "step") begin
      step_time = required("step_time");
      step_low = required("step_low");
      step_high = required("step_high");
    end else if (stimulus == "tone") begin
      tone_amplitude = required("tone_amplitude");
      tone_frequency = required("tone_frequency");
    end else begin
      $fatal(1, "stimulus %s is neither step nor tone", stimulus);
    end
    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "cannot write %s", record);
    $fdisplay(file, "time since_rst vin v1 vout");

    // PD rises after time zero, so the phase generator sees an edge and starts from its reset.
    #1 pd = 1'b1;
    #(pd_fall * 1.0e9 + PD_EDGE / 2.0 - 1.0) pd = 1'b0;
    #(stop_time * 1.0e9 - $realtime);
    $fclose(file);
    $finish;
  end

  // BENCH CLOCK
  // The clock starts high and the phase generator takes each edge at its end, 20 ns past each
  // whole period, as in the transistor benches.
  initial begin
    #(CLOCK_PERIOD / 2.0 + CLOCK_EDGE);
    forever begin
      clk = 1'b0;
      #(CLOCK_PERIOD / 2.0);
      clk = 1'b1;
      #(CLOCK_PERIOD / 2.0);
    end
  end

  // INPUT
  // The phases move only on clock edges, so the source is updated there, ahead of them.
  always @(clk) vin = source($realtime * 1.0e-9);

  // ADC RECORD
  always @(negedge rst) rst_fall = $realtime;

  always @(negedge sample) if (rst === 1'b0 && rst_fall >= 0.0) begin : adc_sample
    real at;
    at = $realtime;
    #1;  // the model has taken its sample
    $fdisplay(file, "%.12e %.12e %.12e %.12e %.12e", at * 1.0e-9, (at - rst_fall) * 1.0e-9,
              source(at * 1.0e-9), v1, adc);
  end

endmodule
