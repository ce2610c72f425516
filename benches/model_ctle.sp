* Model parameters: CTLE from pad to slicer input, pad admittance and output noise
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/blocks/ctle.spice"

* Sparse 1.3 solver, because KLU breaks .noise
.options sparse

Vdd vdd 0 {vdd}

* 100 ohm differential source at 0.80 V, as the channel's far end
Vcm cm 0 0.8
Vdp srcp cm dc 0 ac 0.5
Edn srcn cm cm srcp 1
Rsp srcp rxp 50
Rsn srcn rxn 50

* pads, termination, bias and CTLE as in the front end
Xterm rxp rxn vcm vdd 0 rx_term
Xbias vbn vcm vdd 0 rx_bias
Xctle rxp rxn sp sn vbn vdd 0 ctle
Cw_sp sp 0 20f
Cw_sn sn 0 20f

* four slicers, two in reset and two evaluating
Rck0 ck0 0 50
Rck1 ck1 vdd 50
Xde sp sn ck0 qde qbde vdd 0 strongarm
Xdo sp sn ck1 qdo qbdo vdd 0 strongarm
Xee sp sn ck0 qee qbee vdd 0 strongarm
Xeo sp sn ck1 qeo qbeo vdd 0 strongarm

* Settle the evaluating latches to opposite decisions, so the load is not a balanced latch
.nodeset v(xdo.sb)=0 v(xdo.rb)={vdd} v(xeo.sb)={vdd} v(xeo.rb)=0

.control
op
rusage totiter accept rejected time
let out_cm = (v(sp)+v(sn))/2
print out_cm

* pad voltage, slicer input and source currents
ac dec 40 1e6 2e10
rusage totiter accept rejected time
set wr_singlescale
wrdata ctle_ac.txt v(rxp,rxn) v(sp,sn)

* output noise at the slicer input, 1 MHz to 20 GHz
noise v(sp,sn) vdp dec 20 1e6 2e10
rusage totiter accept rejected time
setplot noise2
let ctle_noise_mv = 1000*onoise_total
print ctle_noise_mv
.endc
.end
