* mirror bias with enable

.subckt lna_bias iref en vbn vbp vcas vdd vss

* enable inverter
xinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference diode, 50 uA in
xmref iref iref vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* nmos mirror, 50 uA to the pmos diode
xmnp pg iref vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* pmos mirror, 1.65 times into the m1 replica, twice into the cascode branch.
* wide, so that the cascode feed keeps its current down to 1.14 V at tt;
* at the slow corners it still runs in triode, and vcas then follows vdd
xmpref pg pg vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmprep vbn pg vdd vdd sg13_lv_pmos w=66u l=1u ng=6 as=15.84p ad=12.54p ps=90.88u pd=68.28u
xmpcas vcas pg vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* m1 replica at 1/20 width. its source resistor is twenty choke resistances,
* so vbn carries the choke's dc drop; 17.5 ohm heads at each end of the rppd bar.
* l is 2 um * (20 * 33.93 ohm - 35 ohm) / 260 ohm per square, for 27 nH at q = 10
* and 2 GHz, written as a number because lvs reads no parameter of the choke
xmrep1 vbn vbn source1 vss sg13_lv_nmos w=5.4u l=0.13u ng=2 as=1.836p ad=1.026p ps=12.16u pd=6.16u
xrs1 source1 vss vss rppd w=2u l=4.95u

* second m1 replica, so that i5 tracks i1. its drain sits at a pmos diode,
* which matches the first replica's vds and keeps it clear of vbp
xmrep2 bleed vbn source2 vss sg13_lv_nmos w=5.4u l=0.13u ng=2 as=1.836p ad=1.026p ps=12.16u pd=6.16u
xrs2 source2 vss vss rppd w=2u l=4.95u

* replica current, 9/16 of it, turned into a sink for the m5 replica
xmpb bleed bleed vdd vdd sg13_lv_pmos w=14u l=1u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xmpbm nb bleed vdd vdd sg13_lv_pmos w=7.88u l=1u ng=4 as=2.088p ad=1.497p ps=13.94u pd=9.4u
xmnb nb nb vss vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* weak inversion, so that it still works with vbp near 0.2 V
xmnbm vbp nb vss vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* m5 replica, one finger of m5
xmp5rep vbp vbp vdd vdd sg13_lv_pmos w=2.1u l=0.5u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u

* cascode gate from a diode at five times the current density of m3 on
* 130 mV of rppd, so that xp sits near 0.33 V whatever the process.
* vcas tied to vdd would let xp follow vdd and vgs3 and leave no room
* for m3 at ff, wcs passives, 85 C and 1.14 V
xmcb vcas vcas ycas vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrcb ycas ysw vss rppd w=2u l=9.5u
xscb ysw en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u

* decoupling
xcvbn vbn vss cap_cmim w=20u l=20u
xcvbp vdd vbp cap_cmim w=20u l=20u
xcvcas vcas vss cap_cmim w=30u l=30u

* power-down switches
xclamp iref enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsvbn vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsnb nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsvbp vbp en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsvcas vcas en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xspg pg en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsbleed bleed en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends lna_bias
