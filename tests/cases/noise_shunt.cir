onelna test case: noiseless 50 ohm source with a noisy R-C shunt, written by tests/cases/make_cases.sh
* At 290 K the noise factor is 1 + Rp Rs / |Rp + 1/(j w Cp)|^2

vin in 0 dc 0 ac 1
rs in a 50 noisy=0
rp a m 100
cp m 0 1p
rl a 0 1k noisy=0
.temp 16.85

.control
set num_threads=1
noise v(a) vin dec 5 1g 10g
setplot noise1
set filetype=binary
write noise_shunt_binary.ngraw frequency inoise_spectrum onoise_spectrum
.endc
.end
