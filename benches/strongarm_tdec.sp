strongarm alone: decision sense and time at +-1 mV, vcm 0.3 V
* One instance, inputs driven directly (inp - inn), about zero (the block's own offset without
* mismatch is 0.005 to 0.012 mV on the schematic, benches/strongarm.sp):
*   strobe   1    2    3    4    5    6    7    8
*   mV      -3   +1   +3   -1   -3   +1   +3   -1
* The 3 mV strobes set q to the opposite of the next decision, so that each 1 mV strobe
* (2, 4, 6, 8) must flip q, against what the strobe before it left behind.
* Strobes as the top's cmp_clk: clk rises at 2 ns + k 35 ns, 100 ps edges, 5 ns high (one
* 200 MHz period), then low for six periods (dryad_ctrl's SETTLE_CYCLES), through 100 ohm.
* The input changes 0.5 ns after clk falls; the sampling switches close about 1 ns after that
* and track for the rest of the low phase (about 28 ns; their constant is 1 ns at tt). With
* strobes 10 ns apart (4 ns of tracking) the extracted layout decided +1 mV the wrong way at
* ss_cold: its gates held -0.4 mV at the strobe, the caps not yet through the 4 mV step.
* q drives 10 fF (one logic input plus wire).

vsup vdds 0 {vdd}
vck ck_s 0 pulse(0 {vdd} 2n 100p 100p 4.9n 35n)
rck ck_s ck 100
vcm cm 0 dc 0.3
vdf df 0 pwl(0 -3m 7.5n -3m 7.6n 1m 42.5n 1m 42.6n 3m 77.5n 3m 77.6n -1m 112.5n -1m 112.6n -3m
+ 147.5n -3m 147.6n 1m 182.5n 1m 182.6n 3m 217.5n 3m 217.6n -1m)
bsp inp 0 v = v(cm) + v(df) / 2
bsn inn 0 v = v(cm) - v(df) / 2
xsa inp inn ck q vdds 0 strongarm
cq q 0 10f

.control
save v(vdds) v(ck) v(q)
tran 2p 280n 0 10p
let half = mean(v(vdds)) / 2
set halfv = "$&half"
meas tran c2 when v(ck)=$halfv rise=2
meas tran c4 when v(ck)=$halfv rise=4
meas tran c6 when v(ck)=$halfv rise=6
meas tran c8 when v(ck)=$halfv rise=8
let s2 = c2 + 4.5n
let s4 = c4 + 4.5n
let s6 = c6 + 4.5n
let s8 = c8 + 4.5n
meas tran v2 find v(q) at=$&s2
meas tran v4 find v(q) at=$&s4
meas tran v6 find v(q) at=$&s6
meas tran v8 find v(q) at=$&s8
let sa_wrong = (v2 lt half) + (v4 gt half) + (v6 lt half) + (v8 gt half)
let sa_tdec_ps = 99999
if sa_wrong = 0
  meas tran q2 when v(q)=$halfv rise=1 from=c2
  meas tran q4 when v(q)=$halfv fall=1 from=c4
  meas tran q6 when v(q)=$halfv rise=1 from=c6
  meas tran q8 when v(q)=$halfv fall=1 from=c8
  let tw = q2 - c2
  if q4 - c4 > tw
    let tw = q4 - c4
  end
  if q6 - c6 > tw
    let tw = q6 - c6
  end
  if q8 - c8 > tw
    let tw = q8 - c8
  end
  let sa_tdec_ps = tw * 1e12
end
print sa_wrong sa_tdec_ps
.endc
.end
