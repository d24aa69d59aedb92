* lumped coil, Q = 10 at 4.5 GHz
.subckt ind_q10 a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*4.5e9*l/10}
.ends ind_q10
