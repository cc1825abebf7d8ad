*ng_script
* Sigma of the trip less the resting hold over 20 samples, worst corner, from the wake
* runs of the sign-off named in doc/wake_path.md
let sigma_trip = 6.7e-3
