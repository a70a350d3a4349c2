* cascode pair

.subckt lna_cascode xp xn outp outn vcas vss

* 0.9 mA each, wide enough to keep vgs3 low for the headroom of m1
xm3 outp vcas xp vss sg13_lv_nmos w=50u l=0.13u ng=25 as=10.44p ad=10.44p ps=64.26u pd=64.26u
xm4 outn vcas xn vss sg13_lv_nmos w=50u l=0.13u ng=25 as=10.44p ad=10.44p ps=64.26u pd=64.26u

.ends lna_cascode
