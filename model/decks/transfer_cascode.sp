twincross-lna model, large-signal dc transfer of the cascode with its load

.include model.spice
.include bias.spice

* p side drawn by up to eight times its own current, past where its source
* falls to ground
vcd_fraction cd_fraction 0 dc 1
bcd cd_xp 0 i = {branch_current} * v(cd_fraction)
icd_n cd_xn 0 dc {branch_current}
vcd_vcas cd_vcas 0 dc {v_cas}
vcd_vdd cd_vdd 0 dc {vdd}
xcd cd_xp cd_xn cd_outp cd_outn cd_vcas cd_vdd 0 block_output

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames

dc vcd_fraction 0 8 10m
wrdata transfer_cascode.dat v(cd_xp) v(cd_outp)
.endc

.end
