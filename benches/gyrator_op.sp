* gyrator_op: operating point of the grounded gyrator with the paper's ideal bias
* hopline.op writes header.sp into the run folder: the corner, the bias currents i_m1 and i_m2, Rf's
* sizes rf_w, rf_l, rf_b and the cell gyrator.
.include header.sp

vddc vddc 0 {vdd}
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
let headroom = v(vddc) - v(y)
let rf = 0.1 / abs(i(vrf_probe))
echo "vx_v = $&vx"
echo "vy_v = $&vy"
echo "vz_v = $&vz"
echo "headroom_v = $&headroom"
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
let xm1_gmb = @n.xdut.xm1.nsg13_lv_nmos[gmb]
echo "xm1.gmb_s = $&xm1_gmb"
let xm1_cgs = @n.xdut.xm1.nsg13_lv_nmos[cgs]
echo "xm1.cgs_f = $&xm1_cgs"
let xm1_cgd = @n.xdut.xm1.nsg13_lv_nmos[cgd]
echo "xm1.cgd_f = $&xm1_cgd"
let xm1_cgb = @n.xdut.xm1.nsg13_lv_nmos[cgb]
echo "xm1.cgb_f = $&xm1_cgb"
let xm1_cgsol = @n.xdut.xm1.nsg13_lv_nmos[cgsol]
echo "xm1.cgsol_f = $&xm1_cgsol"
let xm1_cgdol = @n.xdut.xm1.nsg13_lv_nmos[cgdol]
echo "xm1.cgdol_f = $&xm1_cgdol"
let xm1_cdb = @n.xdut.xm1.nsg13_lv_nmos[cdb]
echo "xm1.cdb_f = $&xm1_cdb"
let xm1_csb = @n.xdut.xm1.nsg13_lv_nmos[csb]
echo "xm1.csb_f = $&xm1_csb"
let xm1_cjd = @n.xdut.xm1.nsg13_lv_nmos[cjd]
echo "xm1.cjd_f = $&xm1_cjd"
let xm1_cjs = @n.xdut.xm1.nsg13_lv_nmos[cjs]
echo "xm1.cjs_f = $&xm1_cjs"
let xm1_cdd = @n.xdut.xm1.nsg13_lv_nmos[cdd]
echo "xm1.cdd_f = $&xm1_cdd"
let xm1_cdg = @n.xdut.xm1.nsg13_lv_nmos[cdg]
echo "xm1.cdg_f = $&xm1_cdg"
let xm1_cds = @n.xdut.xm1.nsg13_lv_nmos[cds]
echo "xm1.cds_f = $&xm1_cds"
let xm1_cgg = @n.xdut.xm1.nsg13_lv_nmos[cgg]
echo "xm1.cgg_f = $&xm1_cgg"
let xm1_csd = @n.xdut.xm1.nsg13_lv_nmos[csd]
echo "xm1.csd_f = $&xm1_csd"
let xm1_csg = @n.xdut.xm1.nsg13_lv_nmos[csg]
echo "xm1.csg_f = $&xm1_csg"
let xm1_css = @n.xdut.xm1.nsg13_lv_nmos[css]
echo "xm1.css_f = $&xm1_css"
let xm1_cbd = @n.xdut.xm1.nsg13_lv_nmos[cbd]
echo "xm1.cbd_f = $&xm1_cbd"
let xm1_cbg = @n.xdut.xm1.nsg13_lv_nmos[cbg]
echo "xm1.cbg_f = $&xm1_cbg"
let xm1_cbs = @n.xdut.xm1.nsg13_lv_nmos[cbs]
echo "xm1.cbs_f = $&xm1_cbs"
let xm1_cbb = @n.xdut.xm1.nsg13_lv_nmos[cbb]
echo "xm1.cbb_f = $&xm1_cbb"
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
let xm2_gmb = @n.xdut.xm2.nsg13_lv_nmos[gmb]
echo "xm2.gmb_s = $&xm2_gmb"
let xm2_cgs = @n.xdut.xm2.nsg13_lv_nmos[cgs]
echo "xm2.cgs_f = $&xm2_cgs"
let xm2_cgd = @n.xdut.xm2.nsg13_lv_nmos[cgd]
echo "xm2.cgd_f = $&xm2_cgd"
let xm2_cgb = @n.xdut.xm2.nsg13_lv_nmos[cgb]
echo "xm2.cgb_f = $&xm2_cgb"
let xm2_cgsol = @n.xdut.xm2.nsg13_lv_nmos[cgsol]
echo "xm2.cgsol_f = $&xm2_cgsol"
let xm2_cgdol = @n.xdut.xm2.nsg13_lv_nmos[cgdol]
echo "xm2.cgdol_f = $&xm2_cgdol"
let xm2_cdb = @n.xdut.xm2.nsg13_lv_nmos[cdb]
echo "xm2.cdb_f = $&xm2_cdb"
let xm2_csb = @n.xdut.xm2.nsg13_lv_nmos[csb]
echo "xm2.csb_f = $&xm2_csb"
let xm2_cjd = @n.xdut.xm2.nsg13_lv_nmos[cjd]
echo "xm2.cjd_f = $&xm2_cjd"
let xm2_cjs = @n.xdut.xm2.nsg13_lv_nmos[cjs]
echo "xm2.cjs_f = $&xm2_cjs"
let xm2_cdd = @n.xdut.xm2.nsg13_lv_nmos[cdd]
echo "xm2.cdd_f = $&xm2_cdd"
let xm2_cdg = @n.xdut.xm2.nsg13_lv_nmos[cdg]
echo "xm2.cdg_f = $&xm2_cdg"
let xm2_cds = @n.xdut.xm2.nsg13_lv_nmos[cds]
echo "xm2.cds_f = $&xm2_cds"
let xm2_cgg = @n.xdut.xm2.nsg13_lv_nmos[cgg]
echo "xm2.cgg_f = $&xm2_cgg"
let xm2_csd = @n.xdut.xm2.nsg13_lv_nmos[csd]
echo "xm2.csd_f = $&xm2_csd"
let xm2_csg = @n.xdut.xm2.nsg13_lv_nmos[csg]
echo "xm2.csg_f = $&xm2_csg"
let xm2_css = @n.xdut.xm2.nsg13_lv_nmos[css]
echo "xm2.css_f = $&xm2_css"
let xm2_cbd = @n.xdut.xm2.nsg13_lv_nmos[cbd]
echo "xm2.cbd_f = $&xm2_cbd"
let xm2_cbg = @n.xdut.xm2.nsg13_lv_nmos[cbg]
echo "xm2.cbg_f = $&xm2_cbg"
let xm2_cbs = @n.xdut.xm2.nsg13_lv_nmos[cbs]
echo "xm2.cbs_f = $&xm2_cbs"
let xm2_cbb = @n.xdut.xm2.nsg13_lv_nmos[cbb]
echo "xm2.cbb_f = $&xm2_cbb"
* isolbox figures
.endc
.end
