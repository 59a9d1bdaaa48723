* finger_caps: M1 as one device of 24 fingers and as 24 extracted single-finger devices, at M1's tt operating point
.include header.sp

.param vgs=0.421 vds=0.886
vg g 0 {vgs}
vd d 0 {vds}

* as the schematic draws it
xschematic d g 0 0 sg13_lv_nmos w=120u l=0.13u ng=24
* as Magic extracts each finger, with and without the post-layout flag
xextracted d g 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=24 ad=0.95p as=0.95p pd=5.38u ps=5.38u pre_layout=0
xprelayout d g 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=24 ad=0.95p as=0.95p pd=5.38u ps=5.38u pre_layout=1

.control
set num_threads=1
op
let schematic_gm = @n.xschematic.nsg13_lv_nmos[gm]
echo "schematic.gm_s = $&schematic_gm"
let schematic_cgs = @n.xschematic.nsg13_lv_nmos[cgs]
echo "schematic.cgs_f = $&schematic_cgs"
let schematic_cgd = @n.xschematic.nsg13_lv_nmos[cgd]
echo "schematic.cgd_f = $&schematic_cgd"
let schematic_cgsol = @n.xschematic.nsg13_lv_nmos[cgsol]
echo "schematic.cgsol_f = $&schematic_cgsol"
let schematic_cgdol = @n.xschematic.nsg13_lv_nmos[cgdol]
echo "schematic.cgdol_f = $&schematic_cgdol"
let schematic_cgb = @n.xschematic.nsg13_lv_nmos[cgb]
echo "schematic.cgb_f = $&schematic_cgb"
let extracted_gm = @n.xextracted.nsg13_lv_nmos[gm]
echo "extracted.gm_s = $&extracted_gm"
let extracted_cgs = @n.xextracted.nsg13_lv_nmos[cgs]
echo "extracted.cgs_f = $&extracted_cgs"
let extracted_cgd = @n.xextracted.nsg13_lv_nmos[cgd]
echo "extracted.cgd_f = $&extracted_cgd"
let extracted_cgsol = @n.xextracted.nsg13_lv_nmos[cgsol]
echo "extracted.cgsol_f = $&extracted_cgsol"
let extracted_cgdol = @n.xextracted.nsg13_lv_nmos[cgdol]
echo "extracted.cgdol_f = $&extracted_cgdol"
let extracted_cgb = @n.xextracted.nsg13_lv_nmos[cgb]
echo "extracted.cgb_f = $&extracted_cgb"
let prelayout_gm = @n.xprelayout.nsg13_lv_nmos[gm]
echo "prelayout.gm_s = $&prelayout_gm"
let prelayout_cgs = @n.xprelayout.nsg13_lv_nmos[cgs]
echo "prelayout.cgs_f = $&prelayout_cgs"
let prelayout_cgd = @n.xprelayout.nsg13_lv_nmos[cgd]
echo "prelayout.cgd_f = $&prelayout_cgd"
let prelayout_cgsol = @n.xprelayout.nsg13_lv_nmos[cgsol]
echo "prelayout.cgsol_f = $&prelayout_cgsol"
let prelayout_cgdol = @n.xprelayout.nsg13_lv_nmos[cgdol]
echo "prelayout.cgdol_f = $&prelayout_cgdol"
let prelayout_cgb = @n.xprelayout.nsg13_lv_nmos[cgb]
echo "prelayout.cgb_f = $&prelayout_cgb"
.endc
.end
