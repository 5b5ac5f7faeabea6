* pa_cell_400: LV common-source array under an HV cascode array, s = 1 and k = 2.5
.subckt pa_cell_400 IN MID CG OUT VSS
XLV MID IN VSS VSS sg13_lv_nmos w=400u l=0.13u ng=64
XHV OUT CG MID VSS sg13_hv_nmos w=1000u l=0.45u ng=64
.ends pa_cell_400
