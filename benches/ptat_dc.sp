PTAT reference operating point

* The block drives its reference diode, a plain copy and a cascoded copy as bias_op's load.
* A self-biased core also has a zero-current solution, so a nodeset on the pair's gate picks
* the running one; the ptat_start bench shows that the start-up reaches it.

.include $ROOT/circuits/ptat.sp

vsupply vdd 0 {vdd}
xptat nref ncas vdd 0 ptat

* plain and cascoded copies of the reference
xcopy copy nref 0 0 sg13_hv_nmos w=2u l=2u ng=1
vcopy copy 0 1.0
xbottom bottom nref 0 0 sg13_hv_nmos w=2u l=2u ng=1
xcascode cascode ncas bottom 0 sg13_hv_nmos w=2u l=2u ng=1
vcascode cascode 0 2.0

.nodeset v(xptat.na)=0.55
.option noopiter

.control
* Each op opens a new plot, so figures that later steps need are kept as variables.
echo "ptat_dc: corner supply and temperature"
op
set vdd_corner = "$&v(vdd)"
let nref_ua = i(v.xptat.vfeed)*1e6
let vdda_ua = -i(vsupply)*1e6
let copy_ua = -i(vcopy)*1e6
let cascoded_ua = -i(vcascode)*1e6
echo "nref_ua = $&nref_ua"
echo "vdda_ua = $&vdda_ua"
echo "copy_ua = $&copy_ua"
echo "cascoded_ua = $&cascoded_ua"

* headroom: bottom devices, then cascodes
let vds_m1 = v(xptat.na)
let vds_m2 = v(xptat.d2) - v(xptat.src)
let vds_pair_difference_mv = (v(xptat.d2) - v(xptat.na))*1e3
let vsd_m3 = v(vdd) - v(xptat.s3)
let vsd_m4 = v(vdd) - v(xptat.s4)
let vsd_m5 = v(vdd) - v(xptat.s5)
let vds_mc2 = v(xptat.nb) - v(xptat.d2)
let vsd_mc3 = v(xptat.s3) - v(xptat.nb)
let vsd_mc4 = v(xptat.s4) - v(xptat.na)
let vsd_mc5 = v(xptat.s5) - v(xptat.feed)
let vds_copy_bottom = v(bottom)
let vds_copy_cascode = v(cascode) - v(bottom)
let vr_mv = v(xptat.src)*1e3
echo "vds_m1 = $&vds_m1"
echo "vds_m2 = $&vds_m2"
echo "vds_pair_difference_mv = $&vds_pair_difference_mv"
echo "vsd_m3 = $&vsd_m3"
echo "vsd_m4 = $&vsd_m4"
echo "vsd_m5 = $&vsd_m5"
echo "vds_mc2 = $&vds_mc2"
echo "vsd_mc3 = $&vsd_mc3"
echo "vsd_mc4 = $&vsd_mc4"
echo "vsd_mc5 = $&vsd_mc5"
echo "vds_copy_bottom = $&vds_copy_bottom"
echo "vds_copy_cascode = $&vds_copy_cascode"
echo "vr_mv = $&vr_mv"
echo "ncas_v = $&v(ncas)"
echo "nref_v = $&v(nref)"

echo "ptat_dc: supply at 3.0 and 3.6 V"
alter vsupply dc = 3.0
op
set nref_3v0 = "$&i(v.xptat.vfeed)"
let vsd_m3_3v0 = v(vdd) - v(xptat.s3)
let vsd_mc5_3v0 = v(xptat.s5) - v(xptat.feed)
echo "vsd_m3_3v0 = $&vsd_m3_3v0"
echo "vsd_mc5_3v0 = $&vsd_mc5_3v0"
alter vsupply dc = 3.6
op
set nref_3v6 = "$&i(v.xptat.vfeed)"
let nref_3v0_ua = $nref_3v0*1e6
let nref_3v6_ua = $nref_3v6*1e6
let supply_change_pct = ($nref_3v6/$nref_3v0 - 1)*100
echo "nref_3v0_ua = $&nref_3v0_ua"
echo "nref_3v6_ua = $&nref_3v6_ua"
echo "supply_change_pct = $&supply_change_pct"

