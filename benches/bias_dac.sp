bias_dac bench: stage currents over the 16 codes, settling of an MSB and an LSB step, the beta-multiplier reference and its power-up

* supply and reference current held for the DC and settling runs, ramped for the power-up
vdda vdda 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
iref vdda iref dc 50u pwl(0 50u 1 50u)
vt3 t3_s 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n {vdd})
vt2 t2_s 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vt1 t1_s 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vt0 t0_s 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd})
rt3 t3_s t3 100
rt2 t2_s t2 100
rt1 t1_s t1 100
rt0 t0_s t0 100
xbias iref t3 t2 t1 t0 0 vb1 vb2 vcas idet vdda 0 bias_dac

* both stages as loads, with their DC blocks and coils
vin rin 0 dc 0
xlgp rin gap ind_q10 l=2n
xlgn rin gan ind_q10 l=2n
xcbp gap gp cap_cmim w=48u l=48u
xcbn gan gn cap_cmim w=48u l=48u
xin gp gn sp sn d1p d1n vb1 vcas vdda 0 lna_in
xlsp sp 0 ind_q10 l=0.3n
xlsn sn 0 ind_q10 l=0.3n
* zero-volt probes in the p drain feeds: the stages' currents by name in every netlist
* (the extracted netlists number their devices anew)
vi1 vdda vd1p dc 0
xld1p vd1p d1p ind_q10 l=3.5n
xld1n vdda d1n ind_q10 l=3.5n
xccp d1p g2p cap_cmim w=26u l=26u
xccn d1n g2n cap_cmim w=26u l=26u
xvga g2p g2n d2p d2n vb2 vcas vdda vdda vdda vdda 0 lna_vga
vi2 vdda vd2p dc 0
xld2p vd2p d2p ind_q10 l=2n
xld2n vdda d2n ind_q10 l=2n

.control
* the beta multiplier's current, and its copy into its own trim (stage 1, part of stage 2)
let supply = @vdda[dc]
set supply = "$&supply"
op
let ref = abs(@n.xbias.xmcpb.nsg13_lv_pmos[ids]) * 1e6
let ref_copy = abs(@n.xbias.xmco.nsg13_lv_pmos[ids]) * 1e6
let ref_rs = v(xbias.ns) * 1000
let i1_op = i(vi1) * 1000
echo "ref_ua = $&ref"
echo "ref_copy_ua = $&ref_copy"
echo "ref_rs_mv = $&ref_rs"
set ref_rs = "$&ref_rs"
set i1_op = "$&i1_op"

* DC: currents of both stages at every code
set previous = 0
set monotonic = 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code / 8)
  let b2 = floor($code / 4) - 2 * b3
  let b1 = floor($code / 2) - 4 * b3 - 2 * b2
  let b0 = $code - 8 * b3 - 4 * b2 - 2 * b1
  let v3 = b3 * $supply
  let v2 = b2 * $supply
  let v1 = b1 * $supply
  let v0 = b0 * $supply
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  op
  let i1 = i(vi1) * 1000
  let i2 = i(vi2) * 1000
  let total = i1 + i2
  echo "code $code stage1 $&i1 mA stage2 $&i2 mA"
  if total le $previous
    set monotonic = 0
  end
  set previous = "$&total"
  if $code eq 0
    echo "dac_i1_code0_ma = $&i1"
  end
  if $code eq 15
    echo "dac_i1_code15_ma = $&i1"
  end
end
echo "dac_monotonic = $monotonic"

* settling: 0111 -> 1000 at 20 ns (MSB), 1000 -> 1001 at 60 ns (LSB), 6 cycles = 30 ns each
alter vt3 dc = 0
alter vt2 dc = $supply
alter vt1 dc = $supply
alter vt0 dc = $supply
save i(vi1) i(vi2)
tran 50p 100n
set worst_msb = 0
set worst_lsb = 0
foreach device vi1 vi2
  let i = i($device)
  meas tran i_before avg i from=15n to=20n
  meas tran i_msb avg i from=55n to=60n
  meas tran i_msb30 find i at=50n
  meas tran i_lsb avg i from=95n to=100n
  meas tran i_lsb30 find i at=90n
  let msb = max(100 * abs(i_msb30 - i_msb) / abs(i_msb - i_before), $worst_msb)
  let lsb = max(100 * abs(i_lsb30 - i_lsb) / abs(i_lsb - i_msb), $worst_lsb)
  set worst_msb = "$&msb"
  set worst_lsb = "$&lsb"
  echo "$device msb $&msb lsb $&lsb"
end
echo "dac_settle_msb_pct = $worst_msb"
echo "dac_settle_lsb_pct = $worst_lsb"

* power-up at code 0: vdda and iref from zero in 1 us; the reference must leave its
* zero-current state, so its Rs drop and stage 1's current end where the DC run put them
alter @vt3[pwl] = [ 0 0 1 0 ]
alter @vt2[pwl] = [ 0 0 1 0 ]
alter @vt1[pwl] = [ 0 0 1 0 ]
alter @vt0[pwl] = [ 0 0 1 0 ]
alter @vdda[pwl] = [ 0 0 1u $supply ]
alter @iref[pwl] = [ 0 0 1u 50u ]
save i(vi1) v(xbias.ns) v(xbias.st)
* trapezoidal here: with gear, ss_cold crawled at 0.3 ps steps while vdda passed 0.2 to 0.4 V
* (every device below threshold) and had not reached 0.4 us after ten minutes
option method=trap
tran 2n 2u
meas tran rs_end find v(xbias.ns) at=2u
meas tran i1_end find i(vi1) at=2u
meas tran st_end find v(xbias.st) at=2u
let start_ref = 100 * rs_end * 1000 / $ref_rs
let start_i1 = 100 * i1_end * 1000 / $i1_op
let start_st = st_end / $supply
echo "ref_start_pct = $&start_ref"
echo "dac_start_i1_pct = $&start_i1"
echo "ref_start_st = $&start_st"
.endc
.end
