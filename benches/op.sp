twincross-lna operating point and headroom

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
* i1 is read from the choke currents
vchokep inp chokep 0
vchoken inn choken 0
xchokep chokep 0 lna_choke
xchoken choken 0 lna_choke
xmixerp outp 0 mixer_gate
xmixern outn 0 mixer_gate
xreference iref referencesupply reference
venable enable 0 {vdd}
renable enable en 1k

* operating-point probes. each is a copy of a core device whose terminals
* follow the core's nets, so that its vds is that of the device itself; an
* extracted core renumbers its devices, so they can't be read there. the
* core's terminal voltages are copied onto the probes after the first op.
* the probes draw no mismatch of their own (mm_ok=0), so in a mismatch sample
* vds is exact, but vdsat and ids are those of the nominal device. vdsat is then
* off by up to about the device's own threshold draw, which the bounded margins
* in the control block allow for

vm1_d m1_d 0 0
vm1_g m1_g 0 0
vm1_s m1_s 0 0
vm1_b m1_b 0 0
xprobe_m1 m1_d m1_g m1_s m1_b sg13_lv_nmos w=108u l=0.13u ng=48 as=21.2p ad=20.52p ps=131.3u pd=126.2u mm_ok=0

vm2_d m2_d 0 0
vm2_g m2_g 0 0
vm2_s m2_s 0 0
vm2_b m2_b 0 0
xprobe_m2 m2_d m2_g m2_s m2_b sg13_lv_nmos w=108u l=0.13u ng=48 as=21.2p ad=20.52p ps=131.3u pd=126.2u mm_ok=0

vm3_d m3_d 0 0
vm3_g m3_g 0 0
vm3_s m3_s 0 0
vm3_b m3_b 0 0
xprobe_m3 m3_d m3_g m3_s m3_b sg13_lv_nmos w=42u l=0.13u ng=21 as=8.28p ad=8.28p ps=52.28u pd=52.28u mm_ok=0

vm4_d m4_d 0 0
vm4_g m4_g 0 0
vm4_s m4_s 0 0
vm4_b m4_b 0 0
xprobe_m4 m4_d m4_g m4_s m4_b sg13_lv_nmos w=42u l=0.13u ng=21 as=8.28p ad=8.28p ps=52.28u pd=52.28u mm_ok=0

vm5_d m5_d 0 0
vm5_g m5_g 0 0
vm5_s m5_s 0 0
vm5_b m5_b 0 0
xprobe_m5 m5_d m5_g m5_s m5_b sg13_lv_pmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u mm_ok=0

vm6_d m6_d 0 0
vm6_g m6_g 0 0
vm6_s m6_s 0 0
vm6_b m6_b 0 0
xprobe_m6 m6_d m6_g m6_s m6_b sg13_lv_pmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u mm_ok=0

vreplica_d replica_d 0 0
vreplica_g replica_g 0 0
vreplica_s replica_s 0 0
vreplica_b replica_b 0 0
xprobe_replica replica_d replica_g replica_s replica_b sg13_lv_nmos w=18u l=0.13u ng=8 as=3.76p ad=3.42p ps=23.59u pd=21.04u mm_ok=0


vcascode_copy_d cascode_copy_d 0 0
vcascode_copy_g cascode_copy_g 0 0
vcascode_copy_s cascode_copy_s 0 0
vcascode_copy_b cascode_copy_b 0 0
xprobe_cascode_copy cascode_copy_d cascode_copy_g cascode_copy_s cascode_copy_b sg13_lv_nmos w=18u l=0.13u ng=9 as=3.72p ad=3.42p ps=23.72u pd=21.42u mm_ok=0

vm5_replica_d m5_replica_d 0 0
vm5_replica_g m5_replica_g 0 0
vm5_replica_s m5_replica_s 0 0
vm5_replica_b m5_replica_b 0 0
xprobe_m5_replica m5_replica_d m5_replica_g m5_replica_s m5_replica_b sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u mm_ok=0

