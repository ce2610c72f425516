* jerphi slicer bench: offset, clock to q and power

.param vcm=0.82 ctle_r=400
.param vd=0 history=0 vos=0 overdrive=0 deser_clock=1

* supplies, the slicer on its own for power
Vdd vdd 0 {vdd}
Vsa vdd_sa 0 {vdd}

* CKD and CKDB, 1 GHz rail to rail behind 50 ohm
* The offset search holds CKDB and the load clock low to save time, which leaves the
* first capture transparent, so q still sees its load.
Vck ck_src 0 pulse(0 {vdd} 0.16n 40p 40p 460p 1n)
Rck ck_src ckd 50
Vckb ckb_src 0 pulse({deser_clock*vdd} 0 0.16n 40p 40p 460p 1n)
Rckb ckb_src ckdb 50

* load clock for the deserialiser, 250 MHz
Vckl ckl_src 0 pulse(0 {deser_clock*vdd} 0.36n 40p 40p 1.96n 4n)
Rckl ckl_src ckl 50

* input through the CTLE output resistance
* The first decision sees the history input and the second sees vd. The pulse source
* toggles the data at every falling CKD edge for the timing run.
Vip_dc ip_dc 0 pwl(0 {vcm+(vos+history)/2} 0.66n {vcm+(vos+history)/2} 0.70n {vcm+(vos+vd)/2})
Vin_dc in_dc 0 pwl(0 {vcm-(vos+history)/2} 0.66n {vcm-(vos+history)/2} 0.70n {vcm-(vos+vd)/2})
Vip_ac ip_src ip_dc pulse({-overdrive/2} {overdrive/2} 0.66n 40p 40p 960p 2n)
Vin_ac in_src in_dc pulse({overdrive/2} {-overdrive/2} 0.66n 40p 40p 960p 2n)
Rip ip_src inp {ctle_r}
Rin in_src inn {ctle_r}

* slicer loaded as in the lane, data even
Xsa inp inn ckd q qb vdd_sa 0 strongarm
Xdes q ckdb ckdb ckl q0 q1 q2 q3 vdd 0 deser4

.control
set num_threads=1

* bisect the trip point after each held decision
alterparam deser_clock = 0
let trip_after_low = 0
let trip_after_high = 0
let pass = 0
while pass < 2
  if pass = 0
    alterparam history = -100m
  else
    alterparam history = 100m
  end
  let lo = -60m
  let hi = 60m
  let step = 0
  while step < 10
    let mid = (lo + hi)/2
    alterparam vd = $&mid
    reset
    tran 10p 1.62n
    rusage totiter accept rejected time
    let qv = -99
    let qh = -99
    meas tran qh find v(q) at=0.6n
    meas tran qv find v(q) at=1.6n
    if qv < -1 or qh < -1
      echo "slicer: decision not measured"
      set cpu_ticks = ( `cut -d ' ' -f 14,15 /proc/$$/stat` `getconf -a | grep -i '^clk_tck '` )
      let bench_cpu_s = ($cpu_ticks[1] + $cpu_ticks[2])/$cpu_ticks[4]
      echo "bench_cpu_s = $&bench_cpu_s"
      quit 1
    end
    if pass = 0 and qh > 0.5*v(vdd)[0]
      echo "slicer: history decision not set"
      set cpu_ticks = ( `cut -d ' ' -f 14,15 /proc/$$/stat` `getconf -a | grep -i '^clk_tck '` )
      let bench_cpu_s = ($cpu_ticks[1] + $cpu_ticks[2])/$cpu_ticks[4]
      echo "bench_cpu_s = $&bench_cpu_s"
      quit 1
    end
    if pass = 1 and qh < 0.5*v(vdd)[0]
      echo "slicer: history decision not set"
      set cpu_ticks = ( `cut -d ' ' -f 14,15 /proc/$$/stat` `getconf -a | grep -i '^clk_tck '` )
      let bench_cpu_s = ($cpu_ticks[1] + $cpu_ticks[2])/$cpu_ticks[4]
      echo "bench_cpu_s = $&bench_cpu_s"
      quit 1
    end
    if qv > 0.5*v(vdd)[0]
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let trip = (lo + hi)/2
  if pass = 0
    let trip_after_low = trip
  else
    let trip_after_high = trip
  end
  echo "slicer: trip point after held decision $&pass is $&trip V"
  let pass = pass + 1
