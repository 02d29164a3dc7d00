Crossing runs
=============

The locked corners (tt, ss_cold and ff_hot) tie process, supply, temperature and passives
together. The specification's ranges allow other crossings, and before the corners count as
closed we run each block's shortest bench once at each of them. The crossings are corners of
crossings/godelta_crossings.toml, which includes signoff/godelta.toml, so the benches, cells,
rows and spice options are the sign-off's own. CI does not run them.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 12 34

   * - Crossing
     - MOS
     - VDD
     - Temp
     - Passives
     - Case
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - slow and cold, the locked corner itself
   * - fast_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
     - fast and hot at low supply
   * - slow_bcs_cold
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - passives against transistors
   * - slow_bcs_hot
     - ss
     - 1.08 V
     - 125 C
     - bcs
     - passives against transistors
   * - fast_wcs_cold
     - ff
     - 1.08 V
     - -40 C
     - wcs
     - passives against transistors
   * - fast_wcs_hot
     - ff
     - 1.08 V
     - 125 C
     - wcs
     - passives against transistors

The passives-against-transistors crossings run at 1.08 V. With slow MOS and bcs resistors the
bias current is 1.65 times typical while the slow devices have the least headroom, and the low
supply takes that headroom away. For fast MOS with wcs passives the high supply was the
candidate, because output conductance and leakage rise with it. We ran the OTA and comparator
benches at both ends before choosing, with the same corners at 1.32 V in a configuration that was
not kept, and the low supply was worse in every figure we compared:

- ff, wcs, 125 C: OTA 1 gain 64.2 dB at 1.08 V against 64.7 dB at 1.32 V, and OTA 2 common-mode
  margin 65.0 against 66.7 degrees (fast range). The first comparator failed at 1.08 V only.
- ff, wcs, -40 C: OTA 1 gain 72.5 against 72.8 dB, OTA 2 common-mode margin 69.7 against 70.5
  degrees (fast range).
- ss, bcs, 125 C: OTA 2 common-mode margin 36.9 against 60.1 degrees, and OTA 1 common-mode margin
  59.2 against 64.9 degrees (fast range).
- ss, bcs, -40 C: OTA 2 common-mode margin 62.6 against 66.0 degrees (fast range).

Runs
----

``make crossings-blocks`` runs ota1_loop, ota2_loop, comparator and startup, and
``make crossings-loop`` runs loop_fast. Each run is
``signoff sim -j 2 crossings/godelta_crossings.toml BENCH --corner CROSSING`` into
build/crossings/, with ``--at ramp=200u,1m`` for startup and ``--at dc_input=0.5 --samples 0`` for
loop_fast. Every figure below is from the schematic, made on the tree of commit 59c8189 (the bias
and comparator as mended in doc/failures.rst, and main's three-flip-flop ctrl with the sparse
solver). The six loop_fast runs took 31.3 CPU minutes in all, 226 to 420 s each.

The integrator benches run both ranges, and their figures are given as slow range / fast range
with the gain from the slow range. The comparator runs at a 0.6 V input common mode and, for
comparator_decisions_hot, at 0.65 V. The startup figures hold for both ramps, which gave the same
numbers. The loop rows model_agreement (no model yet) and supply_current (a typical-corner row) are
left out. Both targets end with an error, crossings-blocks because of the miss below and
crossings-loop because model_agreement has no figure to read.

