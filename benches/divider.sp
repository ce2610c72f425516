* jerphi divider bench: clk250 from CKD after a supply ramp
.include "$ROOT/blocks/clock_load.spice"

.param ramp=1n settle=4n window=12n
.csparam ramp={ramp} settle={settle} window={window}
.param vcm=0.85 a=10m ctle_r=720

* supply of the clock load, ramped from zero
Vddd vddd 0 pwl(0 0 {ramp} {vdd})

* CKD, CKDB, CKE and CKEB, 1 GHz of 50% duty behind 50 ohm. Each is the tanh of a sine
* with the mid-supply slope of a 50 ps ramp, because the corners of pulse sources would
* set most of the time steps.
.param edge=50p omega={2*3.14159265*1g} gain={2/(omega*edge)}
.func clock(t) {0.5*vdd*(1 + tanh(gain*sin(omega*t)))}
Bckd ckd_src 0 V = clock(time - 0.5n)
Rckd ckd_src ckd 50
Bckdb ckdb_src 0 V = clock(time - 1n)
Rckdb ckdb_src ckdb 50
Bcke cke_src 0 V = clock(time - 0.75n)
Rcke cke_src cke 50
Bckeb ckeb_src 0 V = clock(time - 1.25n)
Rckeb ckeb_src ckeb 50

* slicer inputs held at the CTLE's output level and resistance
Vsp sp_src 0 {vcm+a}
Vsn sn_src 0 {vcm-a}
Rsp sp_src sp {ctle_r}
Rsn sn_src sn {ctle_r}

Xload sp sn ckd ckdb cke ckeb den0 den1 den2 den3 don0 don1 don2 don3
+ een0 een1 een2 een3 eon0 eon1 eon2 eon3 clk250 en vddd 0 clock_load

* logic clock input and route, enable route, word outputs
Cl_clk250 clk250 0 30f
Cw_en en 0 20f
Cw_den0 den0 0 5f
Cw_den1 den1 0 5f
Cw_den2 den2 0 5f
Cw_den3 den3 0 5f
Cw_don0 don0 0 5f
Cw_don1 don1 0 5f
Cw_don2 don2 0 5f
Cw_don3 don3 0 5f
Cw_een0 een0 0 5f
Cw_een1 een1 0 5f
Cw_een2 een2 0 5f
Cw_een3 een3 0 5f
Cw_eon0 eon0 0 5f
Cw_eon1 eon1 0 5f
Cw_eon2 eon2 0 5f
Cw_eon3 eon3 0 5f

.options klu
.save v(ckd) v(clk250) v(xload.xdiv.h1) v(xload.xdiv.h2) v(xload.xdiv.t2y) v(xload.xdiv.t2x) v(vddd)

.control
set num_threads=1
let t_start = ramp + settle
let t_stop = t_start + window
let t_end = t_stop + 1n
tran 20p $&t_end
rusage totiter accept rejected time

* Print the process's CPU time, user and system, ahead of the checks that may quit. $$ is
* ngspice's own process, and getconf -a is grepped because ngspice folds a backquoted
* command to lower case.
set cpu_ticks = ( `cut -d ' ' -f 14,15 /proc/$$/stat` `getconf -a | grep -i '^clk_tck '` )
let bench_cpu_s = ($cpu_ticks[1] + $cpu_ticks[2])/$cpu_ticks[4]
echo "bench_cpu_s = $&bench_cpu_s"

* count rises of CKD and clk250 in the window from the sampled waves
let ckd_rises = -1
let clk250_rises = -1
let half = 0.5*v(vddd)[length(v(vddd)) - 1]
let points = length(time)
let later = time[1,points - 1]
let inside = (later ge t_start) and (later lt t_stop)
let ckd_high = v(ckd) gt half
let ckd_up = (ckd_high[1,points - 1] gt ckd_high[0,points - 2]) and inside
let ckd_rises = floor(mean(ckd_up)*length(ckd_up) + 0.5)
let clk250_high = v(clk250) gt half
let clk250_up = (clk250_high[1,points - 1] gt clk250_high[0,points - 2]) and inside
let clk250_rises = floor(mean(clk250_up)*length(clk250_up) + 0.5)
let ckd_expected = floor(window/1n + 0.5)
if ckd_rises ne ckd_expected
  echo "divider: CKD rose $&ckd_rises times in the window, not $&ckd_expected"
  quit 1
end
if clk250_rises < 0
  echo "divider: no clk250 wave"
  quit 1
end
echo "ckd_rises = $&ckd_rises"
echo "clk250_rises = $&clk250_rises"
let clk250_missing = ckd_rises/4 - clk250_rises
echo "clk250_missing = $&clk250_missing"

* clk250 periods against four CKD periods, and its delay from the CKD rise that lowered h1
if clk250_rises < 2
  echo "divider: clk250 rose $&clk250_rises times in the window, so it has no period"
  quit 0
end
let rise_times = vector(clk250_rises)
let delays = vector(clk250_rises)
let n = 1
while n <= clk250_rises
  let edge_time = -1
  meas tran edge_time when v(clk250)=$&half rise=$&n from=$&t_start
  let rise_times[n - 1] = edge_time
  let from = edge_time - 2n
  let h1_fall = -1
  meas tran h1_fall when v(xload.xdiv.h1)=$&half fall=last from=$&from to=$&edge_time
  let from = h1_fall - 1n
  let ckd_rise = -1
  meas tran ckd_rise when v(ckd)=$&half rise=last from=$&from to=$&h1_fall
  if (edge_time < 0) or (h1_fall < 0) or (ckd_rise < 0)
    echo "divider: no h1 fall or CKD rise before clk250 rise $&n"
    quit 1
  end
  let delays[n - 1] = edge_time - ckd_rise
  let n = n + 1
end
let clk250_delay_min_ps = 1e12*vecmin(delays)
let clk250_delay_max_ps = 1e12*vecmax(delays)
let periods = rise_times[1,clk250_rises - 1] - rise_times[0,clk250_rises - 2]
let clk250_period_min_ps = 1e12*vecmin(periods)
let clk250_period_max_ps = 1e12*vecmax(periods)
* Round to 0.01 ps, because a figure of 1e-11 ps would read as one that lost its unit's prefix
let clk250_period_error_ps = floor(100*max(clk250_period_max_ps - 4000, 4000 - clk250_period_min_ps) + 0.5)/100
echo "clk250_delay_min_ps = $&clk250_delay_min_ps"
echo "clk250_delay_max_ps = $&clk250_delay_max_ps"
echo "clk250_period_min_ps = $&clk250_period_min_ps"
echo "clk250_period_max_ps = $&clk250_period_max_ps"
echo "clk250_period_error_ps = $&clk250_period_error_ps"
.endc
.end
