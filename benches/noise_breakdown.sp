twincross-lna noise breakdown by device

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../circuits/lna.spice
.include fixture.spice

vvdd vdd 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source src 50 temp=-10.15
xbalun src inp inn balun
xdut inp inn outp outn iref en vdd 0 lna
xmixerp outp 0 mixer_gate
xmixern outn 0 mixer_gate
xreference iref vdd reference
venable enable 0 {vdd}
renable enable en 1k

.control
* a summary interval of 1 makes ngspice keep every device's part at every
* frequency; without one it keeps none, and a larger one thins the sweep
noise v(outp, outn) vsource dec 100 300meg 5g 1
setplot noise1
set filetype=ascii
write noise_breakdown.raw all
.endc

.end
