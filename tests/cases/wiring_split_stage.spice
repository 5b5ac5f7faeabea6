* hand-written extraction for the wiring split tests
.subckt pa_stage RFIN RFOUT VDD VSS
Rw0 RFOUT RFOUT__label1xt0 10
Rw1 RFOUT__label1xt0 RFOUT__label1xn1 40
Rw2 RFOUT__label1xt0 RFOUT__label1xn1 40
Rw3 VSS VSS__label2xt0 5
Rw4 RFOUT__label1xn1 VSS__label2xt0 1e6
Rw5 RFOUTX RFOUTX__label3xt0 7
Rw6 RFOUT__label1xn1
+ RFOUT 3
Rfloat0 RFOUT__label1xt0 0 1e15
Cw0 RFOUTX__label3xt0 VSS__label2xt0 1e-15
XR1 RFOUT__label1xt0 RFOUT__label1xn1 VSS rppd w=1u l=2u
X1 RFOUT__label1xn1 RFIN RFOUTX__label3xt0 VSS__label2xt0 sg13_hv_nmos w=1u l=0.45u ng=1
Rw7 VDD VDD__label4xt0 2
.ends pa_stage
