twincross-lna bleeder gate coupling against grounded bleeder gates

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../circuits/lna.spice
.include fixture.spice

* product lna
vddproduct supplyproduct 0 {vdd}
vsourceproduct sourceproduct 0 dc 0 ac 1
rsourceproduct sourceproduct srcproduct 50 temp=-10.15
xbalunproduct srcproduct inpproduct innproduct balun
xproduct inpproduct innproduct outpproduct outnproduct irefproduct en supplyproduct 0 lna
xmixerpproduct outpproduct 0 mixer_gate
xmixernproduct outnproduct 0 mixer_gate
xreferenceproduct irefproduct supplyproduct reference

* the same core with the bleeder coupling caps' far plates on ground
vddgrounded supplygrounded 0 {vdd}
vsourcegrounded sourcegrounded 0 dc 0 ac 1
rsourcegrounded sourcegrounded srcgrounded 50 temp=-10.15
xbalungrounded srcgrounded inpgrounded inngrounded balun
xgrounded inpgrounded inngrounded outpgrounded outngrounded 0 0 irefgrounded en supplygrounded 0 lna_core
xchokepgrounded inpgrounded 0 lna_choke
xchokengrounded inngrounded 0 lna_choke
xmixerpgrounded outpgrounded 0 mixer_gate
xmixerngrounded outngrounded 0 mixer_gate
xreferencegrounded irefgrounded supplygrounded reference

venable enable 0 {vdd}
renable enable en 1k

.control
set wr_singlescale
set wr_vecnames
op
wrdata bleeder_supply.dat i(vddproduct) i(vddgrounded)
noise v(outpproduct, outnproduct) vsourceproduct dec 100 1g 4g
setplot noise1
wrdata bleeder_product.dat inoise_spectrum
noise v(outpgrounded, outngrounded) vsourcegrounded dec 100 1g 4g
setplot noise3
wrdata bleeder_grounded.dat inoise_spectrum
.endc

.end
