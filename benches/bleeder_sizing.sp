twincross-lna bleeder current density against gm/id

.lib cornerMOSlv.lib mos_tt

* twelve 2 um fingers at each length, source and bulk grounded and
* the gate below ground, at the bleeder's source-drain voltage
vgate 0 gate dc 0.9
vdrain050 0 drain050 dc 0.85
vdrain080 0 drain080 dc 0.85
vdrain120 0 drain120 dc 0.85
vdrain200 0 drain200 dc 0.85
xm050 drain050 gate 0 0 sg13_lv_pmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xm080 drain080 gate 0 0 sg13_lv_pmos w=24u l=0.8u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xm120 drain120 gate 0 0 sg13_lv_pmos w=24u l=1.2u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xm200 drain200 gate 0 0 sg13_lv_pmos w=24u l=2u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

.control
set wr_singlescale
set wr_vecnames
dc vgate 0.5 1.3 2m
wrdata bleeder_sizing.dat i(vdrain050) i(vdrain080) i(vdrain120) i(vdrain200)
meas dc vsg_050_v find v-sweep when i(vdrain050)=-0.53m
.endc

.end
