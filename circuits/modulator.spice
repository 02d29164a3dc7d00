.subckt modulator inp inn clk rst_n range trim0 trim1 trim2 trim3 dout vref vdd vss

XBIAS vdd vss vref ib1 ib2 vcm1 vcm2 bias

* BANK DECODER
* RANGE and TRIM are static pins, changed only while RST_N is low. One decoder drives the C1, C2
* and Cc banks.
XDEC range trim0 trim1 trim2 trim3 fastb t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vdd vss bank_decoder

* LOOP FILTER
* The resonator takes OTA 2's outputs crossed, which closes it with negative feedback.
XINT1 inp inn o2n o2p vg1p vg1n o1p o1n o1p o1n range fastb trim0 trim1 trim2 trim3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b reset vcm1 ib1 vdd vss integrator1
XINT2 o1p o1n vg2p vg2n o2p o2n o2p o2n range fastb trim0 trim1 trim2 trim3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b reset vcm2 ib2 vdd vss integrator2

* CLOCK BUFFER
* The comparator's clock gate and ctrl's flip-flops kick their clock net when their drains switch,
* so they hang on this buffer rather than on the pin, whose source has a time constant of a few
* picoseconds. Two inverters keep the pin's polarity, so the comparator still decides on the
* falling edge of CLK and the register samples on the rising edge, both about 0.1 ns late.
XMCKN1 clkn clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; light load on the pin
XMCKP1 clkn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCKN2 clkbuf clkn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; four times the first stage, drives about 40 fF
XMCKP2 clkbuf clkn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* QUANTIZER AND FEEDBACK
XCMP o2p o2n clkbuf reset decision decisionb vdd vss comparator
XCTRL clkbuf rst_n decision bit bitb dout reset vdd vss ctrl
XDAC bit bitb vref vg1p vg1n vg2p vg2n vdd vss dac_nrz
XELD bit bitb vref vg2p vg2n range fastb trim0 trim1 trim2 trim3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vdd vss dac_eld

* WIRE LOADS
XWO1P o1p vss cparasitic c=25f
XWO1N o1n vss cparasitic c=25f
XWO2P o2p vss cparasitic c=25f
XWO2N o2n vss cparasitic c=25f
XWBIT bit vss cparasitic c=30f
XWBITB bitb vss cparasitic c=30f
XWREF vref vss cparasitic c=50f
XWCLK clkbuf vss cparasitic c=20f  $ route from the buffer to the comparator and ctrl
.ends modulator
