Merged extraction of integrator 1
=================================

Magic writes one MOS instance for each drawn finger, so the extracted integrator 1 holds 196
transistors where its schematic has 95. Every bench that simulates the extracted block, the
whole loop included, evaluates each of them at every iteration. With capacitance-only
extraction the fingers of one device share all four nets, so we merge them back before
simulation. ``make all`` extracts the GDS with ``signoff extract`` and writes the merged netlist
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
Fingers of unequal L or W stay separate instances. Capacitors, resistors, wire capacitors, the
subcircuit line and its port order pass through unchanged. A line the script cannot read (a MOS
without one of W, L or the junction parameters, a MOS with other than four nets, an element type
or command it does not know) stops it with the file, line and cause, and no output is written.

We merge to ``m`` and not to ``ng`` because the kit's model card divides the outer fringe
capacitance by ``ng`` for each instance. A merge to ``ng = n`` drops (n-1)/n of it, 14% of the
drain capacitance of a 100 µm / 2 µm PMOS drawn as ten fingers, while ``m`` copies of one finger
reproduce the ten fingers exactly (Design review, D5). The kit's mismatch sigma divides by
sqrt(m·W·L), so the merged device keeps the mismatch of its whole area.

The card also replaces all four junction values by its own estimate when ``as`` is zero.
A finger without source area therefore merges only with others like it.

Results
-------

The figures below come from the extracted layout of integrator 1, made by ``make all`` on the
tree of commit ce5f26e. The merged netlist is the default, and ``-D merged_netlist=`` simulates
Magic's netlist instead::

    signoff sim [-D merged_netlist=] signoff/godelta.toml ota1_loop --corner tt,ss_cold,ff_hot -j 2 --out build/cmp/...
    signoff sim [-D merged_netlist=] signoff/integrator1.toml integrator1_ac --corner tt,ss_cold,ff_hot -j 2 --out build/cmp/...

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
     - 68.781 / 68.781
     - 26.293 / 26.293
     - 70.489 / 70.489
     - 4.9884 / 4.9884
     - 41.788 / 41.788
     - 1.6e-06 / 7.8e-07
   * - tt
     - fast
     - 71.812 / 71.812
     - 76.729 / 76.729
     - 21.953 / 21.953
     - 70.323 / 70.323
     - 5.0135 / 5.0135
     - 32.753 / 32.753
     - 2.6e-07 / 8.1e-07
   * - ss_cold
     - slow
     - 73.965 / 73.965
     - 76.261 / 76.261
     - 22.939 / 22.939
     - 75.234 / 75.234
     - 3.9263 / 3.9263
     - 41.708 / 41.708
     - 9.7e-07 / 3.36e-06
   * - ss_cold
     - fast
     - 73.974 / 73.974
     - 83.114 / 83.114
     - 18.982 / 18.982
     - 75.008 / 75.008
     - 3.952 / 3.952
     - 32.868 / 32.868
     - 4.3e-07 / 5.6e-07
   * - ff_hot
     - slow
     - 65.454 / 65.454
     - 58.879 / 58.879
     - 30.662 / 30.662
     - 63.005 / 63.005
     - 6.4063 / 6.4063
     - 42.417 / 42.417
     - 8.765e-05 / 8.97e-05
   * - ff_hot
     - fast
     - 65.446 / 65.446
     - 68.215 / 68.215
     - 25.86 / 25.86
     - 62.846 / 62.846
     - 6.4401 / 6.4401
     - 32.959 / 32.959
     - 8.837e-05 / 8.78e-05

The two netlists agree in every ota1_loop figure to the digits printed, except the
operating-point offset, which stays below 0.1 µV on both. Every ota1 row is met on both.

.. list-table::
   :header-rows: 1

   * - Corner
     - dc_gain_db
     - out_offset_mv
     - out_cm_v
     - vg_cm_v
   * - tt
     - 68.854 / 68.852
     - 0.00466 / 0.0050954
     - 0.38924 / 0.38924
     - 0.323 / 0.32299
   * - ss_cold
     - 71.024 / 71.02
     - 0.00017573 / -0.0037114
     - 0.38316 / 0.38316
     - 0.32298 / 0.32297
   * - ff_hot
     - 62.37 / 62.367
     - -0.028907 / -0.029783
     - 0.39922 / 0.39922
     - 0.32308 / 0.32307

integrator1_gain is met on both (62.3698 dB and 62.3669 dB at ff_hot, against 60 dB).

``signoff run -j 2 signoff/integrator1.toml`` on the merged configuration gave SIGNOFF PASS:
DRC without violation, LVS on Magic's netlist (498 devices and 20 ports), pex 4988 fF and 71
wiring resistors in the merged netlist, integrator1_gain 62.37 dB at ff_hot, and the planted
input-pair fault caught by LVS. The fault keeps ``build = "make layout"``. Its copy of the build
holds the clean merged netlist, and LVS reads Magic's extraction of the faulty GDS. The fault
cannot rebuild the merged netlist, since ``signoff extract`` refuses a layout that does not
match its schematic.

Simulation time
---------------

Both netlists were run side by side on 6 µs of loop_fast at tt (+0.5 FS), from copies of
signoff's own deck with ``tran`` stopped at 6 µs. The two ngspice runs were started together,
one on each of two cores, and timed with ``/usr/bin/time``:

=================  ===========  ===============
Netlist            MOS in deck  User CPU, 6 µs
=================  ===========  ===============
Magic's            395          66.3 s
merged             294          53.8 s (-19%)
=================  ===========  ===============

The 74 bits of the two runs are equal. Sampled 5 ns before each rising clock edge after reset
release, the merged run follows Magic's within 3.5 µV on y1 and 60 µV on y2. Between samples the
largest differences (2.1 mV on y1 and 0.24 mV on y2) fall at the first edges after the release,
where the two runs take different time steps through the same transition.

The block benches also ran faster on the merged netlist:
integrator1_ac took 5.9 s of user CPU against 13.8 s, and ota1_loop 231 s against 499 s, both at
``-j 2`` one after the other while other work shared the machine.
