* jerphi deserialiser bench: capture margins

.param vcm=0.82 ctle_r=400 a=10m

* supplies, the deserialisers and the divider on their own for power
Vdd vdd 0 {vdd}
Vdd_des vdd_des 0 {vdd}
Vdd_div vdd_div 0 {vdd}

* CKD and CKDB, 1 GHz rail to rail behind 50 ohm, 40 ps edges
Vck ck_src 0 pulse(0 {vdd} 0.46n 40p 40p 460p 1n)
Rck ck_src ckd 50
Vckb ckb_src 0 pulse({vdd} 0 0.46n 40p 40p 460p 1n)
Rckb ckb_src ckdb 50

* PRBS7 at 2 Gb/s, 20 mV differential, bit centres on the clock edges
Vip ip_src 0 pwl(0 {vcm-a} 2.71n {vcm-a} 2.75n {vcm+a} 3.71n {vcm+a} 3.75n {vcm-a} 5.71n {vcm-a} 5.75n {vcm+a} 6.21n {vcm+a} 6.25n {vcm-a} 6.71n {vcm-a} 6.75n {vcm+a} 7.21n {vcm+a} 7.25n {vcm-a} 8.71n {vcm-a} 8.75n {vcm+a} 10.71n {vcm+a} 10.75n {vcm-a} 11.71n {vcm-a} 11.75n {vcm+a} 12.21n {vcm+a} 12.25n {vcm-a} 13.71n {vcm-a} 13.75n {vcm+a} 14.21n {vcm+a} 14.25n {vcm-a} 14.71n {vcm-a} 14.75n {vcm+a} 15.71n {vcm+a} 15.75n {vcm-a} 16.71n {vcm-a} 16.75n {vcm+a} 18.21n {vcm+a} 18.25n {vcm-a} 18.71n {vcm-a} 18.75n {vcm+a} 19.21n {vcm+a} 19.25n {vcm-a} 19.71n {vcm-a} 19.75n {vcm+a} 20.21n {vcm+a} 20.25n {vcm-a} 21.21n {vcm-a} 21.25n {vcm+a} 23.71n {vcm+a} 23.75n {vcm-a} 24.21n {vcm-a} 24.25n {vcm+a} 24.71n {vcm+a} 24.75n {vcm-a} 26.71n {vcm-a} 26.75n {vcm+a})
Vin in_src 0 pwl(0 {vcm+a} 2.71n {vcm+a} 2.75n {vcm-a} 3.71n {vcm-a} 3.75n {vcm+a} 5.71n {vcm+a} 5.75n {vcm-a} 6.21n {vcm-a} 6.25n {vcm+a} 6.71n {vcm+a} 6.75n {vcm-a} 7.21n {vcm-a} 7.25n {vcm+a} 8.71n {vcm+a} 8.75n {vcm-a} 10.71n {vcm-a} 10.75n {vcm+a} 11.71n {vcm+a} 11.75n {vcm-a} 12.21n {vcm-a} 12.25n {vcm+a} 13.71n {vcm+a} 13.75n {vcm-a} 14.21n {vcm-a} 14.25n {vcm+a} 14.71n {vcm+a} 14.75n {vcm-a} 15.71n {vcm-a} 15.75n {vcm+a} 16.71n {vcm+a} 16.75n {vcm-a} 18.21n {vcm-a} 18.25n {vcm+a} 18.71n {vcm+a} 18.75n {vcm-a} 19.21n {vcm-a} 19.25n {vcm+a} 19.71n {vcm+a} 19.75n {vcm-a} 20.21n {vcm-a} 20.25n {vcm+a} 21.21n {vcm+a} 21.25n {vcm-a} 23.71n {vcm-a} 23.75n {vcm+a} 24.21n {vcm+a} 24.25n {vcm-a} 24.71n {vcm-a} 24.75n {vcm+a} 26.71n {vcm+a} 26.75n {vcm-a})
Rip ip_src inp {ctle_r}
Rin in_src inn {ctle_r}

* data even and data odd slicers
Xsa_even inp inn ckd q_even qb_even vdd 0 strongarm
Xsa_odd inp inn ckdb q_odd qb_odd vdd 0 strongarm

* deserialisers, first capture on the opposite clock
Xeven q_even ckdb ckdb clk250b de0 de1 de2 de3 vdd_des 0 deser4
Xodd q_odd ckd ckdb clk250b do0 do1 do2 do3 vdd_des 0 deser4

* divider from CKD
Xdiv ckd clk250 clk250b en vdd_div 0 clock_divider
* enable route and the data interpolator's enable latch input
Cw_en en 0 20f
XLN_en 0 en 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLP_en vdd_div en vdd_div vdd_div sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* loads: lane probes, the logic clock, and the two edge deserialisers not placed here
Cp_de0 de0 0 10f
Cp_de1 de1 0 10f
Cp_de2 de2 0 10f
Cp_de3 de3 0 10f
Cp_do0 do0 0 10f
Cp_do1 do1 0 10f
Cp_do2 do2 0 10f
Cp_do3 do3 0 10f
Cl_logic clk250 0 20f
Cl_edge clk250b 0 30f

.control
set num_threads=1
tran 5p 27.5n
rusage totiter accept rejected time
let half = 0.5*v(vdd)[0]
let f0_margin_ps = 1e6
let f0_hold_ps = 1e6
let s1_margin_ps = 1e6
let s1_hold_ps = 1e6
let shift_margin_ps = 1e6
let shift_hold_ps = 1e6
let load_margin_ps = 1e6
let load_hold_ps = 1e6
let captures = 0
let setups = vector(18)*0
let holds = vector(18)*0

