twincross-lna enable and 1.8 GHz tone

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../circuits/lna.spice
.include fixture.spice

* -40 dBm available from 50 ohm is 6.325 mV peak open-circuit
vvdd vdd 0 {vdd}
vsource source 0 dc 0 sin(0 6.325m 1.8g 20n)
rsource source src 50 temp=-10.15
xbalun src inp inn balun
xdut inp inn outp outn iref en vdd 0 lna
xmixerp outp 0 mixer_gate
xmixern outn 0 mixer_gate
xreference iref vdd reference
* en is high at its dc value in the op, and rises at 2 ns in the tran
venable enable 0 dc {vdd} pulse(0 {vdd} 2n 100p 100p 1 2)
renable enable en 1k

.option method=gear
.control
set wr_singlescale
set wr_vecnames

* enabled operating point, the final value of the turn-on
op
wrdata tran_final.dat i(vvdd) v(inp)

tran 10p 600n 0 10p
wrdata tran.dat v(outp) v(outn) v(inp) v(inn) v(vdd) i(vvdd) v(en)
.endc

.end
