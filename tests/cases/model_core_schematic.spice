* a hierarchical core, as the schematic gives it, for the model's block cut
.subckt lna_core inp inn outp outn blp bln iref en vdd vss
xpair inp inn xp xn vbn vss lna_input_pair
xcascode xp xn outp outn vcas vss lna_cascode
xbleeder xp xn blp bln vbp vdd lna_bleeder
xload outp outn vdd vss lna_load
.ends lna_core

.subckt lna_input_pair inp inn xp xn vbn vss
xm1 xp gp inp vss sg13_lv_nmos w=108u l=0.13u ng=48
xm2 xn gn inn vss sg13_lv_nmos w=108u l=0.13u ng=48
xcc1 gp inn cap_cmim w=31.6u l=31.6u
xcc2 gn inp cap_cmim w=31.6u l=31.6u
xrg1 gp vbn vss rppd w=0.5u l=38u
xrg2 gn vbn vss rppd w=0.5u l=38u
.ends lna_input_pair

.subckt lna_cascode xp xn outp outn vcas vss
xm3 outp vcas xp vss sg13_lv_nmos w=50u l=0.13u ng=25
xm4 outn vcas xn vss sg13_lv_nmos w=50u l=0.13u ng=25
.ends lna_cascode

.subckt lna_bleeder xp xn blp bln vbp vdd
xm5 xp g5 vdd vdd sg13_lv_pmos w=16.8u l=0.5u ng=8
xm6 xn g6 vdd vdd sg13_lv_pmos w=16.8u l=0.5u ng=8
xcb1 g5 blp cap_cmim w=25.8u l=25.8u
xcb2 g6 bln cap_cmim w=25.8u l=25.8u
xrg1 g5 vbp vdd rppd w=0.5u l=38u
xrg2 g6 vbp vdd rppd w=0.5u l=38u
.ends lna_bleeder

.subckt lna_load outp outn vdd vss
xrl1 vdd outp vss rsil w=2u l=87.7u
xrl2 vdd outn vss rsil w=2u l=87.7u
.ends lna_load
