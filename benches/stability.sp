* stability: mu of the stage with the bench networks and of the bare stage, all eight codes
.param ena=1 enb=1 enc=1

* Bench inductor, Q = 10 at 2.4 GHz, with a third of its loss at DC
.subckt inductor a b l=1n
.param reactance={2*3.141592653589793*2.4e9*l}
L1 a m {l}
R1 m b {reactance/30}
R2 a b {reactance*901/60}
.ends inductor

* Port 1 and input network
V1 port_in 0 dc 0 ac 1 portnum 1 z0 50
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

* Choke, output network and port 2
Xchoke VDD RFOUT inductor l=2.37n
Cseries RFOUT port_out 3.0p
Xshunt_out port_out 0 inductor l=2.66n
V2 port_out 0 dc 0 ac 0 portnum 2 z0 50

* Bare stage between ideal bias tees, ports 3 and 4
V3 bare_port_in 0 dc 0 ac 0 portnum 3 z0 50
Cbare_in bare_port_in bare_rfin 1
Lbare_in bare_rfin 0 1
Xbare bare_rfin bare_rfout VDD 0 ENA ENB ENC bare_temp_p bare_temp_n bare_proc pa_stage
Rbare_temp_p bare_temp_p 0 1meg
Rbare_temp_n bare_temp_n 0 1meg
Rbare_proc bare_proc 0 1meg
Lbare_out VDD bare_rfout 1
Cbare_out bare_rfout bare_port_out 1
V4 bare_port_out 0 dc 0 ac 0 portnum 4 z0 50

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

* Two sweeps, 20 points a decade to 100 MHz and 100 points a decade above
foreach points 20 100
if $points eq 20
set band = low
sp dec 20 1 1e8
else
set band = high
sp dec 100 1e8 1e10
end
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = real((1 - abs(s_1_1)^2)/(abs(s_2_2 - delta*conj(s_1_1)) + abs(s_1_2*s_2_1)))
let input_margin = real(1 - abs(s_1_1)^2)
let output_margin = real(1 - abs(s_2_2)^2)

* The bare stage's columns are read from 10 MHz on, since its ideal bias tees reflect all power near DC
let bare_delta = s_3_3*s_4_4 - s_3_4*s_4_3
let mu_bare = real((1 - abs(s_3_3)^2)/(abs(s_4_4 - bare_delta*conj(s_3_3)) + abs(s_3_4*s_4_3)))
let bare_input_margin = real(1 - abs(s_3_3)^2)
let bare_output_margin = real(1 - abs(s_4_4)^2)

let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s12_re = real(s_1_2)
let s12_im = imag(s_1_2)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)
set file = stability_{$band}_{$a}{$b}{$c}.txt
wrdata $file mu input_margin output_margin mu_bare bare_input_margin bare_output_margin s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im
end
end
end
end
.endc
.end