.. list-table::
   :header-rows: 1
   :widths: 12 15 58 15

   * - Bench
     - Crossing
     - Figures against the rows' limits
     - Verdict
   * - ota1_loop
     - ss_cold
     - gain 73.4 dB (60 min), margin 85.2 / 92.0 deg (55 min), CM margin 75.4 / 75.2 deg (45 min)
     - met
   * - ota1_loop
     - fast_hot_low
     - gain 62.2 dB, margin 66.4 / 77.2 deg, CM margin 63.5 / 63.3 deg
     - met
   * - ota1_loop
     - slow_bcs_cold
     - gain 72.5 dB, margin 74.1 / 83.1 deg, CM margin 69.4 / 69.2 deg
     - met
   * - ota1_loop
     - slow_bcs_hot
     - gain 64.2 dB, margin 69.3 / 78.3 deg, CM margin 60.2 / 59.2 deg
     - met
   * - ota1_loop
     - fast_wcs_cold
     - gain 72.5 dB, margin 83.2 / 91.7 deg, CM margin 75.2 / 75.1 deg
     - met
   * - ota1_loop
     - fast_wcs_hot
     - gain 64.2 dB, margin 76.7 / 86.3 deg, CM margin 70.6 / 70.5 deg
     - met
   * - ota2_loop
     - ss_cold
     - margin 81.3 / 97.5 deg (55 min), CM margin 69.9 / 70.6 deg (45 min)
     - met
   * - ota2_loop
     - fast_hot_low
     - margin 66.5 / 88.4 deg, CM margin 53.8 / 55.1 deg
     - met
   * - ota2_loop
     - slow_bcs_cold
     - margin 73.9 / 91.7 deg, CM margin 61.7 / 62.6 deg
     - met
   * - ota2_loop
     - slow_bcs_hot
     - margin 69.6 / 88.2 deg, CM margin 16.4 / 36.9 deg (CM crossover 2.4 / 4.2 MHz)
     - **missed** (ota2_cm_phase_margin)
   * - ota2_loop
     - fast_wcs_cold
     - margin 79.3 / 98.6 deg, CM margin 69.0 / 69.7 deg
     - met
   * - ota2_loop
     - fast_wcs_hot
     - margin 73.0 / 94.6 deg, CM margin 64.2 / 65.0 deg
     - met
   * - comparator
     - ss_cold
     - delay 0.986 ns (2 max), 0 decision errors (0 max); 0.942 ns at 0.65 V
     - met
   * - comparator
     - fast_hot_low
     - delay 0.409 ns, 0 errors; 0.407 ns at 0.65 V
     - met
   * - comparator
     - slow_bcs_cold
     - delay 0.975 ns, 0 errors; 0.929 ns at 0.65 V
     - met
   * - comparator
     - slow_bcs_hot
     - delay 0.715 ns, 0 errors; 0.708 ns at 0.65 V
     - met
   * - comparator
     - fast_wcs_cold
     - delay 0.466 ns, 0 errors; 0.460 ns at 0.65 V
     - met
   * - comparator
     - fast_wcs_hot
     - delay 0.416 ns, 0 errors; 0.415 ns at 0.65 V
     - met
   * - startup
     - ss_cold
     - current 6.71 uA (4 min), settling 0 us (20 max)
     - met
   * - startup
     - fast_hot_low
     - current 17.0 uA, settling 0 us
     - met
   * - startup
     - slow_bcs_cold
     - current 8.67 uA, settling 0 us
     - met
   * - startup
     - slow_bcs_hot
     - current 16.5 uA, settling 0 us
     - met
   * - startup
     - fast_wcs_cold
     - current 6.68 uA, settling 0 us
     - met
   * - startup
     - fast_wcs_hot
     - current 13.2 uA, settling 0 us
     - met
   * - loop_fast
     - ss_cold
     - error 0.208 % FS (1 max), ELD step 0.684 (0.6 to 1.4), reset y1 / y2 22.4 / 45.1 mV
       (100 / 115 max), reset CM1 / CM2 21.4 / 39.9 mV (50 max), supply 0.455 mA
     - met
   * - loop_fast
     - fast_hot_low
     - error 0.000 % FS, ELD step 0.767, reset y1 / y2 3.5 / 0.4 mV, CM1 / CM2 19.5 / 32.2 mV,
       supply 1.133 mA
     - met
   * - loop_fast
     - slow_bcs_cold
     - error 0.244 % FS, ELD step 0.711, reset y1 / y2 31.4 / 80.4 mV, CM1 / CM2 21.1 / 37.9 mV,
       supply 0.582 mA
     - met
   * - loop_fast
     - slow_bcs_hot
     - error 0.165 % FS, ELD step 0.755, reset y1 / y2 10.9 / 1.2 mV, CM1 / CM2 17.1 / 7.7 mV,
       supply 1.072 mA
     - met
   * - loop_fast
     - fast_wcs_cold
     - error 0.037 % FS, ELD step 0.789, reset y1 / y2 7.5 / 2.8 mV, CM1 / CM2 22.0 / 27.9 mV,
       supply 0.464 mA
     - met
   * - loop_fast
     - fast_wcs_hot
     - error 0.012 % FS, ELD step 0.802, reset y1 / y2 3.1 / 0.6 mV, CM1 / CM2 19.3 / 35.8 mV,
       supply 0.885 mA
     - met

