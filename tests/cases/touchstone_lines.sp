two resistive l sections numbered as the sparam bench's ports

* 1 = INP, 2 = OUTP, 3 = INN, 4 = OUTN, 50 ohm each. a series r then a shunt r
* to ground has the normalized ABCD [[1 + r / R, r], [1 / R, 1]] in units of
* 50 ohm, so that S11 = (A + B - C - D) / (A + B + C + D), S22 = (-A + B - C + D)
* / (A + B + C + D) and S21 = S12 = 2 / (A + B + C + D).
*   p side, 50 ohm then 50 ohm: S11 = 1/5, S22 = -1/5, S21 = 2/5
*   n side, 100 ohm then 100 ohm: S33 = 5/11, S44 = 1/11, S43 = 4/11
* the sides do not couple, so Sdd11 = (1/5 + 5/11) / 2 = 18/55
* every reflection differs, so a wrong port order cannot go unseen

vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
vport4 port4 0 dc 0 ac 1 portnum 4 z0 50
rseriesp port1 port2 50
rshuntp port2 0 50
rseriesn port3 port4 100
rshuntn port4 0 100

.control
set wr_singlescale
set wr_vecnames
sp dec 10 100meg 10g
wrdata sparam.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc

.end
