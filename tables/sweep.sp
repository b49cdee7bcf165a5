* gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos at W = 1 um, |VDS| = 0.3 V
.lib cornerMOSlv.lib {corner}
.param lch=1u
.temp {temp}

* devices under test
vgn gn 0 0.6
vdn dn 0 0.3
xmn dn gn 0 0 sg13_lv_nmos w=1u l={lch} as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsp sp 0 1.2
vgp gp 0 0.6
vdp dp 0 0.9
xmp dp gp sp sp sg13_lv_pmos w=1u l={lch} as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
foreach len {lengths}
  alterparam lch = {$len}u
  reset
  save @n.xmn.nsg13_lv_nmos[ids] @n.xmn.nsg13_lv_nmos[gm] @n.xmn.nsg13_lv_nmos[gds] @n.xmn.nsg13_lv_nmos[cgg] @n.xmn.nsg13_lv_nmos[vth]
  save @n.xmp.nsg13_lv_pmos[ids] @n.xmp.nsg13_lv_pmos[gm] @n.xmp.nsg13_lv_pmos[gds] @n.xmp.nsg13_lv_pmos[cgg] @n.xmp.nsg13_lv_pmos[vth]
  dc vgn 0 1.2 0.005
  wrdata nmos_{$len}.dat @n.xmn.nsg13_lv_nmos[ids] @n.xmn.nsg13_lv_nmos[gm] @n.xmn.nsg13_lv_nmos[gds] @n.xmn.nsg13_lv_nmos[cgg] @n.xmn.nsg13_lv_nmos[vth]
  dc vgp 1.2 0 -0.005
  wrdata pmos_{$len}.dat @n.xmp.nsg13_lv_pmos[ids] @n.xmp.nsg13_lv_pmos[gm] @n.xmp.nsg13_lv_pmos[gds] @n.xmp.nsg13_lv_pmos[cgg] @n.xmp.nsg13_lv_pmos[vth]
end
.endc
.end
