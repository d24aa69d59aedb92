* strongarm: PMOS-input StrongARM latch (det and rep sit near 0.3 V) with a NOR SR latch
.subckt strongarm inp inn clk q vdd gnd

* clock inverter: the tail and the resets take clkb
xi1 clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xi2 clkb clk gnd gnd sg13_lv_nmos w=1u l=0.13u

* tail, on while clk is high
xt tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u

* input pair, 16u/0.5u: 8 um2 a side for about 1 mV of offset; gm/ID 12 early in the
* evaluation (pmos_l0.5)
xm1 p inp tail vdd sg13_lv_pmos w=16u l=0.5u
xm2 pq inn tail vdd sg13_lv_pmos w=16u l=0.5u

* regenerative pair
xm3 outn outp p vdd sg13_lv_pmos w=4u l=0.13u
xm4 outp outn pq vdd sg13_lv_pmos w=4u l=0.13u
xm5 outn outp gnd gnd sg13_lv_nmos w=2u l=0.13u
xm6 outp outn gnd gnd sg13_lv_nmos w=2u l=0.13u

* reset to ground while clk is low: no static current
xr1 p clkb gnd gnd sg13_lv_nmos w=1u l=0.13u
xr2 pq clkb gnd gnd sg13_lv_nmos w=1u l=0.13u
xr3 outn clkb gnd gnd sg13_lv_nmos w=1u l=0.13u
xr4 outp clkb gnd gnd sg13_lv_nmos w=1u l=0.13u

* SR latch of NOR gates: outp rises when inp > inn and sets q; both low hold it
xa1 sa outn vdd vdd sg13_lv_pmos w=2u l=0.13u
xa2 q qb sa vdd sg13_lv_pmos w=2u l=0.13u
xa3 q outn gnd gnd sg13_lv_nmos w=1u l=0.13u
xa4 q qb gnd gnd sg13_lv_nmos w=1u l=0.13u
xb1 sb outp vdd vdd sg13_lv_pmos w=2u l=0.13u
xb2 qb q sb vdd sg13_lv_pmos w=2u l=0.13u
xb3 qb outp gnd gnd sg13_lv_nmos w=1u l=0.13u
xb4 qb q gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends strongarm
