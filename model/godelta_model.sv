// Real-number model of the godelta loop, one call a clock period, stepped on a fixed grid inside it.
module godelta_model (
    input  logic clk,      // rising edge of CLK: one period is simulated per edge
    input  logic rst,      // holds both integrators cleared and the register at zero

    // STIMULUS
    input  real  vin_dc,   // differential input, V
    input  real  tone_amp, // V peak
    input  real  tone_hz,
    input  real  noise,    // input-referred noise of this period, V, held over it

    // LOOP FILTER, PER SIDE
    input  real  r_in,
    input  real  r_dac1,
    input  real  r_t,      // T network's equivalent from OTA 2 to vg1
    input  real  r2,
    input  real  r_dac2,
    input  real  c1,
    input  real  c2,
    input  real  cc,       // direct path
    input  real  i_off1,   // mean differential DAC current over both bit states
    input  real  i_off2,

    // AMPLIFIERS AND QUANTIZER
    input  real  gain_inv1,  // 1/a0, zero for an ideal OTA
    input  real  gain_inv2,
    input  real  cubic1,     // gain compression, vg error per V^3 of output
    input  real  cubic2,
    input  real  rate1,      // closed-loop settling rate of each integrator, 1/s, zero for an ideal OTA
    input  real  rate2,
    input  real  vos1,
    input  real  vos2,
    input  real  swing1,     // differential output clip
    input  real  swing2,
    input  real  vos_cmp,
    input  real  vref,

    // TIME GRID
    input  real  period,
    input  int   steps,      // per period, even
    input  int   dac_step,   // sub-step in which the register's new bit reaches both DACs
    input  real  dac_late,   // share of that sub-step before it does
    input  logic record_steps, // hands every sub-step to the driver, for short runs

    output logic bit_out,    // register, from this rising edge on
    output real  y1_fall,    // integrator outputs at the falling edge, where the comparator samples
    output real  y2_fall,
    output int   clipped     // sub-steps of this period with an output at its clip
);

  import "DPI-C" function void trace_step(input real t, input real y1, input real y2, input real dac);

  // STATE
  real q1, q2;           // charge on each virtual ground, C1 (vg1 - y1) and C2 (vg2 - y2) + Cc (vg2 - vcc)
  real y1, y2;           // OTA outputs
  real vcc;              // Cc drive, differential
  real dac;              // NRZ DAC state, +1 for a one
  logic decision;        // comparator latch
  longint step_count;    // sub-steps since reset, for the input's phase

  real dt, vg1, vg2, vin, t, hold1, hold2, current_dac;

  function automatic real clip(input real value, input real limit);
    if (value > limit) return limit;
    if (value < -limit) return -limit;
    return value;
  endfunction

  // Each OTA output relaxes towards -A (vg + vos) at its integrator's loop bandwidth. For a frozen
  // charge that is exact over the sub-step, so the grid need not resolve the OTA.
  function automatic real settle(input real y, input real target, input real hold);
    return target + (y - target) * hold;
  endfunction

  always @(posedge clk) begin
    dt = period / steps;
    hold1 = (rate1 > 0.0) ? $exp(-rate1 * dt) : 0.0;
    hold2 = (rate2 > 0.0) ? $exp(-rate2 * dt) : 0.0;

    if (rst) begin
      q1 = 0.0;
      q2 = 0.0;
      y1 = 0.0;
      y2 = 0.0;
      dac = -1.0;
      vcc = -vref;
      decision = 1'b0;
      bit_out <= 1'b0;
      y1_fall <= 0.0;
      y2_fall <= 0.0;
      clipped <= 0;
      step_count = 0;
    end else begin
      automatic int clips = 0;
      automatic logic registered = decision;
      bit_out <= registered;

      for (int k = 0; k < steps; k++) begin
        // REGISTER TO BOTH DACS
        // The resistor DAC's charge in the edge's sub-step is split at the edge, so that a
        // register delay shorter than a sub-step still counts.
        current_dac = dac;
        if (k == dac_step) begin
          dac = registered ? 1.0 : -1.0;
          vcc = dac * vref;
          current_dac = dac_late * current_dac + (1.0 - dac_late) * dac;
        end

        // OTA OUTPUTS
        // The input that an output needs grows as y/a0 (1 + cubic a0 y^2). The cubic part is taken
        // at the last sub-step's output, a thousandth of the whole, so no iteration is needed.
        y1 = clip(settle(y1, -(q1 / c1 + vos1 + cubic1 * y1 * y1 * y1) / (1.0 + gain_inv1), hold1), swing1);
        y2 = clip(settle(y2, -((q2 + cc * vcc) / (c2 + cc) + vos2 + cubic2 * y2 * y2 * y2)
                             / (c2 / (c2 + cc) + gain_inv2), hold2), swing2);
        if (y1 == swing1 || y1 == -swing1 || y2 == swing2 || y2 == -swing2) clips++;

        // QUANTIZER AT THE FALLING EDGE
        if (k == steps / 2) begin
          decision = (y2 + vos_cmp) > 0.0;
          y1_fall <= y1;
          y2_fall <= y2;
        end

        // VIRTUAL GROUNDS
        vg1 = q1 / c1 + y1;
        vg2 = (q2 + c2 * y2 + cc * vcc) / (c2 + cc);

        // CURRENTS INTO THE VIRTUAL GROUNDS
        // The resonator is fed from OTA 2's output, which carries the Cc step.
        t = (step_count + 0.5) * dt;
        vin = vin_dc + tone_amp * $sin(2.0 * 3.14159265358979323846 * tone_hz * t) + noise;
        q1 = q1 + dt * ((vin - vg1) / r_in - (current_dac * vref + vg1) / r_dac1 + (-y2 - vg1) / r_t + i_off1);
        q2 = q2 + dt * ((y1 - vg2) / r2 + (current_dac * vref - vg2) / r_dac2 + i_off2);

        if (record_steps) trace_step(t, y1, y2, dac);
        step_count++;
      end
      clipped <= clips;
    end
  end

endmodule
