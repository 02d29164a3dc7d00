Behavioural model
================

The model is the loop's state equations in real-number SystemVerilog (model/godelta_model.sv),
compiled by Verilator with a small C++ driver (model/driver.cpp). One call of the model simulates
one clock period on a fixed grid of sub-steps of at most 1.3 ns (64 in the fast range, 252 in the
slow range). It measures SNDR, because a record of 2^18 clocks is far beyond the transistor loop,
and it runs beside every transistor run of loop_fast without a mismatch sample.

Equations
---------

All quantities are differential: y1 and y2 are the OTA outputs, vg1 and vg2 the virtual grounds,
D is +1 while the DAC holds a one, and each R and C is one side's element.

* Integrator 1 integrates the input through R_in, the NRZ DAC through R_dac1 and OTA 2's output
  through the T network's equivalent R_T: C1 d(vg1 - y1)/dt = (vin - vg1)/R_in - (D VREF + vg1)/R_dac1
  + (-y2 - vg1)/R_T.
* Integrator 2 integrates y1 through R2 and the DAC through R_dac2, and the Cc bank couples the
  direct-path drive into its virtual ground: d[C2 (vg2 - y2) + Cc (vg2 - D VREF)]/dt =
  (y1 - vg2)/R2 + (D VREF - vg2)/R_dac2. A DAC edge therefore steps y2 by -(Cc/C2) of the drive's
  change, and the resonator is fed from OTA 2's output, which carries that step.
* Each OTA drives its output towards -A (vg + vos) at its integrator's loop bandwidth fc. Its gain
  compresses as a0 / (1 + 3 (y / y3)^2), which halves it at the characterised half-gain level
  y3 / sqrt(3), and the output is clipped where the measured gain has fallen to a tenth, past which
  the OTA no longer holds its virtual ground. Within a sub-step the charge on the virtual ground is
  held, so the output's settling is exact and an OTA with infinite gain and bandwidth is the limit
  of the same code.
* The comparator takes the sign of y2 plus its offset at the falling edge of CLK, and the register
  drives both DACs t_reg after the next rising edge.
* The input-referred noise of the integrators enters as one sample a clock, a seeded sequence with
  the spectrum white + flicker/f fitted to the input_noise network at that corner. Every figure
  that depends on it is an estimate.

Parameters
----------

Every parameter comes from a block simulation that the same bench makes at the same corner, on
the netlists that signoff hands it (integrator 1 from its extracted layout). scripts/characterise.py
holds these simulations.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Simulation
   * - R_in, R_dac1, R_T, R2, R_dac2
     - Operating points of the cells with their ports at the loop's levels, as chord resistances
       over the loop's swing. R_in includes the 50 Ohm source, and each DAC resistance its
       steering switch.
   * - C1, C2 for the range and code
     - AC simulation of each bank through its switches, read at the fb side.
   * - a0, vos, half-gain level and swing of each OTA
     - DC sweep of the integrator cell with its vg pins driven and its next stage as the load.
       The half-gain level and the swing are the outputs at which the incremental gain has
       fallen to a half and to a tenth.
   * - fc of each OTA
     - Loop gain in its integrator, with the probes and arithmetic of ota1_loop and ota2_loop.
   * - Comparator offset
     - Transient of the comparator with its register load and a slow input ramp.
   * - Cc/C2 and t_reg
     - The direct_path deck at the code in use, read with the loop benches' step regression.
   * - Noise
     - .noise of the input_noise network at the code in use.

The step regression reads the direct path low by the resistor DAC's lag through OTA 2 and by the
drift before the edge. The model has both, so its Cc is set to the transistors' reading plus the
bias that the same regression shows on the model's own loop at nominal Cc.

How the figures are taken
-------------------------

* The trim code is found at 27 C and the corner's process: the code whose R_in C1 lies nearest
  0.98 of nominal (2.381 us in the slow range). The corner's run keeps it at its own temperature,
  as a part keeps the code found at test.
* sndr_slow_db and sndr_fast_db are each the SNDR of the in-band noise power averaged over eight
  records of 2^18 clocks after 1024 settling clocks: four fixed seeds on each of the two prime
  bins nearest 20 kHz (1699 and 1709 in the slow range, 421 and 431 in the fast range), at
  -3 dBFS, with a 7-term Blackman-Harris window. The band is 24 kHz or 96 kHz, above the window's
  DC main lobe. One record of this loop is a chaotic draw with a standard deviation of 0.25 to
  0.36 dB, so no single record is a figure.
* range_ratio_1 and range_ratio_2 are each integrator's 1/(2 pi R C) in the fast range over the
  slow range.
* In loop_fast, model_diff_pct is the difference of the triangular means of the model and the
  transistors at the same input, code and clocks, and model_dynamics_pct the largest difference
  of the per-clock increment fit of y1 and y2 on the new bit, the old bit and the other
  integrator over the same 256 clocks. The bit coefficients are taken in % of that integrator's
  whole DAC step a clock, and integrator 2's coefficient on y1 in % of its own value.
