twincross-lna bleeder bias, load and choke at the operating point

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../circuits/lna.spice
.include fixture.spice

vvdd vdd 0 {vdd}
vreferencesupply referencesupply 0 {vdd}
vsource source 0 dc 0
rsource source src 50 temp=-10.15
xbalun src inp inn balun
xdut inp inn outp outn iref en vdd 0 lna
xmixerp outp 0 mixer_gate
xmixern outn 0 mixer_gate
xreference iref referencesupply reference
venable enable 0 {vdd}
renable enable en 1k

.control
op

* bleeder
let gm5_ms = 1000 * @n.xdut.xcore.xbleeder.xm5.nsg13_lv_pmos[gm]
let gm_over_id5 = @n.xdut.xcore.xbleeder.xm5.nsg13_lv_pmos[gm] / abs(@n.xdut.xcore.xbleeder.xm5.nsg13_lv_pmos[ids])
let vsg5_v = v(vdd) - v(xdut.xcore.vbp)
let vsd5_v = v(vdd) - v(xdut.xcore.xp)
let vbp_v = v(xdut.xcore.vbp)
let xp_v = v(xdut.xcore.xp)
print gm5_ms gm_over_id5 vsg5_v vsd5_v vbp_v xp_v

* load and choke, with the replica source resistor that follows the choke
let load_ohm = (v(vdd) - v(outp)) / @n.xdut.xcore.xcascode.xm3.nsg13_lv_nmos[ids]
let choke_ohm = @r.xdut.xchokep.r1[resistance]
let replica_source_ohm = v(xdut.xcore.xbias.source1) / @n.xdut.xcore.xbias.xmrep1.nsg13_lv_nmos[ids]
print load_ohm choke_ohm replica_source_ohm
.endc

.end
