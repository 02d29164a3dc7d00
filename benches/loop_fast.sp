godelta whole modulator, fast range, DC input
.include $ROOT/circuits/modulator.spice
.include $ROOT/benches/loop_common.inc

* CLOCK 12.288 MHZ
Vclk clk_src 0 pulse(0 {vdd} 40.69n 0.2n 0.2n 40.49n 81.38n)
* edge marker, see loop_common.inc
Vedge edge 0 pulse(0 1 39.69n 1n 40.49n 0.2n 81.38n)
Redge edge 0 1meg

* RESET AND RANGE
* RST_N rises once the bias has settled.
Vrst rst_src 0 pwl(0 0 2000n 0 2000.2n {vdd})
Vrange range_src 0 {vdd}

* The step is capped at Ts/16, which the integrators' microsecond time constants resolve.
.control
save v(clk) v(dout) v(xmod.reset) v(dcin) v(vdd) i(vdd_sense) v(xmod.o1p) v(xmod.o1n) v(xmod.o2p) v(xmod.o2n) v(xmod.bit) v(xmod.vcm1) v(xmod.vcm2)
tran 1n 28.6u 0 5.09n uic
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(dout) v(xmod.reset) v(dcin) v(vdd) i(vdd_sense) v(xmod.o1p) v(xmod.o1n) v(xmod.o2p) v(xmod.o2n) v(xmod.bit) v(xmod.vcm1) v(xmod.vcm2)
.endc
.end
