Design failures
===============

Each entry is a failure met while the blocks and benches were built, with its cause and the fix
that went in. Figures are from the schematic runs named in each entry.

OTA 1 DC gain below 60 dB
-------------------------

The first OTA 1 (30 uA per input device, 120 uA output stage, L = 0.5 um output device) gave
56.7 dB in its integrator at tt, measured as v(out)/v(vg) in a scratch AC run. The kit's lv devices
have a low intrinsic gain, and the second stage was loaded by its own output resistance more than
by R2 and the sense resistors. Halving the first-stage current and lengthening the output devices
reached only 59.9 dB. Fix: an NMOS cascode on the first-stage loads, biased by a weak diode, and
L = 2 um output devices. The ota1_loop bench then gave 65.2 to 67.6 dB at tt in both ranges.

Loop gain read from the voltage injection alone
-----------------------------------------------

In the first loop-gain bench, v(out)/v(vg) was read in the voltage-injection run. At low frequency
the probe forces a current through the CM sense resistors, so out is set by the OTA's output
impedance and the ratio rose to 73 dB with a phase near 90 degrees. Fix: the DC gain is read in a
separate AC run driven from the modulator input, with the probes at zero.

Integrators railed in the AC benches
------------------------------------

With the DAC held at a one, each integrator has a constant differential input current and no DC
path, so the first operating point put OTA 1's outputs at 0.82 V and 0.03 V. Balancing the input
against the DAC left 6.6 nA of switch-resistance imbalance, which still moved the output by
0.49 V. Fix: a DC servo on each integrator in the bench, with its pole below 1 uHz. A first servo
of 1e-4 S left 30 mV of offset, and one of 1e-2 S found a railed second solution of the operating
point. The bench uses 1e-3 S with a .nodeset near the intended point.

Reset did not hold integrator 2
-------------------------------

During reset, y2 sat at +0.117 V in the first whole-loop run at tt. The DAC current through the
virtual-ground short left a few millivolts across it, which OTA 2 amplified against a 2 um output
short switch. Fix: a 10 um virtual-ground switch and an output short of 20 um NMOS (with a 40 um
PMOS on integrator 2, whose outputs sit at 0.6 V), which overpower the second stage.

Whole-loop run too slow
-----------------------

The first loop_fast run at tt took about 25 CPU minutes (2 us of it took 115 s). A run without the
mode logic of ctrl took a third of the time, so the 632 transistors of ctrl cost most of it. The
step was also capped at Ts/64, which gave 108 time points a clock, 60% of them from the cap. Fix:
KLU, a relative tolerance of 1e-3 and a cap of Ts/16 in the loop decks. The CPU time that remains is recorded in the README.

The run still misses the plan's 5 CPU minutes, and three attempts are recorded. All were hand runs
of the first 8 us of loop_fast at tt and +0.5 FS, against 161 s for the deck as it stands
(28033 Newton iterations, 92% of the time in loading the 1012 transistors):

- A cap of Ts/8 saved 4%, because 46 of the 67 time points a clock sit within 2.5 ns of a clock
  edge, where the cap does not act.
- A truncation-error factor (trtol) of 14 in place of 7 saved 20%. It doubles the error that each
  step may keep, and it was not taken, because its effect on the DC mean was not run.
- Holding the clock low until the supply ramp has ended saved 25% (121 s). It is not in the
  benches, for the reason given under the timestep stops below.

What was left was the per-iteration cost of ctrl's standard cells. Fix: ctrl keeps only the output
register and the reset synchroniser (three flip-flops, 490 transistors in the loop), RANGE and TRIM
drive the bank decoders straight from their pins, and the loop decks use the sparse solver. Whole
runs (signoff sim, +0.5 FS, one thread each) then took 226 CPU s for loop_fast at tt, 209 s at
ss_cold, 234 s at ff_hot, 236 s for loop_slow at tt and 265 s for loop_range at tt.

OTA 1 gain at ff_hot
--------------------

With the cascode biased by a long, weak diode (W = 2 um, L = 4 um), the cascode sat in triode at
ff_hot (0.08 V across it) and the gain fell to 52.6 dB. A diode of the cascode's own length at
eight times its density kept 0.15 to 0.27 V across it at every corner, which gave 55.5 dB. The
output NMOS then limited the gain (gds of 59 uS at L = 2 um and the 1.8 times higher bias current
of the beta multiplier at ff_hot). Fix: wider first-stage loads, a 1 um cascode, a narrower
output NMOS that lifts d1, and 20% less output-stage current, with the zero resistor raised to
4 kOhm and the Miller capacitor to 1.8 pF to hold the margin. ota1_loop at ff_hot then gave
62.3 dB and 64.9 degrees.

Common-mode margin lost to the load width
-----------------------------------------

Widening the first-stage loads doubled the CM loop gain, and the CM phase margin fell to 37
degrees at ff_hot. Fix: only part of each load follows the CMFB (half in OTA 1, a quarter in
OTA 2), and the rest is a fixed mirror. Both CM margins were then 58 degrees or more at every
corner.

OTA 2 too slow for the Cc step in the fast range
------------------------------------------------

In the fast range the vg2 node carries the disabled slow Cc slices, so β is near 0.5 and OTA 2's
loop crossed at 20.8 MHz at tt. Fix: 80 uA in its input pair, which put the fast-range crossover
at 31.7 MHz with 94 degrees of margin.

Operating point failed at ss_cold in the AC benches
---------------------------------------------------

With ideal DC servos on both integrators, the operating point failed at ss_cold and ngspice fell
back to a transient operating point, in which the servos' large capacitors had not charged. Both
integrators railed, and the loop gain read -73 dB. Fix: the AC benches hold both DAC steering
inputs high, which opens every resistor-DAC switch, so no static DAC current needs a servo. The
loop-gain script now refuses an operating point with more than 20 mV between the outputs.

Loop operating point failed at ss_cold
--------------------------------------

loop_fast at ss_cold stopped before its first time point: the operating point failed, and so did
the transient operating point that ngspice falls back to. Fix: the loop decks ramp VDD and VREF
from zero in 100 ns and start without an operating point (uic), as the chip powers up, and RST_N
is released after 1 us in the fast range so that the bias has settled.

Timestep too small in the loop runs
-----------------------------------

With gear integration at a relative tolerance of 1e-3, loop_slow stopped at 62.8 us with a
timestep too small at node vdd, at an ordinary comparator decision. A larger Newton iteration
limit (itl4 = 40) did not help, and a tolerance of 1e-4 passed but took 25.7 CPU minutes. Gear at
1e-3 passed once VDD had no series resistance (13.0 CPU minutes). Trapezoidal integration passed
that run too (11.2), but stopped in the supply ramp at ss_cold, then at node vref in a mismatch
sample, and, with VREF taken straight from its source, at nodes clk and inp near the end of the
ramp in most of the corner runs. Fix: gear at 1e-3, VDD straight from the bench source, VREF
behind its 5 Ohm and 1 nF, and a 1 us supply ramp. The mean (0.5 against 0.50024 at 1e-4) and
the ELD step (0.943) did not move with the solver.

The fix does not hold for every run. In the signoff run on commit 8dcaae1, loop_fast at ss_cold
and +0.5 FS stopped at 1.71 us, loop_slow at tt and +0.5 FS at 18.2 us, and mismatch samples 14 and
15 at 1.55 and 0.90 us, all at node vref, and sample 1 at 8.06 us at node clk. Holding the clock
low until the supply ramp had ended let the ss_cold run finish (0.208 % FS, ELD step 0.676, a
signoff sim run), but moved the loop_slow stop to 9.44 us at node vref, so it is not in the
benches.

