* ladder: the seven codes at the rated drive in steady state, read at the load and the supply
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

.tran {timestep} {cycles/frequency} 0 {timestep}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
foreach a 0 1
foreach b 0 1
foreach c 0 1
if $a + $b + $c > 0
alterparam ena=$a
alterparam enb=$b
alterparam enc=$c
reset
run
let vout = v(port_out)
let idd = -(i(Vdd) + i(Vena) + i(Venb) + i(Venc))
let vsupply = v(VDD)
set file = ladder_{$a}{$b}{$c}.txt
wrdata $file vout idd vsupply
end
end
end
end
.endc
.end
