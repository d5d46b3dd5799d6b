Noise figure of a series resistor from a noiseless 50 ohm source into an open output
.temp 27
.param rseries=100

Vrf rf_emf 0 dc 0 ac 1
Rsrc rf_emf rf_src 50 noisy=0
Rseries rf_src lna_out {rseries}
Vss vss 0 0

.control
set num_threads=1
ac lin 1 915meg 915meg
let h = mag((v(lna_out) - v(vss)) / v(rf_emf))
print h
noise v(lna_out, vss) Vrf lin 1 915meg 915meg
setplot noise1
let onoise = onoise_spectrum
print onoise
.endc

.end
