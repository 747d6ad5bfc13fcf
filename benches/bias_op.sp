Bias operating point

vsupply vdd 0 {vdd}
vsense vdd iref_source 0
iref iref_source iref 1u
xbias iref nref ncas vdd 0 bias

* plain and cascoded copies of the reference
xcopy copy nref 0 0 sg13_hv_nmos w=2u l=2u ng=1
vcopy copy 0 1.0
xbottom bottom nref 0 0 sg13_hv_nmos w=2u l=2u ng=1
xcascode cascode ncas bottom 0 sg13_hv_nmos w=2u l=2u ng=1
vcascode cascode 0 2.0

.control
op
let nref_v = v(nref)
let ncas_v = v(ncas)
let iref_v = v(iref)
let vdda_ua = (-i(vsupply) - i(vsense))*1e6
let copy_ua = -i(vcopy)*1e6
let cascoded_ua = -i(vcascode)*1e6
let cascode_vds = v(bottom)
print nref_v ncas_v iref_v vdda_ua copy_ua cascoded_ua cascode_vds
.endc
.end
