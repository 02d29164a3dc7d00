Integrator 1 alone, DC gain of OTA 1 in its integrator feedback
* Each virtual ground sees R_in from the input, one DAC resistor from VREF and one from VSS,
* and the T network from a held OTA 2 output. Both sides carry the same static current, so the
* integrator needs no DC servo and reaches its operating point directly.

* SUPPLIES AND CONTROLS
* Slow range at the default code 7.
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 5
Cref vref 0 1n
Vfast fast 0 0
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
Vreset reset 0 0

* INPUT, 50 OHM SOURCE
Vinp inp_src 0 0.3 ac 0.5
Rinp inp_src inp 50
Vinn inn_src 0 0.3 ac 0.5 180
Rinn inn_src inn 50

* DUT AND BIAS
* The bias cell is read as a plain file, since it has no layout of its own. Its second output
* sinks its 10 uA from VDD, since integrator 2 is not here.
.include $ROOT/circuits/bias.spice
XBIAS vdd 0 vref ib1 vdd vcm1 vcm2 bias
XINT1 inp inn res res vgp vgn outp outn outp outn fast t0 t1 t2 t3 reset vcm1 ib1 vdd 0 integrator1

* RESISTOR DAC, BOTH RESISTORS OF EACH SIDE
XRDAP vref vgp 0 rppd w=1u l=386.65u
XRDBP 0 vgp 0 rppd w=1u l=386.65u
XRDAN vref vgn 0 rppd w=1u l=386.65u
XRDBN 0 vgn 0 rppd w=1u l=386.65u

* OTA 2 END OF THE T NETWORK
Vres res 0 0.6

* NEXT STAGE: R2 INTO INTEGRATOR 2'S VIRTUAL GROUND
Vvg2 vg2 0 0.37
XR2P outp vg2 0 rppd w=1u l=386.65u
XR2N outn vg2 0 rppd w=1u l=386.65u

* OPERATING POINT
* On the extracted block at ss_cold, gmin and source stepping both fail and ngspice falls back
* to a transient operating point, while the schematic converges. A guess at the bias and OTA
* nodes and a 1e10 Ohm shunt at every node (0.1 nA per volt) let it converge directly. The
* shunts move the gain at ss_cold by 0.01 dB.
.option rshunt=1e10
.nodeset v(vgp)=0.323 v(vgn)=0.323 v(outp)=0.39 v(outn)=0.39 v(ib1)=0.54
.nodeset v(xbias.ng)=0.38 v(xbias.pg)=0.59 v(xbias.casc)=0.51 v(xbias.ns)=0.064 v(xbias.sense)=0.004
.nodeset v(xint1.xota.d1a)=0.44 v(xint1.xota.d1b)=0.44 v(xint1.xota.tail)=0.84

.control
op
let out_cm_v = (v(outp) + v(outn)) / 2
let out_offset_mv = 1000 * (v(outp) - v(outn))
let vg_cm_v = (v(vgp) + v(vgn)) / 2
echo "out_cm_v = $&out_cm_v"
echo "out_offset_mv = $&out_offset_mv"
echo "vg_cm_v = $&vg_cm_v"
ac lin 1 10 10
let dc_gain_db = db((v(outp) - v(outn)) / (v(vgp) - v(vgn)))
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
