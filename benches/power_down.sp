twincross-lna power-down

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
* viref reads the reference's current into iref
xreference irefsource referencesupply reference
viref irefsource iref 0
venable enable 0 0
renable enable en 1k

.control
op
let supply_off_ua = -1e6 * i(vvdd)
let iref_off_mv = 1000 * v(iref)
let iref_off_ua = 1e6 * i(viref)
let vbn_off_mv = 1000 * v(xdut.xcore.vbn)
let vbp_off_mv = 1000 * (v(vdd) - v(xdut.xcore.vbp))
let vcas_off_mv = 1000 * (v(vdd) - v(xdut.xcore.vcas))
print supply_off_ua iref_off_mv iref_off_ua vbn_off_mv vbp_off_mv vcas_off_mv
.endc

.end
