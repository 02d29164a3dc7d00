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

What is left is the per-iteration cost of ctrl's standard cells, which is listed in
signoff/pending.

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
benches. The stops are listed in signoff/pending.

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
the whole loop at 1.32 V (24 a point over 8 us), and neither did an absolute tolerance of 1e-9. The
cause is not found, and the runs are listed in signoff/pending.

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