With the sparse solver and the reduced ctrl, every one of these runs finished, but mismatch sample
14 stopped at 1.22 us with a timestep too small at node clk, just after the supply ramp. The clock
net had no capacitance of its own beyond the gates, behind the bench's 50 Ohm. Fix: the clock
route gets its estimated wire load (20 fF), with which a hand rerun of that sample ran through
(10 fF and 50 fF did too).

ELD step read at the wrong instant
----------------------------------

The first step measurement took y2 a quarter period after the DAC edge and subtracted the drift of
edges that kept their bit. In the fast range OTA 2 had not settled by then, the resistor DAC's
ramp over that window was as large as the step, and the estimate read 0.45 of nominal. Fix: the
step is read just before the comparator decides (0.45 of a period), and a least-squares fit on
the new bit, the old bit and y1 separates it from the drift. The slow range reads 0.94.

Comparator repeated its stored bit
----------------------------------

At first the StrongARM outputs drove the top NMOS of each NAND stack in the SR latch, so the load
on set_n and reset_n depended on the stored bit. The heavier side always lost, and q never switched
at 1 mV of overdrive. Fix: each latch input drives the bottom NMOS of its stack, whose drain is held
at vss in precharge whatever the stored bit.

Comparator delay at 0.55 V common mode
--------------------------------------

With a 4 um input pair the pair sits near threshold at ss_cold, and the delay was 2.155 ns at a
0.55 V input common mode. Fix: a 12 um pair and a 6 um tail, giving 1.132 ns. Wider cross-coupled
pairs (2 um) made it slower (1.35 to 1.49 ns at 0.6 V), so they stay at 1 um.

Comparator hold check started too early
---------------------------------------

The bench's hold check started 2 ns after the clock edge, so a correct 2.2 ns decision at 0.55 V
was reported as not held. The window now starts 1 ns after the later output crossing.

Bias start-up sensed the node it charged
----------------------------------------

The first start-up fed its kick into ng and sensed ng. On the slow ramp at ss_cold the kick charged
ng while the cascodes were still off, so it switched itself off before any current flowed, and the
reference came up from leakage 28.3 us after the ramp. Fix: sense casc and pull pg down.

Bias start-up device leaked
---------------------------

Returned to vss with its gate at 5 mV, the start-up device leaked 39 nA at ff_hot and raised the
output current by 0.56%. Fix: return it to ns, which puts its gate 0.09 to 0.15 V below its source.
The leak is now 0.6 nA.

Bias current followed the supply
--------------------------------

The NMOS output conductance moved the reference 4 to 8% over the top 8% of VDD, even at L = 8 um,
which reads as settling time on a 1 ms ramp. Fix: cascodes with their own bias branch, which brought
it to 0.6 to 0.9% at the corners.

Wide single devices did not scale
---------------------------------

A single PMOS of W = 32 um gave 9.3 uA where 17 uA was expected, and the NMOS current per micron
rises with W in the kit's model. Fix: the bias mirrors repeat 8 um unit instances for every ratio.

Divider resistors at half value
-------------------------------

The square count of the VCM divider was wrong, so w=0.5u l=28.5u gave 14.7 kOhm and the divider drew
13.5 uA from VREF. Fix: l=58.8u, which gives 30.0 kOhm.

A port named bit
----------------

read_slang stopped with "Design elaboration failed" on a port named bit, a SystemVerilog keyword.
The RTL uses the escaped name ``\bit``, which is plain bit in the SPICE netlist.

Reset test saw no reset edge
----------------------------

With rst_n set to 0 in its declaration, Icarus saw no falling edge, no asynchronous reset fired, and
all 9 outputs were x. rst_n now starts unknown and falls at 1 ns.

Netlist converter counted a supply twice
----------------------------------------

A net tied to a constant through two connections was reported as having two drivers. The supply is
now counted once a net.

DC gain row without a range
---------------------------

ota1_gain is the one integrator row that gives no range, and each of its runs stopped on the
undefined parameter fast_range before its first analysis. Fix: the integrator benches default to the
slow range, and a row's own range replaces it. ota1_loop at tt then gave 70.4 dB.

Loop runs at ff_hot stall in the solver
---------------------------------------

The three ff_hot runs of loop_fast end with no result, and their logs stop at the start of the
transient, which fits signoff's 30-minute run limit. A hand run of the first 1 us (ff models at 125
C, with VDD at 1.2 V) took 81583 Newton iterations for 2702 time points, 30 a point, where tt needs
3.9. Over the first 0.5 us, ff models at 27 C and tt models at 125 C both needed about 3.4, so the
stall needs both. Each block alone at ff_hot converges in 2.6 to 3.6 iterations, except ctrl while
the clock runs during the supply ramp (27). Holding the clock until the ramp had ended did not cure
the whole loop at 1.32 V (24 a point over 8 us), and neither did an absolute tolerance of 1e-9.
Fix: the sparse solver in place of KLU, which needed 3.0 to 3.7 iterations a time point over the
same 0.5 us, with the reduced ctrl. The whole ff_hot run at +0.5 FS then finished in 234 CPU s
(0.073 % FS). A likely cause, read in the solver's source and not proven, is that KLU keeps the
pivot order of its first factorisation, which is singular at a start from 0 V.

Integrator 1 gain at ff_hot with its whole virtual-ground network
-----------------------------------------------------------------

integrator1_ac loads each virtual ground with both DAC resistors as well as R_in and the T
network, which puts vg at 0.323 V where ota1_loop has 0.36 V. OTA 1 then gave 59.7 dB at ff_hot,
in the schematic and the extracted block alike. The first-stage loads sat at 0.27 V, close to
their saturation edge, with 13 to 15 uS each. Two attempts were dropped:

- A 3 um output NMOS (36 um wide) gave 60.2 dB, but its gate capacitance at d1 cost 14 degrees of
  phase margin at ff_hot.
- A 160 um by 3 um input pair gave 61.1 dB, but the margin fell to 35 degrees.

Fix: both load halves and their diodes (XMNN, XMD1, XMD2) are 16 um wide at 4 um, which keeps
them saturated. The extracted block then gives 61.8 dB at ff_hot, and ota1_loop 59.8 degrees.

Phase margin lost to the first drawn integrator 1
-------------------------------------------------

The first layout interleaved the columns of the two C1 banks and ran tracks and spines at 0.45 um
pitch. Extracted, the bottom plates of the two sides coupled by 359 fF and each d1 node carried
310 to 440 fF, and ota1_loop at ff_hot read 38.5 degrees. Fix: each side of the bank is one half
of the array, tracks are at 0.9 um and spines at 1.5 um, and the spines sit left of the device
rows. The coupling between the sides fell to the one boundary and d1 to 160 to 190 fF.

Layout rules met while drawing
------------------------------

- NBL.a: the kit's deck grows nBuLay inside every NWell wider than 3 um, and an ntap1 near the
  well edge left a sliver. The PMOS row's NWell now reaches 2 um past every tap.
- M2.b: a gate pin 0.45 um from the drain stub left 0.205 um of Metal2 beside the via pad. The
  gate pin is 0.5 um from the last stripe.
- LU.a: a 128 um output PMOS drawn as one PCell was 38 um wide, more than 20 um from a well tap
  at its middle. It is drawn as two pieces with a tap between them.

Operating point of integrator1_ac at ss_cold
--------------------------------------------

