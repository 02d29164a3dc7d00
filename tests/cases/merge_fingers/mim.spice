* MIM units, extracted by Magic
.subckt mim top bot other
X0 top bot cap_cmim l=10.91u w=10.91u
X1 bot top cap_cmim l=10.91u w=10.91u
X2 top bot cap_cmim l=10.91u w=10.91u
X3 top bot cap_cmim l=5u w=5u
X4 other other cap_cmim l=10.91u w=10.91u
X5 top bot cap_cmim l=10.91u w=10.91u
X6 other other cap_cmim l=10.91u w=10.91u
X7 top bot cap_cmim l=8u w=4u
X8 top bot cap_cmim l=8u w=4u
C0 top bot 1.5e-16
.ends mim
