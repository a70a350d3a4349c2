* capacitively cross-coupled common-gate pair

.subckt lna_input_pair inp inn xp xn vbn vss

* gm near 17 mS at 1.45 mA, gm/id about 11.5 at minimum length. wider
* than the match needs, for a lower vdsat and less noise from the loads
xm1 xp gp inp vss sg13_lv_nmos w=108u l=0.13u ng=48 as=21.2p ad=20.52p ps=131.3u pd=126.2u
xm2 xn gn inn vss sg13_lv_nmos w=108u l=0.13u ng=48 as=21.2p ad=20.52p ps=131.3u pd=126.2u

* 1.5 pF cross-coupling, a of 0.9 against cgs1 and wiring
xcc1 gp inn cap_cmim w=31.6u l=31.6u
xcc2 gn inp cap_cmim w=31.6u l=31.6u

* 20 kohm gate feeds, high-pass corner near 5 MHz
xrg1 gp vbn vss rppd w=0.5u l=38u
xrg2 gn vbn vss rppd w=0.5u l=38u

.ends lna_input_pair
