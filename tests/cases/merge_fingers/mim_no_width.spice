* A MIM unit without its width
.subckt broken a b
X0 a b cap_cmim l=10.91u w=10.91u
X1 a b cap_cmim l=10.91u
.ends broken
