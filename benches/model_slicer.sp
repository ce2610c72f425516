* Model parameters: slicer offset, sampling instant and integration time
.include "@HEADER@"
.include "@NETLIST@"

.param vcm=0.82 ctle_r=400
.param vd=0 history=0 vos=0 step_at=1.18n step_mv=0

Vdd vdd 0 {vdd}

* clock behind 50 ohm: a history decision at 0.16 ns, the measured one at 1.16 ns
Vck ck_src 0 pulse(0 {vdd} 0.16n 40p 40p 460p 1n)
Rck ck_src ck 50

* Input through the CTLE output resistance. The history level holds for the first
* decision, then vd, then a step of step_mv about the offset at step_at.
Vip_dc ip_dc 0 pwl(0 {vcm+(vos+history)/2} 0.66n {vcm+(vos+history)/2} 0.70n {vcm+(vos+vd)/2})
Vin_dc in_dc 0 pwl(0 {vcm-(vos+history)/2} 0.66n {vcm-(vos+history)/2} 0.70n {vcm-(vos+vd)/2})
Vip_st ip_src ip_dc pwl(0 {-step_mv/2000} {step_at-10p} {-step_mv/2000} {step_at+10p} {step_mv/2000})
Vin_st in_src in_dc pwl(0 {step_mv/2000} {step_at-10p} {step_mv/2000} {step_at+10p} {-step_mv/2000})
Rip ip_src inp {ctle_r}
Rin in_src inn {ctle_r}

* route and the other three slicers' inputs
Cw_inp inp 0 20f
Cw_inn inn 0 20f
Xo1 inp inn 0 qo1 qbo1 vdd 0 strongarm
Xo2 inp inn 0 qo2 qbo2 vdd 0 strongarm
Xo3 inp inn 0 qo3 qbo3 vdd 0 strongarm

* slicer under test, its deserialiser input as a load
Xsa inp inn ck q qb vdd 0 strongarm
Cq q 0 5f
Cqb qb 0 5f

.control
set num_threads=1

* Vectors set between runs must live in the const plot, so make them before the first run
let vos_value = 0
let early = 0
let late = 0
let from = 0

* bisect the trip point after each held decision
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
  while step < 9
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
      echo "model_slicer: decision not measured"
      quit 1
    end
    if pass = 0 and qh > 0.5*v(vdd)[0]
      echo "model_slicer: history decision not set"
      quit 1
    end
    if pass = 1 and qh < 0.5*v(vdd)[0]
      echo "model_slicer: history decision not set"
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
  let pass = pass + 1
end
let offset_mv = 500*(trip_after_low + trip_after_high)
echo "slicer_offset_mv = $&offset_mv"

* bisect the time of a 20 mV step about the offset that the slicer just sees
let vos_value = offset_mv/1000
alterparam vos = $&vos_value
alterparam history = 0
alterparam vd = 0
alterparam step_mv = 20
let early = 1.00e-9
let late = 1.36e-9
let step = 0
while step < 9
  let mid = (early + late)/2
  alterparam step_at = $&mid
  reset
  tran 2p 1.62n
  rusage totiter accept rejected time
  let qv = -99
  meas tran qv find v(q) at=1.6n
  if qv < -1
    echo "model_slicer: decision not measured"
    quit 1
  end
  if qv > 0.5*v(vdd)[0]
    let early = mid
  else
    let late = mid
  end
  let step = step + 1
end

* sampling instant: the step's crossing at the pins against the clock's mid-swing
let mid = (early + late)/2
alterparam step_at = $&mid
reset
tran 2p 1.62n
rusage totiter accept rejected time
let vin = v(inp) - v(inn) - vos_value
let latch_cm = (v(xsa.sb) + v(xsa.rb))/2
let half = 0.5*v(vdd)[0]
let regen = v(vdd)[0] - 0.4
let t_ck = -99
let t_in = -99
let t_regen = -99
let from = mid - 30p
meas tran t_ck when v(ck)=half rise=2
meas tran t_in when vin=0 rise=1 from=$&from
meas tran t_regen when latch_cm=regen fall=1 from=1.1n
if t_ck < 0 or t_in < 0 or t_regen < 0
  echo "model_slicer: sampling instant not measured"
  quit 1
end
let aperture_ps = 1e12*(t_in - t_ck)
let integration_ps = 1e12*(t_regen - t_ck)
echo "slicer_aperture_ps = $&aperture_ps"
echo "slicer_integration_ps = $&integration_ps"
.endc
.end
