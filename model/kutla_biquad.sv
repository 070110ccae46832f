// Real-number model of kutla_biquad, two charge-transfer integrators in one loop.
`timescale 1ns / 1fs

package kutla_parameters;

  // Every parameter reaches the model as a plusarg, and one that is missing is fatal.
  function automatic real required(input string name);
    string text;
    real value;
    if (!$value$plusargs({name, "=%s"}, text) || $sscanf(text, "%g", value) != 1)
      $fatal(1, "parameter +%s= is missing or not a number", name);
    return value;
  endfunction

  function automatic string required_text(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text) || text == "")
      $fatal(1, "parameter +%s= is missing", name);
    return text;
  endfunction

endpackage

module kutla_biquad (
    input  logic phi1,
    input  logic phi1e,
    input  logic phi2,
    input  logic phi2e,
    input  logic rst,
    input  logic sample,
    input  real  vin,   // V, differential
    output real  v1,    // V, differential, at the last phase edge
    output real  vout,  // V, differential, at the last phase edge
    output real  adc    // VOUT as the ADC takes it when SAMPLE falls
);

  import kutla_parameters::*;

  // Voltages are differential and capacitances per side, so each integrator is solved
  // as its half circuit. The CMFB and the common modes are not modelled.

  localparam real TWO_PI = 6.283185307179586;
  localparam real LN2 = 0.6931471805599453;
  localparam int LOWEST_OCTAVE = -2;  // flicker sections from 0.25 Hz
  localparam int SECTIONS = 16;  // to 8 kHz

  // CAPACITORS, F PER SIDE
  real c1, c4, ca, c2, c6, cb;
  real c_adc;  // ADC sampler, on VOUT while SAMPLE is high
  real c_virtual[1:2];  // wiring and OTA input on the virtual ground
  real c_output[1:2];  // wiring, CMFB Cc and CO on the output
  real c_sense[1:2];  // CMFB Cs, on the output while the integrator holds

  // OTAS
  real gm[1:2];  // S
  real tail[1:2];  // A
  real gain_inverse_0[1:2], gain_inverse_1[1:2], gain_inverse_2[1:2];  // 1/A(V) = g0 + g1 V + g2 V^2
  real white[1:2];  // V^2/Hz, input-referred
  real flicker[1:2];  // V^2, input-referred density F/f

  // NOISE
  real sample_rate;
  real noise_scale;  // 1 with the noise sources on, 0 without
  real noise_c1, noise_c4, noise_c2, noise_c6;  // V rms, differential, sampled by each branch
  real noise_hold;  // V rms, differential, OTA2's wideband noise that the ADC takes at SAMPLE's fall
  integer seed;

  // INTEGRATOR STATE
  real c_int[1:2];  // integrating capacitor
  real c_ground[1:2];  // everything else on the virtual ground at present
  real c_load[1:2];  // everything on the output at present
  real charge[1:2];  // on the plates of the virtual ground
  real v_start[1:2], v_final[1:2], t_start[1:2];
  real tau[1:2], slew_rate[1:2];
  real ota_noise[1:2];  // V, input-referred, drawn at each transfer
  real flicker_state[1:2][0:SECTIONS-1];

  // BRANCH CHARGES
  // Each is the charge on the top plate when the top plate opens, from the bottom plate's voltage.
  real q_c1, q_c4, q_c2, q_c6;

  real t;

  // PARAMETERS
  initial begin
    c1 = required("c1");
    c4 = required("c4");
    ca = required("ca");
    c2 = required("c2");
    c6 = required("c6");
    cb = required("cb");
    c_adc = required("c_adc");
    sample_rate = required("sample_rate");
    noise_scale = required("noise");
    noise_c1 = required("noise_c1");
    noise_c4 = required("noise_c4");
    noise_c2 = required("noise_c2");
    noise_c6 = required("noise_c6");
    noise_hold = required("noise_hold");
    seed = $rtoi(required("seed"));
    for (int i = 1; i <= 2; i++) read_integrator(i, required("gain_swing"));

    c_int[1] = ca;
    c_int[2] = cb;
    for (int i = 1; i <= 2; i++) begin
      c_ground[i] = c_virtual[i];
      c_load[i] = c_output[i];
      clear(i);
      for (int k = 0; k < SECTIONS; k++) flicker_state[i][k] = $sqrt(flicker[i] * LN2) * gauss();
    end
    q_c1 = 0.0;
    q_c4 = 0.0;
    q_c2 = 0.0;
    q_c6 = 0.0;
    adc = 0.0;
    v1 = 0.0;
    vout = 0.0;
  end

  // The gain falls towards both ends of the swing. 1/A is taken as a parabola through the
  // three measured points, at -swing, 0 and +swing differential.
  task automatic read_integrator(input int i, input real swing);
    string name;
    real low, mid, high;
    name = $sformatf("int%0d", i);
    c_virtual[i] = required({name, "_c_virtual"});
    c_output[i] = required({name, "_c_output"});
    c_sense[i] = required({name, "_c_sense"});
    gm[i] = required({name, "_gm"});
    tail[i] = required({name, "_tail"});
    white[i] = required({name, "_white"});
    flicker[i] = required({name, "_flicker"});
    low = 10.0 ** (-required({name, "_a0_low_db"}) / 20.0);
    mid = 10.0 ** (-required({name, "_a0_mid_db"}) / 20.0);
    high = 10.0 ** (-required({name, "_a0_high_db"}) / 20.0);
    gain_inverse_0[i] = mid;
    gain_inverse_1[i] = (high - low) / (2.0 * swing);
    gain_inverse_2[i] = (high + low - 2.0 * mid) / (2.0 * swing * swing);
  endtask

  // OTA
  // 1/A at output V, and the input error voltage that holds the output at V.
  function automatic real gain_inverse(input int i, input real v);
    return gain_inverse_0[i] + gain_inverse_1[i] * v + gain_inverse_2[i] * v * v;
  endfunction

  function automatic real error_voltage(input int i, input real v);
    return gain_inverse_0[i] * v + gain_inverse_1[i] * v * v / 2.0 + gain_inverse_2[i] * v * v * v / 3.0;
  endfunction

  // NOISE SOURCES
  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // The in-band OTA noise is white over 0 to fs/2 plus 1/f, built from one first-order
  // section an octave, each of variance F ln 2, so the sections sum to F/f between them.
  task automatic draw_ota_noise(input int i);
    real pole, total;
    total = $sqrt(white[i] * sample_rate / 2.0) * gauss();
    for (int k = 0; k < SECTIONS; k++) begin
      pole = $exp(-TWO_PI * 2.0 ** (k + LOWEST_OCTAVE) / sample_rate);
      flicker_state[i][k] = pole * flicker_state[i][k] + $sqrt((1.0 - pole * pole) * flicker[i] * LN2) * gauss();
      total += flicker_state[i][k];
    end
    ota_noise[i] = noise_scale * total;
  endtask

  // NODES
  function automatic real now();
    return $realtime * 1.0e-9;
  endfunction

  // Icarus gives $isunknown of a concatenation as 1 even when every bit is known, so the
  // reduction XOR, which is x where any bit is x or z, tells instead.
  function automatic logic known();
    return (^{phi1, phi1e, phi2, phi2e, rst, sample}) !== 1'bx;
  endfunction

  // INT1 transfers in PHI1 into C2's load, and its CMFB's Cs joins V1 in PHI2. INT2 transfers
  // in PHI2 into C4's load, and in PHI1 VOUT carries C6 and CMFB2's Cs, and the ADC's sampler
  // while SAMPLE is high.
  function automatic real ground_capacitance(input int i);
    if (i == 1) return c_virtual[1] + (phi1 ? c1 + c4 : 0.0);
    return c_virtual[2] + (phi2 ? c2 + c6 : 0.0);
  endfunction

  function automatic real load_capacitance(input int i);
    if (i == 1) return c_output[1] + (phi1 ? c2 : 0.0) + (phi2 ? c_sense[1] : 0.0);
    return c_output[2] + (phi2 ? c4 : 0.0) + (phi1 ? c6 + c_sense[2] : 0.0) + (sample ? c_adc : 0.0);
  endfunction

  function automatic real virtual_ground(input int i, input real v);
    return (charge[i] + c_int[i] * v) / (c_int[i] + c_ground[i]);
  endfunction

  // SETTLING
  // The OTA slews at tail/C_L,eff while the step it must make exceeds slew_rate tau, and then
  // settles as one pole.
  function automatic real level(input int i, input real at);
    real elapsed, step, linear, slewing;
    elapsed = at - t_start[i];
    step = v_final[i] - v_start[i];
    linear = slew_rate[i] * tau[i];
    if ((step < 0 ? -step : step) <= linear) return v_final[i] - step * $exp(-elapsed / tau[i]);
    slewing = ((step < 0 ? -step : step) - linear) / slew_rate[i];
    if (elapsed < slewing) return v_start[i] + (step < 0 ? -1.0 : 1.0) * slew_rate[i] * elapsed;
    return v_final[i] - (step < 0 ? -1.0 : 1.0) * linear * $exp(-(elapsed - slewing) / tau[i]);
  endfunction

  // The settled output leaves exactly the OTA's error voltage, plus its noise, across its
  // input: c_int V + (c_int + c_ground)(e(V) + noise) + charge = 0, solved by Newton.
  task automatic settle(input int i);
    real total, beta, v, residual, effective;
    total = c_int[i] + c_ground[i];
    beta = c_int[i] / total;
    v = v_start[i];
    repeat (8) begin
      residual = c_int[i] * v + total * (error_voltage(i, v) + ota_noise[i]) + charge[i];
      v -= residual / (c_int[i] + total * gain_inverse(i, v));
    end
    v_final[i] = v;
    effective = c_load[i] + (1.0 - beta) * c_int[i];
    tau[i] = effective / (gm[i] * (beta + gain_inverse(i, v)));
    slew_rate[i] = tail[i] / effective;
  endtask

  task automatic clear(input int i);
    charge[i] = 0.0;
    v_start[i] = 0.0;
    v_final[i] = 0.0;
    t_start[i] = now();
    tau[i] = 1.0;
    slew_rate[i] = 1.0;
    ota_noise[i] = 0.0;
  endtask

  // CHARGE TRANSFER
  // A phase edge moves capacitors on or off the two nodes of integrator i. A capacitor that
  // leaves takes its charge with it; a branch joins the virtual ground with the charge it
  // sampled (q_branch), and a load joins the output empty, as the ADC's sampler does from its
  // reset to VCM. The charge on each node then sets both nodes at once, and the OTA settles
  // from there. RST holds the zero state.
  task automatic rearrange(input int i, input real at, input real q_branch);
    real v, x, q_out, ground, load, total, det;
    v = level(i, at);
    x = virtual_ground(i, v);
    ground = ground_capacitance(i);
    load = load_capacitance(i);
    q_out = c_load[i] * v + c_int[i] * (v - x);

    if (ground < c_ground[i]) charge[i] -= (c_ground[i] - ground) * x;
    if (load < c_load[i]) q_out -= (c_load[i] - load) * v;
    charge[i] += q_branch;
    c_ground[i] = ground;
    c_load[i] = load;

    total = c_int[i] + ground;
    det = (load + c_int[i]) * total - c_int[i] * c_int[i];
    v_start[i] = (q_out * total + c_int[i] * charge[i]) / det;
    t_start[i] = at;
    settle(i);
    if (rst) clear(i);
  endtask

  task automatic show(input real at);
    v1 = level(1, at);
    vout = level(2, at);
  endtask

  // A phase edge rearranges the integrator whose phase it is, with the charge that arrives
  // on its virtual ground, and then the other one, whose loads change with the same edge.
  task automatic phase_edge(input int i, input real at, input real q_branch);
    rearrange(i, at, q_branch);
    rearrange(3 - i, at, 0.0);
    show(at);
  endtask

  // PHI1 RISES
  // INT1 takes the charges of C1 and C4 with a new noise draw. VOUT takes C6 and CMFB2's Cs.
  always @(posedge phi1) if (known()) begin
    t = now();
    draw_ota_noise(1);
    phase_edge(1, t, q_c1 + q_c4);
  end

  // PHI1E FALLS
  // C2 keeps V1 and C6 keeps VOUT, crossed.
  always @(negedge phi1e) if (known()) begin
    t = now();
    q_c2 = -c2 * (level(1, t) + noise_scale * noise_c2 * gauss());
    q_c6 = -c6 * (-level(2, t) + noise_scale * noise_c6 * gauss());
  end

  // SAMPLE RISES
  // The sampler joins VOUT, which INT2 settles again from the kick.
  always @(posedge sample) if (known()) begin
    t = now();
    rearrange(2, t, 0.0);
    show(t);
  end

  // SAMPLE FALLS
  // The ADC takes VOUT, and the sampler leaves with its charge.
  always @(negedge sample) if (known()) begin
    t = now();
    adc = level(2, t) + noise_scale * noise_hold * gauss();
    rearrange(2, t, 0.0);
    show(t);
  end

  // PHI1 FALLS
  // INT1 holds, and its branches leave with their charge.
  always @(negedge phi1) if (known()) begin
    t = now();
    phase_edge(1, t, 0.0);
  end

  // PHI2 RISES
  // INT2 takes the charges of C2 and C6 with a new noise draw. V1 takes CMFB1's Cs.
  always @(posedge phi2) if (known()) begin
    t = now();
    draw_ota_noise(2);
    phase_edge(2, t, q_c2 + q_c6);
  end

  // PHI2E FALLS
  // C1 keeps VIN and C4 keeps VOUT, crossed.
  always @(negedge phi2e) if (known()) begin
    t = now();
    q_c1 = -c1 * (vin + noise_scale * noise_c1 * gauss());
    q_c4 = -c4 * (-level(2, t) + noise_scale * noise_c4 * gauss());
  end

  // PHI2 FALLS
  always @(negedge phi2) if (known()) begin
    t = now();
    phase_edge(2, t, 0.0);
  end

endmodule
