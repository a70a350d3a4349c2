twincross-lna differential s-parameters and stability

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../circuits/lna.spice
.include fixture.spice

vvdd vdd 0 {vdd}
xreference iref vdd reference
venable enable 0 {vdd}
renable enable en 1k

* four 50 ohm ports. the input ports sit behind the stated coupling, so the
* s-parameters are the ones the source sees; the output ports behind 1 uF, so
* that they leave the bias alone
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
vport4 port4 0 dc 0 ac 1 portnum 4 z0 50
cport1 port1 inp 100p
cport2 port2 outp 1u
cport3 port3 inn 100p
cport4 port4 outn 1u
xdut inp inn outp outn iref en vdd 0 lna
xmixerp outp 0 mixer_gate
xmixern outn 0 mixer_gate

* second copy in the gain bench's fixture, for the dc comparison
vsourcecopy sourcecopy 0 dc 0
rsourcecopy sourcecopy srccopy 50 temp=-10.15
xbaluncopy srccopy inpcopy inncopy balun
xdutcopy inpcopy inncopy outpcopy outncopy irefcopy en vdd 0 lna
xmixerpcopy outpcopy 0 mixer_gate
xmixerncopy outncopy 0 mixer_gate
xreferencecopy irefcopy vdd reference

.control
set wr_singlescale
set wr_vecnames
op
let out_dc_v = v(outp)
let out_dc_shift_mv = 1000 * abs(v(outp) - v(outpcopy))
print out_dc_v out_dc_shift_mv
sp dec 50 10meg 10g
wrdata sparam.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc

.end
