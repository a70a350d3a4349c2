twincross-lna operating point, headroom and power-down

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
venable enable 0 {vdd}
renable enable en 1k

.control
op

* branch currents
let i1_ma = 1000 * @n.xdut.xcore.xpair.xm1.nsg13_lv_nmos[ids]
let i5_ma = 1000 * @n.xdut.xcore.xbleeder.xm5.nsg13_lv_pmos[ids]
let il_ma = 1000 * @n.xdut.xcore.xcascode.xm3.nsg13_lv_nmos[ids]
let supply_on_ma = -1000 * i(vvdd)
print i1_ma i5_ma il_ma supply_on_ma

* vds - vdsat of the signal path, replicas and the mirror outputs under them
let margin_m1_mv = 1000 * (@n.xdut.xcore.xpair.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xpair.xm1.nsg13_lv_nmos[vdss])
let margin_m3_mv = 1000 * (@n.xdut.xcore.xcascode.xm3.nsg13_lv_nmos[vds] - @n.xdut.xcore.xcascode.xm3.nsg13_lv_nmos[vdss])
let margin_m5_mv = 1000 * (abs(@n.xdut.xcore.xbleeder.xm5.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xbleeder.xm5.nsg13_lv_pmos[vdss]))
let margin_replica1_mv = 1000 * (@n.xdut.xcore.xbias.xmrep1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xbias.xmrep1.nsg13_lv_nmos[vdss])
let margin_replica2_mv = 1000 * (@n.xdut.xcore.xbias.xmrep2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xbias.xmrep2.nsg13_lv_nmos[vdss])
let margin_m5_replica_mv = 1000 * (abs(@n.xdut.xcore.xbias.xmp5rep.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xbias.xmp5rep.nsg13_lv_pmos[vdss]))
let margin_replica_feed_mv = 1000 * (abs(@n.xdut.xcore.xbias.xmprep.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xbias.xmprep.nsg13_lv_pmos[vdss]))
let margin_m5_replica_sink_mv = 1000 * (@n.xdut.xcore.xbias.xmnbm.nsg13_lv_nmos[vds] - @n.xdut.xcore.xbias.xmnbm.nsg13_lv_nmos[vdss])
print margin_m1_mv margin_m3_mv margin_m5_mv margin_replica1_mv margin_replica2_mv margin_m5_replica_mv margin_replica_feed_mv margin_m5_replica_sink_mv

let out_dc_v = v(outp)
let vcas_v = v(xdut.xcore.vcas)
print out_dc_v vcas_v

* power-down
alter venable dc = 0
op
let supply_off_ua = -1e6 * i(vvdd)
let iref_off_mv = 1000 * v(iref)
let vbn_off_mv = 1000 * v(xdut.xcore.vbn)
let vbp_off_mv = 1000 * (v(vdd) - v(xdut.xcore.vbp))
let vcas_off_mv = 1000 * (v(vdd) - v(xdut.xcore.vcas))
print supply_off_ua iref_off_mv vbn_off_mv vbp_off_mv vcas_off_mv
.endc

.end