On the extracted block at ss_cold, gmin and source stepping both failed and ngspice fell back to
a transient operating point, while the schematic converged. With an ideal 10 uA bias it
converged, and with the 6.4 uA that the bias cell gives at ss_cold it did not. The failure is
numerical: removing one 0.04 fF wire capacitor from the netlist let it converge, and a larger gmin
or a 1e9 Ohm shunt on the resistor bodies did not. A guess at a few nodes with a 1e10 Ohm shunt
at every node worked once and failed again after the capacitors were moved.

Fix: the bench guesses every bias and OTA node at its ss_cold solution, and sets a 1e10 Ohm shunt
at every node (rshunt, 0.01 dB of gain), a pivot ratio of 1e-2 and 500 DC iterations. It then
converged directly at all three corners, and in 12 trials at ss_cold with 20 wire capacitors
dropped at random. ota1_loop at ss_cold also falls back to a transient operating point in all
six of its runs, on the schematic before the layout too, and that is not mended.

Direct-path step short in the fast range
----------------------------------------

loop_fast read the ELD step at 0.78 of nominal at tt and 0.68 at ss_cold, against 0.943 in the
slow range. The tt waveform showed y2 moving about 40 mV the wrong way at each DAC edge and
settling over 20 to 30 ns. The wrong-way move is the Cc charge shared across C2 before OTA 2
responds, and it is not the fault. We separated the causes with a hand bench of integrator 2,
dac_eld, dac_nrz and the comparator, fed from a kit register (sg13g2_dfrbp_1) with a fixed bit
pattern and y1 held at zero, and with the same fit as the loop's measurement:

- With the resistor DAC off, the Cc step alone read 0.98 at 36.6 ns. With the Cc drive held still,
  the resistor DAC alone read -0.17, and both together read 0.81. The step itself was complete. The
  loss came from the resistor DAC, whose ramp reaches y2 late by OTA 2's settling time. A lag of d
  reads as a direct path short by a2 d / Ts, which is 2.6% of nominal for each nanosecond in the
  fast range and a quarter of that in the slow range.
- OTA 2 was slow in the fast range because vg2 carried the disabled Cc slices (0.70 pF, their plates
  held at VSS) and the gate of an 80 um by 1 um input pair (0.52 pF). Feedback factor was about 0.5.
- At ss_cold the Cc drivers' PMOS pair ran in weak inversion from 0.6 V and charged a plate at about
  2.4 uA, so the plate reached 95% of VREF 41 ns after the clock edge, and the Cc step alone read
  0.90.
- An ideal current DAC in place of dac_nrz read -0.121 against -0.123, so the switch drivers'
  feedthrough is not a cause.

Fix: every switched Cc slice now has a series switch at vg2, and a disabled slice has both plates
at VSS. OTA 2's input pair is 40 um by 0.5 um. The driver PMOS pairs are sized at about 0.07 um per
fF of slice, behind one buffer per bank, and reach 95% of VREF 9 ns after the edge at ss_cold. The
loop then read 0.826 (tt), 0.832 (ss_cold) and 0.824 (ff_hot) in the fast range, and 0.937 in the
slow range at tt.

What remains is OTA 2's own lag of about 3 ns, the register's clock-to-output delay, and the
measurement itself. The fit takes y2 before the edge at 0.9 ns (a fortieth of its window) ahead
of the rising clock, and the resistor DAC's drift at the old bit over that interval counts against
the step. Refitting the same loop waveforms with that sample at the edge gives 0.849 at tt and
0.851 at ss_cold, so the measurement reads about 0.024 low in both ranges.

Integrator 2 common mode below VCM2
-----------------------------------

In ota2_loop at tt, integrator 2's outputs sat 36 mV below VCM2 (34 mV at ss_cold, 44 mV at ff_hot),
and loop_fast printed reset_cm2 = 40.6 mV at tt and 52.5 mV at ff_hot against the 50 mV limit. The
same offset held while the loop ran. The fixed part of each first-stage load delivered 28.4 uA
instead of 30 uA, because it sits at 0.18 V against its diode's 0.37 V, and the CM-controlled
quarter lost 7% in the same way. The CM amplifier's pair then ran 3 uA out of balance. Fix: the
fixed loads are 26 um wide against their 24 um diode. The output common mode is now within 6.4 mV of
VCM2 at the three corners, and reset_cm2 read 5.6 mV (tt), 10.5 mV (ss_cold) and 4.0 mV (ff_hot).

Integrator 2 latched at VDD under reset at power-up
---------------------------------------------------

In loop_slow at ss_cold, integrator 2's outputs rose to 1.0 V on the 1.08 V supply within 0.2 us of
the end of the supply ramp and stayed there, with reset held, until about 2.1 us. A hand rerun of
the first 3.6 us with OTA 2's inner nodes saved showed vg2 at 0.57 to 0.60 V, the tail node at 1.047
V and d1 at 0.09 V. When the output common mode rises, C2 lifts vg2, the PMOS pair loses the little
headroom its tail has at ss_cold, the fixed loads pull d1 down and the outputs rise further. The CM
amplifier controls only a quarter of the load and cannot pull out of it. vg2 then recovers only
through R2 and the C2 slice switches, which are weak with vg2 that high. After the escape the
outputs were still 100 to 120 mV apart. With the faster OTA 2 above, the escape came at 2.7 us, 0.4
us before the bench releases reset. The fast-range runs at ss_cold did not latch.

Fix: under reset each R2 is bypassed by a 1 um switch, which holds vg2 at integrator 1's output
common mode (about 0.38 V), and a switch across d1a and d1b takes away OTA 2's differential gain.
The same hand rerun then held the outputs at 0.594 and 0.593 V from 1.2 us until release. In the
loop runs at +0.5 FS, reset_y2 was 0.01 to 0.76 mV in the fast range at tt, ss_cold and ff_hot and
0.16 to 6.8 mV in the slow range at tt and ff_hot, and reset_cm2 stayed within 5.7 mV. The slow
range at ss_cold stopped in the solver at 33 us, long after release, with 0.42 mV and 6.6 mV at
release in the waveform it wrote.

Bias left compliance at 125 C
-----------------------------

At slow MOS with bcs resistors, 1.08 V and 125 C, a crossing of the specification's ranges that no
locked corner reaches, the reference settled 58.4 us after a 1 ms supply ramp and 11.6 us after the
startup bench's 200 us ramp, against 20 us. The current there was 17.7 uA, and the OTA's diode load
left ibias1 at 0.36 V at full supply and at 0.28 V with VDD still 8% short. The output cascodes had
their gates at casc (0.735 V) and kept 0.06 V across them, so the output current moved 0.7% for
each 1% of supply over the top 10% of the ramp. Lowering only the output cascodes' gate did not
help, because XMO1 then saw less Vds than XMN1, and moving XMC1 with them raised the core current
by up to 55% at tt, with XMN1 close to triode.

Fix: XMN1, XMN2 and the output devices are four times wider and run near weak inversion, the
cascodes are four times wider, and XMC1 and the output cascodes take their gates from cd, at the
foot of the cascode resistor (XRC 33k, XMND 2.5 um). XRS is 24.07 um for 10 uA at tt. At the
crossing the current is 16.5 uA and is within 2% before VDD reaches 90% on ramps of 200 us, 1 ms
and 2 ms. The row bias_startup_time_hot holds the nearest case that the locked corners reach (slow
MOS, 1.08 V, 125 C, wcs resistors, 2 ms ramp), where the first bias read 35.1 us.

Comparator flipped at every decision at ff, 125 C and 1.08 V
------------------------------------------------------------