* first capture, data odd, on CKD
let n = 1
while n <= 27
  let tc = -99
  meas tran tc when v(ckd)=$&half rise=$&n
  if tc > 3n
    let from = tc - 1n
    let until = tc + 1n
    let td = -99
    meas tran td when v(q_odd)=$&half cross=last from=$&from to=$&tc
    if td > 0
      let f0_margin_ps = min(f0_margin_ps, 1e12*(tc - td))
      let captures = captures + 1
      let setups[0] = setups[0] + 1
    end
    let td = -99
    meas tran td when v(q_odd)=$&half cross=1 from=$&tc to=$&until
    if td > 0
      let f0_hold_ps = min(f0_hold_ps, 1e12*(td - tc))
      let holds[0] = holds[0] + 1
    end
  end
  let n = n + 1
end

* first capture, data even, and the shift stages on CKDB
let n = 1
while n <= 27
  let tc = -99
  meas tran tc when v(ckdb)=$&half rise=$&n
  if tc > 3n
    let from = tc - 1n
    let until = tc + 1n
    let td = -99
    meas tran td when v(q_even)=$&half cross=last from=$&from to=$&tc
    if td > 0
      let f0_margin_ps = min(f0_margin_ps, 1e12*(tc - td))
      let captures = captures + 1
      let setups[1] = setups[1] + 1
    end
    let td = -99
    meas tran td when v(q_even)=$&half cross=1 from=$&tc to=$&until
    if td > 0
      let f0_hold_ps = min(f0_hold_ps, 1e12*(td - tc))
      let holds[1] = holds[1] + 1
    end
    let slot = 2
    * the first shift stage is timed at its master's dynamic node: in the
    * lane at ss its input line crossed mid-supply in time while this node
    * had not yet been charged, so the input alone hides a late master
    foreach node xeven.s1x xodd.s1x
      let td = -99
      meas tran td when v($node)=$&half cross=last from=$&from to=$&tc
      if td > 0
        let s1_margin_ps = min(s1_margin_ps, 1e12*(tc - td))
        let captures = captures + 1
        let setups[$&slot] = setups[$&slot] + 1
      end
      let td = -99
      meas tran td when v($node)=$&half cross=1 from=$&tc to=$&until
      if td > 0
        let s1_hold_ps = min(s1_hold_ps, 1e12*(td - tc))
        let holds[$&slot] = holds[$&slot] + 1
      end
      let slot = slot + 1
    end
    foreach node xeven.s1 xeven.s2 xeven.s3 xodd.s1 xodd.s2 xodd.s3
      let td = -99
      meas tran td when v($node)=$&half cross=last from=$&from to=$&tc
      if td > 0
        let shift_margin_ps = min(shift_margin_ps, 1e12*(tc - td))
        let captures = captures + 1
        let setups[$&slot] = setups[$&slot] + 1
      end
      let td = -99
      meas tran td when v($node)=$&half cross=1 from=$&tc to=$&until
      if td > 0
        let shift_hold_ps = min(shift_hold_ps, 1e12*(td - tc))
        let holds[$&slot] = holds[$&slot] + 1
      end
      let slot = slot + 1
    end
  end
  let n = n + 1
end

* load rank on clk250b
let n = 1
while n <= 7
  let tc = -99
  meas tran tc when v(clk250b)=$&half rise=$&n
  if tc > 3n
    let from = tc - 1n
    let until = tc + 1n
    let slot = 10
    foreach node xeven.s1 xeven.s2 xeven.s3 xeven.s4 xodd.s1 xodd.s2 xodd.s3 xodd.s4
      let td = -99
      meas tran td when v($node)=$&half cross=last from=$&from to=$&tc
      if td > 0
        let load_margin_ps = min(load_margin_ps, 1e12*(tc - td))
        let captures = captures + 1
        let setups[$&slot] = setups[$&slot] + 1
      end
      let td = -99
      meas tran td when v($node)=$&half cross=1 from=$&tc to=$&until
      if td > 0
        let load_hold_ps = min(load_hold_ps, 1e12*(td - tc))
        let holds[$&slot] = holds[$&slot] + 1
      end
      let slot = slot + 1
    end
  end
  let n = n + 1
end

* Print the process's CPU time, user and system, ahead of the checks that may quit. $$ is
* ngspice's own process, and getconf -a is grepped because ngspice folds a backquoted
* command to lower case.
set cpu_ticks = ( `cut -d ' ' -f 14,15 /proc/$$/stat` `getconf -a | grep -i '^clk_tck '` )
let bench_cpu_s = ($cpu_ticks[1] + $cpu_ticks[2])/$cpu_ticks[4]
echo "bench_cpu_s = $&bench_cpu_s"

* report the worst of each
if vecmin(setups) < 1
  echo "deser: a data node saw no data change before any capture"
  quit 1
end
if vecmin(holds) < 1
  echo "deser: a data node saw no data change after any capture"
  quit 1
end
echo "captures = $&captures"
echo "f0_margin_ps = $&f0_margin_ps"
echo "f0_hold_ps = $&f0_hold_ps"
echo "s1_margin_ps = $&s1_margin_ps"
echo "s1_hold_ps = $&s1_hold_ps"
echo "shift_margin_ps = $&shift_margin_ps"
echo "shift_hold_ps = $&shift_hold_ps"
echo "load_margin_ps = $&load_margin_ps"
echo "load_hold_ps = $&load_hold_ps"

* average power over six words
let i_des = 0
let i_div = 0
meas tran i_des avg i(vdd_des) from=3.48n to=27.48n
meas tran i_div avg i(vdd_div) from=3.48n to=27.48n
let deser_power_uw = -0.5e6*i_des*v(vdd)[0]
let divider_power_uw = -1e6*i_div*v(vdd)[0]
echo "deser_power_uw = $&deser_power_uw"
echo "divider_power_uw = $&divider_power_uw"

.endc
.end
