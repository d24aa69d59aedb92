gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos
* One device per length, W = 1 um, Vds = 0.6 V, Vsb = 0; Vgs swept 0.1 .. 1.2 V.
* Written for scripts/gmid.py, which turns the sweep into tables under build/gmid/.

.param vds=0.6
vd dn 0 {vds}
vdp dp 0 {-vds}
vg gn 0 0.6
vgp gp 0 -0.6

xn1 dn gn 0 0 sg13_lv_nmos w=1u l=0.13u
xn2 dn gn 0 0 sg13_lv_nmos w=1u l=0.2u
xn3 dn gn 0 0 sg13_lv_nmos w=1u l=0.3u
xn4 dn gn 0 0 sg13_lv_nmos w=1u l=0.5u
xn5 dn gn 0 0 sg13_lv_nmos w=1u l=1u
xn6 dn gn 0 0 sg13_lv_nmos w=1u l=2u
xp1 dp gp 0 0 sg13_lv_pmos w=1u l=0.13u
xp2 dp gp 0 0 sg13_lv_pmos w=1u l=0.2u
xp3 dp gp 0 0 sg13_lv_pmos w=1u l=0.3u
xp4 dp gp 0 0 sg13_lv_pmos w=1u l=0.5u
xp5 dp gp 0 0 sg13_lv_pmos w=1u l=1u
xp6 dp gp 0 0 sg13_lv_pmos w=1u l=2u