At ff MOS with wcs passives, 1.08 V and 125 C, a crossing of the ranges, the comparator bench
counted 18 decision errors in 6 decisions: q toggled at every decision, against the 1 mV overdrive.
The locked ff_hot corner at 1.08 V did the same with the input common mode at 0.65 V. Each
StrongARM output drove one input of the NAND SR latch directly, and the PMOS of that NAND presents
a gate capacitance that depends on the stored bit. At ff and 125 C the pair's gain before the latch
regenerates is low, so the difference decided for the other bit. Fix: an inverter after each
StrongARM output, which loads set_n and reset_n the same whatever the stored bit, and an SR latch of
two NOR2 gates on the now active-high signals. The delay at ss_cold rose from 0.889 to 0.986 ns.
The row comparator_decisions_hot holds ff_hot at 1.08 V and 0.65 V.

OTA 2 common mode out of range at ss, bcs, 1.08 V, 125 C
----------------------------------------------------------

At that crossing ota2_loop reads a common-mode margin of -64.2 degrees (slow range) and -53.6
degrees (fast range). The operating point shows the cause: the outputs sit at 0.724 V against
VCM2 at 0.600 V, and cmc is down at 0.27 V, so the CM-controlled quarter of the first-stage load
is nearly off and the fixed three quarters alone sink more than the input pair gives. The CM loop
gain is then 17 dB at low frequency instead of 74 dB at tt, and the loop no longer holds the
common mode. The fixed loads were widened from 24 to 26 um to centre the common mode at the locked
corners, which leaves less range at this crossing. Not mended yet: the controlled share of the load
needs more range, with its loop gain held down to keep the margin. Listed in signoff/pending.

Loop runs stopped while the comparator regenerated
--------------------------------------------------

In the sign-off run of commit 6af2f7c, three of 29 loop runs stopped with a timestep too small
(loop_fast at ss_cold and -0.5 FS at 17.2 us, mismatch samples 2 and 11 at 21.1 and 3.58 us). Each
stop fell on a clock edge. We saved every node's voltage up to two stops, in hand reruns of
signoff's own decks that stopped at the same instant (sample 11, and loop_fast at ff_hot and
+0.5 FS on commit 2b48522). Both showed the StrongARM in the middle of its regeneration, with
set_n and reset_n near 0.6 V and the NOR latch's inputs rising, and at the ff_hot stop the
synchroniser's flip-flop switched in the same 50 ps. Newton then failed at
every step down to the smallest, and the node named in the message (clk or vref) is only the one
that fails last.

What we tried, each time on the stopping decks, since any change to a deck or circuit moves the
stops to other runs:

- A Newton limit of 40 iterations a time point: the same three stops at the same instants.
- A 1 TOhm shunt on every node: two of three ran through, sample 2 then stopped at 15.2 us. With
  a current tolerance of 100 pA as well, sample 2 stopped at 27.4 us. A voltage tolerance of
  10 uV or a gmin of 1e-10 left the ff_hot stop of 2b48522 at the same instant, and a 2 ns cap on
  the step ran that deck past 10 us.
- 0.5 ns clock edges: two of three ran through. A clock with tanh-shaped edges and no breakpoints
  stopped every deck within 8.2 us.
- 3 fF on the latch outputs and 2 fF on the comparator's other regenerating nodes: the three ran
  through, but a run of the nine corner runs (signoff sim on commit 2b48522) stopped three of them
  (ss_cold +0.5, ff_hot 0 and +0.5 FS). The comparator was put back as it was.
- Gear at the default truncation-error factor of 7: the three ran through at about 40% more
  Newton iterations, and so did the nine corner runs, but gear at 10 stopped ss_cold +0.5 at 9.5 us.
- Trapezoidal integration at a factor of 14, with those wire loads, stopped both ss_cold runs of
  the nine, at 13.9 and 18.9 us.

Fix: trapezoidal integration at the default factor of 7, with the 1 TOhm shunt and the 100 pA
current tolerance. All nine corner runs finished, and so did gear at the same settings.
Trapezoidal integration was taken because its runs finished sooner under the same load, and at tt
and +0.5 FS it needed 88,600 Newton iterations against 93,700 for gear at 14. At tt the mean and the direct-path step stayed
where they were (0 against 0.012 % FS and 0.823 against 0.826 at +0.5 FS). In signoff sim runs
of commit 0378a53, the three slow-range runs and the range change finished too, and 2 of the 16
mismatch samples stopped (sample 6 at 6.10 us and sample 13 at 16.2 us, node clk). The cause of
the Newton failure itself is not found, so the stops stay listed in signoff/pending.

Loop runs stopped again after the common-mode repairs
-----------------------------------------------------

On the circuits with both common-mode repairs (commit 7b15fbc), the settings above stopped 3 of
the 21 loop runs that had ended when the run was halted: loop_fast at tt and -0.5 FS at 1.47 us,
and at ss_cold at 0 and +0.5 FS at 12.9 and 13.4 us. Going back to ngspice's default current
tolerance of 1 pA (commit ba43b64) let those three through in hand reruns, but the next signoff sim
stopped loop_fast at tt at 0 and +0.5 FS at 0.98 and 2.06 us.

We saved every node's voltage up to four of these stops. Three of them fell while reset was held,
where the integrators' outputs are shorted and the StrongARM evaluated a zero input at every
falling edge of CLK. Its latch then sat metastable with set_n and reset_n near 0.6 V for up to
22 ns, with the step grown to between 0.1 and 4.6 ns, and the stop came when it finally tipped. The
fourth (ss_cold at 0 FS) came 0.7 ns after a falling edge, with 4 mV at the comparator's input,
while the SR latch flipped with steps of 150 ps. At each stop clk, set_n and reset_n swung in sign
from one time point to the next, by 0.5 to 1 mV on clk and by up to 0.4 V on set_n. That is the
trapezoidal rule's alternating error on a stiff node (clk has 50 Ohm against about 70 fF) and on a
regenerating one. The charge tolerance of 10 fC is larger than the whole charge of a latch node,
which we take to be why the truncation-error control did not shorten the step there.

Hand reruns of the three stopping decks of 7b15fbc (to 3 us for the tt one and 15 us for the two
at ss_cold):

- Trapezoidal damping (xmu 0.4) ran the tt deck through but stopped ss_cold at 0 FS at 13.6 us.
- A charge tolerance of 1 fC ran the two decks it was tried on through, with 61% more time points
  a microsecond and 37% more CPU time at ss_cold.
- Gear at a factor of 7 ran all three through, with 21 to 26% more time points a microsecond.
- The default current tolerance ran all three through with 1 to 7% more time points a
  microsecond, but stopped two other runs, as above.

The comparator is now held in precharge while reset is asserted (its clock inverter became a NOR
with reset), so it no longer evaluates a shorted input, and its delay at ss_cold went from 0.986
to 1.008 ns (limit 2 ns). With that comparator and gear at a factor of 7, signoff sim (commit
25b0a61) finished eight of the nine fast-range corner runs, the three slow-range runs and the
first two mismatch samples, but stopped loop_fast at ss_cold and -0.5 FS at 12.74 us. That stop
fell at the start of a rising edge of CLK, 40 ns after the comparator had decided on 250 mV, with
every node quiet at the last accepted point. A Newton limit of 100 iterations a time point gave the
same stop, and a 2 ns cap on the step ran the deck past 13.5 us with 23% more time points a
microsecond. Under the same load the gear runs took 9 to 47% longer than the same runs under
trapezoidal integration (commit eb3533c below), which would bring the sum of CI's CPU times to
about its 120 minutes on two cores.

Fix: the comparator held in precharge during reset, with trapezoidal integration at the default
factor, the 1 TOhm shunt and the 100 pA current tolerance. In signoff sim of commit eb3533c every
fast-range corner run, the three slow-range runs and the range change finished and met their rows,
and mismatch sample 14 of 16 stopped at 21.0 us (node vref), so offset_sigma is still not measured.
What makes Newton fail at every step size after such an edge is not found, so the stops stay
listed in signoff/pending.

