* stress: all eight codes at the rated drive, peak voltages across every device
.param frequency=2.4e9
* A step of 4 ps agreed with 2 ps within 0.03 dB, 0.06 points of PAE and 0.4 mV on the stage with its extracted cells
.param timestep=4p
.param cycles=12
.param rated_dbm=8.85
.param ena=1 enb=1 enc=1

* Bench inductor, Q = 10 at 2.4 GHz, with a third of its loss at DC
.subckt inductor a b l=1n
.param reactance={2*3.141592653589793*2.4e9*l}
L1 a m {l}
R1 m b {reactance/30}
R2 a b {reactance*901/60}
.ends inductor

* 50 ohm source at the rated drive
Bsource emf 0 V = {0.632455532*pow(10, rated_dbm/20)}*sin(2*pi*{frequency}*time)
Rsource emf port_in 50
Brated rated_dbm 0 V = {rated_dbm}

* Input network
Xshunt_in port_in 0 inductor l=2.39n
Xseries_in port_in RFIN inductor l=0.18n

* Stage
Vdd VDD 0 {vdd}
Vena ENA 0 {vdd*ena}
Venb ENB 0 {vdd*enb}
Venc ENC 0 {vdd*enc}
Xdut RFIN RFOUT VDD 0 ENA ENB ENC TEMP_P TEMP_N PROC pa_stage
Rtemp_p TEMP_P 0 1meg
Rtemp_n TEMP_N 0 1meg
Rproc PROC 0 1meg

* Choke and output network
Xchoke VDD RFOUT inductor l=2.37n
Cseries RFOUT port_out 3.0p
Xshunt_out port_out 0 inductor l=2.66n
Rload port_out 0 50

* Body current of the stability network's rppd. An extraction renumbers the stage's devices, so each
* rppd has a copy of its own size here, driven with the voltage across its terminals' nets, and the
* bench reads the OSDI vector of the r3_cmc device NR1 inside the copy. A .save line keeps only what it
* names, so it saves all as well.
Bacross_xrs across_xrs 0 V = v(RFIN)
Xcopy_xrs across_xrs 0 0 rppd w=6u l=2.25u
Bacross_xrf across_xrf 0 V = v(RFIN) - v(xdut.feedback)
Xcopy_xrf across_xrf 0 0 rppd w=3u l=6u
Bacross_xrd across_xrd 0 V = v(RFOUT) - v(xdut.damping)
Xcopy_xrd across_xrd 0 0 rppd w=8u l=1.75u
.save all @n.xcopy_xrs.nr1[ibody] @n.xcopy_xrf.nr1[ibody] @n.xcopy_xrd.nr1[ibody]
.tran {timestep} {cycles/frequency} 0 {timestep}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
foreach a 0 1
foreach b 0 1
foreach c 0 1
alterparam ena=$a
alterparam enb=$b
alterparam enc=$c
reset
run
let ground = 0*time
let lv400_d = v(xdut.mid400)
let lv400_g = v(xdut.gate400)
let lv400_s = ground
let hv400_d = v(RFOUT)
let hv400_g = v(xdut.cg)
let hv400_s = v(xdut.mid400)
let lv300_d = v(xdut.mid300)
let lv300_g = v(xdut.gate300)
let lv300_s = ground
let hv300_d = v(RFOUT)
let hv300_g = v(xdut.cg)
let hv300_s = v(xdut.mid300)
let lv175_d = v(xdut.mid175)
let lv175_g = v(xdut.gate175)
let lv175_s = ground
let hv175_d = v(RFOUT)
let hv175_g = v(xdut.cg)
let hv175_s = v(xdut.mid175)
let hvclamp_d = v(xdut.cg)
let hvclamp_g = v(xdut.xcascode.sense)
let hvclamp_s = ground
let lvdiode_d = v(xdut.xcascode.diode)
let lvdiode_g = v(xdut.xcascode.diode)
let lvdiode_s = ground
let hvdecouple_d = ground
let hvdecouple_g = v(xdut.cg)
let hvdecouple_s = ground
let lvreplica400_d = v(xdut.xbias400.replica)
let lvreplica400_g = v(xdut.xbias400.replica)
let lvreplica400_s = ground
let lvreplica300_d = v(xdut.xbias300.replica)
let lvreplica300_g = v(xdut.xbias300.replica)
let lvreplica300_s = ground
let lvreplica175_d = v(xdut.xbias175.replica)
let lvreplica175_g = v(xdut.xbias175.replica)
let lvreplica175_s = ground
let lvgateclamp400_d = v(xdut.gate400)
let lvgateclamp400_g = v(xdut.xoff400.off)
let lvgateclamp400_s = ground
let hvinverter400_d = v(xdut.xoff400.off)
let hvinverter400_g = v(ENA)
let hvinverter400_s = ground
let lvgateclamp300_d = v(xdut.gate300)
let lvgateclamp300_g = v(xdut.xoff300.off)
let lvgateclamp300_s = ground
let hvinverter300_d = v(xdut.xoff300.off)
let hvinverter300_g = v(ENB)
let hvinverter300_s = ground
let lvgateclamp175_d = v(xdut.gate175)
let lvgateclamp175_g = v(xdut.xoff175.off)
let lvgateclamp175_s = ground
let hvinverter175_d = v(xdut.xoff175.off)
let hvinverter175_g = v(ENC)
let hvinverter175_s = ground
set file = stress_{$a}{$b}{$c}.txt
wrdata $file lv400_d lv400_g lv400_s hv400_d hv400_g hv400_s lv300_d lv300_g lv300_s hv300_d hv300_g hv300_s lv175_d lv175_g lv175_s hv175_d hv175_g hv175_s hvclamp_d hvclamp_g hvclamp_s lvdiode_d lvdiode_g lvdiode_s hvdecouple_d hvdecouple_g hvdecouple_s lvreplica400_d lvreplica400_g lvreplica400_s lvreplica300_d lvreplica300_g lvreplica300_s lvreplica175_d lvreplica175_g lvreplica175_s lvgateclamp400_d lvgateclamp400_g lvgateclamp400_s hvinverter400_d hvinverter400_g hvinverter400_s lvgateclamp300_d lvgateclamp300_g lvgateclamp300_s hvinverter300_d hvinverter300_g hvinverter300_s lvgateclamp175_d lvgateclamp175_g lvgateclamp175_s hvinverter175_d hvinverter175_g hvinverter175_s
let xrs = @n.xcopy_xrs.nr1[ibody]
let xrf = @n.xcopy_xrf.nr1[ibody]
let xrd = @n.xcopy_xrd.nr1[ibody]
set currents = rppd_{$a}{$b}{$c}.txt
wrdata $currents xrs xrf xrd
let rfin = v(RFIN)
let gate400 = v(xdut.gate400)
let gate300 = v(xdut.gate300)
let gate175 = v(xdut.gate175)
set gates = gates_{$a}{$b}{$c}.txt
wrdata $gates rfin gate400 gate300 gate175
end
end
end
let rated = v(rated_dbm)
let rated_first = rated[0]
echo rated_drive_dbm = $&rated_first
.endc
.end