.control
save all
+ @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[cgg] @n.xn1.nsg13_lv_nmos[cgsol] @n.xn1.nsg13_lv_nmos[cgdol] @n.xn1.nsg13_lv_nmos[vth]
+ @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gds] @n.xn2.nsg13_lv_nmos[cgg] @n.xn2.nsg13_lv_nmos[cgsol] @n.xn2.nsg13_lv_nmos[cgdol] @n.xn2.nsg13_lv_nmos[vth]
+ @n.xn3.nsg13_lv_nmos[ids] @n.xn3.nsg13_lv_nmos[gm] @n.xn3.nsg13_lv_nmos[gds] @n.xn3.nsg13_lv_nmos[cgg] @n.xn3.nsg13_lv_nmos[cgsol] @n.xn3.nsg13_lv_nmos[cgdol] @n.xn3.nsg13_lv_nmos[vth]
+ @n.xn4.nsg13_lv_nmos[ids] @n.xn4.nsg13_lv_nmos[gm] @n.xn4.nsg13_lv_nmos[gds] @n.xn4.nsg13_lv_nmos[cgg] @n.xn4.nsg13_lv_nmos[cgsol] @n.xn4.nsg13_lv_nmos[cgdol] @n.xn4.nsg13_lv_nmos[vth]
+ @n.xn5.nsg13_lv_nmos[ids] @n.xn5.nsg13_lv_nmos[gm] @n.xn5.nsg13_lv_nmos[gds] @n.xn5.nsg13_lv_nmos[cgg] @n.xn5.nsg13_lv_nmos[cgsol] @n.xn5.nsg13_lv_nmos[cgdol] @n.xn5.nsg13_lv_nmos[vth]
+ @n.xn6.nsg13_lv_nmos[ids] @n.xn6.nsg13_lv_nmos[gm] @n.xn6.nsg13_lv_nmos[gds] @n.xn6.nsg13_lv_nmos[cgg] @n.xn6.nsg13_lv_nmos[cgsol] @n.xn6.nsg13_lv_nmos[cgdol] @n.xn6.nsg13_lv_nmos[vth]
+ @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[cgg] @n.xp1.nsg13_lv_pmos[cgsol] @n.xp1.nsg13_lv_pmos[cgdol] @n.xp1.nsg13_lv_pmos[vth]
+ @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[cgg] @n.xp2.nsg13_lv_pmos[cgsol] @n.xp2.nsg13_lv_pmos[cgdol] @n.xp2.nsg13_lv_pmos[vth]
+ @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gm] @n.xp3.nsg13_lv_pmos[gds] @n.xp3.nsg13_lv_pmos[cgg] @n.xp3.nsg13_lv_pmos[cgsol] @n.xp3.nsg13_lv_pmos[cgdol] @n.xp3.nsg13_lv_pmos[vth]
+ @n.xp4.nsg13_lv_pmos[ids] @n.xp4.nsg13_lv_pmos[gm] @n.xp4.nsg13_lv_pmos[gds] @n.xp4.nsg13_lv_pmos[cgg] @n.xp4.nsg13_lv_pmos[cgsol] @n.xp4.nsg13_lv_pmos[cgdol] @n.xp4.nsg13_lv_pmos[vth]
+ @n.xp5.nsg13_lv_pmos[ids] @n.xp5.nsg13_lv_pmos[gm] @n.xp5.nsg13_lv_pmos[gds] @n.xp5.nsg13_lv_pmos[cgg] @n.xp5.nsg13_lv_pmos[cgsol] @n.xp5.nsg13_lv_pmos[cgdol] @n.xp5.nsg13_lv_pmos[vth]
+ @n.xp6.nsg13_lv_pmos[ids] @n.xp6.nsg13_lv_pmos[gm] @n.xp6.nsg13_lv_pmos[gds] @n.xp6.nsg13_lv_pmos[cgg] @n.xp6.nsg13_lv_pmos[cgsol] @n.xp6.nsg13_lv_pmos[cgdol] @n.xp6.nsg13_lv_pmos[vth]
dc vg 0.1 1.2 0.01
wrdata gmid_xn1.txt @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[cgg] @n.xn1.nsg13_lv_nmos[cgsol] @n.xn1.nsg13_lv_nmos[cgdol]
wrdata gmid_xn2.txt @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gds] @n.xn2.nsg13_lv_nmos[cgg] @n.xn2.nsg13_lv_nmos[cgsol] @n.xn2.nsg13_lv_nmos[cgdol]
wrdata gmid_xn3.txt @n.xn3.nsg13_lv_nmos[ids] @n.xn3.nsg13_lv_nmos[gm] @n.xn3.nsg13_lv_nmos[gds] @n.xn3.nsg13_lv_nmos[cgg] @n.xn3.nsg13_lv_nmos[cgsol] @n.xn3.nsg13_lv_nmos[cgdol]
wrdata gmid_xn4.txt @n.xn4.nsg13_lv_nmos[ids] @n.xn4.nsg13_lv_nmos[gm] @n.xn4.nsg13_lv_nmos[gds] @n.xn4.nsg13_lv_nmos[cgg] @n.xn4.nsg13_lv_nmos[cgsol] @n.xn4.nsg13_lv_nmos[cgdol]
wrdata gmid_xn5.txt @n.xn5.nsg13_lv_nmos[ids] @n.xn5.nsg13_lv_nmos[gm] @n.xn5.nsg13_lv_nmos[gds] @n.xn5.nsg13_lv_nmos[cgg] @n.xn5.nsg13_lv_nmos[cgsol] @n.xn5.nsg13_lv_nmos[cgdol]
wrdata gmid_xn6.txt @n.xn6.nsg13_lv_nmos[ids] @n.xn6.nsg13_lv_nmos[gm] @n.xn6.nsg13_lv_nmos[gds] @n.xn6.nsg13_lv_nmos[cgg] @n.xn6.nsg13_lv_nmos[cgsol] @n.xn6.nsg13_lv_nmos[cgdol]
dc vgp -0.1 -1.2 -0.01
wrdata gmid_xp1.txt @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[cgg] @n.xp1.nsg13_lv_pmos[cgsol] @n.xp1.nsg13_lv_pmos[cgdol]
wrdata gmid_xp2.txt @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[cgg] @n.xp2.nsg13_lv_pmos[cgsol] @n.xp2.nsg13_lv_pmos[cgdol]
wrdata gmid_xp3.txt @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gm] @n.xp3.nsg13_lv_pmos[gds] @n.xp3.nsg13_lv_pmos[cgg] @n.xp3.nsg13_lv_pmos[cgsol] @n.xp3.nsg13_lv_pmos[cgdol]
wrdata gmid_xp4.txt @n.xp4.nsg13_lv_pmos[ids] @n.xp4.nsg13_lv_pmos[gm] @n.xp4.nsg13_lv_pmos[gds] @n.xp4.nsg13_lv_pmos[cgg] @n.xp4.nsg13_lv_pmos[cgsol] @n.xp4.nsg13_lv_pmos[cgdol]
wrdata gmid_xp5.txt @n.xp5.nsg13_lv_pmos[ids] @n.xp5.nsg13_lv_pmos[gm] @n.xp5.nsg13_lv_pmos[gds] @n.xp5.nsg13_lv_pmos[cgg] @n.xp5.nsg13_lv_pmos[cgsol] @n.xp5.nsg13_lv_pmos[cgdol]
wrdata gmid_xp6.txt @n.xp6.nsg13_lv_pmos[ids] @n.xp6.nsg13_lv_pmos[gm] @n.xp6.nsg13_lv_pmos[gds] @n.xp6.nsg13_lv_pmos[cgg] @n.xp6.nsg13_lv_pmos[cgsol] @n.xp6.nsg13_lv_pmos[cgdol]
echo "gmid_points = 111"
.endc
.end
