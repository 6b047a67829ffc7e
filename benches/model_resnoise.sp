Falrin model, thermal noise of the kit's resistors
* Each resistor is about 10 kOhm and sits alone on a test current, so its noise density at 1 MHz
* must be sqrt(4 k T R) at the corner's temperature. The kit notes say KLU breaks .noise.
.options sparse
xrppd a 0 0 rppd w=1u l=38u $ about 10 kOhm
xrhigh b 0 0 rhigh w=1u l=7u $ about 10 kOhm
xrsil c 0 0 rsil w=0.5u l=700u $ about 10 kOhm
ia 0 a dc 0 ac 1
ib 0 b dc 0 ac 1
ic 0 c dc 0 ac 1

.control
ac lin 1 1meg 1meg
let r_rppd = mag(v(a))
let r_rhigh = mag(v(b))
let r_rsil = mag(v(c))
echo "r_rppd = $&r_rppd"
echo "r_rhigh = $&r_rhigh"
echo "r_rsil = $&r_rsil"
noise v(a) ia lin 1 1meg 1meg
let n_rppd = onoise_spectrum
echo "n_rppd = $&n_rppd"
noise v(b) ib lin 1 1meg 1meg
let n_rhigh = onoise_spectrum
echo "n_rhigh = $&n_rhigh"
noise v(c) ic lin 1 1meg 1meg
let n_rsil = onoise_spectrum
echo "n_rsil = $&n_rsil"
.endc
.end
