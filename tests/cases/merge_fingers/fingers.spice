* fingers, extracted by Magic
.subckt fingers in in2 out out2 g vdd vss
X0 nd g ns vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=2u l=1u pre_layout=0
X1 top in vss rppd l=20u w=0.5u b=0
X2 ns g nd vdd sg13_lv_pmos ad=5p pd=10u as=6p ps=3u w=2u l=1u pre_layout=0
X3 out fb cap_cmim l=10.91u w=10.91u
X4 nd g ns vdd sg13_lv_pmos ad=11p pd=7u as=16p ps=1u w=2u l=1u pre_layout=0
X5 out in vss vss sg13_lv_nmos ad=2p pd=6u as=4p ps=8u w=4u l=1u pre_layout=0
X6 vss in out vss sg13_lv_nmos ad=1p pd=2u as=3p ps=5u w=4u l=2u pre_layout=0
X7 out in vss vss sg13_lv_nmos ad=2p pd=6u as=6p ps=12u w=4u l=1u pre_layout=0
X8 out2 in2 vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X9 out2 in2 vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.5p ps=3.68u w=1u l=0.13u pre_layout=0
X10 out2 in2 vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X11 out2 in2 vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=0.13u pre_layout=0
X12 out g vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Cw0 in out 1.25e-16
Cw1 nd ns 3.5e-15
Rfloat0 fb 0 1e15
.ends fingers
