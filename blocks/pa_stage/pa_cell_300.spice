* pa_cell_300: LV common-source array under an HV cascode array, s = 1 and k = 2.5
.subckt pa_cell_300 IN MID CG OUT VSS
XLV MID IN VSS VSS sg13_lv_nmos w=300u l=0.13u ng=48
* HV array as one instance a count, since the kit's HV model card gives every instance 35 ohm
* of gate resistance whatever its finger count
XHV1 OUT CG MID VSS sg13_hv_nmos w=62.5u l=0.45u ng=4
XHV2 OUT CG MID VSS sg13_hv_nmos w=62.5u l=0.45u ng=4
XHV3 OUT CG MID VSS sg13_hv_nmos w=62.5u l=0.45u ng=4
XHV4 OUT CG MID VSS sg13_hv_nmos w=62.5u l=0.45u ng=4
XHV5 OUT CG MID VSS sg13_hv_nmos w=62.5u l=0.45u ng=4
XHV6 OUT CG MID VSS sg13_hv_nmos w=62.5u l=0.45u ng=4
XHV7 OUT CG MID VSS sg13_hv_nmos w=62.5u l=0.45u ng=4
XHV8 OUT CG MID VSS sg13_hv_nmos w=62.5u l=0.45u ng=4
XHV9 OUT CG MID VSS sg13_hv_nmos w=62.5u l=0.45u ng=4
XHV10 OUT CG MID VSS sg13_hv_nmos w=62.5u l=0.45u ng=4
XHV11 OUT CG MID VSS sg13_hv_nmos w=62.5u l=0.45u ng=4
XHV12 OUT CG MID VSS sg13_hv_nmos w=62.5u l=0.45u ng=4
.ends pa_cell_300
