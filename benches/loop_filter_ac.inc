* Both integrators with their banks, the bank decoder, both DACs, the bias cell and the comparator
* as the load.
* Both steering inputs of the DACs are held high, which opens every resistor-DAC switch and
* drives every Cc plate to VSS. No static DAC current then needs a servo, and the resistors and
* switch capacitance stay at the virtual grounds. Only their 100 kOhm paths to AC ground are
* missing, which moves the loop gain below 1 MHz and leaves the crossover alone.

* SUPPLIES AND CONTROLS
* The gain row gives no range, so the slow range is the default.
.param fast_range=0
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 5
Cref vref 0 1n
Vfast fast 0 {fast_range*vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
Vreset reset 0 0
Vbit bit 0 {vdd}
Vbitb bitb 0 {vdd}
Vclk clk 0 {vdd}

* INPUT, 50 OHM SOURCE
Vinp inp_src 0 0.3 ac 0
Rinp inp_src inp 50
Vinn inn_src 0 0.3
Rinn inn_src inn 50

* LOOP FILTER
XBIAS vdd 0 vref ib1 ib2 vcm1 vcm2 bias
XDEC fast t0 t1 t2 t3 fastb t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vdd 0 bank_decoder
XINT1 inp inn o2n o2p vg1p vg1n o1p o1n f1p f1n fast fastb t0 t1 t2 t3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b reset vcm1 ib1 vdd 0 integrator1
XINT2 o1p o1n vg2p vg2n o2p o2n f2p f2n fast fastb t0 t1 t2 t3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b reset vcm2 ib2 vdd 0 integrator2
XCMP o2p o2n clk reset q qb vdd 0 comparator
XDAC bit bitb vref vg1p vg1n vg2p vg2n vdd 0 dac_nrz
XELD bit bitb vref vg2p vg2n fast fastb t0 t1 t2 t3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vdd 0 dac_eld

* PROBES BETWEEN OUT AND FB
Vprobe1p f1p o1p dc 0 ac 0
Vprobe1n f1n o1n dc 0 ac 0
Iinject1p 0 f1p dc 0 ac 0
Iinject1n 0 f1n dc 0 ac 0
Vprobe2p f2p o2p dc 0 ac 0
Vprobe2n f2n o2n dc 0 ac 0
Iinject2p 0 f2p dc 0 ac 0
Iinject2n 0 f2n dc 0 ac 0

* OPERATING POINT
* Newton fails from the guesses below at every corner, and ngspice then steps gmin. Some of those
* steps need more than the default 100 iterations, and whether they finished within 100 turned on
* details as small as the order of the wire capacitors or the crossing. A step that ran out sent
* ngspice to a transient operating point, in which the resonator loop had not settled. The limit
* is raised to 500. At ss, bcs passives, 1.08 V and 125 C gmin stepping still failed with the
* nodes between the sense bars singular, and a 1 TOhm shunt on every node, as in the loop decks,
* lets it finish.
.option itl1=500 rshunt=1e12
.nodeset v(vg1p)=0.33 v(vg1n)=0.33 v(o1p)=0.4 v(o1n)=0.4 v(vg2p)=0.37 v(vg2n)=0.37 v(o2p)=0.6 v(o2n)=0.6
