godelta whole modulator, slow range, DC input
.include $ROOT/circuits/modulator.spice
.include $ROOT/benches/loop_common.inc

* CLOCK 3.072 MHZ
Vclk clk_src 0 pulse(0 {vdd} 162.76n 0.2n 0.2n 162.56n 325.52n)
* edge marker, see loop_common.inc
Vedge edge 0 pulse(0 1 161.76n 1n 162.56n 0.2n 325.52n)
Redge edge 0 1meg

* RESET AND RANGE
* RST_N rises once the bias has settled.
Vrst rst_src 0 pwl(0 0 2604.2n 0 2604.4n {vdd})
Vrange range_src 0 0

* The step is capped at Ts/16, which the integrators' microsecond time constants resolve.
.control
save v(clk) v(dout) v(xmod.reset) v(dcin) v(vdd) i(vdd_sense) v(xmod.o1p) v(xmod.o1n) v(xmod.o2p) v(xmod.o2n) v(xmod.bit) v(xmod.vcm1) v(xmod.vcm2)
tran 4n 109.0u 0 20.3n uic
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(dout) v(xmod.reset) v(dcin) v(vdd) i(vdd_sense) v(xmod.o1p) v(xmod.o1n) v(xmod.o2p) v(xmod.o2n) v(xmod.bit) v(xmod.vcm1) v(xmod.vcm2)
.endc
.end
