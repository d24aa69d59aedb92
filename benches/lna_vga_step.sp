lna_vga alone: gain steps between adjacent levels at 4.5 GHz, ideal bias and loads

* wire resistance of the legs (layout/draw.py's estimate, ohm a leg): off by default. With
* rwire = 1 (run with --schematic, where the legs' resistors have their names) each leg's
* rppd is made longer by the ohms of its wiring: the same series resistance in the branch.
.param rwire = 0
.param rw0 = 2.65 rw1 = 2.08 rw2 = 1.92
.csparam rwire = {rwire}
.csparam rw0 = {rw0}
.csparam rw1 = {rw1}
.csparam rw2 = {rw2}
.csparam rshp = {rsh_rppd}

vdda vdda 0 {vdd}
* bias servo (ideal, held within 0.35..0.8 V): 2.4 mA a side, as the trimmed bias gives
bvb vbs 0 v = 0.35 + 0.225 * (1 + tanh(8000 * (2.4m - (i(vdp) + i(vdn)) / 2)))
rvb vbs vb 1k
cvb vb 0 1u
* cascode gate: ideal, as bias_dac's two stacked diodes give
vcas vcas 0 dc 0.9
vsh2 sh2 0 dc {vdd}
vsh1 sh1 0 dc {vdd}
vsh0 sh0 0 dc {vdd}

* differential drive through ideal DC blocks, 200 ohm a side (stage 1's tank)
vip sp 0 dc 0 ac 0.5
vin sn 0 dc 0 ac -0.5
rsp sp sp1 200
rsn sn sn1 200
ccp sp1 ip 3p
ccn sn1 in 3p
xvga ip in dp dn vb vcas sh2 sh1 sh0 vdda 0 lna_vga
* drains: ideal 2 nH feed (current probes), 50 ohm through an ideal 1.5 pF
vdp vdda fp dc 0
vdn vdda fn dc 0
ldp fp dp 2n
ldn fn dn 2n
cop dp op 1.5p
con dn on 1.5p
rlp op 0 50
rln on 0 50

.control
if rwire gt 0
  * rppd: R = rsh L / W + contacts, so dL = dR W / rsh adds dR in series
  foreach side p n
    let dl = rw0 * 9.506e-6 / rshp
    let l0 = @n.xvga.xl{$side}0.xr.nr1[l] + dl
    alter @n.xvga.xl{$side}0.xr.nr1[l] = l0
    let dl = rw1 * 13.336e-6 / rshp
    let l1 = @n.xvga.xl{$side}1.xr.nr1[l] + dl
    alter @n.xvga.xl{$side}1.xr.nr1[l] = l1
    let dl = rw2 * 13.336e-6 / rshp
    let l2 = @n.xvga.xl{$side}2.xr.nr1[l] + dl
    alter @n.xvga.xl{$side}2.xr.nr1[l] = l2
  end
  echo "legs' wire resistance added: $&rw0 $&rw1 $&rw2 ohm"
end
let supply = @vdda[dc]
set supply = "$&supply"
set smin = 100
set smax = 0
foreach level 3 2 1 0
  let s2 = ($level gt 0) * $supply
  let s1 = ($level gt 1) * $supply
  let s0 = ($level gt 2) * $supply
  alter vsh2 dc = $&s2
  alter vsh1 dc = $&s1
  alter vsh0 dc = $&s0
  op
  let idc = 1000 * (i(vdp) + i(vdn)) / 2
  let vbias = v(vb)
  set idc = "$&idc"
  set vbias = "$&vbias"
  ac lin 1 4.5e9 4.5e9
  let g = real(db(v(op) - v(on)))
  let gv = g
  if $level lt 3
    let d = $prev - gv
    let lo = min(d, $smin)
    let hi = max(d, $smax)
    set smin = "$&lo"
    set smax = "$&hi"
  end
  echo "level $level gain $&gv dB, drain current $idc mA a side, vb $vbias V"
  set prev = "$&gv"
  if $level eq 3
    echo "gain_top_db = $&gv"
  end
end
echo "step_min_db = $smin"
echo "step_max_db = $smax"
.endc
.end
