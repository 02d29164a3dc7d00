* BENCH SUPPLIES
* The supplies ramp up from zero in 1 us and the run starts without an operating point, because
* the operating point of the whole loop does not converge at ss_cold. VDD comes straight from the
* bench source, because behind 0.5 Ohm and 1 nF, or with a 100 ns ramp, the solver lost it
* (timestep too small). VREF keeps its filter, whose smooth corner at the end of the ramp the
* solver needs.
Vdd vdd_src 0 pwl(0 0 1u {vdd})
Vdd_sense vdd_src vdd 0
Vref vref_src 0 pwl(0 0 1u {vref})
Rref vref_src vref 5
Cref vref 0 1n

* INPUT, 50 OHM SOURCE
Vdcin dcin 0 {dc_input}
Vinp inp_src 0 {0.3 + dc_input*vref/2}
Rinp inp_src inp 50
Vinn inn_src 0 {0.3 - dc_input*vref/2}
Rinn inn_src inn 50

* TRIM, DEFAULT CODE 7
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0

* CLOCK, RESET AND RANGE THROUGH 50 OHM
* The clock pin carries its pad and wiring, about 0.2 pF.
Rclk clk_src clk 50
Cpad clk 0 0.22p
Rrst rst_src rst_n 50
Rrange range_src range 50

XMOD inp inn clk rst_n range t0 t1 t2 t3 dout vref vdd 0 modulator

* SOLVER
* The sparse solver runs through the ff_hot and ss_cold runs that stalled with the other solver.
* Trapezoidal integration at the default truncation-error factor (doc/failures.rst). Gear at the
* same factor also stopped a corner run and ran 9 to 47% longer. The 1 TOhm shunt on every node
* holds nodes that only leakage reaches, and 100 pA for a clock period is 8 uV on a 1 pF
* capacitor.
.option sparse method=trap reltol=1e-3 trtol=7 rshunt=1e12 abstol=1e-10

* STEP PACER, NOT PART OF THE MODULATOR
* A logic node swings about 1 fC, and the truncation-error control accepted steps of 150 to
* 220 ps across such swings while the comparator's latch and the register's master stage
* switched. One Newton update there ran ctrl's register to NaN, and ngspice retries every smaller
* step from that vector, so the run stopped (doc/failures.rst). Epace copies the decision net,
* without loading it, onto 10 Ohm and 10 pF, whose 11 pC swing the control resolves: at tt the
* five steps from each decision edge took 38 to 73 ps (medians) where they took 58 to 112 ps
* without it, for 4.5% more time points.
Epace pace 0 xmod.decision 0 1
Rpace pace pacec 10
Cpace pacec 0 10p

* EDGE MARKER, NOT PART OF THE MODULATOR
* Each loop deck also has a source on its own (Vedge) whose first corner falls 1 ns ahead of every
* rising clock edge and whose other corners fall on the clock's own. After a breakpoint ngspice
* takes a tenth of the step before it, and from the clock's rising breakpoint it once took 509 ps
* across the 0.2 ns edge, where Newton ran away (Design failures, "Loop run stopped at a rising
* clock edge"). The corner ahead holds the step into the rising edge to about 0.3 ns. The first
* step from the falling edge took 20 ps at every edge that we read, so that edge has no corner
* ahead, which saves 6 to 8% of the time points.
