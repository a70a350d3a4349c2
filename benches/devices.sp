twincross-lna device characterisation

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/lna_choke.spice

* junction geometry for an even finger count
.param end_diffusion = 0.34u inner_diffusion = 0.38u
.func source_area(wf, ng) {wf*(2*end_diffusion + (ng - 2)/2*inner_diffusion)}
.func drain_area(wf, ng) {wf*inner_diffusion*ng/2}
.func source_perimeter(wf, ng) {2*(wf*(2 + (ng - 2)/2) + 2*end_diffusion + (ng - 2)/2*inner_diffusion)}
.func drain_perimeter(wf, ng) {(wf + inner_diffusion)*ng}

* simulator temperature
btemp temperature 0 v=temper

* load and gate feed resistors
* no dc current flows, so the r3_cmc flicker term is zero
irsil 0 rsil_top dc 0 ac 1
xrsil rsil_top 0 0 rsil w=2u l=122u
irppd 0 rppd_top dc 0 ac 1
xrppd rppd_top 0 0 rppd w=0.5u l=38u

* pad resistor, written as in the fixture
ipad 0 pad_top dc 0 ac 1
rpad pad_top 0 50 temp=-10.15

* choke
ichoke 0 choke_top dc 0 ac 1
xchoke choke_top 0 lna_choke

* input pair device
vgate_n gate_n 0 dc 0.6 ac 1
vdrain_n drain_n 0 dc 0.35
vsense_n drain_n drain_n_sense 0
xm1 drain_n_sense gate_n 0 0 sg13_lv_nmos w=72u l=0.13u ng=36
+ as={source_area(2u, 36)} ad={drain_area(2u, 36)}
+ ps={source_perimeter(2u, 36)} pd={drain_perimeter(2u, 36)}
hout_n out_n 0 vsense_n 1

* bleeder device
* source and bulk are grounded, so vgate_p holds vsg with the gate below ground
vgate_p 0 gate_p dc 0.8 ac 1
vdrain_p drain_p 0 dc -0.7
vsense_p drain_p_sense drain_p 0
xm5 drain_p_sense gate_p 0 0 sg13_lv_pmos w=24u l=0.5u ng=12
+ as={source_area(2u, 12)} ad={drain_area(2u, 12)}
+ ps={source_perimeter(2u, 12)} pd={drain_perimeter(2u, 12)}
hout_p out_p 0 vsense_p 1

* cascode device, 25 fingers with the outer diffusions as sources
vgate_c gate_c 0 dc 0.6 ac 1
vdrain_c drain_c 0 dc 0.55
vsense_c drain_c drain_c_sense 0
xm3 drain_c_sense gate_c 0 0 sg13_lv_nmos w=50u l=0.13u ng=25
+ as=9.8p ad=9.8p ps=61.8u pd=61.8u
hout_c out_c 0 vsense_c 1

.control
op
let kelvin_temperature = v(temperature) + 273.15
set bias = $curplot

* gate bias for the drain current
dc vgate_n 0.2 1.2 1m
meas dc vgs_n_v find v-sweep when i(vsense_n)=1.46m
alter vgate_n dc = vgs_n_v
dc vgate_p 0.2 1.2 1m
meas dc vsg_p_v find v-sweep when i(vsense_p)=0.52m
alter vgate_p dc = vsg_p_v
dc vgate_c 0.2 1.2 1m
meas dc vgs_cascode_v find v-sweep when i(vsense_c)=0.95m
alter vgate_c dc = vgs_cascode_v

* transconductance and resistance
ac lin 1 1meg 1meg
let gm_n = real(v(out_n))
let gm_p = real(v(out_p))
let gm_cascode = real(v(out_c))
let gm_n_ms = 1e3*gm_n
let gm_p_ms = 1e3*gm_p
let gm_cascode_ms = 1e3*gm_cascode
print gm_n_ms gm_p_ms gm_cascode_ms
let rsil_ohm = real(v(rsil_top))
let rppd_ohm = real(v(rppd_top))
let pad_ohm = real(v(pad_top))
print rsil_ohm rppd_ohm
set small_signal = $curplot

* choke at 2 ghz
ac lin 1 2g 2g
let choke_r_ohm = real(v(choke_top))
let choke_l_nh = 1e9*imag(v(choke_top))/(2*pi*2e9)
let choke_q_2g = imag(v(choke_top))/real(v(choke_top))
print choke_q_2g choke_l_nh choke_r_ohm

* resistor noise over 4kTR
* taken at 1 mhz, where the rppd capacitance does not yet lower re z
noise v(rsil_top) irsil lin 1 1meg 1meg
let rsil_noise_ratio = onoise_spectrum^2/(4*boltz*{$bias}.kelvin_temperature*{$small_signal}.rsil_ohm)
print rsil_noise_ratio
noise v(rppd_top) irppd lin 1 1meg 1meg
let rppd_noise_ratio = onoise_spectrum^2/(4*boltz*{$bias}.kelvin_temperature*{$small_signal}.rppd_ohm)
print rppd_noise_ratio

* pad noise temperature, 290 K at every corner
noise v(pad_top) ipad lin 1 1meg 1meg
let pad_noise_temp_k = onoise_spectrum^2/(4*boltz*{$small_signal}.pad_ohm)
print pad_noise_temp_k

* drain noise at 1 ghz, well above the flicker corner
noise v(out_n) vgate_n lin 1 1g 1g
let gamma_n = onoise_spectrum^2/(4*boltz*{$bias}.kelvin_temperature*{$small_signal}.gm_n)
print gamma_n
noise v(out_p) vgate_p lin 1 1g 1g
let gamma_p = onoise_spectrum^2/(4*boltz*{$bias}.kelvin_temperature*{$small_signal}.gm_p)
print gamma_p
noise v(out_c) vgate_c lin 1 1g 1g
let gamma_cascode = onoise_spectrum^2/(4*boltz*{$bias}.kelvin_temperature*{$small_signal}.gm_cascode)
print gamma_cascode
.endc

.end