vreplica_feed_d replica_feed_d 0 0
vreplica_feed_g replica_feed_g 0 0
vreplica_feed_s replica_feed_s 0 0
vreplica_feed_b replica_feed_b 0 0
xprobe_replica_feed replica_feed_d replica_feed_g replica_feed_s replica_feed_b sg13_lv_pmos w=109u l=1u ng=20 as=22.2p ad=20.7p ps=129.9u pd=118.8u mm_ok=0

vm5_replica_sink_d m5_replica_sink_d 0 0
vm5_replica_sink_g m5_replica_sink_g 0 0
vm5_replica_sink_s m5_replica_sink_s 0 0
vm5_replica_sink_b m5_replica_sink_b 0 0
xprobe_m5_replica_sink m5_replica_sink_d m5_replica_sink_g m5_replica_sink_s m5_replica_sink_b sg13_lv_nmos w=75u l=1u ng=15 as=15.2p ad=14.25p ps=97.4u pd=80.7u mm_ok=0

vtail_a_d tail_a_d 0 0
vtail_a_g tail_a_g 0 0
vtail_a_s tail_a_s 0 0
vtail_a_b tail_a_b 0 0
xprobe_tail_a tail_a_d tail_a_g tail_a_s tail_a_b sg13_lv_nmos w=30u l=1u ng=6 as=7.8p ad=5.7p ps=42.88u pd=32.28u mm_ok=0

vtail_b_d tail_b_d 0 0
vtail_b_g tail_b_g 0 0
vtail_b_s tail_b_s 0 0
vtail_b_b tail_b_b 0 0
xprobe_tail_b tail_b_d tail_b_g tail_b_s tail_b_b sg13_lv_nmos w=40u l=1u ng=8 as=10.1p ad=7.6p ps=54.92u pd=43.04u mm_ok=0

vpair_a1_d pair_a1_d 0 0
vpair_a1_g pair_a1_g 0 0
vpair_a1_s pair_a1_s 0 0
vpair_a1_b pair_a1_b 0 0
xprobe_pair_a1 pair_a1_d pair_a1_g pair_a1_s pair_a1_b sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u mm_ok=0

vpair_a2_d pair_a2_d 0 0
vpair_a2_g pair_a2_g 0 0
vpair_a2_s pair_a2_s 0 0
vpair_a2_b pair_a2_b 0 0
xprobe_pair_a2 pair_a2_d pair_a2_g pair_a2_s pair_a2_b sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u mm_ok=0

vpair_b1_d pair_b1_d 0 0
vpair_b1_g pair_b1_g 0 0
vpair_b1_s pair_b1_s 0 0
vpair_b1_b pair_b1_b 0 0
xprobe_pair_b1 pair_b1_d pair_b1_g pair_b1_s pair_b1_b sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u mm_ok=0

vpair_b2_d pair_b2_d 0 0
vpair_b2_g pair_b2_g 0 0
vpair_b2_s pair_b2_s 0 0
vpair_b2_b pair_b2_b 0 0
xprobe_pair_b2 pair_b2_d pair_b2_g pair_b2_s pair_b2_b sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u mm_ok=0

voutput_stage_d output_stage_d 0 0
voutput_stage_g output_stage_g 0 0
voutput_stage_s output_stage_s 0 0
voutput_stage_b output_stage_b 0 0
xprobe_output_stage output_stage_d output_stage_g output_stage_s output_stage_b sg13_lv_pmos w=45.6u l=2u ng=4 as=12.08p ad=8.664p ps=69.4u pd=46.12u mm_ok=0

voutput_sink_d output_sink_d 0 0
voutput_sink_g output_sink_g 0 0
voutput_sink_s output_sink_s 0 0
voutput_sink_b output_sink_b 0 0
xprobe_output_sink output_sink_d output_sink_g output_sink_s output_sink_b sg13_lv_nmos w=40u l=1u ng=8 as=10.1p ad=7.6p ps=54.92u pd=43.04u mm_ok=0


