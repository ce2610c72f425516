* Model parameters: input-referred noise of the slicer's input pair
.include "@HEADER@"
.include "@PAIR@"

* Sparse 1.3 solver, because KLU breaks .noise
.options sparse

Vdd vdd 0 {vdd}

* differential input about the CTLE output common mode
Vcm inn 0 0.82
Vid inp inn dc 0 ac 1

* Pair and tail as in evaluation. The noiseless loads only set the drains near the
* supply, as just after the clock edge, so the figure is the pair's own noise.
Xpair xp xn inp inn vdd 0 slicer_pair
Rlp vdd xp 300 noisy=0
Rln vdd xn 300 noisy=0

.control
op
rusage totiter accept rejected time
let drain_v = (v(xp)+v(xn))/2
print drain_v
noise v(xp,xn) vid dec 10 1e8 1e10
rusage totiter accept rejected time
setplot noise1

* read the density at 1 GHz, the tenth point of the sweep
let at_hz = real(frequency[10])
let pair_noise_nv_rthz = 1e9*inoise_spectrum[10]
echo "pair_noise_at_hz = $&at_hz"
echo "pair_noise_nv_rthz = $&pair_noise_nv_rthz"
.endc
.end
