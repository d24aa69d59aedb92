powerup raw sample: a divider and a coil inside a subcircuit
.subckt ind_q10 a b l=1n
L1 a m {l}
R1 m b 2.83
.ends ind_q10
.subckt blk in out
r1 in mid 1k
r2 mid 0 3k
c1 mid 0 1p
xl mid out ind_q10 l=2n
r3 out 0 1k
.ends blk
vdd vdd 0 pwl(0 0 1n 1.2)
xdut vdd o blk
.control
tran 10p 3n 2.97n 10p
set filetype=ascii
write powerup_a_end_raw.txt
print v(xdut.mid)[length(v(xdut.mid))-1] v(o)[length(v(o))-1]
.endc
.end
