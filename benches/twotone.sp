twincross-lna two-tone intermodulation near 1.8 GHz

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../circuits/lna.spice
.include fixture.spice

* tone_dbm is available at the pins from 100 ohm, so the 50 ohm source gives
* 0.5 dB more ahead of the pad: -35 dBm a tone is 11.913 mV peak open-circuit
.param tone_dbm=-35
.param center=1.8g
vvdd vdd 0 {vdd}
vlower source tones 0 sin(0 {sqrt(8 * 50 * 1m * pwr(10, (tone_dbm + 0.5) / 10))} {center - 2.5meg})
vupper tones 0 0 sin(0 {sqrt(8 * 50 * 1m * pwr(10, (tone_dbm + 0.5) / 10))} {center + 2.5meg})
rsource source src 50 temp=-10.15
* the run starts from the operating point, with the stated coupling
xbalun src inp inn balun
xdut inp inn outp outn iref en vdd 0 lna
xmixerp outp 0 mixer_gate
xmixern outn 0 mixer_gate
xreference iref vdd reference
venable enable 0 dc {vdd}
renable enable en 1k

* the IM3 lines are near 6 uV, a few times the default vntol, so the tolerances
* are tightened. the IIP3 then moves by up to 0.4 dB with the step from 1 to
* 4 ps on the schematic
.option method=gear reltol=1e-4 vntol=1e-9
.control
set wr_singlescale
set wr_vecnames

* 300 ns to settle, then two periods of the 5 MHz spacing
tran 4p 700n 0 4p
wrdata twotone.dat v(outp) v(outn) v(inp) v(inn) v(source)
.endc

.end