vcascode_feed_d cascode_feed_d 0 0
vcascode_feed_g cascode_feed_g 0 0
vcascode_feed_s cascode_feed_s 0 0
vcascode_feed_b cascode_feed_b 0 0
xprobe_cascode_feed cascode_feed_d cascode_feed_g cascode_feed_s cascode_feed_b sg13_lv_pmos w=200u l=0.5u ng=40 as=42p ad=36p ps=256.8u pd=223.2u mm_ok=0

vshift_sink_d shift_sink_d 0 0
vshift_sink_g shift_sink_g 0 0
vshift_sink_s shift_sink_s 0 0
vshift_sink_b shift_sink_b 0 0
xprobe_shift_sink shift_sink_d shift_sink_g shift_sink_s shift_sink_b sg13_lv_nmos w=15u l=1u ng=3 as=3.9p ad=2.85p ps=21.44u pd=16.14u mm_ok=0

vshifter_feed_d shifter_feed_d 0 0
vshifter_feed_g shifter_feed_g 0 0
vshifter_feed_s shifter_feed_s 0 0
vshifter_feed_b shifter_feed_b 0 0
xprobe_shifter_feed shifter_feed_d shifter_feed_g shifter_feed_s shifter_feed_b sg13_lv_pmos w=16u l=2u ng=4 as=3.4p ad=2.72p ps=23.8u pd=18.9u mm_ok=0

vtail_feed_d tail_feed_d 0 0
vtail_feed_g tail_feed_g 0 0
vtail_feed_s tail_feed_s 0 0
vtail_feed_b tail_feed_b 0 0
xprobe_tail_feed tail_feed_d tail_feed_g tail_feed_s tail_feed_b sg13_lv_pmos w=10u l=1u ng=2 as=2.3p ad=1.3p ps=14.6u pd=7.3u mm_ok=0

vcascode_reference_d cascode_reference_d 0 0
vcascode_reference_g cascode_reference_g 0 0
vcascode_reference_s cascode_reference_s 0 0
vcascode_reference_b cascode_reference_b 0 0
xprobe_cascode_reference cascode_reference_d cascode_reference_g cascode_reference_s cascode_reference_b sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0

vreference_mirror_d reference_mirror_d 0 0
vreference_mirror_g reference_mirror_g 0 0
vreference_mirror_s reference_mirror_s 0 0
vreference_mirror_b reference_mirror_b 0 0
xprobe_reference_mirror reference_mirror_d reference_mirror_g reference_mirror_s reference_mirror_b sg13_lv_nmos w=8u l=4u ng=4 as=1.82p ad=1.52p ps=11.82u pd=9.52u mm_ok=0

.control
op

