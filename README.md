# godelta

godelta is a second-order continuous-time delta-sigma modulator on IHP SG13G2 for the telemetry
channel of a power-management chip. It converts a differential input of ±0.6 V full scale into a
one-bit stream at 3.072 MHz (24 kHz band) or 12.288 MHz (96 kHz band), with an oversampling ratio
of 64 in both ranges. The loop is a CIFB chain of two active-RC integrators with a resonator, and
its excess loop delay of half a clock is compensated by a capacitive direct-path DAC into the
second integrator's virtual ground. The host decimates the stream.

```
            R_in            C1 bank                 R2          C2 bank
 INP/INN ──/\/\──┬──────────||────────┐     ┌──/\/\──┬──────────||─────────┐
                 │      ┌───────┐     │     │        │     ┌───────┐      │
                 └──────┤ OTA 1 ├─────┴─────┘        ├─────┤ OTA 2 ├──────┴──┬── y2
                   vg1  └───────┘    y1         vg2  │     └───────┘         │
                 ▲  ▲                                ▲  ▲                    │
  resonator T ───┘  │ R_dac1                  R_dac2 │  │ Cc bank            │
  network from y2   │                                │  │ (ELD DAC)          │
                    └──────────── dac_nrz ───────────┘  └── dac_eld          │
                                     ▲                        ▲              ▼
                                     └──── bit ── ctrl ◄── SR latch ◄── StrongARM
                                                    │                  (falling CLK)
                                            DOUT ◄──┘ register on rising CLK
```

The comparator decides on the falling edge of CLK and its SR latch holds the decision. The
register in ctrl takes it on the rising edge and drives both DACs and DOUT, so the loop delay is
half a period whatever the comparator's own delay. While reset is asserted the comparator is held
in precharge, so it never evaluates the shorted integrators. A DAC edge moves the Cc plates
between VSS and VREF, which steps y2 by Cc/C2 = 0.1085 of the DAC swing at once.

## Pins and host rules

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | input | 0.6 V reference from the board, sets the DAC levels and both integrator common modes |
| INP, INN | input | differential input, ±0.6 V full scale, common mode 0.3 V ± 50 mV, source impedance 50 Ohm or less |
| CLK | input | 3.072 MHz (RANGE = 0) or 12.288 MHz (RANGE = 1). The SNDR figures are for a jitter-free clock, and no jitter budget is given yet |
| RANGE | input | 1 selects the fast range (96 kHz band) |
| TRIM[3:0] | input | capacitor trim of all three banks, code 7 is nominal. The SNDR figures need each part's own code, and each is taken at its corner's code (see Model). At code 7 the slow range misses 72 dB on slow passives, where the design review's behavioural model of the loop gives 70.2 dB at RC = 1.21 of nominal (case P2). A part cannot report its R_in C1, and no procedure for finding its code is given yet |
| RST_N | input | active low, clears the output register and shorts both integrators |
| DOUT | output | bitstream, changes after the rising edge of CLK and is read on the falling edge |

RANGE and TRIM are static pins that drive one bank decoder, which switches the C1, C2 and Cc
banks together. The host changes RANGE,
TRIM and the clock frequency only while RST_N is low, because the wrong clock for the range makes
the loop limit-cycle. Reset is asserted at once when RST_N falls and released on the second rising
edge of CLK after RST_N rises. CLK is buffered inside the macro, so its pin is one small gate.
ctrl contains only the output register and the two flip-flops of
this synchroniser.

## Results

The figures come from `signoff run signoff/godelta.toml` and `signoff run
signoff/integrator1.toml` (`make test`), run by .ci/run on a clean clone of commit 160b611 with an
empty HOME (exit 0, SIGNOFF OPEN for godelta). Integrator 1 is simulated from its extracted layout
(capacitance only, the fingers of each device and the units of each MIM slice merged) in every
run, and every other block from its schematic with junction areas and estimated wire loads. The
SNDR rows come from the model, whose parameters come from those same netlists at each corner (see
Model). godelta passed 37 of 41 spec items, and the 4 rows of the logic's bench and flow, which are
not built, stand in signoff/pending. All 21 loop runs finished, the 8 mismatch samples among them.
Both planted circuit faults were caught. integrator1 signed off with SIGNOFF PASS.

