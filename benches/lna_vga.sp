lna_vga bench: gain steps at trim codes 0 and 15, cascode DC current at the four levels

vdda vdda 0 {vdd}
iref vdda iref 50u
vt3 t3 0 dc 0
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0
vsh2 sh2 0 dc {vdd}
vsh1 sh1 0 dc {vdd}
vsh0 sh0 0 dc {vdd}
xbias iref t3 t2 t1 t0 0 vb1 vb2 vcas idet vdda 0 bias_dac
* stage-1 bias node loaded as in the top
xin0 in0p in0n s0p s0n vdda vdda vb1 vcas vdda 0 lna_in

* differential drive through Cc, stage 1's tank as source impedance
vip sp 0 dc 0 ac 0.5
vin sn 0 dc 0 ac -0.5
rsp sp ip_s 200
rsn sn in_s 200
xccp ip_s ip cap_cmim w=26u l=26u
xccn in_s in cap_cmim w=26u l=26u
xvga ip in dp dn vb2 vcas sh2 sh1 sh0 vdda 0 lna_vga
* drain feeds through current probes (the drawn block's devices are renumbered)
vdp vdda fdp dc 0
vdn vdda fdn dc 0
xld2p fdp dp ind_q10 l=2n
xld2n fdn dn ind_q10 l=2n
xcop dp op cap_cmim w=20u l=20u
xcon dn on cap_cmim w=20u l=20u
rlp op 0 50
rln on 0 50

.control
let supply = @vdda[dc]
set supply = "$&supply"
set smin = 100
set smax = 0
set spread = 0
foreach code 0 15
  set imin = 1
  set imax = 0
  let v = ($code gt 7) * $supply
  alter vt3 dc = $&v
  alter vt2 dc = $&v
  alter vt1 dc = $&v
  alter vt0 dc = $&v
  foreach level 3 2 1 0
    let s2 = ($level gt 0) * $supply
    let s1 = ($level gt 1) * $supply
    let s0 = ($level gt 2) * $supply
    alter vsh2 dc = $&s2
    alter vsh1 dc = $&s1
    alter vsh0 dc = $&s0
    op
    let i = i(vdp)
    let lo = min(i, $imin)
    let hi = max(i, $imax)
    set imin = "$&lo"
    set imax = "$&hi"
    ac lin 3 4.2e9 4.8e9
    let gain = db(v(op) - v(on))
    if $level lt 3
      let prev = vector(3)
      let prev[0] = $p0
      let prev[1] = $p1
      let prev[2] = $p2
      let d = prev - real(gain)
      let lo = min(vecmin(d), $smin)
      let hi = max(vecmax(d), $smax)
      set smin = "$&lo"
      set smax = "$&hi"
    end
    let g0 = real(gain[0])
    let g1 = real(gain[1])
    let g2 = real(gain[2])
    echo "code $code level $level gain $&g0 $&g1 $&g2 idc $&i"
    set p0 = "$&g0"
    set p1 = "$&g1"
    set p2 = "$&g2"
  end
  let spread = max(100 * ($imax - $imin) / $imin, $spread)
  set spread = "$&spread"
end
echo "vga_step_min_db = $smin"
echo "vga_step_max_db = $smax"
echo "vga_idc_spread_pct = $spread"
.endc
.end