* copy the core's terminals onto the probes and solve again
alter vm1_d dc = v(xcore.xp)
alter vm1_g dc = v(xcore.xpair.gp)
alter vm1_s dc = v(inp)
alter vm2_d dc = v(xcore.xn)
alter vm2_g dc = v(xcore.xpair.gn)
alter vm2_s dc = v(inn)
alter vm3_d dc = v(outp)
alter vm3_g dc = v(xcore.vcas)
alter vm3_s dc = v(xcore.xp)
alter vm4_d dc = v(outn)
alter vm4_g dc = v(xcore.vcas)
alter vm4_s dc = v(xcore.xn)
alter vm5_d dc = v(xcore.xp)
alter vm5_g dc = v(xcore.xbleeder.g5)
alter vm5_s dc = v(xcore.xbleeder.s5)
alter vm5_b dc = v(xcore.xbleeder.s5)
alter vm6_d dc = v(xcore.xn)
alter vm6_g dc = v(xcore.xbleeder.g6)
alter vm6_s dc = v(xcore.xbleeder.s6)
alter vm6_b dc = v(xcore.xbleeder.s6)
alter vreplica_d dc = v(xcore.xbias.drep)
alter vreplica_g dc = v(xcore.xbias.grep)
alter vcascode_copy_d dc = v(xcore.xbias.dcr)
alter vcascode_copy_g dc = v(xcore.vcas)
alter vcascode_copy_s dc = v(xcore.xbias.drep)
alter vm5_replica_d dc = v(xcore.vbp)
alter vm5_replica_g dc = v(xcore.vbp)
alter vm5_replica_s dc = v(xcore.xbias.source5)
alter vm5_replica_b dc = v(xcore.xbias.source5)
alter vreplica_feed_d dc = v(xcore.xbias.dcr)
alter vreplica_feed_g dc = v(xcore.xbias.pg)
alter vreplica_feed_s dc = v(vdd)
alter vreplica_feed_b dc = v(vdd)
alter vm5_replica_sink_d dc = v(xcore.vbp)
alter vm5_replica_sink_g dc = v(xcore.xbias.tailgate)
alter vtail_a_d dc = v(xcore.xbias.tail_a)
alter vtail_a_g dc = v(xcore.xbias.tailgate)
alter vtail_b_d dc = v(xcore.xbias.tail_b)
alter vtail_b_g dc = v(xcore.xbias.tailgate)
alter vpair_a1_d dc = v(xcore.xbias.load)
alter vpair_a1_g dc = v(xcore.vbn)
alter vpair_a1_s dc = v(xcore.xbias.tail_a)
alter vpair_a2_d dc = v(xcore.xbias.stage)
alter vpair_a2_g dc = v(xcore.xbias.grep)
alter vpair_a2_s dc = v(xcore.xbias.tail_a)
alter vpair_b1_d dc = v(xcore.xbias.load)
alter vpair_b1_g dc = v(xcore.xbias.shift2)
alter vpair_b1_s dc = v(xcore.xbias.tail_b)
alter vpair_b2_d dc = v(xcore.xbias.stage)
alter vpair_b2_g dc = v(xcore.xbias.shift1)
alter vpair_b2_s dc = v(xcore.xbias.tail_b)
alter voutput_stage_d dc = v(xcore.xbias.drive)
alter voutput_stage_g dc = v(xcore.xbias.stage)
alter voutput_stage_s dc = v(vdd)
alter voutput_stage_b dc = v(vdd)
alter voutput_sink_d dc = v(xcore.xbias.drive)
alter voutput_sink_g dc = v(xcore.xbias.tailgate)
alter vcascode_feed_d dc = v(xcore.vcas)
alter vcascode_feed_g dc = v(xcore.xbias.pgc)
alter vcascode_feed_s dc = v(vdd)
alter vcascode_feed_b dc = v(vdd)
alter vshift_sink_d dc = v(xcore.xbias.grep)
alter vshift_sink_g dc = v(xcore.xbias.tailgate)
alter vshifter_feed_d dc = v(xcore.xbias.shift1)
alter vshifter_feed_g dc = v(xcore.xbias.pg)
alter vshifter_feed_s dc = v(vdd)
alter vshifter_feed_b dc = v(vdd)
alter vtail_feed_d dc = v(xcore.xbias.tailgate)
alter vtail_feed_g dc = v(xcore.xbias.pg)
alter vtail_feed_s dc = v(vdd)
alter vtail_feed_b dc = v(vdd)
alter vcascode_reference_d dc = v(xcore.xbias.pgc)
alter vcascode_reference_g dc = v(iref)
alter vreference_mirror_d dc = v(xcore.xbias.pg)
alter vreference_mirror_g dc = v(iref)
op

* branch currents
let i1_ma = 1000 * (i(vchokep) + i(vchoken)) / 2
let i5_ma = 1000 * @n.xprobe_m5.nsg13_lv_pmos[ids]
let il_ma = 1000 * @n.xprobe_m3.nsg13_lv_nmos[ids]
let supply_on_ma = -1000 * i(vvdd)
print i1_ma i5_ma il_ma supply_on_ma

