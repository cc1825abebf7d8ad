*ng_script
* Sigma of the trip less the resting hold over 20 samples, worst corner, from the false_wake
* samples of the sign-off run named in the README's window table
let sigma_trip = 6.7e-3
