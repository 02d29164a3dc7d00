* OTA 2: OTA 1 core with an NMOS CM amplifier for the 0.6 V output
.subckt ota2 vgp vgn outp outn senp senn vcm reset ibias vdd vss

* BIAS AND TAIL
* The tail has a diode of its own at a quarter of XMB's density, so that it stays saturated with
* slow MOS at 1.08 V and 125 C, where the bias runs at 1.65 times its typical current. Out of
* saturation, a rise of vg2 through C2 cuts the pair's current, which closes a positive
* common-mode loop against the CMFB.
XMB ibias ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u      ; 10 uA reference
XMNT vbt nb vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; 10 uA, half of XMNB
XMBT vbt vbt vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=49.7u pd=33.5u         ; a quarter of XMB's density, Vdsat of the tail 0.18 V at that corner
XMT tail vbt vdd vdd sg13_lv_pmos w=256u l=1u ng=32 as=51.0p ad=48.6p ps=285u pd=268u         ; 80 uA, OTA 2 must settle the Cc step in the fast range

* INPUT PAIR
XM1A d1a vgp tail vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u          ; short, so its gate capacitance keeps beta up in the fast range
XM1B d1b vgn tail vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMCA d1a vbc ca vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=25.4u pd=17.5u        ; cascode, first stage gain
XMCB d1b vbc cb vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=25.4u pd=17.5u
XMLA ca vbn vss vss sg13_lv_nmos w=28u l=4u ng=7 as=5.92p ad=5.92p ps=35u pd=35u            ; fixed 33 uA of the 41 uA load, wider than 3 XMNN for its lower Vds
XMLB cb vbn vss vss sg13_lv_nmos w=28u l=4u ng=7 as=5.92p ad=5.92p ps=35u pd=35u
XMKA ca cmc vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; CM-controlled part, keeps the CM loop gain down
XMKB cb cmc vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* FIXED-LOAD REPLICA
* The fixed loads are biased from an eighth-size copy of the tail and the input pair, so that they
* follow the pair's current wherever the tail runs short of headroom. Biased from ibias, they sank
* more than the pair gave at slow MOS, bcs passives, 1.08 V and 125 C, and the CMFB ran out of range.
XMBN rtail vbt vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=49.7u pd=33.5u       ; an eighth of XMT
XMRA vbn vgp rtail vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u           ; an eighth of the input pair
XMRB vbn vgn rtail vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMNN vbn vbn vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u           ; same density as the fixed loads
XMBC vbc ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u        ; 10 uA for the cascode bias
XMNC vbc vbc vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; same length as the cascode at eight times its density, 0.15 to 0.25 V across the loads

* OUTPUT STAGE
XM2A outn d1a vss vss sg13_lv_nmos w=40u l=2u ng=8 as=9.8p ad=7.6p ps=59.6u pd=41.5u          ; long for gain, gm2 sets the second pole
XM2B outp d1b vss vss sg13_lv_nmos w=40u l=2u ng=8 as=9.8p ad=7.6p ps=59.6u pd=41.5u
XMP2A outn ibias vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=35.3p ad=30.4p ps=195u pd=166u    ; long for gain, about 110 uA
XMP2B outp ibias vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=35.3p ad=30.4p ps=195u pd=166u

* RESET
* Shorting the first-stage outputs takes away the differential gain that would amplify what the
* DAC current leaves across the virtual-ground switch.
XMRD d1a reset d1b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* MILLER COMPENSATION
XRZA d1a za vss rppd w=1u l=11.6u                                                              ; 3 kOhm puts the zero in the left half plane
XRZB d1b zb vss rppd w=1u l=11.6u
XCMA za outn cap_cmim w=31.6u l=31.6u                                                         ; 1.5 pF
XCMB zb outp cap_cmim w=31.6u l=31.6u

* COMMON-MODE SENSE AT FB
XRSA senp cms vss rppd w=0.5u l=389u                                                           ; 200 kOhm, light load on the output
XRSB senn cms vss rppd w=0.5u l=389u
XCSA senp cms cap_cmim w=8u l=8u                                                              ; 100 fF feed-forward across the sense resistor
XCSB senn cms cap_cmim w=8u l=8u

