Merged extraction of integrator 1
=================================

Magic writes one MOS instance for each drawn finger and one cap_cmim for each drawn MIM unit,
so the extracted integrator 1 holds 240 transistors where its schematic has 65, and 422 MIM
units, each with an internal node behind the kit's 55 mOhm. Every bench that simulates the
extracted block, the whole loop included, evaluates each of them at every iteration. With
capacitance-only extraction the fingers of one device share all four nets, and the units of
one bank slice share both plates, so we merge them back before simulation. ``make all`` extracts the GDS with ``signoff extract`` and writes the merged netlist
with ``scripts/merge_fingers.py`` to ``build/extracted/integrator1_merged.spice``. Both
configurations give that file as integrator 1's ``extracted`` netlist, and LVS still runs on
Magic's own.

The merge
---------

Two MOS instances merge when they have the same model, gate and bulk, the same pair of
source and drain nets in either order, and equal values of every other parameter (L, the
finger's W, ``pre_layout``). The merged instance carries:

- the finger's W and L, ``ng=1`` and ``m`` equal to the number of fingers,
- for each of the four junction parameters (``ad``, ``as``, ``pd``, ``ps``), the sum over the
  fingers of the area or perimeter on that net, divided by ``m``.

A finger drawn with source and drain exchanged adds its ``as`` and ``ps`` to the merged drain.
Fingers of unequal L or W stay separate instances.

MIM units merge when they have the same top and bottom plate nets, in that order, and the same
L and W. The kit's cap_cmim is a capacitor of Ca·L·W + Cp·2(L + W) behind 55 mOhm, and its
mismatch sigma divides by sqrt(L·W). n units of L by W become one instance whose sides are the
roots of x² − n(L + W)x + n·L·W = 0, so its area is n·L·W and its perimeter 2n(L + W): the
same capacitance at every corner, and, in the mismatch runs, the sigma of the sum of n
independent units. The merged unit keeps one unit's 55 mOhm where n units in parallel had 55/n;
for the largest group (78 units, 13.9 pF) that moves the series pole from 16 THz to 0.2 THz.

Resistors, wire capacitors, the subcircuit line and its port order pass through unchanged. A line the script cannot read (a MOS
without one of W, L or the junction parameters, a MOS with other than four nets, an element type
or command it does not know, a MIM unit without L or W or with other than two nets) stops it
with the file, line and cause, and no output is written.

We merge to ``m`` and not to ``ng`` because the kit's model card divides the outer fringe
capacitance by ``ng`` for each instance. A merge to ``ng = n`` drops (n-1)/n of it, 14% of the
drain capacitance of a 100 µm / 2 µm PMOS drawn as ten fingers, while ``m`` copies of one finger
reproduce the ten fingers exactly (Design review, D5). The kit's mismatch sigma divides by
sqrt(m·W·L), so the merged device keeps the mismatch of its whole area.

The card also replaces all four junction values by its own estimate when ``as`` is zero.
A finger without source area therefore merges only with others like it.

Results
-------

The figures below come from the extracted layout of integrator 1 with the resized OTA 1, made by
``make all`` on the tree of commit 9b3fdc9, whose merge takes 240 MOS to 65 and 422 MIM units to
28. The merged netlist is the default, and ``-D merged_netlist=`` simulates Magic's netlist
instead::

    signoff sim [-D merged_netlist=] signoff/godelta.toml ota1_loop --corner tt,ss_cold,ff_hot -j 3 --out /tmp/cmp/...
    signoff sim [-D merged_netlist=] signoff/integrator1.toml integrator1_ac --corner tt,ss_cold,ff_hot --out /tmp/cmp/...

Each cell gives the merged netlist's figure first and Magic's second. In ota1_loop every other
block is its schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - dc_gain_db
     - phase_margin_deg
     - unity_mhz
     - cm_phase_margin_deg
     - cm_unity_mhz
     - loop_peak_db
     - op_offset_mv
   * - tt
     - slow
     - 74.884 / 74.884
     - 77.118 / 77.118
     - 20.451 / 20.451
     - 75.816 / 75.816
     - 3.0167 / 3.0167
     - 39.925 / 39.925
     - 2.2e-07 / 1.79e-06
   * - tt
     - fast
     - 74.886 / 74.886
     - 72.083 / 72.083
     - 23.907 / 23.907
     - 71.84 / 71.841
     - 4.4374 / 4.4374
     - 32.487 / 32.487
     - 7.3e-07 / 5.6e-07
   * - ss_cold
     - slow
     - 77.312 / 77.312
     - 84.29 / 84.29
     - 17.382 / 17.382
     - 79.194 / 79.194
     - 2.3736 / 2.3736
     - 39.857 / 39.857
     - 2.4e-07 / 7.7e-07
   * - ss_cold
     - fast
     - 77.317 / 77.317
     - 79.174 / 79.174
     - 20.525 / 20.526
     - 76.063 / 76.063
     - 3.5308 / 3.5308
     - 32.694 / 32.694
     - 1.6e-07 / 1.38e-06
   * - ff_hot
     - slow
     - 67.807 / 67.807
     - 66.506 / 66.506
     - 25.398 / 25.398
     - 70.905 / 70.905
     - 3.9249 / 3.9249
     - 40.468 / 40.468
     - 8.673e-05 / 8.878e-05
   * - ff_hot
     - fast
     - 67.804 / 67.804
     - 62.926 / 62.926
     - 27.951 / 27.952
     - 65.339 / 65.339
     - 5.6607 / 5.6607
     - 32.558 / 32.558
     - 8.889e-05 / 8.933e-05

The two netlists agree in every ota1_loop figure to the digits printed, except a last digit of
some margins and crossovers and the operating-point offset, which stays below 0.1 µV apart.
Every ota1 row is met on both.

.. list-table::
   :header-rows: 1

   * - Corner
     - dc_gain_db
     - out_offset_mv
     - out_cm_v
     - vg_cm_v
   * - tt
     - 72.854 / 72.844
     - 0.00040322 / -1.8397e-05
     - 0.3895 / 0.3895
     - 0.32313 / 0.32298
   * - ss_cold
     - 75.321 / 75.309
     - 9.973e-05 / -0.0044777
     - 0.38364 / 0.38363
     - 0.32312 / 0.32296
   * - ff_hot
     - 65.296 / 65.283
     - -0.037706 / -0.027588
     - 0.39845 / 0.39845
     - 0.3232 / 0.32307

integrator1_gain is met on both (65.296 dB and 65.283 dB at ff_hot, against 60 dB). The
0.13 to 0.16 mV between the vg common modes comes from the bench, not the merge: integrator1_ac puts a
1e10 Ohm shunt on every node, and Magic's netlist has an internal node behind each of its 422
MIM units, each with its own shunt. The 78 units on one slice node put 0.13 GOhm on it there,
and a single merged unit 10 GOhm.

input_noise on Magic's netlist read 18.017, 16.494 and 19.913 uV rms in 20 Hz to 24 kHz at tt,
ss_cold and ff_hot, against 18.012, 16.489 and 19.908 uV on the merged one.

The earlier merges were compared in the same way on the layouts of commits ce5f26e (fingers
only) and a552104 (fingers and MIM units, before the resized OTA 1), and agreed with Magic's
netlist to the same digits.

Simulation time
---------------

Each pair of netlists was run side by side on 6 µs of loop_fast at tt (+0.5 FS), from copies of
signoff's own deck with ``tran`` stopped at 6 µs. The two ngspice runs were started together
and timed with ``/usr/bin/time``; other runs shared the machine (load about 5 on 8 cores for the
second pair).

==============================  ========  ===============
Netlist                         Commit    User CPU, 6 µs
==============================  ========  ===============
Magic's                         ce5f26e   66.3 s
fingers merged                  ce5f26e   53.8 s (-19%)
fingers merged                  b0cc043   73.9 s
fingers and MIM units merged    a552104   67.2 s (-9%)
==============================  ========  ===============

In the first pair the merge took integrator 1 from 196 MOS instances to 95. The second pair has
the whole loop of b0cc043 (shared decoder, ties, clock buffer), with 481 MOS instances in the
flattened deck, and 2396 circuit equations against 2790 before the MIM merge. ngspice's own accounting (rusage) of the
second pair puts 83% of the time in device evaluation (60.8 of 72.8 s), 10% in the
factorisation and 3% in the solve. The MIM merge cut them by 9%, 10% and 8%, at 21,537 Newton
iterations against 21,523.

In each pair the bits of the two runs are equal. In the first pair, sampled 5 ns before each
rising clock edge after reset release, the merged run follows Magic's within 3.5 µV on y1 and
60 µV on y2; in the second, the MIM merge moves y1 by at most 0.3 µV and y2 by 3 µV.

The block benches also ran faster on the merged netlist:
integrator1_ac took 5.9 s of user CPU against 13.8 s, and ota1_loop 231 s against 499 s, both at
``-j 2`` one after the other while other work shared the machine (MOS merge, commit ce5f26e).
