* gyrator_op: operating point of the grounded gyrator with the paper's ideal bias, for the hand calculation
* Run by `make gyrator-op`, which writes header.sp (model sections, .temp, bias, Rf sizes, the cell) into the run folder.
.include header.sp

vddc vddc 0 1.2
xdut x y vddc 0 gyrator
* M1's load and the tuning source, ideal as in the gyrator paper, section II
iload vddc y {i_m1}
itune x 0 {i_m2}
* Rf alone, 0.1 V across it, to read its resistance at this corner
xrf_probe rp 0 0 rppd w={rf_w} l={rf_l} b={rf_b}
vrf_probe rp 0 0.1

.control
set num_threads=1
op
let vx = v(x)
let vy = v(y)
let vz = v(xdut.z)
let headroom = 1.2 - v(y)
echo "vx_v = $&vx"
echo "vy_v = $&vy"
echo "vz_v = $&vz"
echo "headroom_v = $&headroom"
let rf = 0.1 / abs(i(vrf_probe))
echo "rf_ohm = $&rf"
let xm1_ids = @n.xdut.xm1.nsg13_lv_nmos[ids]
echo "xm1.ids_a = $&xm1_ids"
let xm1_vgs = @n.xdut.xm1.nsg13_lv_nmos[vgs]
echo "xm1.vgs_v = $&xm1_vgs"
let xm1_vds = @n.xdut.xm1.nsg13_lv_nmos[vds]
echo "xm1.vds_v = $&xm1_vds"
let xm1_vth = @n.xdut.xm1.nsg13_lv_nmos[vth]
echo "xm1.vth_v = $&xm1_vth"
let xm1_vdss = @n.xdut.xm1.nsg13_lv_nmos[vdss]
echo "xm1.vdss_v = $&xm1_vdss"
let xm1_gm = @n.xdut.xm1.nsg13_lv_nmos[gm]
echo "xm1.gm_s = $&xm1_gm"
let xm1_gds = @n.xdut.xm1.nsg13_lv_nmos[gds]
echo "xm1.gds_s = $&xm1_gds"
let xm2_ids = @n.xdut.xm2.nsg13_lv_nmos[ids]
echo "xm2.ids_a = $&xm2_ids"
let xm2_vgs = @n.xdut.xm2.nsg13_lv_nmos[vgs]
echo "xm2.vgs_v = $&xm2_vgs"
let xm2_vds = @n.xdut.xm2.nsg13_lv_nmos[vds]
echo "xm2.vds_v = $&xm2_vds"
let xm2_vth = @n.xdut.xm2.nsg13_lv_nmos[vth]
echo "xm2.vth_v = $&xm2_vth"
let xm2_vdss = @n.xdut.xm2.nsg13_lv_nmos[vdss]
echo "xm2.vdss_v = $&xm2_vdss"
let xm2_gm = @n.xdut.xm2.nsg13_lv_nmos[gm]
echo "xm2.gm_s = $&xm2_gm"
let xm2_gds = @n.xdut.xm2.nsg13_lv_nmos[gds]
echo "xm2.gds_s = $&xm2_gds"
.endc
.end
