Gustrel sizing: gm/ID, ID/W, gm/gds and fT of the LV devices at VDS = 0.6 V
.include corner.inc

* nmos, w = 1u, three lengths
Vdn dn 0 0.6
Vgn gn 0 0
XMn13 dn gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMn20 dn gn 0 0 sg13_lv_nmos w=1u l=0.2u ng=1
XMn50 dn gn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1

* pmos mirrored below ground
* The gate follows -v(gn) so one sweep covers both polarities.
Vdp dp 0 -0.6
Egp gp 0 gn 0 -1
XMp13 dp gp 0 0 sg13_lv_pmos w=1u l=0.13u ng=1
XMp20 dp gp 0 0 sg13_lv_pmos w=1u l=0.2u ng=1
XMp50 dp gp 0 0 sg13_lv_pmos w=1u l=0.5u ng=1

.control
* PSP reports cgg without the overlap charge, so the gate total for fT is cgg + cgsol + cgdol.
save @n.xmn13.nsg13_lv_nmos[ids] @n.xmn13.nsg13_lv_nmos[gm] @n.xmn13.nsg13_lv_nmos[gds] @n.xmn13.nsg13_lv_nmos[cgg] @n.xmn13.nsg13_lv_nmos[cgsol] @n.xmn13.nsg13_lv_nmos[cgdol]
save @n.xmn20.nsg13_lv_nmos[ids] @n.xmn20.nsg13_lv_nmos[gm] @n.xmn20.nsg13_lv_nmos[gds] @n.xmn20.nsg13_lv_nmos[cgg] @n.xmn20.nsg13_lv_nmos[cgsol] @n.xmn20.nsg13_lv_nmos[cgdol]
save @n.xmn50.nsg13_lv_nmos[ids] @n.xmn50.nsg13_lv_nmos[gm] @n.xmn50.nsg13_lv_nmos[gds] @n.xmn50.nsg13_lv_nmos[cgg] @n.xmn50.nsg13_lv_nmos[cgsol] @n.xmn50.nsg13_lv_nmos[cgdol]
save @n.xmp13.nsg13_lv_pmos[ids] @n.xmp13.nsg13_lv_pmos[gm] @n.xmp13.nsg13_lv_pmos[gds] @n.xmp13.nsg13_lv_pmos[cgg] @n.xmp13.nsg13_lv_pmos[cgsol] @n.xmp13.nsg13_lv_pmos[cgdol]
save @n.xmp20.nsg13_lv_pmos[ids] @n.xmp20.nsg13_lv_pmos[gm] @n.xmp20.nsg13_lv_pmos[gds] @n.xmp20.nsg13_lv_pmos[cgg] @n.xmp20.nsg13_lv_pmos[cgsol] @n.xmp20.nsg13_lv_pmos[cgdol]
save @n.xmp50.nsg13_lv_pmos[ids] @n.xmp50.nsg13_lv_pmos[gm] @n.xmp50.nsg13_lv_pmos[gds] @n.xmp50.nsg13_lv_pmos[cgg] @n.xmp50.nsg13_lv_pmos[cgsol] @n.xmp50.nsg13_lv_pmos[cgdol]
dc Vgn 0 1.2 0.01

* operating point, 0.6 V gate, for a quick look in the log
print @n.xmn13.nsg13_lv_nmos[gm][60] @n.xmn13.nsg13_lv_nmos[ids][60] @n.xmp13.nsg13_lv_pmos[gm][60] @n.xmp13.nsg13_lv_pmos[ids][60]

set wr_singlescale
set wr_vecnames
wrdata gmid_nmos.dat @n.xmn13.nsg13_lv_nmos[ids] @n.xmn13.nsg13_lv_nmos[gm] @n.xmn13.nsg13_lv_nmos[gds] @n.xmn13.nsg13_lv_nmos[cgg] @n.xmn13.nsg13_lv_nmos[cgsol] @n.xmn13.nsg13_lv_nmos[cgdol] @n.xmn20.nsg13_lv_nmos[ids] @n.xmn20.nsg13_lv_nmos[gm] @n.xmn20.nsg13_lv_nmos[gds] @n.xmn20.nsg13_lv_nmos[cgg] @n.xmn20.nsg13_lv_nmos[cgsol] @n.xmn20.nsg13_lv_nmos[cgdol] @n.xmn50.nsg13_lv_nmos[ids] @n.xmn50.nsg13_lv_nmos[gm] @n.xmn50.nsg13_lv_nmos[gds] @n.xmn50.nsg13_lv_nmos[cgg] @n.xmn50.nsg13_lv_nmos[cgsol] @n.xmn50.nsg13_lv_nmos[cgdol]
wrdata gmid_pmos.dat @n.xmp13.nsg13_lv_pmos[ids] @n.xmp13.nsg13_lv_pmos[gm] @n.xmp13.nsg13_lv_pmos[gds] @n.xmp13.nsg13_lv_pmos[cgg] @n.xmp13.nsg13_lv_pmos[cgsol] @n.xmp13.nsg13_lv_pmos[cgdol] @n.xmp20.nsg13_lv_pmos[ids] @n.xmp20.nsg13_lv_pmos[gm] @n.xmp20.nsg13_lv_pmos[gds] @n.xmp20.nsg13_lv_pmos[cgg] @n.xmp20.nsg13_lv_pmos[cgsol] @n.xmp20.nsg13_lv_pmos[cgdol] @n.xmp50.nsg13_lv_pmos[ids] @n.xmp50.nsg13_lv_pmos[gm] @n.xmp50.nsg13_lv_pmos[gds] @n.xmp50.nsg13_lv_pmos[cgg] @n.xmp50.nsg13_lv_pmos[cgsol] @n.xmp50.nsg13_lv_pmos[cgdol]
quit
.endc
.end
