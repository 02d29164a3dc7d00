* three_nets, extracted by Magic
.subckt three_nets d g s
X0 d g s sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=1u pre_layout=0
.ends three_nets
