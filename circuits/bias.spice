.subckt bias vdd vss vref ibias1 ibias2 vcm1 vcm2

* BETA MULTIPLIER
XMN1 n1 ng vss vss sg13_lv_nmos w=32u l=4u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u  $ four 8 um fingers, near weak inversion for a low Vdsat
XMC1 ng cd n1 vss sg13_lv_nmos w=64u l=2u ng=8 as=21.76p ad=21.76p ps=133.44u pd=133.44u  $ same as the output cascodes, so XMN1 sees the outputs' Vds
XMN2 nc ng ns vss sg13_lv_nmos w=128u l=4u ng=16 as=43.52p ad=43.52p ps=266.88u pd=266.88u  $ four times XMN1 for K = 4
XMC2 pg casc nc vss sg13_lv_nmos w=128u l=4u ng=16 as=43.52p ad=43.52p ps=266.88u pd=266.88u  $ matched to XMN2
XRS ns vss vss rppd w=1u l=24.07u b=0  $ 6.2k, sets 10 uA at tt
XMP3a pg pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ eight units, W/L = 16 leaves headroom for the cascode at 1.08 V
XMP3b pg pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3c pg pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3d pg pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3e pg pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3f pg pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3g pg pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3h pg pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP4a ng pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ mirrors XMP3 one to one
XMP4b ng pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP4c ng pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP4d ng pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP4e ng pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP4f ng pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP4g ng pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP4h ng pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* The NMOS units alone move the current by about 4% over the top 8% of the
* supply, which shows up as settling time on a slow ramp. Every NMOS with a
* drain that follows VDD is therefore cascoded. XMC1 and the output cascodes
* take their gate from cd, below casc, because with the OTA's diode load the
* outputs sit at 0.28 V while VDD is still 8% short of 1.08 V at 125 C. With
* the gate at casc and W/L = 2 units they left compliance there, and the
* current took 58 us to settle after a 1 ms ramp.

* CASCODE BIAS
XMP5a casc pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ two units, a quarter of the core current
XMP5b casc pg vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRC casc cd vss rppd w=0.5u l=16u b=3  $ 33k, lifts XMC2 over ns so XMN2 keeps 0.13 V to 0.25 V of Vds
XMND cd cd vss vss sg13_lv_nmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u  $ 13 times the cascodes' current density, leaves XMN1 and the outputs 0.1 V to 0.2 V

* START-UP
* The sense device watches casc rather than ng, because ng is charged by the
* start-up kick itself while the cascodes are still off. Sensing ng let the
* kick turn off before any current flowed on a slow ramp. XMSS returns to ns,
* so its gate sits 0.04 V to 0.09 V below its source once running, and it
* leaks 3 nA at ff_hot. Returned to vss it leaked 39 nA there.
XMSW sense vss vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak pull-up, below 1 uA at ff_hot
XMSX sense casc vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ outruns the pull-up well before casc reaches its running value
XMSS pg sense ns vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ short, pulls pg down hard

* BIAS OUTPUTS
XMQ1 ibias1 cd no1 vss sg13_lv_nmos w=64u l=2u ng=8 as=21.76p ad=21.76p ps=133.44u pd=133.44u  $ wide for a low Vdsat at 17 uA
XMO1 no1 ng vss vss sg13_lv_nmos w=32u l=4u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u  $ same as XMN1, 10 uA
XMQ2 ibias2 cd no2 vss sg13_lv_nmos w=64u l=2u ng=8 as=21.76p ad=21.76p ps=133.44u pd=133.44u  $ as XMQ1
XMO2 no2 ng vss vss sg13_lv_nmos w=32u l=4u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u  $ same as XMN1, 10 uA
XCW1 ibias1 vss cparasitic c=30f  $ route to integrator1
XCW2 ibias2 vss cparasitic c=30f  $ route to integrator2

* COMMON-MODE REFERENCES
XRD1 vref vcm1 vss rppd w=0.5u l=58.8u b=0  $ 30k unit, 6.7 uA from VREF
XRD2 vcm1 rmid vss rppd w=0.5u l=58.8u b=0  $ two units below for 0.4 V
XRD3 rmid vss vss rppd w=0.5u l=58.8u b=0
XRD4 vref vcm2 vss rppd w=0.5u l=58.8u b=0  $ carries no DC current, isolates vcm2 from VREF
XCD1 vcm1 vss cap_cmim w=40u l=40u  $ 2.4 pF, far above the CMFB gates, so kickback from the OTA outputs stays small
XCD2 vcm2 vss cap_cmim w=40u l=40u  $ as XCD1
XCW3 vcm1 vss cparasitic c=20f  $ route to integrator1
XCW4 vcm2 vss cparasitic c=20f  $ route to integrator2

.ends bias
