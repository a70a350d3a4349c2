* mirror bias with enable, and a gate bias that follows the pins' dc level

.subckt lna_bias iref en inp inn vbn vbp vcas vdd vss

* enable inverter
xinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference diode, 50 uA in
xmref iref iref vss vss sg13_lv_nmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* nmos mirrors: 25 uA to the pmos diode, 6.25 uA to the cascode-gate reference
xmnp pg iref vss vss sg13_lv_nmos w=8u l=4u ng=4 as=1.82p ad=1.52p ps=11.82u pd=9.52u
xmnc pgc iref vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos mirrors at 1 um length and 2.5 uA/um, small so that pg, which starts
* from vdd, falls fast after en rises: 268 uA into the m1 replica and its
* level shift, 25 uA into the tail diode. the level shifters' feeds, 20 uA
* each, are 2 um long for the area that their match needs, because it sets
* vbn through the followers
xmpref pg pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.3p ad=1.3p ps=14.6u pd=7.3u
xmprep dcr pg vdd vdd sg13_lv_pmos w=109u l=1u ng=20 as=22.2p ad=20.7p ps=129.9u pd=118.8u
xmps1 shift1 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=3.4p ad=2.72p ps=23.8u pd=18.9u
xmps2 shift2 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=3.4p ad=2.72p ps=23.8u pd=18.9u
xmpt tailgate pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.3p ad=1.3p ps=14.6u pd=7.3u

* cascode-gate feed, 25 uA at 0.125 uA/um. deep in weak inversion its vdsat is
* near 0.13 V at 85 C, so that it stays saturated with vcas 0.19 V under a
* supply of 1.14 V at ss
xmpcr pgc pgc vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=10.5p ad=9p ps=64.2u pd=55.8u
xmpcas vcas pgc vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40 as=42p ad=36p ps=256.8u pd=223.2u

* pair tails, 18.8 and 25 uA, 47 uA under the m5 replica and 9.4 uA for the
* level shift, from a diode at low density, so that they keep their current
* with vbp down to 0.2 V
xmtd tailgate tailgate vss vss sg13_lv_nmos w=40u l=1u ng=8 as=10.1p ad=7.6p ps=54.92u pd=43.04u
xmta tail_a tailgate vss vss sg13_lv_nmos w=30u l=1u ng=6 as=7.8p ad=5.7p ps=42.88u pd=32.28u
xmn5 vbp tailgate vss vss sg13_lv_nmos w=75u l=1u ng=15 as=15.2p ad=14.25p ps=97.4u pd=80.7u
xmtb tail_b tailgate vss vss sg13_lv_nmos w=40u l=1u ng=8 as=10.1p ad=7.6p ps=54.92u pd=43.04u
xmshift grep tailgate vss vss sg13_lv_nmos w=15u l=1u ng=3 as=3.9p ad=2.85p ps=21.44u pd=16.14u

* m1 replica at 1/6, eight fingers of m1, its drain held near xp by a copy of
* the cascode at m3's density. fewer fingers widen i1's spread past 3%
xmcr dcr vcas drep vss sg13_lv_nmos w=18u l=0.13u ng=9 as=3.72p ad=3.42p ps=23.72u pd=21.42u
xmrep drep grep vss vss sg13_lv_nmos w=18u l=0.13u ng=8 as=3.76p ad=3.42p ps=23.59u pd=21.04u

* the replica's gate hangs 0.13 V under the cascode copy's drain, on 13 kohm
* with the 9.4 uA sink, so that the copy stays saturated where the replica's
* vgs is low and vcas high (ff, 85 C, 1.26 V). the cap keeps the replica's
* diode loop a single pole
xrshift dcr grep vss rppd w=0.5u l=26u
xcshift dcr grep cap_cmim w=17.6u l=17.6u

* pins' common dc level, 40 kohm from each pin and 0.5 pF
xrsense1 inp sense vss rppd w=0.5u l=76u
xrsense2 inn sense vss rppd w=0.5u l=76u
xcsense sense vss cap_cmim w=17.6u l=17.6u

* vbn = grep + sense, a two-stage amplifier in unity feedback. two nmos pairs
* share one mirror load: pair a compares vbn with grep, pair b adds the pins'
* level, lifted by two matched pmos followers so that both pairs work at the
* same common mode. pair b has 4/3 of pair a's tail, which with the
* followers' gain makes vbn move 1.2 times the pins' level and so makes up the
* body effect of m1, whose source sits there. a larger ratio nears the point
* where the path through m1 and the coil latches at fast_cold
xmfs1 vss sense shift1 shift1 sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmfs2 vss vss shift2 shift2 sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xma1 load vbn tail_a vss sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xma2 stage grep tail_a vss sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmb1 load shift2 tail_b vss sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmb2 stage shift1 tail_b vss sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmla load load vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmlb stage load vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* output stage at the mirror's density, so that stage sits at the level of
* load and the pairs see equal drain voltages
xmo drive stage vdd vdd sg13_lv_pmos w=45.6u l=2u ng=4 as=12.08p ad=8.664p ps=69.4u pd=46.12u
xmos drive tailgate vss vss sg13_lv_nmos w=40u l=1u ng=8 as=10.1p ad=7.6p ps=54.92u pd=43.04u
xcc stage zero cap_cmim w=25.8u l=25.8u
xrz zero drive vss rppd w=0.5u l=15u

* 1 kohm to the loads, which keeps the decoupling off the output stage and
* gives the loop bench one element to open the loop at
xro drive vbn vss rppd w=0.5u l=2u

* m5 replica at 1/16 with sixteen times the degeneration, the same length of
* rppd at 1/16 of the width
xmr5 vbp vbp source5 source5 sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrr5 vdd source5 vdd rppd w=1u l=20.5u

* cascode gate from a diode near m3's current density on 10 kohm of
* rppd. the 52 kohm from vdd adds current where vcas sits far below the
* supply, so that xp rises at ff and at 1.26 V, where m1 needs the room, and
* stays low at ss and 1.14 V, where the feed has none to spare
xrtop vdd vcas vdd rppd w=0.5u l=100u
xmcb vcas vcas ycas vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrcb ycas ysw vss rppd w=2u l=78u
xscb ysw en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u

* decoupling
xcvbn vbn vss cap_cmim w=20u l=20u
xcvbp vdd vbp cap_cmim w=20u l=20u
xcvcas vcas vss cap_cmim w=30u l=30u

* power-down switches
xclamp iref enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsvbn vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsgrep grep enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsvbp vbp en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsvcas vcas en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xspg pg en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xspgc pgc en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsload load en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsstage stage en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends lna_bias
