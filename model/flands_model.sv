// FLANDS real-number model
`timescale 1ns / 1ps

// unit normal draw from a seed variable, to 1e-6
`define FLANDS_GAUSSIAN(seed) ($dist_normal(seed, 0, 1000000) * 1.0e-6)

module flands_model (
  input  wire  clk,
  input  wire  rst,
  input  wire  tsel1,
  input  wire  tsel0,
  input  real  vin,  // the pin's voltage; with sides = 2, vinp - vinn
  output logic dout
);

  // supply, references and temperature
  real vdd = 1.8;
  real reference = 0.5;
  real temperature = 300.15;

  // With sides = 2 the state, the input and reference are differential (outp - outn) and each
  // capacitance is one side's. The OTA noise, error and settling figures are differential as the
  // fully differential benches measure them across both integrating capacitors, so they are not scaled.
  int sides = 1;
  // ota1 chopped at fs/2
  bit chop = 1'b0;

  // integrator 1: capacitors, summing-node error polynomial, settling
  real int1_ci = 11.84e-12;
  real int1_cs = 2.96e-12;
  real int1_cr = 9.6e-15;
  real int1_cp = 0.0;
  real int1_error0 = 0.0;
  real int1_error1 = 0.0;
  real int1_error2 = 0.0;
  real int1_error3 = 0.0;
  real int1_offset = 0.0;
  real int1_slew = 1e12;
  real int1_tau = 1e-15;
  real int1_slew_ratio = 1.0;
  real int1_thermal = 0.0;
  real int1_flicker = 0.0;

  // integrator 2
  real int2_ci = 4.8e-12;
  real int2_cs_dac = 0.6e-12;
  real int2_cs_vcm = 0.6e-12;
  real int2_cp = 0.0;
  real int2_error0 = 0.0;
  real int2_error1 = 0.0;
  real int2_error2 = 0.0;
  real int2_error3 = 0.0;
  real int2_offset = 0.0;
  real int2_slew = 1e12;
  real int2_tau = 1e-15;
  real int2_slew_ratio = 1.0;
  real int2_thermal = 0.0;
  real int2_flicker = 0.0;

  // comparator and timing
  real comparator_offset = 0.0;
  real comparator_noise = 0.0;
  real phase_time = 470e-9;
  real clock_period = 976.5625e-9;
  real dout_delay = 30.0;
  real kt_c = 1.0;
  // Assumed, not simulated: each OTA output stops about two saturation voltages from a rail.
  real output_margin = 0.2;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam int FLICKER_SECTIONS = 12;
  localparam real FLICKER_LOWEST = 0.5;
  localparam real FLICKER_RATIO = 3.1622776601683795;
  // every name of the parameter file but kt_c, output_margin and the two offsets
  localparam int REQUIRED_PARAMETERS = 34;

  // state: outputs and summing nodes at the end of phi2 (volts from vcm)
  real y1 = 0.0, y2 = 0.0, x1 = 0.0, x2 = 0.0;
  real sampled_input = 0.0, sampled_first = 0.0, resonator_charge = 0.0;
  real y1_peak = 0.0, y2_peak = 0.0;
  logic rst_q = 1'b1, tsel1_q = 1'b0, tsel0_q = 1'b0;
  logic bit_decided = 1'b0;
  real level = 0.0;
  real chopper_sign = 1.0;
  longint unsigned cycles = 0;
  real flicker [2][FLICKER_SECTIONS];
  real flicker_memory [FLICKER_SECTIONS];

  integer seed_sample1, seed_sample2, seed_resonator, seed_thermal1, seed_thermal2;
  integer seed_flicker1, seed_flicker2, seed_comparator;

  initial dout = 1'b0;

  function automatic real magnitude(input real value);
    magnitude = value < 0.0 ? -value : value;
  endfunction

  function automatic real clipped(input real y);
    real limit;
    limit = sides * (vdd / 2.0 - output_margin);
    clipped = y > limit ? limit : (y < -limit ? -limit : y);
  endfunction

  // ota1's sign: the chopper's, or 1
  function automatic real ota1_sign();
    ota1_sign = chop ? chopper_sign : 1.0;
  endfunction

  function automatic real error1(input real y);
    error1 = ota1_sign() * (int1_offset + int1_error0) + y * (int1_error1 + y * (int1_error2 + y * int1_error3));
  endfunction

  function automatic real error2(input real y);
    error2 = int2_offset + int2_error0 + y * (int2_error1 + y * (int2_error2 + y * int2_error3));
  endfunction

  // Slew over the excursion, then settle exponentially; returns the residual still to go.
  // The output first jumps with the summing node, so the OTA slews ratio times the net change.
  function automatic real residual(input real change, input real ratio, input real slew, input real tau);
    real linear, slewing, excursion;
    excursion = ratio * change;
    linear = slew * tau;
    if (magnitude(excursion) <= linear)
      residual = excursion * $exp(-phase_time / tau);
    else begin
      slewing = magnitude(excursion) / slew - tau;
      if (slewing >= phase_time)
        residual = excursion - (excursion > 0 ? 1.0 : -1.0) * slew * phase_time;
      else
        residual = (excursion > 0 ? 1.0 : -1.0) * linear * $exp(-(phase_time - slewing) / tau);
    end
  endfunction

  // one step of a 1/f bank: sections of equal variance K ln(r), poles r apart
  function automatic real flicker_step(input int bank, input real coefficient);
    real memory, total, draw;
    total = 0.0;
    if (coefficient == 0.0) return 0.0;
    for (int k = 0; k < FLICKER_SECTIONS; k++) begin
      memory = flicker_memory[k];
      draw = bank == 0 ? `FLANDS_GAUSSIAN(seed_flicker1) : `FLANDS_GAUSSIAN(seed_flicker2);
      flicker[bank][k] = memory * flicker[bank][k]
                         + $sqrt((1.0 - memory * memory) * coefficient * $ln(FLICKER_RATIO)) * draw;
      total += flicker[bank][k];
    end
    flicker_step = total;
  endfunction

  // parameter file
  task automatic read_parameters;
    string path, line, name, rest;
    string given [$];
    real value;
    integer handle, count, required;
    if (!$value$plusargs("flands_parameters=%s", path)) return;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "flands_model: cannot open %s", path);
    required = 0;
    while (!$feof(handle)) begin
      if ($fgets(line, handle) == 0) break;
      // a name and one whole number a line; a third field catches a number with a tail
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "flands_model: unparsed line in %s: %s", path, line);
      foreach (given[k])
        if (given[k] == name) $fatal(1, "flands_model: parameter %s given twice in %s", name, path);
      given.push_back(name);
      if (!(name == "kt_c" || name == "output_margin" || name == "int1_offset" || name == "int2_offset"))
        required++;
      // Icarus 13 mis-executes a case over a string, so the names are compared one by one
      if (name == "vdd") vdd = value;
      else if (name == "sides") begin
        if (value != 1.0 && value != 2.0) $fatal(1, "flands_model: sides %f in %s, expected 1 or 2", value, path);
        sides = value == 2.0 ? 2 : 1;
      end
      else if (name == "chop") begin
        if (value != 0.0 && value != 1.0) $fatal(1, "flands_model: chop %f in %s, expected 0 or 1", value, path);
        chop = value == 1.0;
      end
      else if (name == "reference") reference = value;
      else if (name == "temperature") temperature = value;
      else if (name == "int1_ci") int1_ci = value;
      else if (name == "int1_cs") int1_cs = value;
      else if (name == "int1_cr") int1_cr = value;
      else if (name == "int1_cp") int1_cp = value;
      else if (name == "int1_error0") int1_error0 = value;
      else if (name == "int1_error1") int1_error1 = value;
      else if (name == "int1_error2") int1_error2 = value;
      else if (name == "int1_error3") int1_error3 = value;
      else if (name == "int1_offset") int1_offset = value;
      else if (name == "int1_slew") int1_slew = value;
      else if (name == "int1_tau") int1_tau = value;
      else if (name == "int1_slew_ratio") int1_slew_ratio = value;
      else if (name == "int1_thermal") int1_thermal = value;
      else if (name == "int1_flicker") int1_flicker = value;
      else if (name == "int2_ci") int2_ci = value;
      else if (name == "int2_cs_dac") int2_cs_dac = value;
      else if (name == "int2_cs_vcm") int2_cs_vcm = value;
      else if (name == "int2_cp") int2_cp = value;
      else if (name == "int2_error0") int2_error0 = value;
      else if (name == "int2_error1") int2_error1 = value;
      else if (name == "int2_error2") int2_error2 = value;
      else if (name == "int2_error3") int2_error3 = value;
      else if (name == "int2_offset") int2_offset = value;
      else if (name == "int2_slew") int2_slew = value;
      else if (name == "int2_tau") int2_tau = value;
      else if (name == "int2_slew_ratio") int2_slew_ratio = value;
      else if (name == "int2_thermal") int2_thermal = value;
      else if (name == "int2_flicker") int2_flicker = value;
      else if (name == "comparator_offset") comparator_offset = value;
      else if (name == "comparator_noise") comparator_noise = value;
      else if (name == "phase_time") phase_time = value;
      else if (name == "kt_c") kt_c = value;
      else if (name == "output_margin") output_margin = value;
      else $fatal(1, "flands_model: unknown parameter %s in %s", name, path);
    end
    $fclose(handle);
    // The defaults are the single-ended circuit's, so a differential file must give every figure.
    if (sides == 2 && required != REQUIRED_PARAMETERS)
      $fatal(1, "flands_model: %s gives %0d of the %0d parameters a differential file needs",
             path, required, REQUIRED_PARAMETERS);
  endtask

  // start-up: parameters, seeds, stationary 1/f sections
  initial begin
    integer seed;
    read_parameters();
    if (!$value$plusargs("flands_seed=%d", seed)) seed = 1;
    seed_sample1 = 8 * seed + 1;
    seed_sample2 = 8 * seed + 2;
    seed_resonator = 8 * seed + 3;
    seed_thermal1 = 8 * seed + 4;
    seed_thermal2 = 8 * seed + 5;
    seed_flicker1 = 8 * seed + 6;
    seed_flicker2 = 8 * seed + 7;
    seed_comparator = 8 * seed + 8;
    for (int k = 0; k < FLICKER_SECTIONS; k++) begin
      flicker_memory[k] = $exp(-2.0 * 3.141592653589793 * FLICKER_LOWEST * FLICKER_RATIO ** k * clock_period);
      flicker[0][k] = $sqrt(int1_flicker * $ln(FLICKER_RATIO)) * `FLANDS_GAUSSIAN(seed_flicker1);
      flicker[1][k] = $sqrt(int2_flicker * $ln(FLICKER_RATIO)) * `FLANDS_GAUSSIAN(seed_flicker2);
    end
    x1 = error1(0.0);
    x2 = error2(0.0);
    y1 = x1;
    y2 = x2;
  end

  // phi1: the comparator decides on y2
  always @(posedge clk) begin
    bit_decided = y2 + comparator_noise * `FLANDS_GAUSSIAN(seed_comparator) > comparator_offset;
    dout <= #(dout_delay) bit_decided;
  end

  // end of phi1: sample, then register tsel and rst at p2, then integrate
  always @(negedge clk) begin
    real input_level, thermal_temperature, noise_sum1, noise_sum2, noise_charge1, noise_charge2;
    real target1, target2, settled1, settled2, late1, late2, dip, output_load;
    real sum_ratio1, hold_ratio1, sum_ratio2, hold_ratio2;

    // chopper flipped before the phi1 that ends here
    chopper_sign = -chopper_sign;

    // bottom-plate sampling in phi1, with the kT/C of each sampling capacitor on each side
    case ({tsel1_q, tsel0_q})
      2'b00: input_level = sides == 2 ? vin : vin - vdd / 2.0;
      2'b01: input_level = 0.0;
      2'b10: input_level = (5.0 - 3.0) / 8.0 * reference;
      default: input_level = -(5.0 - 3.0) / 8.0 * reference;
    endcase
    thermal_temperature = BOLTZMANN * temperature * kt_c * sides;
    sampled_input = input_level + $sqrt(thermal_temperature / int1_cs) * `FLANDS_GAUSSIAN(seed_sample1);

    // int1 holds y1 against Cs2 pulled from its phi2 levels, and settles again in phi1
    output_load = int2_cs_dac + int2_cs_vcm + int1_ci * int1_cp / (int1_ci + int1_cp + 1e-30);
    dip = (int2_cs_dac * (y1 - level) + int2_cs_vcm * y1) / output_load;
    sampled_first = y1 - residual(dip, 1.0, int1_slew, int1_tau)
                    + $sqrt(thermal_temperature / (int2_cs_dac + int2_cs_vcm)) * `FLANDS_GAUSSIAN(seed_sample2);
    resonator_charge = $sqrt(thermal_temperature * int1_cr) * `FLANDS_GAUSSIAN(seed_resonator);

    // controls registered at p2
    rst_q = rst;
    tsel1_q = tsel1;
    tsel0_q = tsel0;
    level = bit_decided ? reference : -reference;

    // noise left at the end of phi2: 1/f at the summing node, thermal on the integrating capacitor
    noise_sum1 = ota1_sign() * flicker_step(0, int1_flicker);
    noise_sum2 = flicker_step(1, int2_flicker);
    noise_charge1 = int1_thermal * `FLANDS_GAUSSIAN(seed_thermal1);
    noise_charge2 = int2_thermal * `FLANDS_GAUSSIAN(seed_thermal2);

    if (rst_q) begin
      // reset switch across each integrating capacitor: output held at its summing node
      x1 = error1(0.0) + noise_sum1;
      x2 = error2(0.0) + noise_sum2;
      y1 = x1;
      y2 = x2;
    end else begin
      // integrator 2: charge balance at its summing node, solved for the settled output
      sum_ratio2 = (int2_ci + int2_cp + int2_cs_dac + int2_cs_vcm) / int2_ci;
      hold_ratio2 = (int2_ci + int2_cp) / int2_ci;
      target2 = y2;
      for (int k = 0; k < 4; k++)
        target2 = y2 + ((int2_cs_dac + int2_cs_vcm) * sampled_first - int2_cs_dac * level) / int2_ci
                  + sum_ratio2 * (error2(target2) + noise_sum2) - hold_ratio2 * x2 + noise_charge2;
      late2 = residual(target2 - y2, int2_slew_ratio, int2_slew, int2_tau);
      settled2 = clipped(target2 - late2);
      x2 = error2(target2) + noise_sum2 - late2 / sum_ratio2;

      // integrator 1, with the resonator charge from the y2 reached in this phi2
      sum_ratio1 = (int1_ci + int1_cp + int1_cs + int1_cr) / int1_ci;
      hold_ratio1 = (int1_ci + int1_cp) / int1_ci;
      target1 = y1;
      for (int k = 0; k < 4; k++)
        target1 = y1 + (int1_cs * (sampled_input - level) - int1_cr * settled2 + resonator_charge) / int1_ci
                  + sum_ratio1 * (error1(target1) + noise_sum1) - hold_ratio1 * x1 + noise_charge1;
      late1 = residual(target1 - y1, int1_slew_ratio, int1_slew, int1_tau);
      settled1 = clipped(target1 - late1);
      x1 = error1(target1) + noise_sum1 - late1 / sum_ratio1;

      y1 = settled1;
      y2 = settled2;
    end

    // peak swings after reset
    if (!rst_q) begin
      if (magnitude(y1) > y1_peak) y1_peak = magnitude(y1);
      if (magnitude(y2) > y2_peak) y2_peak = magnitude(y2);
    end
    cycles++;
  end

endmodule
