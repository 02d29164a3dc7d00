Integrator 1 in the loop's virtual-ground network, noise referred to the modulator input
* Each virtual ground sees R_in, the T network from a held OTA 2 output and one DAC resistor. In
* the loop that resistor is steered between VREF and VSS, so here it returns to their mean of
* 0.3 V, which puts the virtual ground at its loop level of 0.333 V. Nothing closes a DC loop
* around the integrator, so its outputs' DC state rests on the block's symmetry, and a run whose
* outputs are more than 20 mV apart is refused.

* SUPPLIES AND CONTROLS
* Slow range at the default code 7.
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 5
Cref vref 0 1n
* The fast range is selected between the two noise runs.
Vrange range 0 0
Efast fast 0 vol='v(vdd)*v(range)'
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
Vreset reset 0 0

* INPUT, 50 OHM SOURCE
* One differential source, so that .noise can refer the output to it.
Vin din 0 0 ac 1
Einp inp_src 0 vol='0.3 + 0.5*v(din)'
Einn inn_src 0 vol='0.3 - 0.5*v(din)'
Rinp inp_src inp_amp 50
Rinn inn_src inn_amp 50
Vinp_amp inp_amp inp 0
Vinn_amp inn_amp inn 0

* DUT, BIAS AND BANK DECODER
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/bank_decoder.spice
XBIAS vdd 0 vref ib1 vdd vcm1 vcm2 bias
XDEC fast t0 t1 t2 t3 fastb t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vdd 0 bank_decoder
XINT1 inp inn res res vgp vgn outp outn outp outn fast fastb t0 t1 t2 t3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b reset vcm1 ib1 vdd 0 integrator1

* ONE DAC RESISTOR A SIDE
* R_dac1 as drawn in dac_nrz, returned to the mean of VREF and VSS.
Vdac dac 0 0.3
Vdac_amp dac dac_amp 0
XRDP dac_amp vgp 0 rppd w=1u l=386.65u
XRDN dac_amp vgn 0 rppd w=1u l=386.65u

* OTA 2 END OF THE T NETWORK
Vres res 0 0.6

* NEXT STAGE: R2 INTO INTEGRATOR 2'S VIRTUAL GROUND
Vvg2 vg2 0 0.37
XR2P outp vg2 0 rppd w=1u l=386.65u
XR2N outn vg2 0 rppd w=1u l=386.65u

* OPERATING POINT
* The bias guesses are integrator1_ac's ss_cold solution.
.option rshunt=1e10 pivrel=1e-2 itl1=500
.nodeset v(vgp)=0.333 v(vgn)=0.333 v(outp)=0.4 v(outn)=0.4 v(ib1)=0.536 v(vcm1)=0.4
.nodeset v(xbias.ng)=0.380 v(xbias.pg)=0.586 v(xbias.casc)=0.509 v(xbias.ns)=0.064 v(xbias.n1)=0.163
.nodeset v(xbias.nc)=0.186 v(xbias.cd)=0.402 v(xbias.sense)=0.004 v(xbias.no1)=0.167 v(xbias.rmid)=0.2

.control
set wr_singlescale
set wr_vecnames
op
let out_offset_mv = 1000 * (v(outp) - v(outn))
let out_cm_v = (v(outp) + v(outn)) / 2
let vg_cm_v = (v(vgp) + v(vgn)) / 2
echo "out_offset_mv = $&out_offset_mv"
echo "out_cm_v = $&out_cm_v"
echo "vg_cm_v = $&vg_cm_v"

* Resistances at this corner and temperature, for the hand count of 4kTR in the post script
let r_in = (v(inp) - v(vgp)) / i(vinp_amp)
let r_dac = 2 * (v(dac) - v(vgp)) / i(vdac_amp)
let r_t_cm = 2 * (v(res) - v(vgp)) / i(vres)
wrdata input_noise_op.txt r_in r_dac r_t_cm

if abs(out_offset_mv) > 20
  echo "input_noise: refused, the outputs are more than 20 mV apart, so the operating point is not the loop's"
  quit 1
end

* SLOW RANGE, 20 HZ TO 24 KHZ
* ngspice's own inoise_total read 2.3e-5 V2 here, where the spectrum integrates to about 5e-10 V2,
* so the post script integrates the spectra between the band edges. Each grid runs a little past
* both edges, since ngspice stops a decade sweep short of its last frequency.
noise v(outp,outn) vin dec 40 19 26k
wrdata input_noise_slow.txt noise1.inoise_spectrum

* FAST RANGE, 20 HZ TO 96 KHZ
alter vrange dc = 1
noise v(outp,outn) vin dec 40 19 105k
wrdata input_noise_fast.txt noise3.inoise_spectrum

.endc
.end