Failures
--------

Two blocks failed at the crossings in their first form and were mended. Each case is a row of
signoff/godelta.toml, at the locked corner that comes nearest, and its cause and fix are in
doc/failures.rst.

- The bias settled 58.4 us after a 1 ms ramp at slow_bcs_hot (11.6 us after 200 us), against
  20 us. The row is bias_startup_time_hot.
- The comparator made 18 decision errors in 6 decisions at ff, wcs, 1.08 V and 125 C. The row is
  comparator_decisions_hot.

One failure stands. At slow_bcs_hot, OTA 2's common-mode loop has 16.4 degrees of margin in the
slow range and 36.9 degrees in the fast range, against 45, and its common-mode crossover falls to
2.4 MHz. With the first bias, whose current there was 17.7 uA rather than 16.5 uA, the same bench
read -23.4 and 24.9 degrees, so the bias change did not cause it. The circuit of integrator 2 is
not changed here, and the case has no row in signoff/godelta.toml yet. loop_fast at the same
crossing and +0.5 FS converts within 0.17 % FS and leaves reset with its common mode 7.7 mV from
VCM2, so the loop does not show it at that input.

Note that the startup runs at these corners also carry the run of bias_startup_time_hot, whose
temperature of 125 C replaces the crossing's. Those extra runs are not in the table.

Rerun after main's integrator changes
-------------------------------------

After the runs above, main brought the drawn and extracted integrator 1 and new integrator 2
reset and common-mode circuits. We merged it (commit c73e444) and ran ``make crossings-blocks``
again. loop_fast was not run again at the crossings. OTA 1 and OTA 2 give the same verdicts as
above at five crossings, with two misses at slow_bcs_hot:

- OTA 1 (extracted) common-mode margin 41.4 / 41.0 deg against 45, gain 66.1 dB and margin
  62.6 / 71.2 deg. OTA 1 met every row at the five other crossings (lowest common-mode margin
  49.1 / 48.8 deg at fast_hot_low).
- OTA 2 common-mode margin -64.2 / -53.6 deg against 45, with the common-mode crossover at
  7.9 / 7.4 MHz. OTA 2 met every row at the five other crossings (lowest common-mode margin
  47.2 / 45.8 deg at fast_hot_low).

Neither integrator circuit is changed here. The comparator and startup runs gave the figures of
the table above at every crossing.

Loop crossings on the extracted integrator 1
--------------------------------------------

``make crossings-loop CROSSING_JOBS=1`` was run again on commit 6af2f7c (extracted integrator 1,
repaired integrator 2, truncation-error factor 14) and stopped by hand after four of its six
crossings, to leave the machine to the sign-off run. Figures at +0.5 FS:

