godelta direct path, step of integrator 2 at the DAC edges
* Integrator 2 with both DACs, the bank decoder, the bias cell and ctrl's register, loaded by the
* comparator and the T network as in the loop. The register takes a fixed decision pattern, two
* ones and two zeros, which gives as many kept as flipped bits at every corner and keeps y2
* within its swing without a loop around it.

.param fast_range=1
.param trim_code=7
.param period={fast_range ? 1/12.288e6 : 1/3.072e6}
.csparam period={period}

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 5
Cref vref 0 1n

* RANGE AND TRIM
Vrange range 0 {fast_range*vdd}
Vt0 t0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
Vt1 t1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
Vt2 t2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
Vt3 t3 0 {vdd*floor(trim_code/8)}

* CLOCK THROUGH 50 OHM
* The clock pin carries its pad and wiring, about 0.2 pF.
Vclk clk_src 0 pulse(0 {vdd} {period/2} 0.2n 0.2n {period/2-0.2n} {period})
Rclk clk_src clk 50
Cpad clk 0 0.22p
* EDGE MARKER
* A source whose corners fall 0.3 ns ahead of each rising edge and on it keeps the step into the
* edge short, as in the loop decks. The falling edges move only the register's master stage here,
* so they get no marker.
Vedge edge 0 pulse(0 1 {period/2-0.3n} 0.3n 0.2n 0 {period})
Redge edge 0 1meg

* RESET
* The bias has settled at the operating point, so RST_N rises before the first rising edge and
* ctrl releases reset at the second, 1.5 periods in.
Vrst rst_src 0 pwl(0 0 {0.2*period} 0 {0.2*period+0.2n} {vdd})
Rrst rst_src rst_n 50

* DECISION PATTERN
* The decision changes at the falling edges, where the comparator's latch would, and on the
* clock's own corners, so it adds no breakpoint. The register loads a zero at the release edge,
* then two ones and two zeros in turn, so y2 leaves reset between two kept zeros, in the middle
* of its excursion.
Vdec dec_src 0 pulse(0 {vdd} {2*period} 0.2n 0.2n {2*period-0.2n} {4*period})
Rdec dec_src decision 1k

* INTEGRATOR 1 OUTPUT
* y1 is a sine of 60 mV peak about 0.4 V with a period of about ten clocks, so that the step can
* be told from the drift that y1 drives through R2.
Vo1p o1p_src 0 sin(0.4 0.03 {0.097/period} 0 0 90)
Vo1n o1n_src 0 sin(0.4 0.03 {0.097/period} 0 0 270)
Ro1p o1p_src o1p 50
Ro1n o1n_src o1n 50

* INTEGRATOR 1 VIRTUAL GROUNDS
* They are held at their loop level, and carry dac_nrz's first resistor pair and the T network's
* arms at the integrator 1 end.
Vvg1 vg1 0 0.333

