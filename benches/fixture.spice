* test fixture shared by the benches

* 0.5 dB matched t pad and ideal 1:2 impedance balun, then the stated coupling
* of 100 pF a pin. the balun's centre tap is at ground, so the source's common
* mode is a short behind the coupling caps. at the 5 MHz spacing of a two-tone
* test 100 pF is 318 ohm, so there the chokes, not the source, hold the pins'
* common mode; at 0.7 GHz it is 2.3 ohm in series with 50 ohm.
* the pad is held at 290 K, so its noise factor equals its loss. ngspice 45 takes
* a resistor's instance temp as degrees above 27 C in .noise, so -10.15 is 290 K
* at every corner; the devices bench checks this.
.subckt balun src pinp pinn coupling=100p
rpad1 src mid 1.4387 temp=-10.15
rpad2 mid 0 868.1 temp=-10.15
rpad3 mid primary 1.4387 temp=-10.15
esecp secp 0 primary 0 {sqrt(2) / 2}
esecn secn 0 primary 0 {-sqrt(2) / 2}
vsensep secp outp 0
vsensen secn outn 0
fprimp primary 0 vsensep {sqrt(2) / 2}
fprimn primary 0 vsensen {-sqrt(2) / 2}
cblockp outp pinp {coupling}
cblockn outn pinn {coupling}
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
