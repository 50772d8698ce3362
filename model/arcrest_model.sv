`timescale 1ns/1ps

// Arcrest real-number model

module arcrest_model #(
  // Nominal point of the fit
  parameter real temp_nom_c = 27.0,
  parameter real vdd_nom_v = 1.2,

  // VBE1 of Q1 at its working current
  parameter real vbe1_v = 0.620847,
  parameter real vg0_v = 0.979329,
  parameter real vbe1_eta = 3.2603,

  // Delta VBE of the 1:8 pair
  parameter real nf = 1.02346,
  parameter real nf_tc1 = 0.000171453,
  parameter real nf_tc2 = 4.45022e-8,
  parameter real area_ratio = 8.0,

  // Resistor ratios, R3 and its temperature coefficients
  parameter real r3_r1 = 4.44445,
  parameter real r3_r2 = 0.571439,
  parameter real r3_ohm = 164512.0,
  parameter real r_tc1 = 0.000154115,
  parameter real r_tc2 = 3.94327e-7,

  // Collector-substrate leakage of Q2 out of VB
  parameter real sub_leak_a = 5.51449e-14,
  parameter real sub_leak_eg_v = 1.12,

  // M3 over M2 at the working drain voltages
  parameter real leg_ratio = 1.00055,
  parameter real leg_tc = -4.02463e-5,
  parameter real leg_tc2 = 1.14924e-7,

  // Error amplifier input offset, VB above VA
  parameter real vos_v = 7.79236e-5,
  parameter real vos_tc1 = 1.74294e-7,
  parameter real vos_tc2 = 1.2521e-9,

  // VREF against the supply, through the legs' drain voltages
  parameter real line_v_per_v = -0.000974719,
  parameter real line_tc = 4.57069e-5,
  parameter real line_curv = 0.00189445,
  parameter real line_curv_tc = -9.33309e-5,

  // Capacitance on VREF: CF, the M3 drains and the R3 string
  parameter real cref_f = 1.01907e-11,

  // Supply check: the least VDD for a start, over VBE1
  parameter real vdd_min_ratio = 1.21767,

  // Start-up: the injector and the amplifier's sink discharge the PG line, then the detector sets READY
  parameter real pg_cap_f = 5.11095e-12,
  parameter real leg_vsg_v = 0.497373,
  parameter real inj_a = 3.27187e-6,
  parameter real detect_ns = 186.53
) (
  input  real  vdd,
  input  real  temp_c,
  input  logic en,
  input  logic inj_off,
  output real  vref,
  output logic ready);

  localparam real BOLTZMANN_Q = 8.617333262e-5;
  localparam real KELVIN = 273.15;
  localparam real STEP_NS = 10.0;
  localparam real SETTLED_V = 1.0e-7;
  localparam real START_DELAY_NS = pg_cap_f * leg_vsg_v / inj_a * 1.0e9 + detect_ns;

  // Equations of the core

  function automatic real thermal_voltage(input real celsius);
    return BOLTZMANN_Q * (celsius + KELVIN);
  endfunction

  function automatic real vbe1_at(input real celsius);
    real ratio;
    ratio = (celsius + KELVIN) / (temp_nom_c + KELVIN);
    return vg0_v - (vg0_v - vbe1_v) * ratio - vbe1_eta * thermal_voltage(celsius) * $ln(ratio);
  endfunction

  function automatic real dvbe_at(input real celsius);
    real delta;
    delta = celsius - temp_nom_c;
    return (nf + nf_tc1 * delta + nf_tc2 * delta * delta) * thermal_voltage(celsius) * $ln(area_ratio);
  endfunction

  function automatic real vos_at(input real celsius);
    real delta;
    delta = celsius - temp_nom_c;
    return vos_v + vos_tc1 * delta + vos_tc2 * delta * delta;
  endfunction

  function automatic real r3_at(input real celsius);
    real delta;
    delta = celsius - temp_nom_c;
    return r3_ohm * (1.0 + r_tc1 * delta + r_tc2 * delta * delta);
  endfunction

  function automatic real leak_at(input real celsius);
    real kelvin, kelvin_nom;
    kelvin = celsius + KELVIN;
    kelvin_nom = temp_nom_c + KELVIN;
    return sub_leak_a * (kelvin / kelvin_nom) ** 3
           * $exp(sub_leak_eg_v / BOLTZMANN_Q * (1.0 / kelvin_nom - 1.0 / kelvin));
  endfunction

  // VREF = k R3 I_leg, with I_leg = (VBE1 + Vos)/R2 + (dVBE + Vos)/R1 + I_leak in the VB leg
  function automatic real vref_at(input real celsius, input real supply);
    real delta, step, leg, vos;
    delta = celsius - temp_nom_c;
    step = supply - vdd_nom_v;
    leg = leg_ratio + leg_tc * delta + leg_tc2 * delta * delta;
    vos = vos_at(celsius);
    return leg * (r3_r2 * (vbe1_at(celsius) + vos) + r3_r1 * (dvbe_at(celsius) + vos)
                  + r3_at(celsius) * leak_at(celsius))
           + (line_v_per_v + line_tc * delta) * step + (line_curv + line_curv_tc * delta) * step * step;
  endfunction

  function automatic real tau_ns(input real celsius);
    return r3_at(celsius) * cref_f * 1.0e9;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // State

  real target, tau, last_ns;
  logic running, moving;
  integer start_count, ready_tag;

  initial begin
    vref = 0.0;
    ready = 1'b0;
    target = 0.0;
    tau = tau_ns(temp_nom_c);
    last_ns = 0.0;
    running = 1'b0;
    moving = 1'b0;
    start_count = 0;
    ready_tag = 0;
  end

  // Move VREF along its exponential to the present time
  task automatic advance;
    vref = target + (vref - target) * $exp(-($realtime - last_ns) / tau);
    last_ns = $realtime;
    if (magnitude(vref - target) <= SETTLED_V) vref = target;
    moving = (vref != target);
  endtask

  // Re-evaluate on every input change
  always @(vdd or temp_c or en) begin : reevaluate
    logic enabled;
    advance();
    enabled = (en === 1'b1) && (vdd >= vdd_min_ratio * vbe1_at(temp_c));
    if (enabled && !running) begin
      start_count = start_count + 1;
      ready_tag <= #(START_DELAY_NS) start_count;
    end
    if (!enabled) ready = 1'b0;
    running = enabled;
    tau = tau_ns(temp_c);
    target = running ? vref_at(temp_c, vdd) : 0.0;
    moving = (vref != target);
  end

  // Raise READY once the start-up delay of the latest start has passed
  always @(ready_tag) begin
    if (running && ready_tag == start_count) ready = 1'b1;
  end

  // Step VREF every 10 ns while it moves
  always begin
    wait (moving);
    #(STEP_NS);
    advance();
  end

endmodule
