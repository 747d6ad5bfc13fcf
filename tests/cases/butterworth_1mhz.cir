Ideal third-order Butterworth at 1 MHz

* Writes the AC test sweeps butterworth_1mhz_mag.txt and
* butterworth_1mhz_complex.txt with ngspice's wrdata.

vin in 0 dc 0 ac 1
aflt in out butterworth
.model butterworth s_xfer(num_coeff=[1] den_coeff=[1 2 2 1] denormalized_freq=6.283185307179586e6)
rload out 0 1meg

.control
ac dec 100 10k 20meg
wrdata butterworth_1mhz_mag.txt vm(out)
wrdata butterworth_1mhz_complex.txt v(out)
.endc

.end
