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

* operating-point probes. each is a copy of a core device whose terminals
* follow the core's nets, so that its vds and vdsat are those of the device
* itself; an extracted core renumbers its devices, so they can't be read there
.subckt probe_terminals d g s b dp gp sp bp
bdrain dp 0 v=v(d)
bgate gp 0 v=v(g)
bsource sp 0 v=v(s)
bbulk bp 0 v=v(b)
.ends probe_terminals

xterminals_m1 xdut.xcore.xp xdut.xcore.xpair.gp inp 0 m1_d m1_g m1_s m1_b probe_terminals
xprobe_m1 m1_d m1_g m1_s m1_b sg13_lv_nmos w=108u l=0.13u ng=54 as=21.12p ad=20.52p ps=133.1u pd=128.5u

xterminals_m3 outp xdut.xcore.vcas xdut.xcore.xp 0 m3_d m3_g m3_s m3_b probe_terminals
xprobe_m3 m3_d m3_g m3_s m3_b sg13_lv_nmos w=50u l=0.13u ng=25 as=10.44p ad=10.44p ps=64.26u pd=64.26u

xterminals_m5 xdut.xcore.xp xdut.xcore.xbleeder.g5 vdd vdd m5_d m5_g m5_s m5_b probe_terminals
xprobe_m5 m5_d m5_g m5_s m5_b sg13_lv_pmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

xterminals_replica1 xdut.xcore.vbn xdut.xcore.vbn xdut.xcore.xbias.source1 0 replica1_d replica1_g replica1_s replica1_b probe_terminals
xprobe_replica1 replica1_d replica1_g replica1_s replica1_b sg13_lv_nmos w=5.4u l=0.13u ng=2 as=1.836p ad=1.026p ps=12.16u pd=6.16u

xterminals_replica2 xdut.xcore.xbias.bleed xdut.xcore.vbn xdut.xcore.xbias.source2 0 replica2_d replica2_g replica2_s replica2_b probe_terminals
xprobe_replica2 replica2_d replica2_g replica2_s replica2_b sg13_lv_nmos w=5.4u l=0.13u ng=2 as=1.836p ad=1.026p ps=12.16u pd=6.16u

xterminals_m5_replica xdut.xcore.vbp xdut.xcore.vbp vdd vdd m5_replica_d m5_replica_g m5_replica_s m5_replica_b probe_terminals
xprobe_m5_replica m5_replica_d m5_replica_g m5_replica_s m5_replica_b sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xterminals_replica_feed xdut.xcore.vbn xdut.xcore.xbias.pg vdd vdd replica_feed_d replica_feed_g replica_feed_s replica_feed_b probe_terminals
xprobe_replica_feed replica_feed_d replica_feed_g replica_feed_s replica_feed_b sg13_lv_pmos w=66u l=1u ng=24 as=13.36p ad=12.54p ps=81.22u pd=75.12u

xterminals_m5_replica_sink xdut.xcore.vbp xdut.xcore.xbias.nb 0 0 m5_replica_sink_d m5_replica_sink_g m5_replica_sink_s m5_replica_sink_b probe_terminals
xprobe_m5_replica_sink m5_replica_sink_d m5_replica_sink_g m5_replica_sink_s m5_replica_sink_b sg13_lv_nmos w=40u l=1u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u

.control
op

* branch currents
let i1_ma = 1000 * @n.xprobe_m1.nsg13_lv_nmos[ids]
let i5_ma = 1000 * @n.xprobe_m5.nsg13_lv_pmos[ids]
let il_ma = 1000 * @n.xprobe_m3.nsg13_lv_nmos[ids]
let supply_on_ma = -1000 * i(vvdd)
print i1_ma i5_ma il_ma supply_on_ma

* vds - vdsat of the signal path, replicas and the mirror outputs under them
let margin_m1_mv = 1000 * (@n.xprobe_m1.nsg13_lv_nmos[vds] - @n.xprobe_m1.nsg13_lv_nmos[vdss])
let margin_m3_mv = 1000 * (@n.xprobe_m3.nsg13_lv_nmos[vds] - @n.xprobe_m3.nsg13_lv_nmos[vdss])
let margin_m5_mv = 1000 * (abs(@n.xprobe_m5.nsg13_lv_pmos[vds]) - abs(@n.xprobe_m5.nsg13_lv_pmos[vdss]))
let margin_replica1_mv = 1000 * (@n.xprobe_replica1.nsg13_lv_nmos[vds] - @n.xprobe_replica1.nsg13_lv_nmos[vdss])
let margin_replica2_mv = 1000 * (@n.xprobe_replica2.nsg13_lv_nmos[vds] - @n.xprobe_replica2.nsg13_lv_nmos[vdss])
let margin_m5_replica_mv = 1000 * (abs(@n.xprobe_m5_replica.nsg13_lv_pmos[vds]) - abs(@n.xprobe_m5_replica.nsg13_lv_pmos[vdss]))
let margin_replica_feed_mv = 1000 * (abs(@n.xprobe_replica_feed.nsg13_lv_pmos[vds]) - abs(@n.xprobe_replica_feed.nsg13_lv_pmos[vdss]))
let margin_m5_replica_sink_mv = 1000 * (@n.xprobe_m5_replica_sink.nsg13_lv_nmos[vds] - @n.xprobe_m5_replica_sink.nsg13_lv_nmos[vdss])
print margin_m1_mv margin_m3_mv margin_m5_mv margin_replica1_mv margin_replica2_mv margin_m5_replica_mv margin_replica_feed_mv margin_m5_replica_sink_mv

let out_dc_v = v(outp)
let xp_v = v(xdut.xcore.xp)
let vcas_v = v(xdut.xcore.vcas)
print out_dc_v xp_v vcas_v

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