| Row | Limit | Figure (tt / ss_cold / ff_hot unless named) | Run, view |
|---|---|---|---|
| sndr_slow | ≥ 72 dB | 73.44 / 73.69 / 72.99 dB | model (estimate) |
| sndr_slow_hot | ≥ 72 dB | 73.04 dB (ss_cold at 125 C) | model (estimate) |
| sndr_fast | ≥ 66 dB | 72.86 / 73.16 / 72.32 dB | model (estimate) |
| sndr_fast_stretch (stretch) | ≥ 72 dB | 72.86 / 73.16 / 72.32 dB, met | model (estimate) |
| model_agreement | ≤ 0.5 % FS | worst 0.098 % FS (ss_cold, -0.5 FS); tt 0.085 / 0.024 / 0.024 at -0.5 / 0 / +0.5 FS | loop_fast, model against schematic |
| model_dynamics (project) | ≤ 5 % | worst 3.56 % (ss_cold, 0 FS); tt 3.00 / 2.83 / 3.32, ss_cold 3.11 / 3.56 / 3.52, ff_hot 2.72 / 2.43 / 2.61 | loop_fast, model against schematic |
| range_check_1, range_check_2 (project) | 3.6 to 4.4 | 3.937 / 3.950 / 3.936 and 4.001 / 4.001 / 4.000 | model bench, AC of the banks |
| dc_fast_tt | ≤ 1 % FS | 0.049 / 0.024 / 0.000 % FS at -0.5 / 0 / +0.5 FS | loop_fast, schematic |
| dc_fast | ≤ 1 % FS | worst 0.232 % FS; ss_cold 0.146 / 0.085 / 0.232, ff_hot 0.049 / 0.000 / 0.049 | loop_fast, schematic |
| dc_slow_tt | ≤ 1 % FS | 0.000 / 0.012 / 0.012 % FS at -0.5 / 0 / +0.5 FS | loop_slow, schematic |
| range_change | ≤ 1 % FS | 0.000 % FS (tt, +0.5 FS) | loop_range, schematic |
| supply_current | ≤ 1.8 mA | 0.845 mA (tt) | loop_fast, schematic |
| offset_sigma (stretch) | ≤ 2 mV | 0.91 mV over 8 samples | loop_fast, schematic |
| direct_path_step (project), slow, fast range | 0.6 to 1.4 | 0.948, 0.849 / 0.954, 0.842 / 0.940, 0.846 | direct_path, schematic |
| eld_step (ratio to 0.1085 of the DAC swing) | 0.6 to 1.4 | 0.825 / 0.821 / 0.811 (lowest of the inputs run) | loop_fast, schematic |
| eld_step_slow | 0.6 to 1.4 | 0.937 (tt) | loop_slow, schematic |
| reset_y1, reset_y2 | ≤ 100 mV, ≤ 115 mV | worst 35.0 mV and 0.27 mV (ss_cold, +0.5 FS) | loop_fast, schematic |
| reset_cm1, reset_cm2 | ≤ 50 mV | worst 19.4 mV and 24.2 mV (ss_cold, -0.5 FS) | loop_fast, schematic |
| reset rows, slow range | as above | worst 6.6, 0.02, 14.6 and 14.6 mV (tt) | loop_slow, schematic |
| input_noise_slow (estimate), 20 Hz to 24 kHz | ≤ 22.4 uV rms | 18.01 / 16.49 / 19.91 uV rms | input_noise, extracted |
| input_noise_slow_hot (estimate) | ≤ 22.4 uV rms | 21.72 uV rms (ss_cold at 125 C) | input_noise, extracted |
| ota1_gain | ≥ 60 dB | 74.9 / 77.3 / 67.8 dB | ota1_loop, extracted |
| integrator1_gain (block alone) | ≥ 60 dB | 72.9 / 75.3 / 65.3 dB | integrator1_ac, extracted |
| ota1_phase_margin, slow, fast range | ≥ 55° | 77.1, 72.1 / 84.3, 79.2 / 66.5, 62.9° | ota1_loop, extracted |
| ota1_cm_phase_margin, slow, fast range | ≥ 45° | 75.8, 71.8 / 79.2, 76.1 / 70.9, 65.3° | ota1_loop, extracted |
| ota2_phase_margin | ≥ 55° | 81.3 / 93.1 / 69.8° (lower range) | ota2_loop, schematic |
| ota2_cm_phase_margin | ≥ 45° | 64.8 / 70.1 / 59.2° (lower range) | ota2_loop, schematic |
| ota2_cm_phase_margin_hot | ≥ 45° | 64.8° (ss_cold at 125 C, lower range) | ota2_loop, schematic |
| comparator_delay | ≤ 2 ns | 1.051 ns (ss_cold) | comparator, schematic |
| comparator_decisions_hot | 0 errors | 0 (ff_hot at 1.08 V, 0.65 V common mode) | comparator, schematic |
| bias_startup_current | ≥ 4 uA | 10.0 / 6.71 / 17.2 uA | startup, schematic |
| bias_startup_time | ≤ 20 us | 0 us at every corner (inside 2% before VDD reaches 90%) | startup, schematic |
| bias_startup_time_hot | ≤ 20 us | 0 us (ss_cold at 125 C, 2 ms ramp) | startup, schematic |
| logic_reset | 0 unknown | 0 | Icarus, RTL and mapped netlist |
| integrator1_area | reported | 161,375 um² | layout |
| integrator1 drc, lvs | 0 errors, match | 0 errors, match | signoff |

