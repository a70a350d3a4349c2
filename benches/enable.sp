twincross-lna enable edge

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../circuits/lna.spice
.include fixture.spice

* the tran bench's fixture without its tone, so that the turn-on can be taken
* at both ends of the coil's range at a coarser step
vvdd vdd 0 {vdd}
vsource source 0 dc 0
rsource source src 50 temp=-10.15
xbalun src inp inn balun
xdut inp inn outp outn iref en vdd 0 lna
xmixerp outp 0 mixer_gate
xmixern outn 0 mixer_gate
xreference iref vdd reference
venable enable 0 dc {vdd} pulse(0 {vdd} 2n 100p 100p 1 2)
renable enable en 1k

.option method=gear
.control
set wr_singlescale
set wr_vecnames

* enabled operating point, the final value of the turn-on
op
wrdata enable_final.dat i(vvdd) v(inp)

tran 20p 600n 0 20p
wrdata enable.dat v(vdd) i(vvdd) v(en)
.endc

.end