* vds - vdsat of the signal path, the replicas and the bias amplifier
let margin_m1_mv = 1000 * (@n.xprobe_m1.nsg13_lv_nmos[vds] - @n.xprobe_m1.nsg13_lv_nmos[vdss])
let margin_m2_mv = 1000 * (@n.xprobe_m2.nsg13_lv_nmos[vds] - @n.xprobe_m2.nsg13_lv_nmos[vdss])
let margin_m3_mv = 1000 * (@n.xprobe_m3.nsg13_lv_nmos[vds] - @n.xprobe_m3.nsg13_lv_nmos[vdss])
let margin_m4_mv = 1000 * (@n.xprobe_m4.nsg13_lv_nmos[vds] - @n.xprobe_m4.nsg13_lv_nmos[vdss])
let margin_m5_mv = 1000 * (abs(@n.xprobe_m5.nsg13_lv_pmos[vds]) - abs(@n.xprobe_m5.nsg13_lv_pmos[vdss]))
let margin_m6_mv = 1000 * (abs(@n.xprobe_m6.nsg13_lv_pmos[vds]) - abs(@n.xprobe_m6.nsg13_lv_pmos[vdss]))

let margin_replica_mv = 1000 * (@n.xprobe_replica.nsg13_lv_nmos[vds] - @n.xprobe_replica.nsg13_lv_nmos[vdss])
let margin_cascode_copy_mv = 1000 * (@n.xprobe_cascode_copy.nsg13_lv_nmos[vds] - @n.xprobe_cascode_copy.nsg13_lv_nmos[vdss])
let margin_m5_replica_mv = 1000 * (abs(@n.xprobe_m5_replica.nsg13_lv_pmos[vds]) - abs(@n.xprobe_m5_replica.nsg13_lv_pmos[vdss]))
let margin_replica_feed_mv = 1000 * (abs(@n.xprobe_replica_feed.nsg13_lv_pmos[vds]) - abs(@n.xprobe_replica_feed.nsg13_lv_pmos[vdss]))
let margin_m5_replica_sink_mv = 1000 * (@n.xprobe_m5_replica_sink.nsg13_lv_nmos[vds] - @n.xprobe_m5_replica_sink.nsg13_lv_nmos[vdss])
let margin_tail_a_mv = 1000 * (@n.xprobe_tail_a.nsg13_lv_nmos[vds] - @n.xprobe_tail_a.nsg13_lv_nmos[vdss])
let margin_tail_b_mv = 1000 * (@n.xprobe_tail_b.nsg13_lv_nmos[vds] - @n.xprobe_tail_b.nsg13_lv_nmos[vdss])
let margin_pair_a1_mv = 1000 * (@n.xprobe_pair_a1.nsg13_lv_nmos[vds] - @n.xprobe_pair_a1.nsg13_lv_nmos[vdss])
let margin_pair_a2_mv = 1000 * (@n.xprobe_pair_a2.nsg13_lv_nmos[vds] - @n.xprobe_pair_a2.nsg13_lv_nmos[vdss])
let margin_pair_b1_mv = 1000 * (@n.xprobe_pair_b1.nsg13_lv_nmos[vds] - @n.xprobe_pair_b1.nsg13_lv_nmos[vdss])
let margin_pair_b2_mv = 1000 * (@n.xprobe_pair_b2.nsg13_lv_nmos[vds] - @n.xprobe_pair_b2.nsg13_lv_nmos[vdss])
let margin_output_stage_mv = 1000 * (abs(@n.xprobe_output_stage.nsg13_lv_pmos[vds]) - abs(@n.xprobe_output_stage.nsg13_lv_pmos[vdss]))
let margin_output_sink_mv = 1000 * (@n.xprobe_output_sink.nsg13_lv_nmos[vds] - @n.xprobe_output_sink.nsg13_lv_nmos[vdss])

let margin_cascode_feed_mv = 1000 * (abs(@n.xprobe_cascode_feed.nsg13_lv_pmos[vds]) - abs(@n.xprobe_cascode_feed.nsg13_lv_pmos[vdss]))
let margin_shifter_feed_mv = 1000 * (abs(@n.xprobe_shifter_feed.nsg13_lv_pmos[vds]) - abs(@n.xprobe_shifter_feed.nsg13_lv_pmos[vdss]))
let margin_tail_feed_mv = 1000 * (abs(@n.xprobe_tail_feed.nsg13_lv_pmos[vds]) - abs(@n.xprobe_tail_feed.nsg13_lv_pmos[vdss]))
let margin_shift_sink_mv = 1000 * (@n.xprobe_shift_sink.nsg13_lv_nmos[vds] - @n.xprobe_shift_sink.nsg13_lv_nmos[vdss])
let margin_cascode_reference_mv = 1000 * (@n.xprobe_cascode_reference.nsg13_lv_nmos[vds] - @n.xprobe_cascode_reference.nsg13_lv_nmos[vdss])
let margin_reference_mirror_mv = 1000 * (@n.xprobe_reference_mirror.nsg13_lv_nmos[vds] - @n.xprobe_reference_mirror.nsg13_lv_nmos[vdss])

