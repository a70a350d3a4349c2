twincross-lna 1.8 GHz tone gain against input power

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../circuits/lna.spice
.include fixture.spice

* tone_dbm is available at the pins from 100 ohm, 0.5 dB less than the
* 50 ohm source gives ahead of the pad
.param tone_dbm=-35
vvdd vdd 0 {vdd}
vtone source 0 0 sin(0 {sqrt(8 * 50 * 1m * pwr(10, (tone_dbm + 0.5) / 10))} 1.8g)
rsource source src 50 temp=-10.15
xbalun src inp inn balun
xdut inp inn outp outn iref en vdd 0 lna
xmixerp outp 0 mixer_gate
xmixern outn 0 mixer_gate
xreference iref vdd reference
venable enable 0 dc {vdd}
renable enable en 1k

.option method=gear
.control
set wr_singlescale
set wr_vecnames

* the window is the last 180 cycles
tran 4p 300n 0 4p
wrdata compression.dat v(outp) v(outn) v(inp) v(inn) v(source)
.endc

.end
