* sh_buf: the shunt switches' gate drivers, on vdda, one buffer per sh line
* The switches' sources sit on vdda; the logic's sh outputs swing to vddd. Two inverters
* on vdda give each gate vdda when off, whatever vddd is (1.08..1.32 V both).
* Loads, both sides: sh2 800 um, sh1 320 um, sh0 240 um of 0.13u PMOS gate, ~1 fF/um
.subckt sh_buf sh2 sh1 sh0 g2 g1 g0 vdd gnd

* input stage: one logic load each (~4 fF)
* its PMOS sees 0.24 V of Vsg at a logic high with vddd 1.08 V under vdda 1.32 V:
* kept at 1u so that leak stays in nA
xi2p n2 sh2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2n n2 sh2 gnd gnd sg13_lv_nmos w=1u l=0.13u
xi1p n1 sh1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi1n n1 sh1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xi0p n0 sh0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi0n n0 sh0 gnd gnd sg13_lv_nmos w=1u l=0.13u

* output stage, fanout ~4 from the input stage, edges ~0.3 ns into each load
* g2: 0.8 pF, 16u/8u
xo2p g2 n2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xo2n g2 n2 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
* g1: 0.32 pF, 8u/4u
xo1p g1 n1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xo1n g1 n1 gnd gnd sg13_lv_nmos w=4u l=0.13u
* g0: 0.24 pF, 6u/3u
xo0p g0 n0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xo0n g0 n0 gnd gnd sg13_lv_nmos w=3u l=0.13u
.ends sh_buf
