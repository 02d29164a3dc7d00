* missing_parameter, extracted by Magic
.subckt missing_parameter d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=1u pre_layout=0
X1 s g d b sg13_lv_nmos ad=1p pd=2u as=3p w=2u l=1u pre_layout=0
.ends missing_parameter
