* OTA 1: two-stage Miller, PMOS input, resistive CM sense at fb
.subckt ota1 vgp vgn outp outn senp senn fast fastb vcm ibias vdd vss

* BIAS AND TAIL
XMB ibias ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u      ; 10 uA reference, low density for tail headroom
XMT tail ibias vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=49.7u pd=33.5u      ; 40 uA, 0.17 V left at ss_cold

* INPUT PAIR
XM1A d1a vgp tail vdd sg13_lv_pmos w=240u l=2u ng=24 as=52.8p ad=45.6p ps=298u pd=250u       ; 480 um2, the pair's flicker is most of the OTA's noise
XM1B d1b vgn tail vdd sg13_lv_pmos w=240u l=2u ng=24 as=52.8p ad=45.6p ps=298u pd=250u
XMCA d1a vbc ca vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=25.4u pd=17.5u          ; cascode, first stage gain
XMCB d1b vbc cb vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=25.4u pd=17.5u
XMLA ca vbn vss vss sg13_lv_nmos w=24u l=6u ng=4 as=6.36p ad=4.56p ps=37.4u pd=25.5u           ; fixed half of the 20 uA load, 144 um2 against flicker at the CM half's W/L
XMLB cb vbn vss vss sg13_lv_nmos w=24u l=6u ng=4 as=6.36p ad=4.56p ps=37.4u pd=25.5u
XMKA ca cmc vss vss sg13_lv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=25.4u pd=17.5u           ; CM-controlled half, halves the CM loop gain, kept small for the CM margin
XMKB cb cmc vss vss sg13_lv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=25.4u pd=17.5u
XMBN vbn ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u        ; 10 uA for the fixed half
XMNN vbn vbn vss vss sg13_lv_nmos w=24u l=6u ng=4 as=6.36p ad=4.56p ps=37.4u pd=25.5u           ; same as the fixed halves
XMBC vbc ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u        ; 10 uA for the cascode bias
XMNC vbc vbc vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; same length as the cascode at eight times its density, 0.15 to 0.25 V across the loads

* OUTPUT STAGE
XM2A outn d1a vss vss sg13_lv_nmos w=48u l=2u ng=12 as=11.0p ad=9.12p ps=71.4u pd=52.6u      ; long for gain, narrow to lift d1 for the cascode
XM2B outp d1b vss vss sg13_lv_nmos w=48u l=2u ng=12 as=11.0p ad=9.12p ps=71.4u pd=52.6u
XMP2A outn ibias vdd vdd sg13_lv_pmos w=256u l=2u ng=32 as=53.1p ad=48.6p ps=302u pd=268u    ; about 180 uA, for the pair's gate capacitance that C1 puts on the output
XMP2B outp ibias vdd vdd sg13_lv_pmos w=256u l=2u ng=32 as=53.1p ad=48.6p ps=302u pd=268u

* MILLER COMPENSATION
XRZA d1a za vss rppd w=1u l=11.6u                                                              ; 3 kOhm puts the zero in the left half plane
XRZB d1b zb vss rppd w=1u l=11.6u
XCMA za outn cap_cmim w=36.5u l=36.5u                                                         ; 2.0 pF
XCMB zb outp cap_cmim w=36.5u l=36.5u

* SLOW-RANGE COMPENSATION
* In the slow range C1 in series with the pair's gates is most of the output's load, so the
* second pole sits lower there. A second branch with its own zero takes the margin back, where
* the clock leaves the loop four times the bandwidth that it needs.
XRZSA d1a rsa vss rppd w=1u l=31u                                                               ; 8 kOhm, zero of the slow branch
XRZSB d1b rsb vss rppd w=1u l=31u
XMSLA rsa fastb zsa vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u       ; about 150 Ohm at ss_cold
XMSLB rsb fastb zsb vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XCSLA zsa outn cap_cmim w=28u l=28u                                                             ; 1.2 pF
XCSLB zsb outp cap_cmim w=28u l=28u
XMTLA zsa fast outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; shorts the idle capacitor
XMTLB zsb fast outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* COMMON-MODE SENSE AT FB
* Each sense resistor is eight 48.385 um bars in series (200 kOhm, light load on the output),
* so that both sides can be interleaved.
XRSA1 senp sa1 vss rppd w=0.5u l=48.385u
XRSA2 sa1 sa2 vss rppd w=0.5u l=48.385u
XRSA3 sa2 sa3 vss rppd w=0.5u l=48.385u
XRSA4 sa3 sa4 vss rppd w=0.5u l=48.385u
XRSA5 sa4 sa5 vss rppd w=0.5u l=48.385u
XRSA6 sa5 sa6 vss rppd w=0.5u l=48.385u
XRSA7 sa6 sa7 vss rppd w=0.5u l=48.385u
XRSA8 sa7 cms vss rppd w=0.5u l=48.385u
XRSB1 senn sb1 vss rppd w=0.5u l=48.385u
XRSB2 sb1 sb2 vss rppd w=0.5u l=48.385u
XRSB3 sb2 sb3 vss rppd w=0.5u l=48.385u
XRSB4 sb3 sb4 vss rppd w=0.5u l=48.385u
XRSB5 sb4 sb5 vss rppd w=0.5u l=48.385u
XRSB6 sb5 sb6 vss rppd w=0.5u l=48.385u
XRSB7 sb6 sb7 vss rppd w=0.5u l=48.385u
XRSB8 sb7 cms vss rppd w=0.5u l=48.385u
XCSA senp cms cap_cmim w=14.09u l=14.09u                                                      ; 300 fF feed-forward, well above the sense bars' and XME1's capacitance at cms
XCSB senn cms cap_cmim w=14.09u l=14.09u