* probe bounds
* a probe reads the nominal device's vdsat, which a threshold shift moves by
* less than the shift. each bound is 4 sigma of the device's own threshold
* draw, 4 a / sqrt(w l) with a = 3.9 mV um (nmos) and 2.2 mV um (pmos) from the
* kit's lv mos mismatch model (sg13g2_lv_nmos_delvto_mm, sg13g2_lv_pmos_delvto_mm).
* it is a 4-sigma allowance, the same in every sample, and not the threshold
* draw of the sample being run
let bound_m1_mv = 4.16
let bound_m2_mv = 4.16
let bound_m3_mv = 6.68
let bound_m4_mv = 6.68
let bound_m5_mv = 3.52
let bound_m6_mv = 3.52
let bound_replica_mv = 10.20
let bound_cascode_copy_mv = 10.20
let bound_m5_replica_mv = 14.09
let bound_replica_feed_mv = 0.84
let bound_m5_replica_sink_mv = 1.80
let bound_tail_a_mv = 2.85
let bound_tail_b_mv = 2.47
let bound_pair_a1_mv = 1.74
let bound_pair_a2_mv = 1.74
let bound_pair_b1_mv = 1.74
let bound_pair_b2_mv = 1.74
let bound_output_stage_mv = 0.92
let bound_output_sink_mv = 2.47
let bound_cascode_feed_mv = 0.88
let bound_shift_sink_mv = 4.03
let bound_shifter_feed_mv = 1.56
let bound_tail_feed_mv = 2.78
let bound_cascode_reference_mv = 5.52
let bound_reference_mirror_mv = 2.76

* margins less the probe bounds
let margin_m1_bounded_mv = margin_m1_mv - bound_m1_mv
let margin_m2_bounded_mv = margin_m2_mv - bound_m2_mv
let margin_m3_bounded_mv = margin_m3_mv - bound_m3_mv
let margin_m4_bounded_mv = margin_m4_mv - bound_m4_mv
let margin_m5_bounded_mv = margin_m5_mv - bound_m5_mv
let margin_m6_bounded_mv = margin_m6_mv - bound_m6_mv
let margin_replica_bounded_mv = margin_replica_mv - bound_replica_mv
let margin_cascode_copy_bounded_mv = margin_cascode_copy_mv - bound_cascode_copy_mv
let margin_m5_replica_bounded_mv = margin_m5_replica_mv - bound_m5_replica_mv
let margin_replica_feed_bounded_mv = margin_replica_feed_mv - bound_replica_feed_mv
let margin_m5_replica_sink_bounded_mv = margin_m5_replica_sink_mv - bound_m5_replica_sink_mv
let margin_tail_a_bounded_mv = margin_tail_a_mv - bound_tail_a_mv
let margin_tail_b_bounded_mv = margin_tail_b_mv - bound_tail_b_mv
let margin_pair_a1_bounded_mv = margin_pair_a1_mv - bound_pair_a1_mv
let margin_pair_a2_bounded_mv = margin_pair_a2_mv - bound_pair_a2_mv
let margin_pair_b1_bounded_mv = margin_pair_b1_mv - bound_pair_b1_mv
let margin_pair_b2_bounded_mv = margin_pair_b2_mv - bound_pair_b2_mv
let margin_output_stage_bounded_mv = margin_output_stage_mv - bound_output_stage_mv
let margin_output_sink_bounded_mv = margin_output_sink_mv - bound_output_sink_mv
let margin_cascode_feed_bounded_mv = margin_cascode_feed_mv - bound_cascode_feed_mv
let margin_shift_sink_bounded_mv = margin_shift_sink_mv - bound_shift_sink_mv
let margin_shifter_feed_bounded_mv = margin_shifter_feed_mv - bound_shifter_feed_mv
let margin_tail_feed_bounded_mv = margin_tail_feed_mv - bound_tail_feed_mv
let margin_cascode_reference_bounded_mv = margin_cascode_reference_mv - bound_cascode_reference_mv
let margin_reference_mirror_bounded_mv = margin_reference_mirror_mv - bound_reference_mirror_mv

