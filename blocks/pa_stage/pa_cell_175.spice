* pa_cell_175: LV common-source array under an HV cascode array, s = 1 and k = 2.5
.subckt pa_cell_175 IN MID CG OUT VSS
XLV MID IN VSS VSS sg13_lv_nmos w=175u l=0.13u ng=28
XHV OUT CG MID VSS sg13_hv_nmos w=437.5u l=0.45u ng=28
.ends pa_cell_175
