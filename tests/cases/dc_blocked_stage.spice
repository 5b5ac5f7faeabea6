* Stage stand-in whose input is DC-blocked, 1 pF in series with 100 ohm, with resistive feedback
.subckt pa_stage RFIN RFOUT VDD VSS ENA ENB ENC TEMP_P TEMP_N PROC
Cblock RFIN load 1p
Rin load VSS 100
Rfeedback RFOUT load 10k
Rout RFOUT VSS 100
.ends pa_stage