echo "ptat_dc: -40, 27 and 85 C at the corner supply"
alter vsupply dc = $vdd_corner
option temp=-40
op
set nref_m40 = "$&i(v.xptat.vfeed)"
set vr_m40 = "$&v(xptat.src)"
let nref_m40_ua = i(v.xptat.vfeed)*1e6
let vdda_m40_ua = -i(vsupply)*1e6
let vds_m1_m40 = v(xptat.na)
let vds_m2_m40 = v(xptat.d2) - v(xptat.src)
let vsd_m3_m40 = v(vdd) - v(xptat.s3)
let vds_mc2_m40 = v(xptat.nb) - v(xptat.d2)
let vsd_mc3_m40 = v(xptat.s3) - v(xptat.nb)
let vsd_mc5_m40 = v(xptat.s5) - v(xptat.feed)
let vds_copy_bottom_m40 = v(bottom)
echo "nref_m40_ua = $&nref_m40_ua"
echo "vdda_m40_ua = $&vdda_m40_ua"
echo "vds_m1_m40 = $&vds_m1_m40"
echo "vds_m2_m40 = $&vds_m2_m40"
echo "vsd_m3_m40 = $&vsd_m3_m40"
echo "vds_mc2_m40 = $&vds_mc2_m40"
echo "vsd_mc3_m40 = $&vsd_mc3_m40"
echo "vsd_mc5_m40 = $&vsd_mc5_m40"
echo "vds_copy_bottom_m40 = $&vds_copy_bottom_m40"

option temp=27
op
set nref_27 = "$&i(v.xptat.vfeed)"
set vr_27 = "$&v(xptat.src)"
let nref_27_ua = i(v.xptat.vfeed)*1e6
let vdda_27_ua = -i(vsupply)*1e6
let vds_m1_27 = v(xptat.na)
let vds_m2_27 = v(xptat.d2) - v(xptat.src)
let vsd_m3_27 = v(vdd) - v(xptat.s3)
let vds_mc2_27 = v(xptat.nb) - v(xptat.d2)
let vsd_mc3_27 = v(xptat.s3) - v(xptat.nb)
let vsd_mc5_27 = v(xptat.s5) - v(xptat.feed)
let vds_copy_bottom_27 = v(bottom)
echo "nref_27_ua = $&nref_27_ua"
echo "vdda_27_ua = $&vdda_27_ua"
echo "vds_m1_27 = $&vds_m1_27"
echo "vds_m2_27 = $&vds_m2_27"
echo "vsd_m3_27 = $&vsd_m3_27"
echo "vds_mc2_27 = $&vds_mc2_27"
echo "vsd_mc3_27 = $&vsd_mc3_27"
echo "vsd_mc5_27 = $&vsd_mc5_27"
echo "vds_copy_bottom_27 = $&vds_copy_bottom_27"

option temp=85
op
set nref_85 = "$&i(v.xptat.vfeed)"
set vr_85 = "$&v(xptat.src)"
let nref_85_ua = i(v.xptat.vfeed)*1e6
let vdda_85_ua = -i(vsupply)*1e6
let vds_m1_85 = v(xptat.na)
let vds_m2_85 = v(xptat.d2) - v(xptat.src)
let vsd_m3_85 = v(vdd) - v(xptat.s3)
let vds_mc2_85 = v(xptat.nb) - v(xptat.d2)
let vsd_mc3_85 = v(xptat.s3) - v(xptat.nb)
let vsd_mc5_85 = v(xptat.s5) - v(xptat.feed)
let vds_copy_bottom_85 = v(bottom)
echo "nref_85_ua = $&nref_85_ua"
echo "vdda_85_ua = $&vdda_85_ua"
echo "vds_m1_85 = $&vds_m1_85"
echo "vds_m2_85 = $&vds_m2_85"
echo "vsd_m3_85 = $&vsd_m3_85"
echo "vds_mc2_85 = $&vds_mc2_85"
echo "vsd_mc3_85 = $&vsd_mc3_85"
echo "vsd_mc5_85 = $&vsd_mc5_85"
echo "vds_copy_bottom_85 = $&vds_copy_bottom_85"

let ratio = $nref_85/$nref_m40
let ideal = 358.15/233.15
let slope_error_pct = (ratio/ideal - 1)*100
echo "ratio_85_m40 = $&ratio"
echo "ratio_ideal = $&ideal"
echo "slope_error_pct = $&slope_error_pct"

* The voltage across xr shows the core's own slope; the rest is the resistor's TC.
let vr_ratio = $vr_85/$vr_m40
let vr_slope_error_pct = (vr_ratio/ideal - 1)*100
let resistor_part_pct = (ratio/vr_ratio - 1)*100
echo "vr_ratio_85_m40 = $&vr_ratio"
echo "vr_slope_error_pct = $&vr_slope_error_pct"
echo "resistor_part_pct = $&resistor_part_pct"
.endc
.end
