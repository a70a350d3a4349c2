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
* the core and its chokes as the lna top joins them, at the top level so
* that the probes below reach the labelled nets of the extracted core
xcore inp inn outp outn inn inp iref en vdd 0 lna_core
xchokep inp 0 lna_choke
xchoken inn 0 lna_choke
xmixerp outp 0 mixer_gate
xmixern outn 0 mixer_gate
xreference iref referencesupply reference
venable enable 0 {vdd}
renable enable en 1k

* operating-point probes. each is a copy of a core device whose terminals
* follow the core's nets, so that its vds and vdsat are those of the device
* itself; an extracted core renumbers its devices, so they can't be read there.
* the core's terminal voltages are copied onto the probes after the first op
vm1_d m1_d 0 0
vm1_g m1_g 0 0
vm1_s m1_s 0 0
vm1_b m1_b 0 0
xprobe_m1 m1_d m1_g m1_s m1_b sg13_lv_nmos w=108u l=0.13u ng=48 as=21.2p ad=20.52p ps=131.3u pd=126.2u

vm3_d m3_d 0 0
vm3_g m3_g 0 0
vm3_s m3_s 0 0
vm3_b m3_b 0 0
xprobe_m3 m3_d m3_g m3_s m3_b sg13_lv_nmos w=50u l=0.13u ng=25 as=10.44p ad=10.44p ps=64.26u pd=64.26u

vm5_d m5_d 0 0
vm5_g m5_g 0 0
vm5_s m5_s 0 0
vm5_b m5_b 0 0
xprobe_m5 m5_d m5_g m5_s m5_b sg13_lv_pmos w=16.8u l=0.5u ng=8 as=3.822p ad=3.192p ps=24.64u pd=19.84u

vreplica1_d replica1_d 0 0
vreplica1_g replica1_g 0 0
vreplica1_s replica1_s 0 0
vreplica1_b replica1_b 0 0
xprobe_replica1 replica1_d replica1_g replica1_s replica1_b sg13_lv_nmos w=5.4u l=0.13u ng=2 as=1.836p ad=1.026p ps=12.16u pd=6.16u

vreplica2_d replica2_d 0 0
vreplica2_g replica2_g 0 0
vreplica2_s replica2_s 0 0
vreplica2_b replica2_b 0 0
xprobe_replica2 replica2_d replica2_g replica2_s replica2_b sg13_lv_nmos w=5.4u l=0.13u ng=2 as=1.836p ad=1.026p ps=12.16u pd=6.16u

vm5_replica_d m5_replica_d 0 0
vm5_replica_g m5_replica_g 0 0
vm5_replica_s m5_replica_s 0 0
vm5_replica_b m5_replica_b 0 0
xprobe_m5_replica m5_replica_d m5_replica_g m5_replica_s m5_replica_b sg13_lv_pmos w=2.1u l=0.5u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u

vreplica_feed_d replica_feed_d 0 0
vreplica_feed_g replica_feed_g 0 0
vreplica_feed_s replica_feed_s 0 0
vreplica_feed_b replica_feed_b 0 0
xprobe_replica_feed replica_feed_d replica_feed_g replica_feed_s replica_feed_b sg13_lv_pmos w=66u l=1u ng=6 as=15.84p ad=12.54p ps=90.88u pd=68.28u

vm5_replica_sink_d m5_replica_sink_d 0 0
vm5_replica_sink_g m5_replica_sink_g 0 0
vm5_replica_sink_s m5_replica_sink_s 0 0
vm5_replica_sink_b m5_replica_sink_b 0 0
xprobe_m5_replica_sink m5_replica_sink_d m5_replica_sink_g m5_replica_sink_s m5_replica_sink_b sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

.control
op

* copy the core's terminals onto the probes and solve again
alter vm1_d dc = v(xcore.xp)
alter vm1_g dc = v(xcore.xpair.gp)
alter vm1_s dc = v(inp)
alter vm3_d dc = v(outp)
alter vm3_g dc = v(xcore.vcas)
alter vm3_s dc = v(xcore.xp)
alter vm5_d dc = v(xcore.xp)
alter vm5_g dc = v(xcore.xbleeder.g5)
alter vm5_s dc = v(vdd)
alter vm5_b dc = v(vdd)
alter vreplica1_d dc = v(xcore.vbn)
alter vreplica1_g dc = v(xcore.vbn)
alter vreplica1_s dc = v(xcore.xbias.source1)
alter vreplica2_d dc = v(xcore.xbias.bleed)
alter vreplica2_g dc = v(xcore.vbn)
alter vreplica2_s dc = v(xcore.xbias.source2)
alter vm5_replica_d dc = v(xcore.vbp)
alter vm5_replica_g dc = v(xcore.vbp)
alter vm5_replica_s dc = v(vdd)
alter vm5_replica_b dc = v(vdd)
alter vreplica_feed_d dc = v(xcore.vbn)
alter vreplica_feed_g dc = v(xcore.xbias.pg)
alter vreplica_feed_s dc = v(vdd)
alter vreplica_feed_b dc = v(vdd)
alter vm5_replica_sink_d dc = v(xcore.vbp)
alter vm5_replica_sink_g dc = v(xcore.xbias.nb)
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
let xp_v = v(xcore.xp)
let vcas_v = v(xcore.vcas)
print out_dc_v xp_v vcas_v

* power-down
alter venable dc = 0
op
let supply_off_ua = -1e6 * i(vvdd)
let iref_off_mv = 1000 * v(iref)
let vbn_off_mv = 1000 * v(xcore.vbn)
let vbp_off_mv = 1000 * (v(vdd) - v(xcore.vbp))
let vcas_off_mv = 1000 * (v(vdd) - v(xcore.vcas))
print supply_off_ua iref_off_mv vbn_off_mv vbp_off_mv vcas_off_mv
.endc

.end