offset_sigma now takes 8 mismatch samples in place of 16, as the lock sets it. It is a stretch row
that gates nothing, every sample of it now finishes, and its loop runs were the lever kept for the
CI time: over seeds 1 to 8 of the earlier CI its sigma was 0.97 mV, over all 16 it was 0.84 mV,
against 2 mV, and the 8 fewer whole-loop runs take about 32 minutes off a 2-core CI.

The direct_path bench reads the step of integrator 2 at the DAC edges with the loop benches'
regression on a short deck of integrator 2, both DACs, the bank decoder and ctrl's register. It
reads 0.849 (fast range) and 0.948 (slow range) at tt and code 7, against 0.825 and 0.937 in the
whole loop. Its planted fault swaps the fast and slow Cc slices' sizes. In that CI it read up to 2.38
(ff_hot, fast range), outside the band at all three corners in the fast range, and 0.94 to 0.96 in
the slow range, which adds both slices.

The rows of the logic's bench and flow are not built yet. Rows and parts that are not built or not
met stand in signoff/pending with their reasons, and doc/crossings.rst holds the crossing runs.
Those of ota1_loop and input_noise were rerun on the resized OTA 1, and the others were made before
the shared bank decoder, the leakage ties, the clock buffer, the merged extraction, the loop
benches' step pacer and edge marker, and the resized OTA 1. doc/merged_netlist.rst compares
ota1_loop and integrator1_ac on Magic's netlist and on the merged one at the three corners.

## Input noise

The bench input_noise puts integrator 1 (extracted) in the loop's virtual-ground network: R_in,
the T network from a held OTA 2 output and one DAC resistor returned to 0.3 V, the mean of VREF
and VSS, which holds each virtual ground at its loop level of 0.333 V. Its .noise runs are
referred to the modulator input and integrated over 20 Hz to 24 kHz (slow range) and 20 Hz to
96 kHz (fast range). The figures are estimates: the loop's own noise gain is that of this
linear network. A post script splits each total into a hand count of the resistors' 4kTR, from
the resistances measured at the operating point, and the rest, which is OTA 1's. From the
.ci/run of commit 160b611, the same as in that of commit b925622 (uV rms):

| Corner | 20 Hz to 24 kHz | Resistors | OTA 1 | 20 Hz to 96 kHz |
|---|---|---|---|---|
| tt | 18.01 | 13.39 | 12.05 | 30.66 |
| ss_cold | 16.49 | 12.32 | 10.96 | 28.18 |
| ff_hot | 19.91 | 14.78 | 13.34 | 33.77 |
| ss_cold at 125 C | 21.72 | 16.33 | 14.32 | 37.18 |

The limit is 22.4 uV rms (0.5e-9 V2) in the slow range. OTA 1 gives 0.12e-9 to 0.21e-9 V2 of
it, against 0.28e-9 to 0.49e-9 V2 with the first input pair of 200 um2 a side. In 96 kHz the
input noise is 0.8e-9 to 1.4e-9 V2 against about 4.5e-9 V2 of quantisation noise, so the fast
range's 72 dB stretch row lies within a few tenths of a dB either way. The model decides it (see
Model below). The crossing runs are in doc/crossings.rst.

## Model

The behavioural model is the loop's state equations in real-number SystemVerilog, compiled by
Verilator (model/, doc/model.rst). It takes every parameter from block simulations that the same
bench makes at the same corner on the netlists that signoff hands it, integrator 1's extraction
among them: resistors from operating points, each bank's C for the range and code from an AC
simulation through its switches, each OTA's gain, offset, gain compression and clip from a DC
sweep, its loop bandwidth from the loop-gain probes of ota1_loop and ota2_loop, the comparator's
offset from a short transient, the direct path and the register delay from the direct_path deck,
and the input-referred noise from the input_noise network. The noise makes every SNDR figure an
estimate.

