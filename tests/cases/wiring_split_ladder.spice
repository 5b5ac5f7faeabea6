* resistor ladder on RFOUT and VSS, 155 ohm as extracted
.subckt pa_stage RFOUT VSS
Rw0 RFOUT RFOUT__label0xn0 10
Rw1 RFOUT__label0xn0 RFOUT__label0xn1 40
Rw2 RFOUT__label0xn0 RFOUT__label0xn1 40
Rload RFOUT__label0xn1 VSS__label1xn0 100
Rw3 VSS__label1xn0 VSS 25
.ends pa_stage