OTA 1 common-mode margin at ss, bcs, 1.08 V, 125 C
--------------------------------------------------

At that crossing the extracted OTA 1 had 41.4 degrees of common-mode margin in the slow range and
41.0 degrees in the fast range, against 45, with the crossover at 4.7 MHz. We read the phase of
each node of the loop in hand runs of signoff's deck and found two causes.

- Besides the Miller pole, the common-mode loop lags at three nodes. At cms the 200 kOhm sense bars,
  with their own capacitance and the gate of XME1, stood against only 100 fF of feed-forward and
  lagged 16 degrees at the crossover. At cmc the diode XMD1 drives the gates of XMD1, XMKA and XMKB
  (192 um2 at 4 um) and lagged 14 degrees, and ca lagged 7 degrees. These lags are about the same at
  tt.
- At this crossing the input pair's tail leaves saturation. With bcs resistors the bias current is
  1.65 times typical, so XMT carries 60 uA with a Vdsat of 0.26 V, and only 0.21 V is left across
  it. vg1 sits at 0.385 V instead of 0.36 V, because integrator 2's output common mode is out of
  range there (0.724 V) and lifts vg1 through the T network. The tail then has 76 uS of output
  conductance where it has 5.7 uS at tt. Above 100 kHz vg follows fb through C1, so the pair feeds
  the common mode of fb into d1 with the opposite sign and without the CMFB's lag. The lag at d1 grew
  from 45 to 60 degrees at the crossover. With an ideal tail current in a scratch copy the margin
  was 54.1 degrees.

Fix: the feed-forward capacitors across the sense resistors (XCSA, XCSB) are 300 fF instead of
100 fF, which takes most of the lag out of cms. The drawn block then gave 56.2 and 55.5 degrees at
the crossing, and the differential margin at ff_hot fell from 60.1 to 58.9 degrees. Three other
mends were run on the schematic at the crossing, where the first circuit read 51.5 degrees:

- CM-controlled loads and their diode at 8 um by 2 um gave 70.9 degrees, but the short XMKA and XMKB
  raised the integrator's in-band noise in a .noise run at tt by a third, so it was dropped.
- Every mirror from ibias at half its current density left the tail still 20 mV short of
  saturation and gave 55.5 degrees, at twice the mirror area.
- The input pair's bulk on its tail gave 56.8 degrees and cost 2.2 dB of gain.

With the far end of the T network held at 0.6 V in a scratch copy, as if integrator 2 kept its
common mode, the first OTA 1 still read 44.4 degrees, so OTA 1 needed the mend on its own. No locked
corner reproduces the case. On the first circuit ss_cold at 125 C read 56.1 degrees, ff_hot at
1.08 V 48.8 degrees, and tt at 125 C and 1.08 V 53.1 degrees, so the case stays in the crossing
runs.

Operating point of ota1_loop at tt
----------------------------------

ota1_loop at tt reached its operating point in the default and slow-range runs only through the
transient fallback. Hand runs of signoff's own deck showed the following.

- Newton fails from the bench's guesses at every corner, and ngspice then steps gmin. At tt in the
  slow range the extracted block failed gmin and source stepping as well, while the schematic
  finished gmin stepping.
- The operating point is unique. Gmin stepping, a guess at every node and a start from railed
  outputs all gave the same point. The transient fallback had not settled the resonator loop, and
  left integrator 2's outputs 13 mV apart and OTA 1's 0.76 mV apart.
- Whether gmin stepping finished turned on changes that carry no DC current. With 20 of the block's
  2035 wire capacitors dropped at random it failed in 1 of 6 trials at tt and in 2 of 8 at
  fast_wcs_cold. A 1e13 Ohm shunt at every node cured tt at first and failed again once the
  feed-forward capacitors had changed the layout.
- In a disabled Cc slice both PMOS of the driver are off, and the node between them is held by
  leakage alone. It moved from 0.30 V to 0.82 V between shunts of 1e11 and 1e13 Ohm. Tying it did
  not make the operating point robust, so it is not the cause here, but it is a node of dac_eld with
  no DC path.

Fix: ota1_loop raises the DC iteration limit (itl1) to 500, as integrator1_ac does. Gmin stepping
then finished in both ranges at the three locked corners and the five other crossings, and in 28
trials with random wire capacitors dropped at tt and fast_wcs_cold. At tt the output offset is now
below 1 uV where the fallback left 0.76 mV.

OTA 2 common mode at slow MOS, bcs passives, 1.08 V and 125 C, mended
-----------------------------------------------------------------------

The operating point of ota2_loop at that crossing showed two faults behind the out-of-range
common mode reported above:

- The tail XMT had 0.16 V across it against a Vdsat of 0.26 V, so it gave 110 uA where its mirror
  ratio gives 132 uA. The fixed loads, biased from ibias, still sank 52 uA a side, and the CM
  amplifier had to turn the controlled loads down to 3 uA, with XME2 at 3.1 uA of its 31 uA tail.
- Out of saturation, the tail had 300 uS of output conductance. The common mode of vg2 follows the
  output through C2 above about 250 kHz in the slow range, so a rising output cut the pair's
  current and pushed the output further up. That positive path was larger than the CMFB's own,
  which reached d1 through XME2 at 62 uS.

Curing either fault alone was not enough. With the fixed loads on a replica of the pair but the
tail still out of saturation, the common mode was centred (0.604 V) and the CM margin read 1.5
degrees. A 10 pF capacitor on vbn, to keep the replica out of the CM loop, gave
-24.6 degrees. A level shift of 0.17 V at vg2 saturated the tail and gave 54 degrees, but the input
pair then ran short of Vds and OTA 2 lost 4.7 dB of gain.

Fix, all in OTA 2:

- The tail takes its gate from its own diode XMBT at a quarter of XMB's density, fed with 10 uA by
  XMNT, so its Vdsat at the crossing is 0.18 V.
- Each virtual ground sinks 0.34 to 0.70 uA (XMSA, XMSB), which holds vg2 37 to 66 mV below
  integrator 1's output common mode through R2 at the locked corners and gives that headroom to
  the tail.
- The fixed loads are biased from an eighth-size copy of the tail and the input pair (XMBN, XMRA,
  XMRB into XMNN), so they follow the pair's current wherever the tail runs short.
- The CM-controlled loads and XMD1 are 4 um by 2 um instead of 8 um by 4 um. Their gate capacitance
  had put the pole at cmc close to the CM crossover, and the CM margin at tt rose from 61.7 to
  79 degrees with this change alone.

At the crossing the output common mode now sits at 0.621 V, the tail has 0.21 V across it and
42 uS of output conductance, and ota2_loop reads a CM margin of 53.6 / 56.1 degrees (slow / fast
range). loop_fast there at +0.5 FS leaves reset with reset_cm2 at 28.1 mV, where it read 111.3 mV.
OTA 2's DC gain fell by 0.8 dB at tt (58.6 dB), 0.35 dB at ss_cold and 1.6 dB at ff_hot (50.8 dB),
mostly because the level shift takes Vds from the input pair, and at ff_hot also because the tail
now runs at 151 uA where XMT gave 137 uA. The lowest gain at the crossings is 50.7 dB
(fast_hot_low). The differential margins moved by at most 2.5 degrees and the crossovers by at
most 5%. The figures are in Crossing runs, under OTA 2 after the common-mode repair.

