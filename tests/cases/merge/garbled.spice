.subckt cell a b
X0 a b
.ends
