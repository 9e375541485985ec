* ioff: single-device off and on current of sg13_lv_nmos and sg13_lv_pmos over W and L
* off: Vgs = 0, |Vds| = vdd; on: |Vgs| = |Vds| = vdd; bulk at source.
* ioff_*_pa in pA (current into the drain from the rail, channel plus junction), ion_*_ua in uA.
* Names: ioff_n_w015_l013_pa is nmos, W = 0.15 um, L = 0.13 um.
Vdd VDD 0 {vdd}
Voff_n_w015_l013 do_n_w015_l013 0 {vdd}
Xoff_n_w015_l013 do_n_w015_l013 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Von_n_w015_l013 dn_n_w015_l013 0 {vdd}
Xon_n_w015_l013 dn_n_w015_l013 VDD 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Voff_n_w015_l015 do_n_w015_l015 0 {vdd}
Xoff_n_w015_l015 do_n_w015_l015 0 0 0 sg13_lv_nmos w=0.15u l=0.15u ng=1 m=1
Von_n_w015_l015 dn_n_w015_l015 0 {vdd}
Xon_n_w015_l015 dn_n_w015_l015 VDD 0 0 sg13_lv_nmos w=0.15u l=0.15u ng=1 m=1
Voff_n_w015_l018 do_n_w015_l018 0 {vdd}
Xoff_n_w015_l018 do_n_w015_l018 0 0 0 sg13_lv_nmos w=0.15u l=0.18u ng=1 m=1
Von_n_w015_l018 dn_n_w015_l018 0 {vdd}
Xon_n_w015_l018 dn_n_w015_l018 VDD 0 0 sg13_lv_nmos w=0.15u l=0.18u ng=1 m=1
Voff_n_w015_l025 do_n_w015_l025 0 {vdd}
Xoff_n_w015_l025 do_n_w015_l025 0 0 0 sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1
Von_n_w015_l025 dn_n_w015_l025 0 {vdd}
Xon_n_w015_l025 dn_n_w015_l025 VDD 0 0 sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1
Voff_n_w015_l035 do_n_w015_l035 0 {vdd}
Xoff_n_w015_l035 do_n_w015_l035 0 0 0 sg13_lv_nmos w=0.15u l=0.35u ng=1 m=1
Von_n_w015_l035 dn_n_w015_l035 0 {vdd}
Xon_n_w015_l035 dn_n_w015_l035 VDD 0 0 sg13_lv_nmos w=0.15u l=0.35u ng=1 m=1
Voff_n_w020_l013 do_n_w020_l013 0 {vdd}
Xoff_n_w020_l013 do_n_w020_l013 0 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
Von_n_w020_l013 dn_n_w020_l013 0 {vdd}
Xon_n_w020_l013 dn_n_w020_l013 VDD 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
Voff_n_w020_l015 do_n_w020_l015 0 {vdd}
Xoff_n_w020_l015 do_n_w020_l015 0 0 0 sg13_lv_nmos w=0.2u l=0.15u ng=1 m=1
Von_n_w020_l015 dn_n_w020_l015 0 {vdd}
Xon_n_w020_l015 dn_n_w020_l015 VDD 0 0 sg13_lv_nmos w=0.2u l=0.15u ng=1 m=1
Voff_n_w020_l018 do_n_w020_l018 0 {vdd}
Xoff_n_w020_l018 do_n_w020_l018 0 0 0 sg13_lv_nmos w=0.2u l=0.18u ng=1 m=1
Von_n_w020_l018 dn_n_w020_l018 0 {vdd}
Xon_n_w020_l018 dn_n_w020_l018 VDD 0 0 sg13_lv_nmos w=0.2u l=0.18u ng=1 m=1
Voff_n_w020_l025 do_n_w020_l025 0 {vdd}
Xoff_n_w020_l025 do_n_w020_l025 0 0 0 sg13_lv_nmos w=0.2u l=0.25u ng=1 m=1
Von_n_w020_l025 dn_n_w020_l025 0 {vdd}
Xon_n_w020_l025 dn_n_w020_l025 VDD 0 0 sg13_lv_nmos w=0.2u l=0.25u ng=1 m=1
Voff_n_w020_l035 do_n_w020_l035 0 {vdd}
Xoff_n_w020_l035 do_n_w020_l035 0 0 0 sg13_lv_nmos w=0.2u l=0.35u ng=1 m=1
Von_n_w020_l035 dn_n_w020_l035 0 {vdd}
Xon_n_w020_l035 dn_n_w020_l035 VDD 0 0 sg13_lv_nmos w=0.2u l=0.35u ng=1 m=1
Voff_n_w030_l013 do_n_w030_l013 0 {vdd}
Xoff_n_w030_l013 do_n_w030_l013 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Von_n_w030_l013 dn_n_w030_l013 0 {vdd}
Xon_n_w030_l013 dn_n_w030_l013 VDD 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Voff_n_w030_l015 do_n_w030_l015 0 {vdd}
Xoff_n_w030_l015 do_n_w030_l015 0 0 0 sg13_lv_nmos w=0.3u l=0.15u ng=1 m=1
Von_n_w030_l015 dn_n_w030_l015 0 {vdd}
Xon_n_w030_l015 dn_n_w030_l015 VDD 0 0 sg13_lv_nmos w=0.3u l=0.15u ng=1 m=1
Voff_n_w030_l018 do_n_w030_l018 0 {vdd}
Xoff_n_w030_l018 do_n_w030_l018 0 0 0 sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
Von_n_w030_l018 dn_n_w030_l018 0 {vdd}
Xon_n_w030_l018 dn_n_w030_l018 VDD 0 0 sg13_lv_nmos w=0.3u l=0.18u ng=1 m=1
Voff_n_w030_l025 do_n_w030_l025 0 {vdd}
Xoff_n_w030_l025 do_n_w030_l025 0 0 0 sg13_lv_nmos w=0.3u l=0.25u ng=1 m=1
Von_n_w030_l025 dn_n_w030_l025 0 {vdd}
Xon_n_w030_l025 dn_n_w030_l025 VDD 0 0 sg13_lv_nmos w=0.3u l=0.25u ng=1 m=1
Voff_n_w030_l035 do_n_w030_l035 0 {vdd}
Xoff_n_w030_l035 do_n_w030_l035 0 0 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=1
Von_n_w030_l035 dn_n_w030_l035 0 {vdd}
Xon_n_w030_l035 dn_n_w030_l035 VDD 0 0 sg13_lv_nmos w=0.3u l=0.35u ng=1 m=1
Voff_n_w050_l013 do_n_w050_l013 0 {vdd}
Xoff_n_w050_l013 do_n_w050_l013 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Von_n_w050_l013 dn_n_w050_l013 0 {vdd}
Xon_n_w050_l013 dn_n_w050_l013 VDD 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Voff_n_w050_l015 do_n_w050_l015 0 {vdd}
Xoff_n_w050_l015 do_n_w050_l015 0 0 0 sg13_lv_nmos w=0.5u l=0.15u ng=1 m=1
Von_n_w050_l015 dn_n_w050_l015 0 {vdd}
Xon_n_w050_l015 dn_n_w050_l015 VDD 0 0 sg13_lv_nmos w=0.5u l=0.15u ng=1 m=1
Voff_n_w050_l018 do_n_w050_l018 0 {vdd}
Xoff_n_w050_l018 do_n_w050_l018 0 0 0 sg13_lv_nmos w=0.5u l=0.18u ng=1 m=1
Von_n_w050_l018 dn_n_w050_l018 0 {vdd}
Xon_n_w050_l018 dn_n_w050_l018 VDD 0 0 sg13_lv_nmos w=0.5u l=0.18u ng=1 m=1
Voff_n_w050_l025 do_n_w050_l025 0 {vdd}
Xoff_n_w050_l025 do_n_w050_l025 0 0 0 sg13_lv_nmos w=0.5u l=0.25u ng=1 m=1
Von_n_w050_l025 dn_n_w050_l025 0 {vdd}
Xon_n_w050_l025 dn_n_w050_l025 VDD 0 0 sg13_lv_nmos w=0.5u l=0.25u ng=1 m=1
Voff_n_w050_l035 do_n_w050_l035 0 {vdd}
Xoff_n_w050_l035 do_n_w050_l035 0 0 0 sg13_lv_nmos w=0.5u l=0.35u ng=1 m=1
Von_n_w050_l035 dn_n_w050_l035 0 {vdd}
Xon_n_w050_l035 dn_n_w050_l035 VDD 0 0 sg13_lv_nmos w=0.5u l=0.35u ng=1 m=1
Voff_p_w015_l013 do_p_w015_l013 0 0
Xoff_p_w015_l013 do_p_w015_l013 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
Von_p_w015_l013 dn_p_w015_l013 0 0
Xon_p_w015_l013 dn_p_w015_l013 0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
Voff_p_w015_l015 do_p_w015_l015 0 0
Xoff_p_w015_l015 do_p_w015_l015 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.15u ng=1 m=1
Von_p_w015_l015 dn_p_w015_l015 0 0
Xon_p_w015_l015 dn_p_w015_l015 0 VDD VDD sg13_lv_pmos w=0.15u l=0.15u ng=1 m=1
Voff_p_w015_l018 do_p_w015_l018 0 0
Xoff_p_w015_l018 do_p_w015_l018 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.18u ng=1 m=1
Von_p_w015_l018 dn_p_w015_l018 0 0
Xon_p_w015_l018 dn_p_w015_l018 0 VDD VDD sg13_lv_pmos w=0.15u l=0.18u ng=1 m=1
Voff_p_w015_l025 do_p_w015_l025 0 0
Xoff_p_w015_l025 do_p_w015_l025 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1
Von_p_w015_l025 dn_p_w015_l025 0 0
Xon_p_w015_l025 dn_p_w015_l025 0 VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1
Voff_p_w015_l035 do_p_w015_l035 0 0
Xoff_p_w015_l035 do_p_w015_l035 VDD VDD VDD sg13_lv_pmos w=0.15u l=0.35u ng=1 m=1
Von_p_w015_l035 dn_p_w015_l035 0 0
Xon_p_w015_l035 dn_p_w015_l035 0 VDD VDD sg13_lv_pmos w=0.15u l=0.35u ng=1 m=1
Voff_p_w020_l013 do_p_w020_l013 0 0
Xoff_p_w020_l013 do_p_w020_l013 VDD VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
Von_p_w020_l013 dn_p_w020_l013 0 0
Xon_p_w020_l013 dn_p_w020_l013 0 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
Voff_p_w020_l015 do_p_w020_l015 0 0
Xoff_p_w020_l015 do_p_w020_l015 VDD VDD VDD sg13_lv_pmos w=0.2u l=0.15u ng=1 m=1
Von_p_w020_l015 dn_p_w020_l015 0 0
Xon_p_w020_l015 dn_p_w020_l015 0 VDD VDD sg13_lv_pmos w=0.2u l=0.15u ng=1 m=1
Voff_p_w020_l018 do_p_w020_l018 0 0
Xoff_p_w020_l018 do_p_w020_l018 VDD VDD VDD sg13_lv_pmos w=0.2u l=0.18u ng=1 m=1
Von_p_w020_l018 dn_p_w020_l018 0 0
Xon_p_w020_l018 dn_p_w020_l018 0 VDD VDD sg13_lv_pmos w=0.2u l=0.18u ng=1 m=1
Voff_p_w020_l025 do_p_w020_l025 0 0
Xoff_p_w020_l025 do_p_w020_l025 VDD VDD VDD sg13_lv_pmos w=0.2u l=0.25u ng=1 m=1
Von_p_w020_l025 dn_p_w020_l025 0 0
Xon_p_w020_l025 dn_p_w020_l025 0 VDD VDD sg13_lv_pmos w=0.2u l=0.25u ng=1 m=1
Voff_p_w020_l035 do_p_w020_l035 0 0
Xoff_p_w020_l035 do_p_w020_l035 VDD VDD VDD sg13_lv_pmos w=0.2u l=0.35u ng=1 m=1
Von_p_w020_l035 dn_p_w020_l035 0 0
Xon_p_w020_l035 dn_p_w020_l035 0 VDD VDD sg13_lv_pmos w=0.2u l=0.35u ng=1 m=1
Voff_p_w030_l013 do_p_w030_l013 0 0
Xoff_p_w030_l013 do_p_w030_l013 VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Von_p_w030_l013 dn_p_w030_l013 0 0
Xon_p_w030_l013 dn_p_w030_l013 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Voff_p_w030_l015 do_p_w030_l015 0 0
Xoff_p_w030_l015 do_p_w030_l015 VDD VDD VDD sg13_lv_pmos w=0.3u l=0.15u ng=1 m=1
Von_p_w030_l015 dn_p_w030_l015 0 0
Xon_p_w030_l015 dn_p_w030_l015 0 VDD VDD sg13_lv_pmos w=0.3u l=0.15u ng=1 m=1
Voff_p_w030_l018 do_p_w030_l018 0 0
Xoff_p_w030_l018 do_p_w030_l018 VDD VDD VDD sg13_lv_pmos w=0.3u l=0.18u ng=1 m=1
Von_p_w030_l018 dn_p_w030_l018 0 0
Xon_p_w030_l018 dn_p_w030_l018 0 VDD VDD sg13_lv_pmos w=0.3u l=0.18u ng=1 m=1
Voff_p_w030_l025 do_p_w030_l025 0 0
Xoff_p_w030_l025 do_p_w030_l025 VDD VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
Von_p_w030_l025 dn_p_w030_l025 0 0
Xon_p_w030_l025 dn_p_w030_l025 0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
Voff_p_w030_l035 do_p_w030_l035 0 0
Xoff_p_w030_l035 do_p_w030_l035 VDD VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1 m=1
Von_p_w030_l035 dn_p_w030_l035 0 0
Xon_p_w030_l035 dn_p_w030_l035 0 VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1 m=1
Voff_p_w050_l013 do_p_w050_l013 0 0
Xoff_p_w050_l013 do_p_w050_l013 VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Von_p_w050_l013 dn_p_w050_l013 0 0
Xon_p_w050_l013 dn_p_w050_l013 0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Voff_p_w050_l015 do_p_w050_l015 0 0
Xoff_p_w050_l015 do_p_w050_l015 VDD VDD VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
Von_p_w050_l015 dn_p_w050_l015 0 0
Xon_p_w050_l015 dn_p_w050_l015 0 VDD VDD sg13_lv_pmos w=0.5u l=0.15u ng=1 m=1
Voff_p_w050_l018 do_p_w050_l018 0 0
Xoff_p_w050_l018 do_p_w050_l018 VDD VDD VDD sg13_lv_pmos w=0.5u l=0.18u ng=1 m=1
Von_p_w050_l018 dn_p_w050_l018 0 0
Xon_p_w050_l018 dn_p_w050_l018 0 VDD VDD sg13_lv_pmos w=0.5u l=0.18u ng=1 m=1
Voff_p_w050_l025 do_p_w050_l025 0 0
Xoff_p_w050_l025 do_p_w050_l025 VDD VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 m=1
Von_p_w050_l025 dn_p_w050_l025 0 0
Xon_p_w050_l025 dn_p_w050_l025 0 VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 m=1
Voff_p_w050_l035 do_p_w050_l035 0 0
Xoff_p_w050_l035 do_p_w050_l035 VDD VDD VDD sg13_lv_pmos w=0.5u l=0.35u ng=1 m=1
Von_p_w050_l035 dn_p_w050_l035 0 0
Xon_p_w050_l035 dn_p_w050_l035 0 VDD VDD sg13_lv_pmos w=0.5u l=0.35u ng=1 m=1
.control
op
let ioff_n_w015_l013 = abs(i(voff_n_w015_l013))*1e12
echo "ioff_n_w015_l013_pa = $&ioff_n_w015_l013"
let ion_n_w015_l013 = abs(i(von_n_w015_l013))*1e6
echo "ion_n_w015_l013_ua = $&ion_n_w015_l013"
let ioff_n_w015_l015 = abs(i(voff_n_w015_l015))*1e12
echo "ioff_n_w015_l015_pa = $&ioff_n_w015_l015"
let ion_n_w015_l015 = abs(i(von_n_w015_l015))*1e6
echo "ion_n_w015_l015_ua = $&ion_n_w015_l015"
let ioff_n_w015_l018 = abs(i(voff_n_w015_l018))*1e12
echo "ioff_n_w015_l018_pa = $&ioff_n_w015_l018"
let ion_n_w015_l018 = abs(i(von_n_w015_l018))*1e6
echo "ion_n_w015_l018_ua = $&ion_n_w015_l018"
let ioff_n_w015_l025 = abs(i(voff_n_w015_l025))*1e12
echo "ioff_n_w015_l025_pa = $&ioff_n_w015_l025"
let ion_n_w015_l025 = abs(i(von_n_w015_l025))*1e6
echo "ion_n_w015_l025_ua = $&ion_n_w015_l025"
let ioff_n_w015_l035 = abs(i(voff_n_w015_l035))*1e12
echo "ioff_n_w015_l035_pa = $&ioff_n_w015_l035"
let ion_n_w015_l035 = abs(i(von_n_w015_l035))*1e6
echo "ion_n_w015_l035_ua = $&ion_n_w015_l035"
let ioff_n_w020_l013 = abs(i(voff_n_w020_l013))*1e12
echo "ioff_n_w020_l013_pa = $&ioff_n_w020_l013"
let ion_n_w020_l013 = abs(i(von_n_w020_l013))*1e6
echo "ion_n_w020_l013_ua = $&ion_n_w020_l013"
let ioff_n_w020_l015 = abs(i(voff_n_w020_l015))*1e12
echo "ioff_n_w020_l015_pa = $&ioff_n_w020_l015"
let ion_n_w020_l015 = abs(i(von_n_w020_l015))*1e6
echo "ion_n_w020_l015_ua = $&ion_n_w020_l015"
let ioff_n_w020_l018 = abs(i(voff_n_w020_l018))*1e12
echo "ioff_n_w020_l018_pa = $&ioff_n_w020_l018"
let ion_n_w020_l018 = abs(i(von_n_w020_l018))*1e6
echo "ion_n_w020_l018_ua = $&ion_n_w020_l018"
let ioff_n_w020_l025 = abs(i(voff_n_w020_l025))*1e12
echo "ioff_n_w020_l025_pa = $&ioff_n_w020_l025"
let ion_n_w020_l025 = abs(i(von_n_w020_l025))*1e6
echo "ion_n_w020_l025_ua = $&ion_n_w020_l025"
let ioff_n_w020_l035 = abs(i(voff_n_w020_l035))*1e12
echo "ioff_n_w020_l035_pa = $&ioff_n_w020_l035"
let ion_n_w020_l035 = abs(i(von_n_w020_l035))*1e6
echo "ion_n_w020_l035_ua = $&ion_n_w020_l035"
let ioff_n_w030_l013 = abs(i(voff_n_w030_l013))*1e12
echo "ioff_n_w030_l013_pa = $&ioff_n_w030_l013"
let ion_n_w030_l013 = abs(i(von_n_w030_l013))*1e6
echo "ion_n_w030_l013_ua = $&ion_n_w030_l013"
let ioff_n_w030_l015 = abs(i(voff_n_w030_l015))*1e12
echo "ioff_n_w030_l015_pa = $&ioff_n_w030_l015"
let ion_n_w030_l015 = abs(i(von_n_w030_l015))*1e6
echo "ion_n_w030_l015_ua = $&ion_n_w030_l015"
let ioff_n_w030_l018 = abs(i(voff_n_w030_l018))*1e12
echo "ioff_n_w030_l018_pa = $&ioff_n_w030_l018"
let ion_n_w030_l018 = abs(i(von_n_w030_l018))*1e6
echo "ion_n_w030_l018_ua = $&ion_n_w030_l018"
let ioff_n_w030_l025 = abs(i(voff_n_w030_l025))*1e12
echo "ioff_n_w030_l025_pa = $&ioff_n_w030_l025"
let ion_n_w030_l025 = abs(i(von_n_w030_l025))*1e6
echo "ion_n_w030_l025_ua = $&ion_n_w030_l025"
let ioff_n_w030_l035 = abs(i(voff_n_w030_l035))*1e12
echo "ioff_n_w030_l035_pa = $&ioff_n_w030_l035"
let ion_n_w030_l035 = abs(i(von_n_w030_l035))*1e6
echo "ion_n_w030_l035_ua = $&ion_n_w030_l035"
let ioff_n_w050_l013 = abs(i(voff_n_w050_l013))*1e12
echo "ioff_n_w050_l013_pa = $&ioff_n_w050_l013"
let ion_n_w050_l013 = abs(i(von_n_w050_l013))*1e6
echo "ion_n_w050_l013_ua = $&ion_n_w050_l013"
let ioff_n_w050_l015 = abs(i(voff_n_w050_l015))*1e12
echo "ioff_n_w050_l015_pa = $&ioff_n_w050_l015"
let ion_n_w050_l015 = abs(i(von_n_w050_l015))*1e6
echo "ion_n_w050_l015_ua = $&ion_n_w050_l015"
let ioff_n_w050_l018 = abs(i(voff_n_w050_l018))*1e12
echo "ioff_n_w050_l018_pa = $&ioff_n_w050_l018"
let ion_n_w050_l018 = abs(i(von_n_w050_l018))*1e6
echo "ion_n_w050_l018_ua = $&ion_n_w050_l018"
let ioff_n_w050_l025 = abs(i(voff_n_w050_l025))*1e12
echo "ioff_n_w050_l025_pa = $&ioff_n_w050_l025"
let ion_n_w050_l025 = abs(i(von_n_w050_l025))*1e6
echo "ion_n_w050_l025_ua = $&ion_n_w050_l025"
let ioff_n_w050_l035 = abs(i(voff_n_w050_l035))*1e12
echo "ioff_n_w050_l035_pa = $&ioff_n_w050_l035"
let ion_n_w050_l035 = abs(i(von_n_w050_l035))*1e6
echo "ion_n_w050_l035_ua = $&ion_n_w050_l035"
let ioff_p_w015_l013 = abs(i(voff_p_w015_l013))*1e12
echo "ioff_p_w015_l013_pa = $&ioff_p_w015_l013"
let ion_p_w015_l013 = abs(i(von_p_w015_l013))*1e6
echo "ion_p_w015_l013_ua = $&ion_p_w015_l013"
let ioff_p_w015_l015 = abs(i(voff_p_w015_l015))*1e12
echo "ioff_p_w015_l015_pa = $&ioff_p_w015_l015"
let ion_p_w015_l015 = abs(i(von_p_w015_l015))*1e6
echo "ion_p_w015_l015_ua = $&ion_p_w015_l015"
let ioff_p_w015_l018 = abs(i(voff_p_w015_l018))*1e12
echo "ioff_p_w015_l018_pa = $&ioff_p_w015_l018"
let ion_p_w015_l018 = abs(i(von_p_w015_l018))*1e6
echo "ion_p_w015_l018_ua = $&ion_p_w015_l018"
let ioff_p_w015_l025 = abs(i(voff_p_w015_l025))*1e12
echo "ioff_p_w015_l025_pa = $&ioff_p_w015_l025"
let ion_p_w015_l025 = abs(i(von_p_w015_l025))*1e6
echo "ion_p_w015_l025_ua = $&ion_p_w015_l025"
let ioff_p_w015_l035 = abs(i(voff_p_w015_l035))*1e12
echo "ioff_p_w015_l035_pa = $&ioff_p_w015_l035"
let ion_p_w015_l035 = abs(i(von_p_w015_l035))*1e6
echo "ion_p_w015_l035_ua = $&ion_p_w015_l035"
let ioff_p_w020_l013 = abs(i(voff_p_w020_l013))*1e12
echo "ioff_p_w020_l013_pa = $&ioff_p_w020_l013"
let ion_p_w020_l013 = abs(i(von_p_w020_l013))*1e6
echo "ion_p_w020_l013_ua = $&ion_p_w020_l013"
let ioff_p_w020_l015 = abs(i(voff_p_w020_l015))*1e12
echo "ioff_p_w020_l015_pa = $&ioff_p_w020_l015"
let ion_p_w020_l015 = abs(i(von_p_w020_l015))*1e6
echo "ion_p_w020_l015_ua = $&ion_p_w020_l015"
let ioff_p_w020_l018 = abs(i(voff_p_w020_l018))*1e12
echo "ioff_p_w020_l018_pa = $&ioff_p_w020_l018"
let ion_p_w020_l018 = abs(i(von_p_w020_l018))*1e6
echo "ion_p_w020_l018_ua = $&ion_p_w020_l018"
let ioff_p_w020_l025 = abs(i(voff_p_w020_l025))*1e12
echo "ioff_p_w020_l025_pa = $&ioff_p_w020_l025"
let ion_p_w020_l025 = abs(i(von_p_w020_l025))*1e6
echo "ion_p_w020_l025_ua = $&ion_p_w020_l025"
let ioff_p_w020_l035 = abs(i(voff_p_w020_l035))*1e12
echo "ioff_p_w020_l035_pa = $&ioff_p_w020_l035"
let ion_p_w020_l035 = abs(i(von_p_w020_l035))*1e6
echo "ion_p_w020_l035_ua = $&ion_p_w020_l035"
let ioff_p_w030_l013 = abs(i(voff_p_w030_l013))*1e12
echo "ioff_p_w030_l013_pa = $&ioff_p_w030_l013"
let ion_p_w030_l013 = abs(i(von_p_w030_l013))*1e6
echo "ion_p_w030_l013_ua = $&ion_p_w030_l013"
let ioff_p_w030_l015 = abs(i(voff_p_w030_l015))*1e12
echo "ioff_p_w030_l015_pa = $&ioff_p_w030_l015"
let ion_p_w030_l015 = abs(i(von_p_w030_l015))*1e6
echo "ion_p_w030_l015_ua = $&ion_p_w030_l015"
let ioff_p_w030_l018 = abs(i(voff_p_w030_l018))*1e12
echo "ioff_p_w030_l018_pa = $&ioff_p_w030_l018"
let ion_p_w030_l018 = abs(i(von_p_w030_l018))*1e6
echo "ion_p_w030_l018_ua = $&ion_p_w030_l018"
let ioff_p_w030_l025 = abs(i(voff_p_w030_l025))*1e12
echo "ioff_p_w030_l025_pa = $&ioff_p_w030_l025"
let ion_p_w030_l025 = abs(i(von_p_w030_l025))*1e6
echo "ion_p_w030_l025_ua = $&ion_p_w030_l025"
let ioff_p_w030_l035 = abs(i(voff_p_w030_l035))*1e12
echo "ioff_p_w030_l035_pa = $&ioff_p_w030_l035"
let ion_p_w030_l035 = abs(i(von_p_w030_l035))*1e6
echo "ion_p_w030_l035_ua = $&ion_p_w030_l035"
let ioff_p_w050_l013 = abs(i(voff_p_w050_l013))*1e12
echo "ioff_p_w050_l013_pa = $&ioff_p_w050_l013"
let ion_p_w050_l013 = abs(i(von_p_w050_l013))*1e6
echo "ion_p_w050_l013_ua = $&ion_p_w050_l013"
let ioff_p_w050_l015 = abs(i(voff_p_w050_l015))*1e12
echo "ioff_p_w050_l015_pa = $&ioff_p_w050_l015"
let ion_p_w050_l015 = abs(i(von_p_w050_l015))*1e6
echo "ion_p_w050_l015_ua = $&ion_p_w050_l015"
let ioff_p_w050_l018 = abs(i(voff_p_w050_l018))*1e12
echo "ioff_p_w050_l018_pa = $&ioff_p_w050_l018"
let ion_p_w050_l018 = abs(i(von_p_w050_l018))*1e6
echo "ion_p_w050_l018_ua = $&ion_p_w050_l018"
let ioff_p_w050_l025 = abs(i(voff_p_w050_l025))*1e12
echo "ioff_p_w050_l025_pa = $&ioff_p_w050_l025"
let ion_p_w050_l025 = abs(i(von_p_w050_l025))*1e6
echo "ion_p_w050_l025_ua = $&ion_p_w050_l025"
let ioff_p_w050_l035 = abs(i(voff_p_w050_l035))*1e12
echo "ioff_p_w050_l035_pa = $&ioff_p_w050_l035"
let ion_p_w050_l035 = abs(i(von_p_w050_l035))*1e6
echo "ion_p_w050_l035_ua = $&ion_p_w050_l035"
.endc
.end
