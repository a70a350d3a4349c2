* lna top level with off-core source chokes

.include lna_choke.spice
.include lna_core.spice

.subckt lna inp inn outp outn iref en vdd vss
* bleeder gates couple to the opposite input
xcore inp inn outp outn inn inp iref en vdd vss lna_core
xchokep inp vss lna_choke
xchoken inn vss lna_choke
.ends lna
