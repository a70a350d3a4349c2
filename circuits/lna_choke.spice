* source choke, off core

.param choke_inductance = 27n
.param choke_resistance = {2 * 3.14159265 * 2e9 * choke_inductance / 10}

* lumped coil, q of 10 at 2 GHz. 27 nH keeps its loss low at 0.9 GHz
.subckt lna_choke a b
l1 a mid {choke_inductance}
r1 mid b {choke_resistance}
.ends lna_choke
