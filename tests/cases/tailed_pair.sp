Differential pair on an ideal tail current source, four-port S-parameters

* transconductors from gate to the shared source node; the tail source is open in ac
.subckt tailed rfin_p rfin_n rfout_p rfout_n
rgate_p rfin_p 0 100
rgate_n rfin_n 0 100
cgs_p rfin_p tail 0.2p
cgs_n rfin_n tail 0.2p
gdrain_p rfout_p tail rfin_p tail 60m
gdrain_n rfout_n tail rfin_n tail 60m
itail tail 0 dc 0
rload_p rfout_p 0 200
rload_n rfout_n 0 200
.ends

* 50 ohm ports, 1 V EMF at the excited one
.subckt ports p1 p2 p3 p4 a1=0 a2=0 a3=0 a4=0
v1 s1 0 dc 0 ac {a1}
v2 s2 0 dc 0 ac {a2}
v3 s3 0 dc 0 ac {a3}
v4 s4 0 dc 0 ac {a4}
r1 s1 p1 50
r2 s2 p2 50
r3 s3 p3 50
r4 s4 p4 50
.ends

xe1 e1_1 e1_2 e1_3 e1_4 ports a1=1
xd1 e1_1 e1_2 e1_3 e1_4 tailed
xe2 e2_1 e2_2 e2_3 e2_4 ports a2=1
xd2 e2_1 e2_2 e2_3 e2_4 tailed
xe3 e3_1 e3_2 e3_3 e3_4 ports a3=1
xd3 e3_1 e3_2 e3_3 e3_4 tailed
xe4 e4_1 e4_2 e4_3 e4_4 ports a4=1
xd4 e4_1 e4_2 e4_3 e4_4 tailed

.control
ac lin 391 0.5g 20g
wrdata sp_tailed_e1.txt v(e1_1) v(e1_2) v(e1_3) v(e1_4)
wrdata sp_tailed_e2.txt v(e2_1) v(e2_2) v(e2_3) v(e2_4)
wrdata sp_tailed_e3.txt v(e3_1) v(e3_2) v(e3_3) v(e3_4)
wrdata sp_tailed_e4.txt v(e4_1) v(e4_2) v(e4_3) v(e4_4)
.endc
.end