The row ota2_cm_phase_margin_hot holds ss_cold at 125 C. There the first OTA 2 read 43.0 degrees
in the slow range with its outputs 46 mV above VCM2, and its fast-range operating point came only
from the transient fallback, with the outputs 31 mV apart. ff_hot at 1.08 V read 47.2 / 45.8
degrees and did not show the fault. The mended OTA 2 reads 64.7 / 66.8 degrees at ss_cold and
125 C.

Transient operating point in the AC benches
-------------------------------------------

ota2_loop at tt in the slow range reached its operating point only through ngspice's transient
fallback, and so did ota1_loop at tt, whose deck has the same DC circuit. A hand run of the deck
from signoff's run folder showed the sequence: the first Newton iterations gave NaN at vref,
dynamic gmin stepping stalled with its steps shrinking near 1.06 nS, true gmin stepping and source
stepping failed, and the transient left o2p and o2n 13.4 mV apart, where the DC solution has them
within 1 uV.

The solution itself is unique. On the first circuit, from every guess that converged, with and
without the bench's nodeset, and with a 1.07 nS shunt on every node from two different guesses,
the node voltages agreed to within about 1 uV. The comparator's SR latch sits at its balanced
point in every solution, since the clock holds the StrongARM in precharge, and the StrongARM and
its buffers keep the latch's state away from integrator 2. The fault is numerical and depends on
the starting point. We ran each deck with 12 guesses of the vg1, o1, vg2 and o2 nodes in place of
the bench's own:

- On the mended OTA 2, 4 of the 12 fell back at tt (one of them failed the transient as well) and
  3 of the 12 at each of ss_cold and ff_hot in the slow range, and none of the 36 in the fast
  range.
- With only integrator 1's range pin held high and everything else in the slow range, all 36
  converged. Integrator 1's trim code did not matter (7 of 36 fell back at 0000 and at 1111).
- Without the comparator, 5 of the 10 failing guesses still fell back, and without dac_eld 3.
- The series nodes of the bank-decoder NOR gates and of the disabled Cc drivers, and the
  comparator's tail in precharge, are held only by leakage. A 1 GOhm resistor from each to ground
  cut the fallbacks of the first circuit from 7 to 1 of 24 (tt and ff_hot), but on the mended
  circuit the one in integrator 1 alone did not help (7 of 36).
- A pivot ratio of 1e-2 (9 of 36 fell back), rshunt = 1e10 (7), a relative tolerance of 1e-3 (5)
  and guesses at every bias node (2) or at every bias and OTA 2 node (9) did not make it robust.

With the mended OTA 2, every run of ota2_loop at the locked corners, at the crossings and at
ss_cold and 125 C, and every run of ota1_loop at the locked corners, converges without the
fallback. No guess or option went into the bench, because none made the operating point robust,
and the sensitivity that remains sits in integrator 1's slow-range state. A change to the
circuits or the deck can bring the fallback back, and loopgain.py's check on the output offset
(20 mV) would not catch an offset of 13 mV like the one above.

Nodes held only by leakage
--------------------------

Several nodes had no driven path in some static state. Each bank decoder's NOR2 series node
floated whenever both inputs were high (s3 in the fast range at code 7, for example). A disabled
Cc slice's driver left the node between its two PMOS floating whenever data was high. The
comparator's tail floated in precharge for the whole of reset, its clock-gate stack node floated in
reset with CLK stopped high, and the SR latch's stack nodes floated after each decision. Operating
points of the whole modulator with 1 TOhm and 1 GOhm shunts on every node moved these nodes by up
to 1.1 V.

Fix: one shared bank decoder built from pass-gate AND stages, which drives the C1, C2 and Cc banks
(30 MOS in place of the 102 of three decoders), an NMOS tie gated by eb on the stack node of every
Cc driver that can be disabled, and in the comparator a precharge PMOS on the tail, an NMOS gated
by reset on the clock-gate stack node and NMOS ties gated by set and rst on the latch's stack
nodes. None of the ties draws static current. The same shunt probe then found no such node outside
ctrl's kit flip-flops, which are listed in signoff/pending. The comparator's delay at ss_cold went
from 1.008 to 1.051 ns (limit 2 ns) and its common-mode kickback from 13.2 to 19.6 mV there.

Mismatch sample 14 stopped after a decision
-------------------------------------------

We reran signoff's own deck of mismatch sample 14 (loop_fast, tt, 0 FS, commit 8f2d967) by hand.
It stopped at 20.9966 us with a timestep too small, as in the sign-off, and its log held 68
warnings that an rppd node passed its vmax. The warnings name every resistor of dac_nrz and dozens
of integrator 1's extracted bars, so Newton's iterate ran away across the whole network at once
rather than at one weak node. Sample 1 and the tt +0.5 FS deck of the same commit ran through.
The same sample 14 deck ran through under gear, and also with the clock buffered inside the
modulator (two inverters) and 0.22 pF of pad capacitance on the clock pin, with no vmax warning.

A second rerun of the same deck recorded every Newton iterate at the kit's OSDI models (a
wrapper of the compiled models, outside the project). Of 18,057 step attempts, 626 had an iterate
more than 1 V beyond the rails (17.3 V at worst) and 12 reached NaN. The excursions sat in ctrl's
output register (243), its synchroniser flip-flop (175) and the comparator (171), 0.4 to 0.6 ns
after a clock edge. The trapezoidal rule starts each step from the node's last slope, which on a
node that is still switching lands beyond the rails, and the PSP model does not limit the update.
Once an iterate overflows, every smaller step is tried from it, so the run collapses. Under gear
that deck ran through, but gear on the same circuits stopped loop_fast at ss_cold and -0.5 FS at
12.74 us, as it had on commit 25b0a61.

The clock pin also had 50 Ohm against about 70 fF, a time constant of a few picoseconds, which the
comparator's clock gate and ctrl's flip-flops kicked when their drains switched. We buffered the
clock inside the modulator (two inverters, so the polarity is kept and both edges move by about
0.1 ns) and gave the loop benches' clock pin 0.22 pF of pad and wiring capacitance. With that, the
leakage ties and the shared decoder (commit 9b94060), CI finished 27 of the 29 loop runs, sample 14
among them, and loop_fast at ss_cold stopped at 0 FS (12.53 us) and +0.5 FS (9.20 us), each about
1.2 ns after a falling clock edge while the comparator decided, node clk. The next entry finds
what ended those two runs.

Loop runs stopped by a Newton update that reached NaN
-----------------------------------------------------

We reran signoff's own deck of loop_fast at ss_cold and 0 FS (commit b0cc043) by hand, with every
node saved from 12.40 us. It stopped at 12.5339 us, as in CI. Over the last accepted points the
comparator's SR latch output (decision) rose within one 150 ps step, and in the next 150 ps step
the master stage of ctrl's register (the kit's sg13g2_dfrbp_1) moved by 0.6 V on three nodes, one
of them to 1.25 V on the 1.08 V supply.

A second rerun recorded every Newton iterate from 12.5338 us (the wrapper of the kit's OSDI models
described in the entry above). The next attempt, a 220 ps step, put a drain inside the register
at -6.76 V after one iteration, 5.1 kV after five and 5e48 V after seven, and then NaN in 2281 of
the 2790 unknowns. Every later attempt, with the step cut by eight each time down to 6e-21 s,
started from that vector, and its iterates stayed NaN for all of its 100 iterations, so the run
ended with a timestep too small at node clk. ngspice's transient loop (dctran.c) cuts the step
after a failed attempt but does not put the last accepted solution back, and the kit's PSP model,
compiled through OSDI, takes its terminal voltages from the failed vector. One diverged update
therefore ends a run, whatever the step. The PSP code has no limiting of its own.

