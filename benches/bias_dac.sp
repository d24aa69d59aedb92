bias_dac bench: stage currents over the 16 codes, settling of an MSB and an LSB step

vdda vdda 0 {vdd}
iref vdda iref 50u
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
* DC: currents of both stages at every code
let supply = @vdda[dc]
set supply = "$&supply"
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
.endc
.end