* T NETWORK
* Integrator 2's load at its outputs: the T network's arms as drawn in integrator 1, returned to
* integrator 1's virtual grounds. OTA 2's outputs drive it crossed, as in the modulator.
XRTAP1 o2n ta1 0 rppd w=1u l=38.42u
XRTAP2 ta1 tp 0 rppd w=1u l=38.42u
XRTAN1 o2p tb1 0 rppd w=1u l=38.42u
XRTAN2 tb1 tn 0 rppd w=1u l=38.42u
XRTB tp tn 0 rppd w=2u l=14.23u
XRTVP1 tp vp1 0 rppd w=0.5u l=45.95u
XRTVP2 vp1 vp2 0 rppd w=0.5u l=45.95u
XRTVP3 vp2 vp3 0 rppd w=0.5u l=45.95u
XRTVP4 vp3 vp4 0 rppd w=0.5u l=45.95u
XRTVP5 vp4 vp5 0 rppd w=0.5u l=45.95u
XRTVP6 vp5 vp6 0 rppd w=0.5u l=45.95u
XRTVP7 vp6 vp7 0 rppd w=0.5u l=45.95u
XRTVP8 vp7 vp8 0 rppd w=0.5u l=45.95u
XRTVP9 vp8 vp9 0 rppd w=0.5u l=45.95u
XRTVP10 vp9 vp10 0 rppd w=0.5u l=45.95u
XRTVP11 vp10 vp11 0 rppd w=0.5u l=45.95u
XRTVP12 vp11 vp12 0 rppd w=0.5u l=45.95u
XRTVP13 vp12 vp13 0 rppd w=0.5u l=45.95u
XRTVP14 vp13 vp14 0 rppd w=0.5u l=45.95u
XRTVP15 vp14 vp15 0 rppd w=0.5u l=45.95u
XRTVP16 vp15 vg1 0 rppd w=0.5u l=45.95u
XRTVN1 tn vn1 0 rppd w=0.5u l=45.95u
XRTVN2 vn1 vn2 0 rppd w=0.5u l=45.95u
XRTVN3 vn2 vn3 0 rppd w=0.5u l=45.95u
XRTVN4 vn3 vn4 0 rppd w=0.5u l=45.95u
XRTVN5 vn4 vn5 0 rppd w=0.5u l=45.95u
XRTVN6 vn5 vn6 0 rppd w=0.5u l=45.95u
XRTVN7 vn6 vn7 0 rppd w=0.5u l=45.95u
XRTVN8 vn7 vn8 0 rppd w=0.5u l=45.95u
XRTVN9 vn8 vn9 0 rppd w=0.5u l=45.95u
XRTVN10 vn9 vn10 0 rppd w=0.5u l=45.95u
XRTVN11 vn10 vn11 0 rppd w=0.5u l=45.95u
XRTVN12 vn11 vn12 0 rppd w=0.5u l=45.95u
XRTVN13 vn12 vn13 0 rppd w=0.5u l=45.95u
XRTVN14 vn13 vn14 0 rppd w=0.5u l=45.95u
XRTVN15 vn14 vn15 0 rppd w=0.5u l=45.95u
XRTVN16 vn15 vg1 0 rppd w=0.5u l=45.95u

* CELLS
* The bias cell's first output sinks its 10 uA from VDD, since integrator 1 is not here.
XBIAS vdd 0 vref vdd ib2 vcm1 vcm2 bias
XDEC range t0 t1 t2 t3 fastb t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vdd 0 bank_decoder
XINT2 o1p o1n vg2p vg2n o2p o2n o2p o2n range fastb t0 t1 t2 t3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b reset vcm2 ib2 vdd 0 integrator2
XCMP o2p o2n vdd reset q qb vdd 0 comparator
XCTRL clk rst_n decision bit bitb dout reset vdd 0 ctrl
XDAC bit bitb vref vg1 vg1 vg2p vg2n vdd 0 dac_nrz
XELD bit bitb vref vg2p vg2n range fastb t0 t1 t2 t3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vdd 0 dac_eld

* WIRE LOADS
XWO2P o2p 0 cparasitic c=25f
XWO2N o2n 0 cparasitic c=25f
XWBIT bit 0 cparasitic c=30f
XWBITB bitb 0 cparasitic c=30f

* SOLVER
* As in the loop decks, with the step capped at a sixteenth of the period. Newton fails from the
* guesses below at every corner, so the operating point goes straight to gmin stepping.
.option sparse method=trap reltol=1e-3 trtol=7 rshunt=1e12 abstol=1e-10 noopiter
.nodeset v(o2p)=0.6 v(o2n)=0.6 v(vg2p)=0.37 v(vg2n)=0.37 v(vcm1)=0.4 v(vcm2)=0.6
.nodeset v(xbias.ng)=0.380 v(xbias.pg)=0.586 v(xbias.casc)=0.509 v(xbias.ns)=0.064 v(xbias.n1)=0.163
.nodeset v(xbias.nc)=0.186 v(xbias.cd)=0.402 v(xbias.sense)=0.004 v(xbias.no1)=0.167 v(xbias.rmid)=0.2

.control
save v(clk) v(reset) v(bit) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd)
let tstop = 28*period
let tmax = period/16
tran 0.1n $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata direct_path.txt v(clk) v(reset) v(bit) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd)
.endc
.end
