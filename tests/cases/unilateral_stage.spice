* Lossy unilateral two-port in place of the stage, 100 ohm at each side and a transconductance forward
.subckt pa_stage RFIN RFOUT VDD VSS ENA ENB ENC TEMP_P TEMP_N PROC
Rin RFIN VSS 100
Gforward RFOUT VSS RFIN VSS 0.02
Rout RFOUT VSS 100
.ends pa_stage
