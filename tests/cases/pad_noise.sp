Differential 6 dB resistive pad: S-parameters and output noise at 27 C and 85 C

* matched 6 dB tee for 50 ohm
.subckt tee a b
rseries_a a m 16.666667
rseries_b m b 16.666667
rshunt m 0 66.666667
.ends

.subckt pad rfin_p rfin_n rfout_p rfout_n
xp rfin_p rfout_p tee
xn rfin_n rfout_n tee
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
xd1 e1_1 e1_2 e1_3 e1_4 pad
xe2 e2_1 e2_2 e2_3 e2_4 ports a2=1
xd2 e2_1 e2_2 e2_3 e2_4 pad
xe3 e3_1 e3_2 e3_3 e3_4 ports a3=1
xd3 e3_1 e3_2 e3_3 e3_4 pad
xe4 e4_1 e4_2 e4_3 e4_4 ports a4=1
xd4 e4_1 e4_2 e4_3 e4_4 pad

* noise: source resistors held by temp=16.85
vheld held_sp 0 dc 0 ac 1
rheld_p held_sp held_ip 50 temp=16.85
rheld_n 0 held_in 50 temp=16.85
xheld held_ip held_in held_op held_on pad
rheld_lp held_op 0 50 noisy=0
rheld_ln held_on 0 50 noisy=0

* noise: noiseless source resistors, as in the rf bench
vquiet quiet_sp 0 dc 0 ac 1
rquiet_p quiet_sp quiet_ip 50 noisy=0
rquiet_n 0 quiet_in 50 noisy=0
xquiet quiet_ip quiet_in quiet_op quiet_on pad
rquiet_lp quiet_op 0 50 noisy=0
rquiet_ln quiet_on 0 50 noisy=0

* noise: source resistors offset to 16.85 C by dtemp (set below at each temperature)
voffset offset_sp 0 dc 0 ac 1
roffset_p offset_sp offset_ip 50
roffset_n 0 offset_in 50
xoffset offset_ip offset_in offset_op offset_on pad
roffset_lp offset_op 0 50 noisy=0
roffset_ln offset_on 0 50 noisy=0

* noise: source resistors at the circuit temperature (the wrong bench)
vambient ambient_sp 0 dc 0 ac 1
rambient_p ambient_sp ambient_ip 50
rambient_n 0 ambient_in 50
xambient ambient_ip ambient_in ambient_op ambient_on pad
rambient_lp ambient_op 0 50 noisy=0
rambient_ln ambient_on 0 50 noisy=0

.control
foreach celsius 27 85
  option temp=$celsius
  let offset = 16.85 - $celsius
  alter roffset_p dtemp = $&offset
  alter roffset_n dtemp = $&offset

  ac lin 13 4.2g 4.8g
  wrdata sp_pad{$celsius}_e1.txt v(e1_1) v(e1_2) v(e1_3) v(e1_4)
  wrdata sp_pad{$celsius}_e2.txt v(e2_1) v(e2_2) v(e2_3) v(e2_4)
  wrdata sp_pad{$celsius}_e3.txt v(e3_1) v(e3_2) v(e3_3) v(e3_4)
  wrdata sp_pad{$celsius}_e4.txt v(e4_1) v(e4_2) v(e4_3) v(e4_4)

  foreach source held quiet offset ambient
    noise v({$source}_op, {$source}_on) v{$source} lin 13 4.2g 4.8g
    setplot previous
    wrdata noise_{$source}_{$celsius}.txt onoise_spectrum
  end
end
.endc
.end
