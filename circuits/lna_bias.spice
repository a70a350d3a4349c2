* mirror bias with enable

.subckt lna_bias iref en vbn vbp vcas vdd vss

* enable inverter
xinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference diode, 50 uA in
xmref iref iref vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* nmos mirror, 50 uA to the pmos diode and 25 uA to the cascode branch
xmnp pg iref vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmncas vcas iref vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos mirror, 1.6 times into the m1 replica
xmpref pg pg vdd vdd sg13_lv_pmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmprep vbn pg vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* m1 replica at 1/20 width. its source resistor is twenty choke resistances,
* so vbn carries the choke's dc drop; 17.5 ohm heads at each end of the rppd bar.
* l is 2 um * (20 * 33.93 ohm - 35 ohm) / 260 ohm per square, for 27 nH at q = 10
* and 2 GHz, written as a number because lvs reads no parameter of the choke
xmrep1 vbn vbn source1 vss sg13_lv_nmos w=3.6u l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xrs1 source1 vss vss rppd w=2u l=4.95u

* second m1 replica, so that i5 tracks i1. its drain sits at a pmos diode,
* which matches the first replica's vds and keeps it clear of vbp
xmrep2 bleed vbn source2 vss sg13_lv_nmos w=3.6u l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xrs2 source2 vss vss rppd w=2u l=4.95u

* replica current, 4/7 of it, turned into a sink for the m5 replica
xmpb bleed bleed vdd vdd sg13_lv_pmos w=14u l=1u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xmpbm nb bleed vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmnb nb nb vss vss sg13_lv_nmos w=40u l=1u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
* weak inversion, so that it still works with vbp near 0.2 V
xmnbm vbp nb vss vss sg13_lv_nmos w=40u l=1u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u

* m5 replica at 1/12 width
xmp5rep vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode gate, 0.12 V below vdd
xrcas vdd vcas vss rppd w=0.5u l=9u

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