The bench model first finds the trim code at 27 C and the corner's process, the code whose
R_in C1 lies nearest 0.98 of nominal, and keeps it at the corner's own temperature. Each SNDR
figure is then the SNDR of the in-band noise power averaged over eight records of 2^18 clocks at
-3 dBFS (four fixed seeds on each of the two prime bins nearest 20 kHz), because one record of this
loop is a chaotic draw with a standard deviation of 0.25 to 0.36 dB.

The bench model at each corner, in the .ci/run of commit 160b611 (figures from the model, with
the integrators' noise an estimate; low and high are the single records):

| Corner | Trim code | Slow range SNDR (low to high) | Fast range SNDR (low to high) | Noise, 24 kHz / 96 kHz | Direct path read, slow / fast |
|---|---|---|---|---|---|
| tt | 6 | 73.44 dB (73.12 to 73.97) | 72.86 dB (72.40 to 73.14) | 18.0 / 30.6 uV | 0.946 / 0.844 |
| ss_cold | 1 | 73.69 dB (73.40 to 74.34) | 73.16 dB (72.91 to 73.38) | 16.5 / 28.2 uV | 0.944 / 0.796 |
| ff_hot | 14 | 72.99 dB (72.39 to 73.35) | 72.32 dB (71.96 to 72.77) | 19.9 / 33.8 uV | 0.953 / 0.880 |
| ss_cold at 125 C | 1 | 73.04 dB (72.61 to 73.39) | 72.27 dB (72.16 to 72.51) | 21.7 / 37.2 uV | 0.945 / 0.817 |

The trim codes are those that the plan worked by hand. The worst figure, 72.99 dB in the slow range
at ff_hot, leaves about 1 dB above the 72 dB row, and the fast range's 72 dB stretch row is met at
every corner, by 0.27 dB at its worst. OTA 1's gain there halves at 0.227 V and falls to a quarter
at 0.309 V, within integrator 1's swing at -3 dBFS, and the model carries that compression.

Two checks hold the model to the loop it stands for:

- At ideal parameters (ideal OTAs, nominal R and C, no offset, no noise but a dither of 1e-14 V2)
  it must give the discrete-time NTF's SQNR within 0.3 dB. tests/test_model.py compares averages
  of 32 records a side: 73.27 dB against 73.49 dB on commit 78d0dcb. The last 0.25 dB is not
  traced (doc/failures.rst, "Ideal model against the discrete-time NTF").
- loop_fast runs the model beside every transistor run without a mismatch sample, at the same
  input, code and clocks, and prints model_diff_pct and model_dynamics_pct. The second is the
  largest difference of a per-clock increment fit of y1 and y2 on the new bit, the old bit and the
  other integrator, which sees the direct path, both DAC gains, integrator 2's input gain, the
  loop delay and the OTAs' bandwidths. Its limit of 5% comes from scripts/sensitivity.py, run by
  hand on the model with every other parameter ideal (commit 75d47e9): a gain term that costs
  0.3 dB of SNDR reads 2.4 to 5.5%, one that costs 1 dB about 9%, and a nanosecond of extra loop
  delay 1.2 to 1.5% at no measurable cost.

The same study puts OTA 1's unity loop-gain frequency down to 10 MHz, OTA 2's down to 30 MHz and a
register delay up to 3.8 ns at no measurable SNDR cost in either range, so the shortfall of OTA 1
against the plan's 40 MHz costs nothing that the model can see.

## Running it

The project needs `signoff`, the project's tested sign-off command, on PATH. Only its last line
SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending. It also needs ngspice 45 with the kit's OSDI models, Yosys with read_slang,
Icarus Verilog, Verilator and a C++ compiler (which build the model), KLayout (which draws
integrator 1 from the kit's PCells), Magic and Netgen (which signoff uses to extract and compare
the layout), and the IHP SG13G2 PDK under `$PDK_ROOT`, without which make stops at once. Python
packages (numpy, pytest) are installed by make into build/venv from requirements.txt.

Two commands do all the set-up on a fresh machine:

```
make demo     # the modulator at typical, fast range, +0.5 of full scale, with the model beside it
make test     # the unit tests, then signoff run on every configuration in signoff/, then signoff/pending
```

`make demo` prints signoff's figures for the run, the model's among them (model_diff_pct and
model_dynamics_pct), then the bitstream mean, its error against the input, the supply current and
the direct-path step, and ends with "demo: the modulator converts". It exits 0 when the mean lies
within 1% of full scale of the input and fails otherwise. signoff sim also judges the rows of
other benches, which it reports as not measured, so its exit status does not decide the demo.
On a clean clone of commit 78d0dcb with an empty HOME, `make demo` took 7 min 21 s and 438 CPU
seconds on one core, with the build (the venv, ctrl, the model, the layout and its extraction) in
it.

`bash .ci/run` installs what the machine lacks and runs `make test`. `make layout` draws
build/layout/integrator1.gds, `make extracted` writes the netlist that the benches simulate for it
(Magic's extraction with the fingers of each device and the units of each MIM slice merged,
doc/merged_netlist.rst), `make layout-image` redraws doc/integrator1_layout.png, and
`make crossings` runs each block's shortest bench at the crossings of the specification's ranges
(doc/crossings.rst), outside CI.

## CPU time

A whole-loop run is the longest simulation: loop_fast is 352 clocks at 12.288 MHz from a supply
ramp, loop_slow the same number at 3.072 MHz, and the step is capped at a sixteenth of the
period in both. Its CPU time follows the number of MOS instances and Newton iterations: on 6 us
of loop_fast, ngspice's own accounting put 83% of it in evaluating the devices, and a perf
profile had put 55% in the PSP model. The loop holds 485 MOS instances with integrator 1's
extracted fingers merged, and about 2430 circuit equations with its MIM units merged as well.

Each loop deck has an edge marker with one corner 1 ns ahead of each rising clock edge and none
ahead of the falling edge (doc/failures.rst, "Whole-loop CPU time with the extracted integrator
1"). Side by side on signoff's decks it takes 7 to 8% of the time points and about 4% of the CPU
time off a loop run, against the earlier marker 0.3 ns ahead of every edge.

CPU seconds of each loop run in the .ci/run of commit 160b611 on a clean clone, read from the
ngspice processes every 5 s while signoff ran eight at once. A loop_fast run without a mismatch
sample includes its model side (the characterisation decks and the model, about 40 s of it).

| Run | -0.5 FS | 0 FS | +0.5 FS |
|---|---|---|---|
| loop_fast, tt | 401 | 404 | 396 |
| loop_fast, ss_cold | 491 | 505 | 445 |
| loop_fast, ff_hot | 382 | 356 | 364 |
| loop_fast, tt, 8 mismatch samples | | 379 to 427 | |
| loop_slow, tt | 397 | 404 | 375 |
| loop_range, tt | | | 389 |

That CI took 26 min 30 s on an otherwise idle machine with 8 cores, within the 30 minutes aimed
at, and 163.7 CPU minutes in all. The unit tests took 1.5 minutes of it, each run of the model
bench 85 to 112 s (one thread, so about as many CPU seconds), and the model side of a loop_fast
run 34 to 37 s. By 0.8 of that sum over two it would take about 65 minutes held to two cores,
under the 100 planned and the 120-minute limit. The CI of commit b925622 had taken 48 min 23 s and
324.8 CPU minutes with 16 mismatch samples, and its loop runs 491 to 747 CPU s each with eight at
once. Of the difference, the 8 samples fewer account for about 90 CPU minutes and the edge marker
for about 4% of each loop run, and the rest is a lower CPU time per loop run under the same load
of eight, which this run did not explain. The history is in doc/failures.rst.

These times depend on the machine. A later CI with the same circuits and benches ran them at
about half this speed, and its figures stand in signoff/pending (ci-time).

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (the shared bank decoder among them), and modulator.spice, which connects them and buffers the clock |
| rtl/ | ctrl in SystemVerilog, mapped by Yosys onto the kit's standard cells |
| benches/ | ngspice testbenches, one a bench of signoff/godelta.toml |
| model/ | the loop model in real-number SystemVerilog and its Verilator driver |
| scripts/ | synthesis, netlist conversion, the layout script of integrator 1 and its picture, the finger merge of its extraction, the block characterisation, the model and SNDR benches, the spectrum and NTF code, the sensitivity study, the demo and the measurements that the benches call |
| tests/ | unit tests of the measurements, the spectrum and NTF code, the model, the characterisation's arithmetic, the netlist converter and the finger merge; inputs in tests/cases/ |
| signoff/ | the configurations (godelta of kind models, integrator1 of kind analog), their locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, which `make crossings` runs outside CI |
| tests/faults/ | the planted faults, patches that signoff applies to a copy |
| doc/ | design review, design failures, crossing runs, the model, the merged extraction, the layout picture |
