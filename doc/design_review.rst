Design review
=============

The plan was reviewed before any design work, by reading it against the specification and working
concrete cases by hand and with a behavioural model of the loop. A second reading of the plan
later added the cases S1 to S3. After the first build, ctrl lost its mode logic and the loop decks
moved from KLU to the sparse solver, and that change was reviewed in the same way (C1 to C4).
The corners-and-layout build was then measured and read against its plan (D1 to D8), and so was
the noise-repair build with the plan of the model (E1 to E10). The table keeps each case that held,
the fix, and the test or run that covers it. "Later" marks a cover that needs a part not built
yet. Those parts are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Zeros at DC give 69.8 dB SQNR at -3 dBFS, below the 72 dB row.
     - Serious
     - Optimised NTF zeros, realised by the resonator T network from integrator 2 to integrator 1.
     - The model bench (sndr_slow), with the resonator in the model's integrator 1.
   * - P2
     - At RC = 1.21 (slow passives) the loop gives 70.2 dB.
     - Serious
     - 4-bit trim on C1, C2 and Cc, code 7 nominal.
     - The model bench's trim search at 27 C, which picks codes 6, 1 and 14 at tt, ss_cold and
       ff_hot, and sndr_slow at every corner with that code.
   * - P3
     - A switch to the 0.6 V reference has 0.48 V of drive at 1.08 V.
     - Serious
     - The resistor DAC steers current between the virtual grounds.
     - dac_nrz, exercised in every loop_fast and loop_slow run.
   * - R1
     - A probe between out and fb does not open a CMFB loop that senses out, and the integrator's
       loop gain at fb peaks near 49 dB, so the benches could not read the CM margin or the DC gain.
     - Serious
     - CMFB senses fb. One probe pair between out and fb is excited differentially and in common
       mode (double injection). dc_gain_db is v(out)/v(vg) from a run driven at the input. Each
       bench carries both integrators, both DACs, the T network and the bias cell.
     - ota1_loop and ota2_loop, rows ota*_phase_margin, ota*_cm_phase_margin and ota1_gain.
   * - B1
     - On a 2^16-point FFT the ideal SQNR spreads from 72.08 to 74.38 dB, and the budget did not
       close.
     - Serious
     - 2^18-point record, 7-term Blackman-Harris window, SQNR budgeted at 72.7 dB and noise held to
       0.5e-9 V² at ff_hot.
     - The model bench (sndr_slow: eight records of 2^18 clocks, 7-term Blackman-Harris window)
       and tests/test_spectrum.py with synthetic tones.
   * - B2
     - 37 whole-loop runs at about 4.5 CPU minutes each do not fit 30 minutes on 8 cores.
     - Serious
     - loop_fast prints the model agreement itself, circuit faults aim at block benches, and the
       step is capped at a fraction of Ts. The CPU time of the first tt runs is recorded.
     - The CPU times in the README. The time per run is over the budget, see signoff/pending.
   * - L1
     - OTA 1's offset reaches the input with a gain of 2.49, so 1.5 mV at ff_hot gives 0.62% of full
       scale against the 0.5% agreement row.
     - Serious
     - The model takes OTA 1's offset from the block bench at each corner and feeds the resonator
       from OTA 2's output.
     - model_agreement in every loop_fast run without a mismatch sample, where the model takes
       OTA 1's offset from its DC sweep at that corner and feeds the resonator from y2.
   * - R2
     - The T network was missing from the noise budget.
     - Minor
     - The 380 kOhm arm sits at the virtual ground, which holds the added noise to 13%.
     - input_noise, and the model bench's noise sequence fitted to the same network's spectrum at
       each corner.
   * - R3
     - The DC budget lacked NTF(1), the resonator's Cc term and the DAC switch resistance.
     - Minor
     - The terms are budgeted and the model carries them. The DAC switches are 110 Ohm at ss_cold.
     - dc_fast, dc_fast_tt, dc_slow_tt and model_agreement.
   * - R4
     - A Cc driver to VREF through an NMOS is 600 kOhm at ss_cold.
     - Minor
     - Each Cc slice is driven by a NOR gate on VREF, whose PMOS pair reaches VREF. The PMOS are
       sized at about 0.07 um per fF of slice, so a plate is within 5% of VREF 9 ns after the
       edge at ss_cold (a time constant of about 3 ns against Ts/10 of 8 ns in the fast range).
     - The ELD step row (eld_step) in loop_fast at every corner.
   * - L2
     - The wrong clock for the range limit-cycles, and no DC row sees a dead range switch.
     - Minor
     - RANGE and CLK change together, and only while RST_N is low. (The first build also held reset
       for 32 clocks after a change, which C3 dropped.)
     - range_change (loop_range at tt), range_check_1 and range_check_2 (model bench, each
       integrator's 1/(2 pi R C) with C from an AC simulation of its bank). Later: logic_bench.
   * - L3
     - The trim did not cover RC from 0.802 to 1.235 at the crossings.
     - Minor
     - Codes set C from 0.79 to 1.24 of nominal in 3% steps.
     - Later: the crossing runs before the corners close.
   * - L4
     - A reset switch across C2 pulls vg2 to 0.6 V and starves OTA 2's input pair at ss_cold.
     - Minor
     - Reset shorts outp to outn and vgp to vgn. In integrator 2 it also bypasses R2, which holds
       vg2 at integrator 1's output common mode (about 0.38 V), and shorts OTA 2's first-stage
       outputs, because OTA 2 otherwise latched near VDD during reset at power-up.
     - reset_y2 and reset_cm2 in every loop_fast run, ss_cold included.
   * - L5
     - A disabled slice leaves a plate floating, and a shared Cc driver kicks charge through an off
       switch.
     - Minor
     - A disabled C1 or C2 slice has its plate tied to its own fb terminal. Each Cc slice has its
       own gated driver and no switch.
     - loop_fast at ff_hot.
   * - S1
     - Disabled slices tied to VCM1 load the CMFB reference with 36 pF behind its 20 kOhm divider,
       which would put a 220 kHz pole in the CM loop. A bench with a stiff vcm would not see it.
     - Serious
     - Disabled plates are tied to their own fb terminal, so nothing loads VCM1 but MOS gates and
       its own 2.4 pF decoupling. Both OTA benches take vcm and ibias from the bias cell.
     - ota1_cm_phase_margin and ota2_cm_phase_margin in both ranges.
   * - S2
     - Re-trimming at each temperature meets the 72 dB row, but a part keeps the code it was given
       at room temperature, and at 125 °C the row misses by about 0.2 dB.
     - Serious
     - The trim search picks one code per process corner at 27 °C and holds it at both temperature
       ends. The datasheet says how the host finds that code.
     - The model bench keeps the code found at 27 C at both temperature ends (sndr_slow at
       ss_cold and ff_hot, and sndr_slow_hot at ss_cold with 125 C). Later: the datasheet's
       procedure by which the host finds a part's code.
   * - S3
     - No transistor check depends on the delay compensation. A reversed or missing Cc still
       passes every DC row.
     - Serious
     - Every loop run measures integrator 2's step at the feedback edge, separated from the DAC's
       drift by a fit on the old and new bits, and holds it to 0.1085 of the DAC step.
     - eld_step, eld_step_slow (loop_fast and loop_slow).
   * - C1
     - With the register cleared, the DAC currents flow through the virtual-ground shorts during
       reset and the OTAs amplify the drop. Since reset is the only way through a change of range,
       trim or clock, a clipped integrator at release would start every conversion badly.
     - Serious
     - At release each integrator's differential output must be under a third of its swing at
       -3 dBFS (100 mV for integrator 1, 115 mV for integrator 2) and each output common mode
       within 50 mV of its VCM, at every corner. While reset is asserted the comparator stays in
       precharge, so it does not evaluate the shorted integrators.
     - reset_y1, reset_y2, reset_cm1 and reset_cm2 (loop_fast, every corner) and their _slow rows
       (loop_slow, tt).
   * - C2
     - The CI budget of 28 loop runs was measured on the schematic at tt only.
     - Minor
     - Each loop run is timed at tt, ss_cold and ff_hot, and the budget is set on the worst.
     - The CPU times in the README.
   * - C3
     - An output register and a synchroniser that releases on the second edge need three
       flip-flops, not two.
     - Minor
     - ctrl has three flip-flops (bit_register and the two stages of release_sync).
     - logic_reset on the RTL and the mapped netlist, and the CPU time of the rebuilt loop.
   * - C4
     - No bench changed RANGE and the clock under reset and then converted.
     - Minor
     - One loop run starts in the slow range, changes RANGE and the clock while RST_N is low, and
       takes a DC mean after release.
     - range_change (loop_range at tt).
   * - D1
     - 29 loop runs at about 430 CPU s each took CI to 30.9 to 35.8 minutes on 8 cores, against
       30, and a global 1 fC charge tolerance would have added 37%.
     - Serious
     - No global tolerance change. Integrator 1's extracted fingers and MIM units are merged, the
       three bank decoders became one, and the budget is set on ss_cold.
     - The CPU times and the CI time in the README.
   * - D2
     - Bringing OTA 1 to its noise budget takes about twice the area in its input pair and loads,
       which endangers ota1_phase_margin (58.9° against 55° at ff_hot).
     - Serious
     - The pair grew to 240 um by 2 um and the fixed load halves to 24 um by 6 um. The second stage
       carries twice its current, Rz is 3 kOhm and Cm 2.0 pF, and a switched branch of 8 kOhm and
       1.2 pF adds compensation in the slow range only, where C1 puts the pair's gate capacitance
       on the output.
     - input_noise_slow and input_noise_slow_hot with every ota1 and integrator1 row on the
       extracted block. On commit 9b3fdc9 (signoff sim) input_noise read 18.0 / 16.5 / 19.9 uV at
       tt / ss_cold / ff_hot and 21.7 uV at ss_cold with 125 C, the lowest ota1 margin 62.9 deg,
       and ota1_loop met its rows at every crossing (doc/crossings.rst).
   * - D3
     - One loop run in 29 stopped with a timestep too small, and every change moved the stops. A
       tolerance change that ran the stopping decks through was no diagnosis, and some nodes were
       held only by leakage.
     - Serious
     - No node is held by leakage alone (shared bank decoder, ties in the Cc drivers and the
       comparator). The clock is buffered inside the modulator, and the benches give the clock pin
       its pad capacitance. A record of Newton's iterates put the stop in one update that ran
       ctrl's register to NaN within a 220 ps step after a decision, from which ngspice retries
       every smaller step; the loop benches pace the step at each decision edge. A later stop
       came from a 509 ps step across a rising clock edge, and each loop deck now has a breakpoint
       0.3 ns ahead of every clock edge. Every loop run must finish at the default charge
       tolerance.
     - All 29 loop runs in CI. In the .ci/run of commit b925622 all 29 finished, and offset_sigma
       was read from all 16 samples.
   * - D4
     - A noise bench with its DAC resistors returned to VREF and VSS linearises an operating point
       with the virtual ground at 0.467 or 0.200 V.
     - Serious
     - Each DAC resistor returns to 0.3 V, which puts the virtual ground at 0.333 V, and a run
       whose outputs are more than 20 mV apart is refused.
     - input_noise at the three corners, which prints vg_cm_v (0.333 V) and out_offset_mv (under
       0.1 mV) on commit 9b3fdc9.
   * - D5
     - Merging fingers to ng = n drops (n-1)/n of the outer fringe capacitance that the kit's card
       divides by ng, 14% of a 100 um / 2 um PMOS's drain capacitance.
     - Serious
     - One instance with ng=1 and m equal to the finger count, junction areas summed by net and
       divided by m. Fingers of unequal length or width stay apart.
     - tests/test_merge_fingers.py, and ota1_loop and integrator1_ac on both netlists
       (doc/merged_netlist.rst).
   * - D6
     - Resistor noise is worst at high-resistance passives and 125 °C, and in 96 kHz the resistors
       alone put the fast-range stretch row out of reach.
     - Minor
     - OTA 1's share is budgeted at that crossing. The claim about the stretch row did not hold:
       with about 4.5e-9 V² of quantisation noise in 96 kHz against 0.8e-9 to 1.4e-9 V² of thermal
       and flicker noise, the row lies within a few tenths of a dB either way, and the model's
       figure decides it. The stretch row gates nothing.
     - input_noise_slow_hot (slow MOS, wcs passives, 1.08 V, 125 C), where the resistors' hand
       count is 16.3 uV of 21.7 uV on commit 9b3fdc9, input_noise at every crossing, and
       sndr_fast_stretch (model bench).
   * - D7
     - The pending list divided integrator1_ac's OTA noise by the loop's noise gain, where that
       bench's is 3.26.
     - Minor
     - OTA 1's own noise there is 0.073e-9 V². The estimate left signoff/pending when the loop's
       own network got its bench.
     - input_noise, whose post script splits the total into the resistors' hand count and OTA 1's
       share at every run.
   * - D8
     - loop_fast printed offset_mv as the mean times full scale, 300 mV at +0.5 FS.
     - Minor
     - offset_mv is the mean's error times full scale.
     - tests/test_bitstream.py, with inputs of -0.5, 0 and +0.5 FS.
   * - E1
     - model_agreement cannot fail: the ideal loop and the transistors both lie within 0.23% FS of
       the input, with the direct path or the resonator missing from the model or not.
     - Serious
     - loop_fast also fits the per-clock increments of y1 and y2 on the new bit, the old bit and
       the other integrator over the same 256 clocks on both waveforms, and prints the largest
       difference of the coefficients. Its limit of 5% comes from the model's sensitivity
       (scripts/sensitivity.py): a gain term costing 0.3 dB reads 2.4 to 5.5%.
     - model_dynamics in every loop_fast run without a mismatch sample.
   * - E2
     - The model bench cannot read the direct-path step from a loop run, and no SNDR row sees a Cc
       slice of the wrong size.
     - Serious
     - The direct_path bench (integrator 2, both DACs, the bank decoder and ctrl's register, a
       fixed bit pattern) reads the step with the loop benches' regression in both ranges, and
       the model bench and loop_fast run the same deck at their code. The planted fault swaps
       the fast and slow Cc slices.
     - direct_path_step at every corner in both ranges, and its fault. At tt it read 0.849 (fast)
       and 0.948 (slow) against loop_fast's 0.824 and loop_slow's 0.937.
   * - E3
     - One record of this loop is a chaotic draw, so one fixed seed and bin do not pin the SNDR
       figure.
     - Serious
     - sndr_slow_db and sndr_fast_db are the SNDR of the noise power averaged over eight records
       (four fixed seeds on each of the two prime bins nearest 20 kHz).
     - The model bench, which prints the lowest and highest single record beside each figure.
   * - E4
     - With the model in, CI comes within minutes of the 2-core limit.
     - Serious
     - offset_sigma takes 8 mismatch samples, loop_fast's model terms come from operating points
       and short decks, and the loop decks' edge marker and step cap were changed after a
       side-by-side measurement.
     - The CPU time of every run and the CI time in the README: about 65 minutes on 2 cores by 0.8
       of the CPU sum over two.
   * - E5
     - The savings named do not reach 30 minutes on 8 cores, and a shared Cc driver would kick
       vg2 through a disabled slice's off switch.
     - Serious
     - No Cc driver is shared. With 8 mismatch samples and the marker ahead of the rising edge
       only, the .ci/run of commit 160b611 took 26 min 30 s on 8 cores and 163.7 CPU minutes, so
       the aim was met without the shared driver.
     - The CI time in the README.
   * - E6
     - The range check named OTA 1's loop crossing, which moves by only 1.1 to 1.2 with RANGE.
     - Minor
     - The check is each integrator's 1/(2 pi R C) with C from an AC simulation of its bank.
     - range_check_1 and range_check_2.
   * - E7
     - The ideal loop's DC error with the resonator fed from OTA 2's output is -0.12% at +0.5 FS.
     - Minor
     - The model feeds its resonator from y2 with the Cc step in it.
     - tests/test_model.py (the ideal model's DC error at +0.5 FS).
   * - E8
     - The model had no output-swing limit, so overload and recovery would be wrong.
     - Minor
     - Each OTA's gain compresses from its DC sweep and its output clips where the gain has
       fallen to a tenth.
     - The model bench's characterisation at every corner. Later: the sweep to overload.
   * - E9
     - No SNDR row ran at ss with 125 C, where the noise is highest and OTA 1 slowest.
     - Minor
     - A project row runs the model bench at ss_cold with 125 C, with the code found at 27 C.
     - sndr_slow_hot.
   * - E10
     - A failed model run inside loop_fast would void the transistor figures, and a command bench
       without every cell in its key simulates integrator 1's schematic.
     - Minor
     - loop_fast prints the transistor figures first and leaves out only the model's figures when
       the model side fails. Both command benches list all eight cells.
     - loop_fast and model in signoff/godelta.toml.
