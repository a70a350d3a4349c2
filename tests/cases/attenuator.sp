matched 3 dB resistive pad, noise figure equal to its loss

* instance temp= on a resistor sets its noise temperature to temp plus tnom
* in ngspice 45 (317 K for temp=16.85), so the whole deck is run at 290 K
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

* the load is noiseless because its own kT would add to the available
* output noise and double the noise factor
rload out 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsource dec 100 10meg 10g
setplot noise1
wrdata noise.dat inoise_spectrum
.endc

.end
