* unknown_element, extracted by Magic
.subckt unknown_element d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=1u pre_layout=0
M1 d g s b sg13_lv_nmos w=2u l=1u
.ends unknown_element
