* pa_cell_300: LV common-source array under an HV cascode array, s = 1 and k = 2.5
.subckt pa_cell_300 IN MID CG OUT VSS
XLV MID IN VSS VSS sg13_lv_nmos w=300u l=0.13u ng=48
XHV OUT CG MID VSS sg13_hv_nmos w=750u l=0.45u ng=48
.ends pa_cell_300
