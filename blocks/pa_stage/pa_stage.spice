* pa_stage: three switchable cascode power cells with their bias, decoupling and stability network
.subckt pa_stage RFIN RFOUT VDD VSS ENA ENB ENC TEMP_P TEMP_N PROC
Xcell400 gate400 mid400 CG RFOUT VSS pa_cell_400
Xcell300 gate300 mid300 CG RFOUT VSS pa_cell_300
Xcell175 gate175 mid175 CG RFOUT VSS pa_cell_175

* DC blocks, the gate on the top plate
XCB400 gate400 RFIN cap_cmim w=36u l=36u
XCB300 gate300 RFIN cap_cmim w=31u l=31u
XCB175 gate175 RFIN cap_cmim w=24u l=24u

* Common-source bias, one LV replica a cell fed from its enable
Xbias400 ENA gate400 VSS cell_bias
Xbias300 ENB gate300 VSS cell_bias
Xbias175 ENC gate175 VSS cell_bias

* Off-cell gate clamps, so that the RF input cannot turn an off cell on through its DC block
Xoff400 VDD ENA gate400 VSS gate_clamp_400
Xoff300 VDD ENB gate300 VSS gate_clamp_300
Xoff175 VDD ENC gate175 VSS gate_clamp_175

* Cascode gate bias and decoupling. The decoupling is 170 HV fingers of 20 / 2 um in 17 rows of ten, one
* instance a finger as an extraction writes them, since the kit's HV card gives each instance its own gate
* resistance.
Xcascode VDD CG VSS cascode_bias
Xdecoupling1 CG VSS decoupling_row
Xdecoupling2 CG VSS decoupling_row
Xdecoupling3 CG VSS decoupling_row
Xdecoupling4 CG VSS decoupling_row
Xdecoupling5 CG VSS decoupling_row
Xdecoupling6 CG VSS decoupling_row
Xdecoupling7 CG VSS decoupling_row
Xdecoupling8 CG VSS decoupling_row
Xdecoupling9 CG VSS decoupling_row
Xdecoupling10 CG VSS decoupling_row
Xdecoupling11 CG VSS decoupling_row
Xdecoupling12 CG VSS decoupling_row
Xdecoupling13 CG VSS decoupling_row
Xdecoupling14 CG VSS decoupling_row
Xdecoupling15 CG VSS decoupling_row
Xdecoupling16 CG VSS decoupling_row
Xdecoupling17 CG VSS decoupling_row

* Stability network. Its rppd widths keep the RF current at the rated drive under the process
* specification's 1.2 mA/um for rppd.
XRS RFIN VSS VSS rppd w=6u l=2.25u
XRF RFIN feedback VSS rppd w=3u l=6u
XCF RFOUT feedback cap_cmim w=18u l=18u
XRD RFOUT damping VSS rppd w=8u l=1.75u
XCD damping VSS cap_cmim w=18u l=18u
.ends pa_stage

* LV replica of the common-source device at a fixed current density, fed from the enable. The
* capacitor keeps the RF that the feed passes back from the gate off the replica, which rectified
* it and pulled the bias down under drive.
.subckt cell_bias EN GATE VSS
XRS1 EN feed1 VSS rppd w=1u l=16u
XRS2 feed1 feed2 VSS rppd w=1u l=16u
XRS3 feed2 feed3 VSS rppd w=1u l=16u
XRS4 feed3 replica VSS rppd w=1u l=16u
XMR replica replica VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XCR replica VSS cap_cmim w=10u l=10u
XRF1 replica tail1 VSS rppd w=1u l=9.5u
XRF2 tail1 GATE VSS rppd w=1u l=9.5u
.ends cell_bias

* Ten decoupling fingers on the cascode gate
.subckt decoupling_row CG VSS
XD1 VSS CG VSS VSS sg13_hv_nmos w=20u l=2u ng=1
XD2 VSS CG VSS VSS sg13_hv_nmos w=20u l=2u ng=1
XD3 VSS CG VSS VSS sg13_hv_nmos w=20u l=2u ng=1
XD4 VSS CG VSS VSS sg13_hv_nmos w=20u l=2u ng=1
XD5 VSS CG VSS VSS sg13_hv_nmos w=20u l=2u ng=1
XD6 VSS CG VSS VSS sg13_hv_nmos w=20u l=2u ng=1
XD7 VSS CG VSS VSS sg13_hv_nmos w=20u l=2u ng=1
XD8 VSS CG VSS VSS sg13_hv_nmos w=20u l=2u ng=1
XD9 VSS CG VSS VSS sg13_hv_nmos w=20u l=2u ng=1
XD10 VSS CG VSS VSS sg13_hv_nmos w=20u l=2u ng=1
.ends decoupling_row

* Cascode bias below VDD: a VDD-sensing HV clamp under an rppd load
.subckt cascode_bias VDD CG VSS
XRL1 VDD load1 VSS rppd w=1u l=4u
XRL2 load1 CG VSS rppd w=1u l=4u
XMC CG sense VSS VSS sg13_hv_nmos w=30u l=0.45u ng=2
XRA1 VDD upper1 VSS rppd w=1u l=12u
XRA2 upper1 upper2 VSS rppd w=1u l=12u
XRA3 upper2 upper3 VSS rppd w=1u l=12u
XRA4 upper3 sense VSS rppd w=1u l=12u
XRB1 sense lower1 VSS rppd w=1u l=6u
XRB2 lower1 diode VSS rppd w=1u l=6u
XMD diode diode VSS VSS sg13_lv_nmos w=16u l=0.13u ng=1
.ends cascode_bias

* Inverted enable at 0.6 of VDD, which keeps the LV clamp's gate well within its rating
.subckt enable_inverter VDD EN OFF VSS
XRU1 VDD pull1 VSS rppd w=1u l=20u
XRU2 pull1 pull2 VSS rppd w=1u l=20u
XRU3 pull2 pull3 VSS rppd w=1u l=20u
XRU4 pull3 OFF VSS rppd w=1u l=20u
XRD1 OFF drop1 VSS rppd w=1u l=20u
XRD2 drop1 drop2 VSS rppd w=1u l=20u
XRD3 drop2 drop3 VSS rppd w=1u l=20u
XRD4 drop3 drop4 VSS rppd w=1u l=20u
XRD5 drop4 drop5 VSS rppd w=1u l=20u
XRD6 drop5 VSS VSS rppd w=1u l=20u
XMI OFF EN VSS VSS sg13_hv_nmos w=40u l=0.45u ng=2
.ends enable_inverter

.subckt gate_clamp_400 VDD EN GATE VSS
Xinverter VDD EN off VSS enable_inverter
XMS GATE off VSS VSS sg13_lv_nmos w=450u l=0.13u ng=36
.ends gate_clamp_400

.subckt gate_clamp_300 VDD EN GATE VSS
Xinverter VDD EN off VSS enable_inverter
XMS GATE off VSS VSS sg13_lv_nmos w=337.5u l=0.13u ng=27
.ends gate_clamp_300

.subckt gate_clamp_175 VDD EN GATE VSS
Xinverter VDD EN off VSS enable_inverter
XMS GATE off VSS VSS sg13_lv_nmos w=200u l=0.13u ng=16
.ends gate_clamp_175
