* rsil load resistors

.subckt lna_load outp outn vdd vss

* 430 ohm, 0.40 V at 0.95 mA
xrl1 vdd outp vss rsil w=2u l=122u
xrl2 vdd outn vss rsil w=2u l=122u

.ends lna_load
