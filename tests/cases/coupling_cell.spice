* pa_cell_test, written in the form of a capacitance-only extraction by Magic
.subckt pa_cell_test IN MID CG OUT VSS
X0 OUT CG MID VSS sg13_hv_nmos ad=5.23437p pd=16.295u as=5.23437p ps=16.295u w=15.625u l=0.45u pre_layout=0
X1 MID IN VSS VSS sg13_lv_nmos ad=3.09375p pd=7.24u as=3.09375p ps=7.24u w=6.25u l=0.13u pre_layout=0
Cw0 CG IN 2.05665e-15
Cw1 CG MID 4.4982e-14
Cw2 MID OUT 2.5e-13
Cw3 OUT MID 5.0e-14
Cw4 MID VSS 4.0459e-13
Cw5 IN OUT 1.5f
Cw6 OUT VSS 2.53014e-14
.ends pa_cell_test