The step is where the circuit can help. A logic node's whole swing is about 1 fC, and the
truncation-error control accepted steps of 150 to 220 ps across such swings, growing from the
40 ps steps that the StrongARM's regeneration had taken. The earlier entry's reading, that the
10 fC charge tolerance exceeds a latch node's charge, does not match ngspice's test (cktterr.c),
which weighs the estimated error against the relative tolerance times the larger of the charge
and chgtol, scaled by trtol; why it accepted these steps is not settled.

What we ran, each on signoff's decks of b0cc043 at ss_cold, 0 and +0.5 FS, from the start and by
hand unless named, with five to eight runs on the machine:

- Gear at the default factor (signoff sim of the three ss_cold runs on commit 5f61371): -0.5 and
  +0.5 FS finished, 0 FS stopped at 10.95 us, 10 ps before a rising clock edge.
- A step cap of Ts/32 (2.54 ns) in place of Ts/16: both finished, with 31,797 and 30,618 accepted
  time points and 553 and 563 CPU s.
- A 10 fF wire load on decision and decisionb: both finished (28,107 and 27,070 points). With
  30 fF, 0 FS stopped at 5.21 us, 1.1 ns after a falling clock edge, so a wire load only moves the
  stop, and none went into the circuit.
- A step pacer (below): both finished, with 30,704 and 28,267 points and 556 and 525 CPU s.

Fix: the loop benches copy the decision net through an ideal voltage-controlled source, which
does not load it, onto 10 Ohm and 10 pF. The truncation-error control resolves that 11 pC swing,
so each decision edge and the register's response to it are taken in short steps. On 4 us of
loop_fast at tt and +0.5 FS, the five steps from each of 14 decision edges took 38, 47, 49, 62
and 73 ps (medians), where they took 60, 58, 73, 100 and 112 ps without the pacer, and 6 us took
4.5% more time points and 3% more Newton iterations. The pacer is in benches/loop_common.inc and
not in the modulator. The steps that follow a clock edge, where the gear run stopped, are not
paced. In the .ci/run of commit 1fa27f3 on a clean clone, all 29 loop runs finished, the three at
ss_cold and the 16 mismatch samples among them.

OTA 1 above its noise budget
----------------------------

The first input_noise runs, on the extracted integrator 1 of commit 9313e20, gave 22.9 uV rms in
20 Hz to 24 kHz at tt, 20.7 at ss_cold, 25.7 at ff_hot and 27.5 at ss_cold with 125 C, against
22.4 uV. The resistors' thermal noise was 13.4 to 16.3 uV of it, so OTA 1 gave 0.28e-9 to
0.49e-9 V2 at the input, about three quarters of it flicker. Scratch variants on the schematic
at tt split that share: four times the input pair's area took OTA 1 from 0.345e-9 to 0.109e-9 V2,
four times the loads' area only to 0.270e-9, and a larger cascode changed nothing. Fix: an input
pair of 240 um by 2 um (480 um2 a side, 2.4 times the first) and fixed load halves of 24 um by
6 um at the CM-controlled halves' W/L. Growing the CM-controlled halves as well took OTA 1's
common-mode margin at ff_hot from 67 to 47 degrees on the schematic, for 0.02e-9 V2 less noise
at the hot crossing, so they stay 16 um by 4 um.

Phase margin lost to the wider input pair
-----------------------------------------

With a 300 um pair and nothing else changed, ota1_loop at ff_hot in the slow range fell from
65.4 to 35.3 degrees on the schematic, with the crossover moving only from 38 to 37 MHz. The
pair's gate capacitance sits at the virtual ground, and C1 (23.8 pF in the slow range) puts it
in series on the output, where it is most of the load, so the second pole fell. In a scratch copy
3 pF from each virtual ground to VDD alone cost 10 degrees. Three mends failed on the schematic:

- more Miller capacitance alone held ff_hot at 52 degrees with 2.6 pF, but pulled the fast range's
  crossover at ss_cold from 21.6 to 17.7 MHz,
- twice the second-stage current with the 4 kOhm zero resistor put the crossover at 68 MHz and
  left 8 degrees,
- the Miller capacitor returned to the cascode source (indirect compensation) oscillated in
  every variant, with crossovers of 70 to 106 MHz.

Fix: twice the second-stage current (about 180 uA a side at tt), a 3 kOhm zero resistor and
2.0 pF, and a second branch of 8 kOhm and 1.2 pF that a switch connects in the slow range only,
where C1 loads the output most and the clock needs a quarter of the bandwidth. On the extracted
block the lowest differential margin became 62.9 degrees at the locked corners (59.1 before) and
63.7 degrees at the crossings (59.4 before), the lowest common-mode margin at the crossings 63.7
degrees (55.5 before), and the fast range's crossover at ss_cold rose from 19.0 to 20.5 MHz. The slow range's crossover fell by about 6 MHz at each corner, to 17.4 MHz at
ss_cold. The supply current at tt rose from 0.672 to 0.844 mA (loop_fast, +0.5 FS, signoff sim
on the resized circuit).

Integrated noise of ngspice's noise analysis
--------------------------------------------

ngspice's inoise_total read 2.3e-5 V2 on the input_noise deck, where the input-referred spectrum
that the same run wrote integrates to 5.2e-10 V2, and onoise_total read 1.3e-2 V2. The spectrum
itself matches the earlier hand runs (1.5 uV per root Hz at 20 Hz, 0.10 at 20 kHz). Fix: the post
script integrates the squared spectrum between the band edges, from a decade sweep that runs
past both, since ngspice ends a decade sweep short of its last frequency.

Loop run stopped at a rising clock edge
---------------------------------------

The first CI with the resized OTA 1 (commit 2c7ff6e) stopped loop_fast at ss_cold and 0 FS at
10.6201 us with a timestep too small, exactly at the start of a rising clock edge. A rerun of
signoff's deck by hand stopped at the same point. A record of every Newton iterate from
10.6195 us, read with an OSDI wrapper outside the project, showed that the point on the
breakpoint converged in three iterations, and that the next attempt was a step of 509 ps, a
tenth of the 5.09 ns step before the breakpoint, across the whole 0.2 ns edge. In it the
register, the comparator's clock stage and a Cc driver moved by volts from one iteration to the
next, the iterates reached 3e26 V after 51 iterations and NaN in 1916 of 2429 unknowns at the
52nd, and every shorter step from there stayed NaN, as in the earlier stop after a decision.
Each of three bench variants ran the deck through (a pacer on the register's output, clock edges
of 0.4 ns, a step cap of Ts/32), and a pacer on the buffered clock moved the stop to the rising
edge at 8.83 us.

Fix: each loop deck has a source of its own whose corners fall 0.3 ns ahead of each clock edge
and on it. The step then shortens into every edge (30, 60, 120 and 90 ps at the edge that
stopped), and the first step from the edge was 1.6 ps. The stopping deck ran through, and so did
ss_cold at -0.5 and +0.5 FS. At tt and 0 FS the marker added 16% time points and 4.4% CPU time
(492 against 472 s, five runs at once).

Whole-loop CPU time with the extracted integrator 1
---------------------------------------------------

The extracted integrator 1 had 196 MOS instances, one a finger, where its schematic had 95, and
with it a loop_fast run took about 430 CPU s at tt at a load of 8 (commit eb3533c), against a plan
of at most 300. The whole CI took 35 min 47 s on 8 cores. These savings were made, and two later
repairs cost some back:

- The fingers of each extracted device are merged into one instance with m equal to the finger
  count (doc/merged_netlist.rst). On 6 us of loop_fast at tt it took 53.8 CPU s against 66.3 s for
  Magic's netlist, run side by side, and loop_fast at +0.5 FS then took 300 / 361 / 311 CPU s at
  tt / ss_cold / ff_hot with three runs at once (signoff sim on commit cf3e0cb).
