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

* DUT, BIAS AND BANK DECODER
* The bias cell and the bank decoder are read as plain files, since they have no layout of their
* own. The bias cell's second output sinks its 10 uA from VDD, since integrator 2 is not here.
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/bank_decoder.spice
XBIAS vdd 0 vref ib1 vdd vcm1 vcm2 bias
XDEC fast t0 t1 t2 t3 fastb t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vdd 0 bank_decoder
XINT1 inp inn res res vgp vgn outp outn outp outn fast fastb t0 t1 t2 t3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b reset vcm1 ib1 vdd 0 integrator1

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
* On the extracted block at ss_cold, gmin and source stepping fail and ngspice falls back to a
* transient operating point, and removing a single 0.04 fF wire capacitor can decide it. The
* guesses below are the ss_cold solution. With them, a 1e10 Ohm shunt at every node (0.1 nA per
* volt, 0.01 dB of gain at ss_cold), a larger pivot ratio and more DC iterations, the operating
* point converges directly at every corner.
.option rshunt=1e10 pivrel=1e-2 itl1=500
.nodeset v(vgp)=0.323 v(vgn)=0.323 v(outp)=0.383 v(outn)=0.383 v(ib1)=0.536 v(vcm1)=0.4
.nodeset v(xbias.ng)=0.380 v(xbias.pg)=0.586 v(xbias.casc)=0.509 v(xbias.ns)=0.064 v(xbias.n1)=0.163
.nodeset v(xbias.nc)=0.186 v(xbias.cd)=0.402 v(xbias.sense)=0.004 v(xbias.no1)=0.167 v(xbias.rmid)=0.2
.nodeset v(xint1.xota.d1a)=0.438 v(xint1.xota.d1b)=0.438 v(xint1.xota.za)=0.438 v(xint1.xota.zb)=0.438
.nodeset v(xint1.xota.tail)=0.837 v(xint1.xota.ca)=0.132 v(xint1.xota.cb)=0.132 v(xint1.xota.cmc)=0.357
.nodeset v(xint1.xota.cmd)=0.336 v(xint1.xota.cms)=0.383 v(xint1.xota.etail)=0.891 v(xint1.xota.vbn)=0.352
.nodeset v(xint1.xota.vbc)=0.512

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
