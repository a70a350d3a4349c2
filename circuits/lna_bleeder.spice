* pmos current bleeders, gates coupled to the opposite input

.subckt lna_bleeder xp xn blp bln vbp vdd

* 0.38 mA each, a quarter of i1 at tt, at gm/id near 3.7. long and narrow for less noise per mA
* and less capacitance on xp; source degeneration would cost the headroom
* that the bias sink under vbp needs
xm5 xp g5 vdd vdd sg13_lv_pmos w=16.8u l=0.5u ng=8 as=3.822p ad=3.192p ps=24.64u pd=19.84u
xm6 xn g6 vdd vdd sg13_lv_pmos w=16.8u l=0.5u ng=8 as=3.822p ad=3.192p ps=24.64u pd=19.84u

* 1 pF gate coupling against about 0.15 pF of gate
xcb1 g5 blp cap_cmim w=25.8u l=25.8u
xcb2 g6 bln cap_cmim w=25.8u l=25.8u

* 20 kohm gate feeds; the bodies sit over the bleeder well, so bn is vdd
xrg1 g5 vbp vdd rppd w=0.5u l=38u
xrg2 g6 vbp vdd rppd w=0.5u l=38u

.ends lna_bleeder