- The three bank decoders became one (see above), which takes the loop from 601 to 551 MOS
  instances as Magic extracts integrator 1, and with the merge integrator 1 holds 61.
- The clock buffer adds four MOS.
- Integrator 1's 420 MIM units are merged into 26, one for each slice's pair of plates, with the
  units' summed area and perimeter (doc/merged_netlist.rst). That takes 394 internal nodes out of
  the loop, and 6 us of loop_fast at tt took 67.2 against 73.9 CPU s, side by side (-9%).
- The step pacer for the stops above adds 4.5% time points at tt and +0.5 FS. At ss_cold and 0 FS
  it took 9% more than the run with 10 fF on decision, the nearest one without it that finished.

With all of these, the .ci/run of commit 1fa27f3 took 36 min 4 s on 8 cores and 243.4 CPU
minutes, against 36 min 46 s and 243.8 for commit b0cc043, whose two ss_cold runs stopped early.
Its loop runs took 429 to 551 CPU s each with eight at once.

The edge marker of the stop at a rising clock edge (above) took the .ci/run of commit b925622 to
48 min 23 s and 324.8 CPU minutes, with loop runs of 491 to 747 CPU s. Its corner 0.3 ns ahead of
the falling edge bought nothing, because ngspice's first step from the falling edge's own corner
is a tenth of the 0.2 ns edge. The loop decks now have a marker whose first corner falls 1 ns
ahead of the rising edge only, with its other corners on the clock's own. In every loop_fast run
that we read, the first step from the falling edge was 20 ps, the step into the rising edge 0.30
to 0.51 ns and the first step from it 4.5 to 7.4 ps. Side by side on signoff's decks of loop_fast
at 0 FS, it took 7.9% (tt) and 7.2% (ss_cold) of the time points off on 8 us and 3.8 to 4.5% of
the CPU time, and on a whole run at tt 7.7% and 4.2%. CPU time falls by about half as much as the
time points, because the points taken out are long steps between the edges that converge in a few
Newton iterations, while the rejected steps at the edges (about 15 a clock at tt and 20 at
ss_cold, a sixth of all attempts) stay. All 21 loop runs finished with the new marker in hand
runs of signoff sim, and their DC means stayed within three counts (0.012% FS each) of that CI's.
With 8 mismatch samples in place of 16, as the lock now sets them, and the new marker, the
.ci/run of commit 160b611 on a clean clone took 26 min 30 s on 8 cores and 163.7 CPU minutes, with
loop runs of 356 to 505 CPU s each with eight at once, within the 30 minutes aimed at. By 0.8 of
its CPU sum over two it would take about 65 minutes on 2 cores.

Before these savings, single loop runs at +0.5 FS (-0.5 FS at ss_cold in the fourth column) took
the user CPU times below, from signoff sim or hand runs of its decks, while other runs shared the
machine (load 3 to 5 on 8 cores, 8 to 11 in the last two columns).

.. list-table::
   :header-rows: 1

   * - Run
     - Schematic, reduced ctrl (6dab2f0)
     - Extracted integrator 1, repaired integrator 2 (6e3cc3b)
     - The same, gear at a truncation-error factor of 14 (6af2f7c)
     - Trapezoidal at the default factor (0378a53)
     - Both common-mode repairs, comparator held in reset (eb3533c)
   * - loop_fast, tt
     - 226 s
     - 622 s
     - 427 s
     - 349 s
     - 431 s
   * - loop_fast, ss_cold
     - 209 s
     -
     - 462 s
     - 451 s
     -
   * - loop_fast, ff_hot
     - 234 s
     - 690 s (scratch merge of the same circuits)
     -
     - 420 s
     -
   * - loop_slow, tt
     - 236 s
     -
     -
     -
     -
   * - loop_range, tt
     - 265 s
     -
     -
     -
     -

Step cap of Ts/8 moved the direct-path step
-------------------------------------------

Between the clock edges about seven steps a half period sit at the Ts/16 cap, so we tried Ts/12
and Ts/8 with the new marker on signoff's decks of loop_fast at 0 FS. Ts/8 took 12.8% (tt) and
9.0% (ss_cold) of the time points off on 8 us, and Ts/12 saved no CPU time over the marker alone.
All 21 loop runs finished with Ts/8 and the DC means held, but the direct-path step moved. On
whole runs of loop_fast at ff_hot and +0.5 FS, eld_step_ratio read 0.813 with the old bench, 0.811
with the new marker alone, 0.832 with Ts/8 alone and 0.828 with both, where the mismatch samples at
tt spread it by 0.002 to 0.004 (sigma). We did not settle whether the longer steps change y2 itself
or only the regression's reading of it between points 10 ns apart. The cap stays at Ts/16.

Model's own step reading 0.30 low
---------------------------------

The model's Cc is set so that the loop benches' step regression, run on the model's own loop,
reads what it reads on the direct_path bench. With ideal OTAs the regression first read the
model's direct path 0.30 below nominal, where only the drift before the edge (about 0.02) was
expected. The waveform that the driver hands out stamped each sub-step's outputs at the sub-step's
start, and a DAC edge falls at a sub-step's start, so the regression's sample 0.9 ns ahead of the
edge was interpolated towards the post-step value. Fix: each sub-step's outputs are stamped at its
middle. The reading with ideal OTAs is then 0.043 low, and 0.10 low with OTA 2 at 75 MHz.

Register delay lost on the sub-step grid
----------------------------------------

The register's delay of 0.2 to 0.5 ns was rounded to whole sub-steps of about 1.3 ns, so it became
0 or 1.27 ns, and the sensitivity study put about 1.2% of the dynamics figure on each nanosecond of
loop delay. Fix: the resistor DAC's charge in the edge's sub-step is split at the edge.

OTA 1 clipped at its half-gain level at ff_hot
----------------------------------------------

The first characterisation gave each OTA's swing as the output at which its incremental gain has
fallen to half. For OTA 1 at ff_hot that is 0.227 V, below the 0.30 V that integrator 1 swings at
-3 dBFS, so a hard clip there would have clipped the loop where the circuit still has a gain of 480.
The DC sweep shows a gradual compression (a half at 0.227 V, a quarter at 0.309 V, a tenth at
0.404 V at ff_hot, and a half at 0.409 V at tt). Fix: the model's OTA gain compresses as
a0 / (1 + 3 (y / y3)^2), halving at the measured half-gain level, and the output is clipped at the
level where the measured gain has fallen to a tenth.

Ideal model against the discrete-time NTF
-----------------------------------------

At ideal parameters the model must give the SQNR of the discrete-time NTF within 0.3 dB. On eight
records a side (the two prime bins nearest 20 kHz, four seeds each) the model read 73.20 and later
73.12 dB against 73.55 dB, 0.35 and 0.43 dB apart. Single records of either loop spread with a
standard deviation of 0.25 to 0.36 dB, so an eight-record average still moves by about 0.13 dB.
On 32 records a side with seeds 100 to 115 the model read 73.27 dB and the discrete-time loop
73.52 dB. The model's sampled loop response to a DAC pulse matches the NTF's loop filter within
4e-4, the sub-step count (64, 256 or 1024 a clock) and an input held over each clock moved the
figure only within its spread, and the discrete-time loop gave the same figure in its
error-feedback form and with the input through the loop filter, so the remaining 0.25 dB was not
traced to a part of the model. Fix: the unit test compares averages of 32 records a side (seeds 1 to
16), which read 73.27 dB against 73.49 dB.
