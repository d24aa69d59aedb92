lna_in bench: differential transconductance at 4.5 GHz, 3 mA a side, drains held at vdd

vdda vdda 0 {vdd}
* bias servo (ideal, held within 0.35..0.8 V): 3 mA a side as the trimmed bias gives; cvb grounds it at AC
bvb vbs 0 v = 0.35 + 0.225 * (1 + tanh(8000 * (3m - (i(vdp) + i(vdn)) / 2)))
rvb vbs vb 1k
cvb vb 0 1u

* gates through Cb 3.5 pF, sources on Ls 0.3 nH (Q 10 at 4.5 GHz), ideal parts only
vgp sgp 0 dc 0 ac 0.5
vgn sgn 0 dc 0 ac -0.5
cbp sgp gp 3.5p
cbn sgn gn 3.5p
xin gp gn sp sn dp dn vb vdda vdda 0 lna_in
lsp sp lsp 0.3n
rsp lsp 0 0.85
lsn sn lsn 0.3n
rsn lsn 0 0.85
* drains held: ac short, current probes
vdp vdda dp dc 0
vdn vdda dn dc 0

.control
op
let idc = 1000 * (i(vdp) + i(vdn)) / 2
let vbias = v(vb)
echo "drain current per side $&idc mA, vb $&vbias V"
ac lin 1 4.5e9 4.5e9
let gm = 1000 * mag((i(vdp) - i(vdn)) / (v(gp) - v(gn)))
echo "gm_ms = $&gm"
.endc
.end