* each signal-path figure is the lesser side's
if margin_m2_mv < margin_m1_mv
  let margin_m1_mv = margin_m2_mv
end
if margin_m4_mv < margin_m3_mv
  let margin_m3_mv = margin_m4_mv
end
if margin_m6_mv < margin_m5_mv
  let margin_m5_mv = margin_m6_mv
end
if margin_m2_bounded_mv < margin_m1_bounded_mv
  let margin_m1_bounded_mv = margin_m2_bounded_mv
end
if margin_m4_bounded_mv < margin_m3_bounded_mv
  let margin_m3_bounded_mv = margin_m4_bounded_mv
end
if margin_m6_bounded_mv < margin_m5_bounded_mv
  let margin_m5_bounded_mv = margin_m6_bounded_mv
end

* the least of the bias amplifier's four input devices
let margin_amplifier_pairs_mv = margin_pair_a1_mv
if margin_pair_a2_mv < margin_amplifier_pairs_mv
  let margin_amplifier_pairs_mv = margin_pair_a2_mv
end
if margin_pair_b1_mv < margin_amplifier_pairs_mv
  let margin_amplifier_pairs_mv = margin_pair_b1_mv
end
if margin_pair_b2_mv < margin_amplifier_pairs_mv
  let margin_amplifier_pairs_mv = margin_pair_b2_mv
end
let margin_amplifier_pairs_bounded_mv = margin_pair_a1_bounded_mv
if margin_pair_a2_bounded_mv < margin_amplifier_pairs_bounded_mv
  let margin_amplifier_pairs_bounded_mv = margin_pair_a2_bounded_mv
end
if margin_pair_b1_bounded_mv < margin_amplifier_pairs_bounded_mv
  let margin_amplifier_pairs_bounded_mv = margin_pair_b1_bounded_mv
end
if margin_pair_b2_bounded_mv < margin_amplifier_pairs_bounded_mv
  let margin_amplifier_pairs_bounded_mv = margin_pair_b2_bounded_mv
end


* the least margin of every device that must stay saturated
let margin_least_mv = margin_m1_mv
if margin_m3_mv < margin_least_mv
  let margin_least_mv = margin_m3_mv
end
if margin_m5_mv < margin_least_mv
  let margin_least_mv = margin_m5_mv
end
if margin_replica_mv < margin_least_mv
  let margin_least_mv = margin_replica_mv
end
if margin_m5_replica_mv < margin_least_mv
  let margin_least_mv = margin_m5_replica_mv
end
if margin_replica_feed_mv < margin_least_mv
  let margin_least_mv = margin_replica_feed_mv
end
if margin_m5_replica_sink_mv < margin_least_mv
  let margin_least_mv = margin_m5_replica_sink_mv
end
if margin_tail_a_mv < margin_least_mv
  let margin_least_mv = margin_tail_a_mv
end
if margin_tail_b_mv < margin_least_mv
  let margin_least_mv = margin_tail_b_mv
end
if margin_output_stage_mv < margin_least_mv
  let margin_least_mv = margin_output_stage_mv
end
if margin_output_sink_mv < margin_least_mv
  let margin_least_mv = margin_output_sink_mv
end
if margin_amplifier_pairs_mv < margin_least_mv
  let margin_least_mv = margin_amplifier_pairs_mv
end
if margin_shifter_feed_mv < margin_least_mv
  let margin_least_mv = margin_shifter_feed_mv