* COMMON-MODE AMPLIFIER
* NMOS pair because a PMOS pair has no headroom at 0.6 V and 1.08 V.
XMEB nb ibias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u         ; 20 uA for the NMOS tail
XMNB nb nb vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMET etail nb vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; 20 uA
XME1 vdd cms etail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XME2 cmd vcm etail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMPD cmd cmd vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMPM cmc cmd vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMD1 cmc cmc vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; same as a CM-controlled half, short so that cmc is a high pole of the CM loop

* INPUT LEVEL SHIFT
* Each virtual ground sinks 0.34 to 0.70 uA through R2, which holds vg2 37 to 66 mV below
* integrator 1's output common mode and gives that headroom to the tail.
XMSA vgp nb vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; 0.46 uA, long and narrow for little capacitance
XMSB vgn nb vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ota2

* CAPACITOR SLICE: series switch at the virtual ground, plate tied to fb when off
.subckt i2_slice vg fb en enb vss w=10u wsw=1u
XC top fb cap_cmim w={w} l={w}
XMS top en vg vss sg13_lv_nmos w={wsw} l=0.13u ng=1 as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*wsw+0.68e-6} pd={2*wsw+0.68e-6}
XMT top enb fb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends i2_slice

.subckt i2_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends i2_inv

* C2 BANK, ONE SIDE
* Each slice is 0.79 of its range share plus binary trim steps of 3%, so code 7 is nominal.
.subckt i2_bank vg fb fast fastb t0 t1 t2 t3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vss
XCF vg fb cap_cmim w=29.20u l=29.20u                                                          ; fast slice, 1.28 pF, always in
XSF0 vg fb t0 t0b vss i2_slice w=5.65u wsw=0.5u                                                 ; 49 fF
XSF1 vg fb t1 t1b vss i2_slice w=8.01u wsw=0.5u                                                 ; 98 fF
XSF2 vg fb t2 t2b vss i2_slice w=11.35u wsw=0.5u                                                ; 0.20 pF
XSF3 vg fb t3 t3b vss i2_slice w=16.07u wsw=0.5u                                                ; 0.39 pF
XSS vg fb fastb fast vss i2_slice w=50.62u wsw=6u                                              ; slow slice, 3.85 pF
XSS0 vg fb s0 s0b vss i2_slice w=9.82u wsw=0.5u                                                 ; 0.15 pF
XSS1 vg fb s1 s1b vss i2_slice w=13.91u wsw=0.5u                                                ; 0.29 pF
XSS2 vg fb s2 s2b vss i2_slice w=19.70u wsw=1u                                                  ; 0.59 pF
XSS3 vg fb s3 s3b vss i2_slice w=27.88u wsw=2u                                                  ; 1.17 pF
XCW fb vss cparasitic c=50f                                                                     ; bank wiring and bottom plates
.ends i2_bank

.subckt integrator2 inp inn vgp vgn outp outn fbp fbn fast fastb trim0 trim1 trim2 trim3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b reset vcm ibias vdd vss
XOTA vgp vgn outp outn fbp fbn vcm reset ibias vdd vss ota2

* INPUT RESISTORS
XRIP inp vgp vss rppd w=1u l=386.65u                                                           ; R2, 100 kOhm
XRIN inn vgn vss rppd w=1u l=386.65u

* C2 BANKS
XBP vgp fbp fast fastb trim0 trim1 trim2 trim3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vss i2_bank
XBN vgn fbn fast fastb trim0 trim1 trim2 trim3 t0b t1b t2b t3b s0 s1 s2 s3 s0b s1b s2b s3b vss i2_bank

* RESET
* Reset shorts each pair of nodes differentially, so each keeps its own common mode, and a switch
* in OTA 2 takes away its differential gain. Each R2 is bypassed as well, which holds vg2 at
* integrator 1's output common mode. Without that, a rising output at power-up lifted vg2 through
* C2 past the input pair's headroom at ss_cold, and both outputs latched near VDD.
XIR reset resetb vdd vss i2_inv
XMRO outp reset outn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u       ; gate pair, the outputs sit at 0.6 V
XMROP outp resetb outn vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XMRV vgp reset vgn vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMRIP inp reset vgp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; narrow, so it leaks little across R2 at ff_hot
XMRIN inn reset vgn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
XCVP vgp vss cparasitic c=40f
XCVN vgn vss cparasitic c=40f
XCOP outp vss cparasitic c=30f
XCON outn vss cparasitic c=30f
.ends integrator2
