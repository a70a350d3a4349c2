matched 3 dB resistive pad into a load at 290 K

.option temp=16.85
.param loss=3
.param ratio={pwr(10, loss / 20)}
.param shunt={50 * (ratio + 1) / (ratio - 1)}
.param series={50 * (ratio * ratio - 1) / (2 * ratio)}

vsource source 0 dc 0 ac 1
rsource source in 50
rshuntin in 0 {shunt}
rseries in out {series}
rshuntout out 0 {shunt}
rload out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsource dec 10 100meg 10g
setplot noise1
wrdata noise.dat inoise_spectrum
.endc

.end