.. list-table::
   :header-rows: 1
   :widths: 16 62 22

   * - Crossing
     - Figures
     - Verdict
   * - ss_cold
     - error 0.232 % FS, ELD step 0.836, reset y1 / y2 19.1 / 0.42 mV, CM1 / CM2 18.9 / 4.3 mV
     - met
   * - fast_hot_low
     - error 0.037 % FS, ELD step 0.815, reset y1 / y2 4.8 / 0.34 mV, CM1 / CM2 5.5 / 30.7 mV
     - met
   * - slow_bcs_cold
     - stopped at 8.99 us with a timestep too small at node vref
     - no figure
   * - slow_bcs_hot
     - error 0.189 % FS, ELD step 0.804, reset y1 / y2 12.0 / 0.02 mV, CM1 / CM2 3.5 / 111.3 mV
     - **missed** (reset_cm2)

The reset_cm2 miss at slow_bcs_hot is OTA 2's common mode out of range, the same fault as its
common-mode margin above (doc/failures.rst). fast_wcs_cold and fast_wcs_hot were not run again.

OTA 1 after the common-mode mend
--------------------------------

OTA 1's common-mode feed-forward capacitors are now 300 fF instead of 100 fF, and ota1_loop runs
with 500 DC iterations (Design failures, sections "OTA 1 common-mode margin at ss, bcs, 1.08 V,
125 C" and "Operating point of ota1_loop at tt"). We ran
``signoff sim -j 2 crossings/godelta_crossings.toml ota1_loop --corner CROSSING`` at each crossing
on the circuits, layout and benches of commit 9a8c8a6, with integrator 1 extracted from its layout
and every other block from its schematic. Figures are given as slow range / fast range, with the
gain from the slow range.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 12

   * - Crossing
     - Gain (60 min)
     - Margin (55 min)
     - CM margin (45 min)
     - Verdict
   * - ss_cold
     - 74.0 dB
     - 76.4 / 83.2 deg
     - 75.2 / 75.0 deg
     - met
   * - fast_hot_low
     - 64.7 dB
     - 59.4 / 68.6 deg
     - 61.7 / 61.3 deg
     - met
   * - slow_bcs_cold
     - 73.0 dB
     - 65.7 / 74.3 deg
     - 68.8 / 68.5 deg
     - met
   * - slow_bcs_hot
     - 66.1 dB
     - 61.2 / 69.6 deg
     - 56.2 / 55.5 deg
     - met
   * - fast_wcs_cold
     - 73.8 dB
     - 75.4 / 83.1 deg
     - 75.2 / 75.0 deg
     - met
   * - fast_wcs_hot
     - 66.8 dB
     - 69.5 / 77.5 deg
     - 69.5 / 69.3 deg
     - met

Every run reached its operating point by gmin stepping, and none fell back to a transient one. No
locked corner with a temperature or supply setting reproduces the slow_bcs_hot case, so it has no
row of its own. ota2_loop, the comparator, startup and loop_fast were not run again at the
crossings.

OTA 2 after the common-mode repair
----------------------------------

OTA 2 was mended as described in Design failures, under OTA 2 common mode at slow MOS, bcs
passives, 1.08 V and 125 C, mended. Every figure below is from the schematic of integrator 2 with
the extracted integrator 1, made on commit 34a8142. The runs were:

- ``signoff sim -j 2 signoff/godelta.toml ota2_loop --corner tt,ss_cold,ff_hot``,
- ``signoff sim -j 2 crossings/godelta_crossings.toml ota2_loop --corner
  fast_hot_low,slow_bcs_cold,slow_bcs_hot,fast_wcs_cold,fast_wcs_hot``,
- ``signoff sim signoff/godelta.toml loop_fast --corner tt --at dc_input=0.5 --samples 0`` and the
  same command on crossings/godelta_crossings.toml with ``--corner slow_bcs_hot``.

Figures are given as slow range / fast range, with the gain from the slow range. Every run
reached its operating point without ngspice's transient fallback.

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 18 16 12

   * - Corner
     - Gain
     - Margin (55 min)
     - CM margin (45 min)
     - CM crossover
     - Verdict
   * - tt
     - 58.6 dB
     - 81.3 / 95.4 deg
     - 64.8 / 67.0 deg
     - 7.1 / 7.2 MHz
     - met
   * - ss_cold
     - 61.2 dB
     - 93.1 / 106.7 deg
     - 70.1 / 72.0 deg
     - 5.8 / 5.9 MHz
     - met
   * - ff_hot
     - 50.8 dB
     - 69.8 / 81.6 deg
     - 59.2 / 61.6 deg
     - 8.0 / 8.1 MHz
     - met
   * - fast_hot_low
     - 50.7 dB
     - 73.4 / 86.0 deg
     - 57.0 / 59.4 deg
     - 7.8 / 7.9 MHz
     - met
   * - slow_bcs_cold
     - 60.1 dB
     - 86.7 / 100.1 deg
     - 62.3 / 64.6 deg
     - 8.3 / 8.4 MHz
     - met
   * - slow_bcs_hot
     - 54.4 dB
     - 78.6 / 92.0 deg
     - 53.6 / 56.1 deg
     - 7.5 / 7.6 MHz
     - met
   * - fast_wcs_cold
     - 60.2 dB
     - 85.4 / 96.9 deg
     - 68.8 / 70.9 deg
     - 6.1 / 6.1 MHz
     - met
   * - fast_wcs_hot
     - 51.3 dB
     - 77.5 / 85.2 deg
     - 65.4 / 67.5 deg
     - 5.6 / 5.6 MHz
     - met

The row ota2_cm_phase_margin_hot adds a run at 125 C to every corner named with ``--corner``. At
ss_cold, where the row stands, it read 64.7 / 66.8 degrees. The other runs at 125 C are not in
the table.

loop_fast at +0.5 FS:

.. list-table::
   :header-rows: 1
   :widths: 16 62 22

   * - Corner
     - Figures
     - Verdict
   * - tt
     - error 0.012 % FS, ELD step 0.828, reset y1 / y2 5.0 / 0.18 mV, CM1 / CM2 18.8 / 6.5 mV,
       supply 0.670 mA, 460 CPU s
     - met
   * - slow_bcs_hot
     - error 0.177 % FS, ELD step 0.803, reset y1 / y2 11.8 / 0.07 mV, CM1 / CM2 6.2 / 28.1 mV,
       supply 1.053 mA, 407 CPU s
     - met

reset_cm2 at slow_bcs_hot read 111.3 mV before the repair. loop_fast was not run at the other
crossings, and ota1_loop, comparator and startup were not run again at the crossings.
model_agreement has no figure, since there is no model yet.

After the merge of both common-mode repairs
-------------------------------------------

Both common-mode repairs were merged (commit 7b15fbc), the comparator is now held in precharge
during reset (commit 25b0a61), and the OTA loop benches run with a 1 TOhm shunt on every node for
their operating point (commit b61ba40). We ran every block's shortest bench again at each crossing
on commit b61ba40, with integrator 1 extracted from its layout and every other block from its
schematic:

- ``make crossing-runs BENCHES="ota1_loop ota2_loop" CROSSING_JOBS=4``,
- ``make crossings-blocks CROSSING_JOBS=1`` on commit 25b0a61, of which the comparator and startup
  runs stand, because neither those cells nor their benches changed after it,
- ``signoff sim -j 1 crossings/godelta_crossings.toml loop_fast --corner CROSSING --at
  dc_input=0.5 --samples 0``, one run for each crossing.

OTA 1 (ota1_loop), with figures given as slow range / fast range and the gain from the slow range:

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 12

   * - Crossing
     - Gain (60 min)
     - Margin (55 min)
     - CM margin (45 min)
     - Verdict
   * - ss_cold
     - 74.0 dB
     - 76.3 / 83.1 deg
     - 75.2 / 75.0 deg
     - met
   * - fast_hot_low
     - 64.6 dB
     - 59.3 / 68.5 deg
     - 61.7 / 61.5 deg
     - met
   * - slow_bcs_cold
     - 72.9 dB
     - 65.6 / 74.2 deg
     - 68.8 / 68.6 deg
     - met
   * - slow_bcs_hot
     - 65.2 dB
     - 61.0 / 69.3 deg
     - 58.2 / 57.5 deg
     - met
   * - fast_wcs_cold
     - 73.8 dB
     - 75.3 / 83.0 deg
     - 75.2 / 75.0 deg
     - met
   * - fast_wcs_hot
     - 66.7 dB
     - 69.4 / 77.4 deg
     - 69.5 / 69.3 deg
     - met

OTA 2 (ota2_loop), in the same form:

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 12

   * - Crossing
     - Gain
     - Margin (55 min)
     - CM margin (45 min)
     - Verdict
   * - ss_cold
     - 61.2 dB
     - 93.1 / 106.7 deg
     - 70.1 / 72.0 deg
     - met
   * - fast_hot_low
     - 50.7 dB
     - 73.4 / 86.0 deg
     - 57.0 / 59.4 deg
     - met
   * - slow_bcs_cold
     - 60.1 dB
     - 86.7 / 100.1 deg
     - 62.3 / 64.6 deg
     - met
   * - slow_bcs_hot
     - 54.4 dB
     - 78.6 / 92.0 deg
     - 53.6 / 56.1 deg
     - met
   * - fast_wcs_cold
     - 60.2 dB
     - 85.4 / 96.9 deg
     - 68.8 / 70.9 deg
     - met
   * - fast_wcs_hot
     - 51.3 dB
     - 77.5 / 85.2 deg
     - 65.4 / 67.5 deg
     - met

Every ota1_loop and ota2_loop run reached its operating point by gmin stepping without ngspice's
transient fallback. Before the shunt, ota2_loop at slow_bcs_hot fell back to a transient operating
point with 29 to 39 mV between OTA 2's outputs, in the slow range on commit 7b15fbc and in the fast
range on commit 25b0a61, and gave no figure.

Comparator and startup:

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 12

   * - Crossing
     - Delay (2 ns max)
     - Errors, 1.08 V, 0.65 V CM
     - Bias current (4 uA min)
     - Verdict
   * - ss_cold
     - 1.008 ns
     - 0
     - 6.71 uA, settled at once
     - met
   * - fast_hot_low
     - 0.419 ns
     - 0
     - 17.0 uA, settled at once
     - met
   * - slow_bcs_cold
     - 0.996 ns
     - 0
     - 8.67 uA, settled at once
     - met
   * - slow_bcs_hot
     - 0.733 ns
     - 0
     - 16.5 uA, settled at once
     - met
   * - fast_wcs_cold
     - 0.477 ns
     - 0
     - 6.68 uA, settled at once
     - met
   * - fast_wcs_hot
     - 0.425 ns
     - 0
     - 13.2 uA, settled at once
     - met

The bias settled within 2% before VDD reached 90% on both the 200 us and the 1 ms ramp, at the
crossing's own temperature and at 125 C.

loop_fast at +0.5 FS:

.. list-table::
   :header-rows: 1
   :widths: 16 62 22

   * - Crossing
     - Figures
     - Verdict
   * - ss_cold
     - error 0.220 % FS, ELD step 0.825, reset y1 / y2 15.5 / 0.10 mV, CM1 / CM2 18.8 / 20.9 mV
     - met
   * - fast_hot_low
     - error 0.012 % FS, ELD step 0.818, reset y1 / y2 5.4 / 0.21 mV, CM1 / CM2 6.1 / 3.1 mV
     - met
   * - slow_bcs_cold
     - error 0.208 % FS, ELD step 0.789, reset y1 / y2 22.5 / 1.56 mV, CM1 / CM2 21.3 / 18.4 mV
     - met
   * - slow_bcs_hot
     - error 0.183 % FS, ELD step 0.805, reset y1 / y2 10.3 / 0.15 mV, CM1 / CM2 6.3 / 14.8 mV
     - met
   * - fast_wcs_cold
     - error 0.037 % FS, ELD step 0.837, reset y1 / y2 8.3 / 0.21 mV, CM1 / CM2 19.8 / 25.9 mV
     - met
   * - fast_wcs_hot
     - error 0.061 % FS, ELD step 0.860, reset y1 / y2 4.6 / 0.21 mV, CM1 / CM2 6.7 / 4.4 mV
     - met

Every loop run finished. slow_bcs_cold, which stopped in the solver on commit 6af2f7c, now runs
through, and reset_cm2 at slow_bcs_hot is 14.8 mV where it read 111.3 mV before OTA 2's repair.
model_agreement has no figure, since there is no model yet.

OTA 1 resized for noise
-----------------------

OTA 1 now has a 480 um2 input pair, larger fixed load halves, twice the second-stage current and a
slow-range compensation branch (Design failures, "OTA 1 above its noise budget" and "Phase margin
lost to the wider input pair"). We ran
``signoff sim crossings/godelta_crossings.toml ota1_loop --corner CROSSING`` and the same for
input_noise at each crossing on the circuits, layout and benches of commit 9b3fdc9, with
integrator 1 extracted from its layout and every other block from its schematic. The ss_cold row
of ota1_loop comes from ``signoff sim signoff/godelta.toml`` on the same tree. Figures are slow
range / fast range, with the gain from the slow range.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 16 12

   * - Crossing
     - Gain (60 min)
     - Margin (55 min)
     - CM margin (45 min)
     - Unity gain
     - Verdict
   * - ss_cold
     - 77.3 dB
     - 84.3 / 79.2 deg
     - 79.2 / 76.1 deg
     - 17.4 / 20.5 MHz
     - met
   * - fast_hot_low
     - 66.6 dB
     - 67.0 / 63.7 deg
     - 70.4 / 64.6 deg
     - 24.6 / 26.8 MHz
     - met
   * - slow_bcs_cold
     - 76.1 dB
     - 73.0 / 69.7 deg
     - 75.0 / 70.4 deg
     - 23.8 / 25.3 MHz
     - met
   * - slow_bcs_hot
     - 66.9 dB
     - 68.0 / 65.1 deg
     - 70.0 / 63.7 deg
     - 23.3 / 24.6 MHz
     - met
   * - fast_wcs_cold
     - 77.1 dB
     - 84.0 / 78.4 deg
     - 78.9 / 75.9 deg
     - 17.8 / 21.7 MHz
     - met
   * - fast_wcs_hot
     - 69.3 dB
     - 78.4 / 72.3 deg
     - 75.6 / 71.2 deg
     - 19.1 / 23.0 MHz
     - met

input_noise, referred to the input, with the resistors' hand count of 4kTR and the rest, which is
OTA 1's (22.4 uV limit in 20 Hz to 24 kHz):

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 14 16 12

   * - Crossing
     - 20 Hz to 24 kHz
     - Resistors
     - OTA 1
     - 20 Hz to 96 kHz
     - Verdict
   * - ss_cold
     - 16.49 uV
     - 12.32 uV
     - 10.96 uV
     - 28.18 uV
     - met
   * - fast_hot_low
     - 19.89 uV
     - 14.78 uV
     - 13.32 uV
     - 33.78 uV
     - met
   * - slow_bcs_cold
     - 15.56 uV
     - 11.15 uV
     - 10.85 uV
     - 25.97 uV
     - met
   * - slow_bcs_hot
     - 20.51 uV
     - 14.78 uV
     - 14.23 uV
     - 34.27 uV
     - met
   * - fast_wcs_cold
     - 16.06 uV
     - 12.32 uV
     - 10.30 uV
     - 27.86 uV
     - met
   * - fast_wcs_hot
     - 21.12 uV
     - 16.33 uV
     - 13.39 uV
     - 36.71 uV
     - met

Slow MOS with wcs passives at 1.08 V and 125 C, the row input_noise_slow_hot, gave 21.72 uV
(16.33 uV from the resistors). ota2_loop, the comparator, startup and loop_fast were not run
again at the crossings.
