Merged extraction of integrator 1
=================================

Magic writes one MOS instance for each drawn finger and one cap_cmim for each drawn MIM unit,
so the extracted integrator 1 holds 162 transistors where its schematic has 61, and 420 MIM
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

The figures below come from the extracted layout of integrator 1 with the shared bank decoder,
made by ``make all`` on the tree of commit a552104, whose merge takes 162 MOS to 61 and 420 MIM
units to 26. The merged netlist is the default, and ``-D merged_netlist=`` simulates Magic's
netlist instead::

    signoff sim [-D merged_netlist=] signoff/godelta.toml ota1_loop --corner tt,ss_cold,ff_hot -j 2 --out /tmp/cmp/...
    signoff sim [-D merged_netlist=] signoff/integrator1.toml integrator1_ac --corner tt,ss_cold,ff_hot -j 2 --out /tmp/cmp/...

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
     - 71.808 / 71.808
     - 68.999 / 68.999
     - 26.44 / 26.44
     - 70.654 / 70.654
     - 4.9965 / 4.9965
     - 41.791 / 41.791
     - 9e-08 / 6.8e-07
   * - tt
     - fast
     - 71.812 / 71.812
     - 76.892 / 76.893
     - 22.086 / 22.086
     - 70.482 / 70.482
     - 5.0211 / 5.0211
     - 32.77 / 32.77
     - 1.2e-07 / 9.2e-07
   * - ss_cold
     - slow
     - 73.965 / 73.965
     - 76.493 / 76.493
     - 23.059 / 23.059
     - 75.385 / 75.385
     - 3.9321 / 3.9321
     - 41.711 / 41.711
     - 8.6e-07 / 1.05e-06
   * - ss_cold
     - fast
     - 73.974 / 73.974
     - 83.289 / 83.289
     - 19.092 / 19.092
     - 75.156 / 75.156
     - 3.9575 / 3.9575
     - 32.884 / 32.884
     - 3.3e-07 / 3.1e-07
   * - ff_hot
     - slow
     - 65.454 / 65.454
     - 59.06 / 59.06
     - 30.847 / 30.847
     - 63.184 / 63.184
     - 6.4173 / 6.4173
     - 42.421 / 42.421
     - 8.842e-05 / 8.486e-05
   * - ff_hot
     - fast
     - 65.446 / 65.446
     - 68.349 / 68.349
     - 26.027 / 26.027
     - 63.02 / 63.02
     - 6.4506 / 6.4506
     - 32.976 / 32.976
     - 8.958e-05 / 8.752e-05

The two netlists agree in every ota1_loop figure to the digits printed, except a last digit of
the fast-range margin at tt and the operating-point offset, which stays below 0.1 µV on both.
Every ota1 row is met on both.

.. list-table::
   :header-rows: 1

   * - Corner
     - dc_gain_db
     - out_offset_mv
     - out_cm_v
     - vg_cm_v
   * - tt
     - 68.858 / 68.852
     - 0.00066 / 0.0055
     - 0.38925 / 0.38924
     - 0.32312 / 0.32299
   * - ss_cold
     - 71.028 / 71.02
     - -0.00081 / 0.019
     - 0.38317 / 0.38316
     - 0.32312 / 0.32297
   * - ff_hot
     - 62.375 / 62.367
     - -0.028 / -0.033
     - 0.39922 / 0.39922
     - 0.32319 / 0.32307

integrator1_gain is met on both (62.3748 dB and 62.3669 dB at ff_hot, against 60 dB). The
0.13 mV between the vg common modes comes from the bench, not the merge: integrator1_ac puts a
1e10 Ohm shunt on every node, and Magic's netlist has an internal node behind each of its 420
MIM units, each with its own shunt. The 78 units on one slice node put 0.13 GOhm on it there,
and a single merged unit 10 GOhm.

The earlier merge of the MOS fingers alone was compared in the same way on the layout of commit
ce5f26e, before the shared bank decoder, and agreed with Magic's netlist to the same digits.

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