* COMMON-MODE AMPLIFIER
XMET etail ibias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u   ; 20 uA
XME1 cmc cms etail vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u      ; wide for Vsg at 0.4 V input
XME2 cmd vcm etail vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XMD1 cmc cmc vss vss sg13_lv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=25.4u pd=17.5u          ; same as a CM-controlled half
XMD2 cmd cmd vss vss sg13_lv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=25.4u pd=17.5u
.ends ota1

* C1 UNIT CAPACITORS
* One unit is 10.91 um square (180.3 fF). The groups below are the unit counts that the bank needs.
.subckt i1_c1 top bot
XC top bot cap_cmim w=10.91u l=10.91u
.ends i1_c1

.subckt i1_c2 top bot
X1 top bot i1_c1
X2 top bot i1_c1
.ends i1_c2

.subckt i1_c3 top bot
X1 top bot i1_c2
X2 top bot i1_c1
.ends i1_c3

.subckt i1_c4 top bot
X1 top bot i1_c2
X2 top bot i1_c2
.ends i1_c4

.subckt i1_c6 top bot
X1 top bot i1_c3
X2 top bot i1_c3
.ends i1_c6

.subckt i1_c8 top bot
X1 top bot i1_c4
X2 top bot i1_c4
.ends i1_c8

.subckt i1_c12 top bot
X1 top bot i1_c6
X2 top bot i1_c6
.ends i1_c12

.subckt i1_c24 top bot
X1 top bot i1_c12
X2 top bot i1_c12
.ends i1_c24

.subckt i1_c26 top bot
X1 top bot i1_c24
X2 top bot i1_c2
.ends i1_c26

.subckt i1_c78 top bot
X1 top bot i1_c24
X2 top bot i1_c24
X3 top bot i1_c24
X4 top bot i1_c6
.ends i1_c78

* SLICE SWITCHES: series switch at the virtual ground, plate tied to fb when off
.subckt i1_switch top vg fb en enb vss wsw=1u
XMS top en vg vss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*wsw+0.68e-6} pd={2*wsw+0.68e-6}
XMT top enb fb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends i1_switch

* C1 BANK, ONE SIDE
* Each range share is 0.79 of nominal plus binary trim steps of 3%, so code 7 is nominal. In
* units: the fast range has 26 + 1, 2, 4, 8 and the slow range adds 78 + 3, 6, 12, 24, which
* gives 33 and 132 units (5.95 and 23.8 pF) at code 7. The layout adds a ring of shorted dummies.
.subckt i1_bank vg fb fast fastb t0 t1 t2 t3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vss
XCF vg fb i1_c26                                                                                ; fast slice, 4.69 pF, always in
XCF0 f0 fb i1_c1                                                                                ; 0.18 pF
XCF1 f1 fb i1_c2                                                                                ; 0.36 pF
XCF2 f2 fb i1_c4                                                                                ; 0.72 pF
XCF3 f3 fb i1_c8                                                                                ; 1.44 pF
XCS sl fb i1_c78                                                                                ; slow slice, 14.1 pF
XCS0 s0t fb i1_c3                                                                               ; 0.54 pF
XCS1 s1t fb i1_c6                                                                               ; 1.08 pF
XCS2 s2t fb i1_c12                                                                              ; 2.16 pF
XCS3 s3t fb i1_c24                                                                              ; 4.33 pF
XSF0 f0 vg fb t0 t0b vss i1_switch wsw=0.5u
XSF1 f1 vg fb t1 t1b vss i1_switch wsw=0.5u
XSF2 f2 vg fb t2 t2b vss i1_switch wsw=1u
XSF3 f3 vg fb t3 t3b vss i1_switch wsw=2u
XSS sl vg fb fastb fast vss i1_switch wsw=20u                                                   ; 40 Ohm against the slow slice
XSS0 s0t vg fb s0 s0b vss i1_switch wsw=1u
XSS1 s1t vg fb s1 s1b vss i1_switch wsw=1.5u
XSS2 s2t vg fb s2 s2b vss i1_switch wsw=3u
XSS3 s3t vg fb s3 s3b vss i1_switch wsw=6u
.ends i1_bank

.subckt integrator1 inp inn resp resn vgp vgn outp outn fbp fbn fast fastb trim0 trim1 trim2 trim3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b reset vcm ibias vdd vss
XOTA vgp vgn outp outn fbp fbn fast fastb vcm ibias vdd vss ota1