end
if margin_tail_feed_mv < margin_least_mv
  let margin_least_mv = margin_tail_feed_mv
end
if margin_reference_mirror_mv < margin_least_mv
  let margin_least_mv = margin_reference_mirror_mv
end
if margin_cascode_copy_mv < margin_least_mv
  let margin_least_mv = margin_cascode_copy_mv
end
if margin_cascode_feed_mv < margin_least_mv
  let margin_least_mv = margin_cascode_feed_mv
end
if margin_shift_sink_mv < margin_least_mv
  let margin_least_mv = margin_shift_sink_mv
end
if margin_cascode_reference_mv < margin_least_mv
  let margin_least_mv = margin_cascode_reference_mv
end

* the least bounded margin over the same devices
let margin_least_bounded_mv = margin_m1_bounded_mv
if margin_m3_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_m3_bounded_mv
end
if margin_m5_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_m5_bounded_mv
end
if margin_replica_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_replica_bounded_mv
end
if margin_m5_replica_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_m5_replica_bounded_mv
end
if margin_replica_feed_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_replica_feed_bounded_mv
end
if margin_m5_replica_sink_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_m5_replica_sink_bounded_mv
end
if margin_tail_a_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_tail_a_bounded_mv
end
if margin_tail_b_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_tail_b_bounded_mv
end
if margin_output_stage_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_output_stage_bounded_mv
end
if margin_output_sink_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_output_sink_bounded_mv
end
if margin_amplifier_pairs_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_amplifier_pairs_bounded_mv
end
if margin_shifter_feed_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_shifter_feed_bounded_mv
end
if margin_tail_feed_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_tail_feed_bounded_mv
end
if margin_reference_mirror_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_reference_mirror_bounded_mv
end
if margin_cascode_copy_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_cascode_copy_bounded_mv
end
if margin_cascode_feed_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_cascode_feed_bounded_mv
end
if margin_shift_sink_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_shift_sink_bounded_mv
end
if margin_cascode_reference_bounded_mv < margin_least_bounded_mv
  let margin_least_bounded_mv = margin_cascode_reference_bounded_mv
end
print margin_m1_mv margin_m3_mv margin_m5_mv margin_replica_mv margin_cascode_copy_mv margin_m5_replica_mv margin_replica_feed_mv margin_m5_replica_sink_mv margin_tail_a_mv margin_tail_b_mv margin_output_stage_mv margin_output_sink_mv margin_amplifier_pairs_mv margin_shifter_feed_mv margin_tail_feed_mv margin_reference_mirror_mv margin_cascode_feed_mv margin_shift_sink_mv margin_cascode_reference_mv margin_least_mv
print margin_m1_bounded_mv margin_m3_bounded_mv margin_m5_bounded_mv margin_replica_bounded_mv margin_cascode_copy_bounded_mv margin_m5_replica_bounded_mv margin_replica_feed_bounded_mv margin_m5_replica_sink_bounded_mv margin_tail_a_bounded_mv margin_tail_b_bounded_mv margin_output_stage_bounded_mv margin_output_sink_bounded_mv margin_amplifier_pairs_bounded_mv margin_shifter_feed_bounded_mv margin_tail_feed_bounded_mv margin_reference_mirror_bounded_mv margin_cascode_feed_bounded_mv margin_shift_sink_bounded_mv margin_cascode_reference_bounded_mv margin_least_bounded_mv

let xp_v = v(xcore.xp)
let vcas_v = v(xcore.vcas)
let vbn_v = v(xcore.vbn)
let vbp_v = v(xcore.vbp)
let pins_v = v(inp)
print xp_v vcas_v vbn_v vbp_v pins_v
set i1_deck_ma = "$&i1_ma"

* i1 against its value with the coil model's own series resistance
alterparam choke_resistance = 33.93
reset
op
let i1_model_coil_ma = 1000 * (i(vchokep) + i(vchoken)) / 2
let i1_coil_change_pct = 100 * ($i1_deck_ma / i1_model_coil_ma - 1)
print i1_coil_change_pct
.endc

.end
