twincross-lna disable edge

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../circuits/lna.spice
.include fixture.spice

* the reference has its own supply, so that vvdd carries the lna alone
vvdd vdd 0 {vdd}
vreferencesupply referencesupply 0 {vdd}
vsource source 0 dc 0
rsource source src 50 temp=-10.15
xbalun src inp inn balun
xdut inp inn outp outn iref en vdd 0 lna
xmixerp outp 0 mixer_gate
xmixern outn 0 mixer_gate
xreference iref referencesupply reference
* en is low at its dc value in the op, and the tran starts high from the
* pulse's first value and falls at 2 ns
venable enable 0 dc 0 pulse({vdd} 0 2n 100p 100p 1 2)
renable enable en 1k

.option method=gear
.control
set wr_singlescale
set wr_vecnames

* disabled operating point, the final value of the turn-off
op
wrdata disable_final.dat i(vvdd) v(inp)

* the run outlasts the 500 ns bound, so that a late turn-off still reads as a figure
tran 20p 600n 0 20p
wrdata disable.dat v(vdd) i(vvdd) v(en)
.endc

.end
