* Pad differential return loss
.include "$ROOT/blocks/ctle.spice"

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* 100 ohm differential reference port, 1 V differential source at 0.80 V
Vcm cm 0 0.8
Vsp srcp cm dc 0 ac 0.5
Vsn srcn cm dc 0 ac -0.5
Rrefp srcp rxp 50
Rrefn srcn rxn 50

Xterm rxp rxn vcm vdd 0 rx_term
Xbias vbn vcm vddb 0 rx_bias
Xctle rxp rxn outp outn vbn vdd 0 ctle

* slicer input load at the CTLE output
Cslp outp 0 40f
Csln outn 0 40f

.control
op
rusage totiter accept rejected time
let bias_power_mw = -i(vddb)*v(vddb)*1000
let vcm_v = v(vcm)
print bias_power_mw vcm_v

* reflect from the 1 V source, whose incident wave is 0.5 V
ac dec 50 1e7 2e9
rusage totiter accept rejected time
let gamma = 2*v(rxp,rxn) - 1
let rl = -db(gamma)
meas ac return_loss_db min rl from=1e7 to=2e9
meas ac return_loss_freq_hz min_at rl from=1e7 to=2e9
let return_loss_freq_ghz = return_loss_freq_hz/1e9
print return_loss_freq_ghz

* Impedance seen at the pads, from the reference port's current: z = 100 v / (1 - v).
* r_term_diff_ohm is its real part at 10 MHz. c_comp_ff is each pad's capacitance,
* twice the differential one, Im(1/z)/(2 pi f), at 1 GHz (Nyquist at 2 Gb/s).
let zin = 100*v(rxp,rxn)/(1 - v(rxp,rxn))
let rin = real(zin)
let cside = 2*imag(1/zin)/(2*pi*real(frequency))
meas ac r_term_diff_ohm find rin at=1e7
meas ac c_comp_f find cside at=1e9
let c_comp_ff = c_comp_f*1e15
print c_comp_ff

* Pads' own bias with the reference port removed, the receiver's common mode
alter rrefp = 1e12
alter rrefn = 1e12
op
rusage totiter accept rejected time
let pad_bias_v = (v(rxp) + v(rxn))/2
print pad_bias_v

* Print the process's CPU time, user and system. $$ is ngspice's own process, and getconf -a
* is grepped because ngspice folds a backquoted command to lower case.
set cpu_ticks = ( `cut -d ' ' -f 14,15 /proc/$$/stat` `getconf -a | grep -i '^clk_tck '` )
let bench_cpu_s = ($cpu_ticks[1] + $cpu_ticks[2])/$cpu_ticks[4]
echo "bench_cpu_s = $&bench_cpu_s"
.endc
.end
