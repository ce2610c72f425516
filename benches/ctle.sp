* Two-stage CTLE, AC response and stage 1 compression
.include "$ROOT/blocks/ctle.spice"

* supplies, the CTLE on its own rail for its power
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* pad side, transmitter and termination in parallel (25 ohm per pin) at 0.80 V
Vcm cm 0 0.8
Vdp drvp cm dc 0 ac 0.5
Edn drvn cm cm drvp 1
Rsp drvp inp 25
Rsn drvn inn 25
Cpp inp 0 200f
Cpn inn 0 200f

Xbias vbn vcm vdd 0 rx_bias
Xctle inp inn outp outn vbn vddc 0 ctle

* four slicers, two in reset and two evaluating
Rck0 ck0 0 50
Rck1 ck1 vdd 50
Xde outp outn ck0 qde qbde vdd 0 strongarm
Xdo outp outn ck1 qdo qbdo vdd 0 strongarm
Xee outp outn ck0 qee qbee vdd 0 strongarm
Xeo outp outn ck1 qeo qbeo vdd 0 strongarm

* Settle the evaluating latches to opposite decisions. A balanced latch would make the AC load meaningless.
.nodeset v(xdo.sb)=0 v(xdo.rb)={vdd} v(xeo.sb)={vdd} v(xeo.rb)=0

.control
op
rusage totiter accept rejected time
let power_mw = -i(vddc)*v(vddc)*1000
let out_cm = (v(outp)+v(outn))/2
let mid_cm = (v(xctle.midp)+v(xctle.midn))/2
print power_mw out_cm mid_cm

* run the AC response from the CTLE input pins
ac dec 40 1e5 1e10
rusage totiter accept rejected time
let gain = db(v(outp,outn)/v(inp,inn))
meas ac dc_gain_db find gain at=1e5
meas ac gain_1ghz_db find gain at=1e9
meas ac peak_gain_db max gain
meas ac peak_freq_hz max_at gain
let peaking_db = gain_1ghz_db - dc_gain_db
let peak_freq_ghz = peak_freq_hz/1e9
print peaking_db peak_freq_ghz

* sweep stage 1 at DC with stage 2 as its load
dc vdp 0.002 0.5 0.002
rusage totiter accept rejected time
let vid = v(inp,inn)
let vod = v(xctle.midp,xctle.midn)
let gain_rel = (vod/vid)/(vod[0]/vid[0])
meas dc compression_vid find vid when gain_rel=0.891
let compression_in_mvppd = 2000*compression_vid
print compression_in_mvppd

* Print the process's CPU time, user and system. $$ is ngspice's own process, and getconf -a
* is grepped because ngspice folds a backquoted command to lower case.
set cpu_ticks = ( `cut -d ' ' -f 14,15 /proc/$$/stat` `getconf -a | grep -i '^clk_tck '` )
let bench_cpu_s = ($cpu_ticks[1] + $cpu_ticks[2])/$cpu_ticks[4]
echo "bench_cpu_s = $&bench_cpu_s"
.endc
.end
