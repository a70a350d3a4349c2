twincross-lna model reference, the whole lna as transistors

.include model.spice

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
set wr_singlescale
set wr_vecnames

* bias of the blocks
op
wrdata lna_op.dat v(inp) v(xdut.xcore.xp) v(outp) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vcas) v(vdd)

ac lin 95 300meg 5g
wrdata ac.dat v(outp) v(outn) v(inp) v(inn)

noise v(outp, outn) vsource lin 95 300meg 5g
setplot noise1
wrdata noise.dat inoise_spectrum
.endc

.end
