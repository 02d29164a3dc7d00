godelta whole modulator, range and clock changed under reset, DC input
.include $ROOT/circuits/modulator.spice
.include $ROOT/benches/loop_common.inc

* CLOCK
* The host stops the 3.072 MHz clock after 40 periods and starts 12.288 MHz while RST_N is low.
* The two sources are in series, and each sits at 0 V while the other runs.
Vclkslow clk_src clk_mid pulse(0 {vdd} 162.76n 0.2n 0.2n 162.56n 325.52n 40)
Vclkfast clk_mid 0 pulse(0 {vdd} 13.5u 0.2n 0.2n 40.49n 81.38n)
* edge markers, see loop_common.inc
Vedgeslow edge_mid 0 pulse(0 1 161.76n 1n 162.56n 0.2n 325.52n 40)
Vedgefast edge edge_mid pulse(0 1 13.499u 1n 40.49n 0.2n 81.38n)
Redge edge 0 1meg

* RESET AND RANGE
* Slow range from power-up, RST_N low from 12 us, RANGE high at 12.5 us, RST_N high at 14.5 us.
Vrst rst_src 0 pwl(0 0 2604.2n 0 2604.4n {vdd} 12u {vdd} 12.0002u 0 14.5u 0 14.5002u {vdd})
Vrange range_src 0 pwl(0 0 12.5u 0 12.5002u {vdd})

* The step is capped at a sixteenth of the fast period throughout.
.control
save v(clk) v(dout) v(xmod.reset) v(dcin) v(vdd) i(vdd_sense) v(xmod.o1p) v(xmod.o1n) v(xmod.o2p) v(xmod.o2n) v(xmod.bit) v(xmod.vcm1) v(xmod.vcm2)
tran 1n 41.0u 0 5.09n uic
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(dout) v(xmod.reset) v(dcin) v(vdd) i(vdd_sense) v(xmod.o1p) v(xmod.o1n) v(xmod.o2p) v(xmod.o2n) v(xmod.bit) v(xmod.vcm1) v(xmod.vcm2)
.endc
.end