* INPUT RESISTORS
* Each side is eight 48.095 um bars in series, 100 kOhm like the single bar of R_dac1, so that the
* two sides can be interleaved. The bars carry end resistance, so they are shorter in sum.
XRIP1 inp ip1 vss rppd w=1u l=48.095u                                                           ; 100 kOhm, sets the noise
XRIP2 ip1 ip2 vss rppd w=1u l=48.095u
XRIP3 ip2 ip3 vss rppd w=1u l=48.095u
XRIP4 ip3 ip4 vss rppd w=1u l=48.095u
XRIP5 ip4 ip5 vss rppd w=1u l=48.095u
XRIP6 ip5 ip6 vss rppd w=1u l=48.095u
XRIP7 ip6 ip7 vss rppd w=1u l=48.095u
XRIP8 ip7 vgp vss rppd w=1u l=48.095u
XRIN1 inn in1 vss rppd w=1u l=48.095u
XRIN2 in1 in2 vss rppd w=1u l=48.095u
XRIN3 in2 in3 vss rppd w=1u l=48.095u
XRIN4 in3 in4 vss rppd w=1u l=48.095u
XRIN5 in4 in5 vss rppd w=1u l=48.095u
XRIN6 in5 in6 vss rppd w=1u l=48.095u
XRIN7 in6 in7 vss rppd w=1u l=48.095u
XRIN8 in7 vgn vss rppd w=1u l=48.095u

* RESONATOR T NETWORK
XRTAP1 resp ta1 vss rppd w=1u l=38.42u                                                          ; 20 kOhm at OTA 2, two bars
XRTAP2 ta1 tp vss rppd w=1u l=38.42u
XRTAN1 resn tb1 vss rppd w=1u l=38.42u
XRTAN2 tb1 tn vss rppd w=1u l=38.42u
XRTB tp tn vss rppd w=2u l=14.23u                                                              ; 1.88 kOhm bridge, 8.5 MOhm in all
* The 380 kOhm arm at the virtual ground keeps its noise low. It is sixteen 45.95 um bars a side.
XRTVP1 tp vp1 vss rppd w=0.5u l=45.95u
XRTVP2 vp1 vp2 vss rppd w=0.5u l=45.95u
XRTVP3 vp2 vp3 vss rppd w=0.5u l=45.95u
XRTVP4 vp3 vp4 vss rppd w=0.5u l=45.95u
XRTVP5 vp4 vp5 vss rppd w=0.5u l=45.95u
XRTVP6 vp5 vp6 vss rppd w=0.5u l=45.95u
XRTVP7 vp6 vp7 vss rppd w=0.5u l=45.95u
XRTVP8 vp7 vp8 vss rppd w=0.5u l=45.95u
XRTVP9 vp8 vp9 vss rppd w=0.5u l=45.95u
XRTVP10 vp9 vp10 vss rppd w=0.5u l=45.95u
XRTVP11 vp10 vp11 vss rppd w=0.5u l=45.95u
XRTVP12 vp11 vp12 vss rppd w=0.5u l=45.95u
XRTVP13 vp12 vp13 vss rppd w=0.5u l=45.95u
XRTVP14 vp13 vp14 vss rppd w=0.5u l=45.95u
XRTVP15 vp14 vp15 vss rppd w=0.5u l=45.95u
XRTVP16 vp15 vgp vss rppd w=0.5u l=45.95u
XRTVN1 tn vn1 vss rppd w=0.5u l=45.95u
XRTVN2 vn1 vn2 vss rppd w=0.5u l=45.95u
XRTVN3 vn2 vn3 vss rppd w=0.5u l=45.95u
XRTVN4 vn3 vn4 vss rppd w=0.5u l=45.95u
XRTVN5 vn4 vn5 vss rppd w=0.5u l=45.95u
XRTVN6 vn5 vn6 vss rppd w=0.5u l=45.95u
XRTVN7 vn6 vn7 vss rppd w=0.5u l=45.95u
XRTVN8 vn7 vn8 vss rppd w=0.5u l=45.95u
XRTVN9 vn8 vn9 vss rppd w=0.5u l=45.95u
XRTVN10 vn9 vn10 vss rppd w=0.5u l=45.95u
XRTVN11 vn10 vn11 vss rppd w=0.5u l=45.95u
XRTVN12 vn11 vn12 vss rppd w=0.5u l=45.95u
XRTVN13 vn12 vn13 vss rppd w=0.5u l=45.95u
XRTVN14 vn13 vn14 vss rppd w=0.5u l=45.95u
XRTVN15 vn14 vn15 vss rppd w=0.5u l=45.95u
XRTVN16 vn15 vgn vss rppd w=0.5u l=45.95u

* C1 BANKS
XBP vgp fbp fast fastb trim0 trim1 trim2 trim3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vss i1_bank
XBN vgn fbn fast fastb trim0 trim1 trim2 trim3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vss i1_bank

* RESET
* Reset shorts each pair of nodes differentially, so each keeps its own common mode. The output
* switch must overpower the second stage, which amplifies what the DAC current leaves across the
* virtual-ground switch.
XMRO outp reset outn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XMRV vgp reset vgn vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
.ends integrator1
