* Unilateral stage stand-in whose output reflects more than it receives, 100 ohm at the input and -100 ohm at the output
.subckt pa_stage RFIN RFOUT VDD VSS ENA ENB ENC TEMP_P TEMP_N PROC
Rin RFIN VSS 100
Gforward RFOUT VSS RFIN VSS 0.02
Rout RFOUT VSS -100
.ends pa_stage
