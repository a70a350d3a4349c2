* test fixture shared by the benches

* 0.5 dB matched t pad and ideal 1:2 impedance balun, then 1 uF blocking caps.
* the pad is held at 290 K, so its noise factor equals its loss. ngspice 45 takes
* a resistor's instance temp as degrees above 27 C in .noise, so -10.15 is 290 K
* at every corner; the devices bench checks this.
.subckt balun src pinp pinn block=1u
rpad1 src mid 1.4387 temp=-10.15
rpad2 mid 0 868.1 temp=-10.15
rpad3 mid primary 1.4387 temp=-10.15
esecp secp 0 primary 0 {sqrt(2) / 2}
esecn secn 0 primary 0 {-sqrt(2) / 2}
vsensep secp outp 0
vsensen secn outn 0
fprimp primary 0 vsensep {sqrt(2) / 2}
fprimn primary 0 vsensen {-sqrt(2) / 2}
cblockp outp pinp {block}
cblockn outn pinn {block}
.ends balun

* passive mixer switch gate, 20 um / 0.13 um with source and drain at vss
.subckt mixer_gate gate vss
xswitch vss gate vss vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
.ends mixer_gate

* 50 uA reference with 1 Mohm and 1 pF across it
.subckt reference iref vdd
ireference vdd iref dc 50u
rparallel vdd iref 1meg
cparallel vdd iref 1p
.ends reference
