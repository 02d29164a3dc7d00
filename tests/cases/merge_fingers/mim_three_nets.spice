* A MIM unit with a third net
.subckt broken a b c
X0 a b c cap_cmim l=10.91u w=10.91u
.ends broken
