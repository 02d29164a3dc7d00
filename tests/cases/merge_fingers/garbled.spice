* garbled, extracted by Magic
.subckt garbled d g s b
X0 d g s b sg13_lv_pmos ad=1p pd=2u as= ps=4u w=2u l=1u pre_layout=0
X1 d g s b sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=2u l=1u pre_layout=0
.ends garbled