end
let offset_mv = 500*(trip_after_low + trip_after_high)
let hysteresis_mv = 1000*(trip_after_low - trip_after_high)
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* time the decisions with 20 mV about the offset
let vos_value = offset_mv/1000
alterparam vd = 0
alterparam history = 0
alterparam vos = $&vos_value
alterparam overdrive = 20m
alterparam deser_clock = 1
reset
* Start from zero: with the clocks held high the deserialiser's keepers make latches
* whose operating point failed in 3 of the 30 mismatch samples at tt. Sample 2 gives the
* same figures either way.
tran 5p 6.7n 0 5p uic
rusage totiter accept rejected time
let t_ck_rise = -99
let t_ck_fall = -99
let t_rise = -99
let t_fall = -99
meas tran t_ck_rise when v(ckd)=0.6 rise=6
meas tran t_rise when v(q)=0.6 rise=1 from=5.1n
meas tran t_ck_fall when v(ckd)=0.6 rise=7
meas tran t_fall when v(q)=0.6 fall=1 from=6.1n
if t_rise < -1 or t_fall < -1 or t_ck_rise < -1 or t_ck_fall < -1
  echo "slicer: q did not follow the data"
  set cpu_ticks = ( `cut -d ' ' -f 14,15 /proc/$$/stat` `getconf -a | grep -i '^clk_tck '` )
  let bench_cpu_s = ($cpu_ticks[1] + $cpu_ticks[2])/$cpu_ticks[4]
  echo "bench_cpu_s = $&bench_cpu_s"
  quit 1
end
let rise_ps = 1e12*(t_rise - t_ck_rise)
let fall_ps = 1e12*(t_fall - t_ck_fall)
let clk_to_q_ps = max(rise_ps, fall_ps)
echo "clk_to_q_rise_ps = $&rise_ps"
echo "clk_to_q_fall_ps = $&fall_ps"
echo "clk_to_q_ps = $&clk_to_q_ps"

* kickback on the inputs during a decision
let cm_in = (v(inp) + v(inn))/2
let diff_in = v(inp) - v(inn)
let cm_before = 0
let cm_low = 0
let diff_before = 0
let diff_low = 0
let diff_high = 0
meas tran cm_before find cm_in at=5.15n
meas tran cm_low min cm_in from=5.15n to=5.65n
meas tran diff_before find diff_in at=5.15n
meas tran diff_low min diff_in from=5.15n to=5.65n
meas tran diff_high max diff_in from=5.15n to=5.65n
let kick_cm_mv = 1000*(cm_before - cm_low)
let kick_diff_mv = 1000*max(diff_high - diff_before, diff_before - diff_low)
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_diff_mv = $&kick_diff_mv"

* average slicer power over four decisions
let i_sa = 0
meas tran i_sa avg i(vsa) from=2.68n to=6.68n
let power_uw = -1e6*i_sa*v(vdd)[0]
echo "power_uw = $&power_uw"

* Print the process's CPU time, user and system. $$ is ngspice's own process, and getconf -a
* is grepped because ngspice folds a backquoted command to lower case.
set cpu_ticks = ( `cut -d ' ' -f 14,15 /proc/$$/stat` `getconf -a | grep -i '^clk_tck '` )
let bench_cpu_s = ($cpu_ticks[1] + $cpu_ticks[2])/$cpu_ticks[4]
echo "bench_cpu_s = $&bench_cpu_s"
.endc
.end
