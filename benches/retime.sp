* pi_retime bench

* power the cell on its own supply
Vdd vdd 0 {vdd}
Vdd_dut vdd_dut 0 {vdd}

* drive ck from an inverter behind 50 ohm
Vck ck_src 0 pulse(0 {vdd} 0.2n 60p 60p 440p 1n)
Rck ck_src ck_in 50
XMP_ck ck ck_in vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN_ck ck ck_in 0 0 sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Cck ck 0 5f

* drive reset and the code bus through inverters
* The sources carry the complement of each bit, which the inverters restore.
Vrst rst_src 0 pwl(0 {vdd} 3.3000n {vdd} 3.3500n 0)
Vg0 g0_src 0 pwl(0.0000n 0 2.4000n 0 2.4500n vdd 7.5700n vdd 7.6200n 0 10.4200n 0 10.4700n vdd 14.0700n vdd 14.1200n 0 16.7200n 0 16.7700n vdd 22.1200n vdd 22.1700n 0 24.9700n 0 25.0200n vdd 28.6200n vdd 28.6700n 0 31.2700n 0 31.3200n vdd 34.4700n vdd 34.5200n 0 37.9000n 0 37.9500n vdd 39.7780n vdd 39.8280n 0 39.9000n 0 39.9500n vdd 41.7940n vdd 41.8440n 0 41.9000n 0 41.9500n vdd 43.8100n vdd 43.8600n 0 43.9000n 0 43.9500n vdd 45.8260n vdd 45.8760n 0)
Vg1 g1_src 0 pwl(0.0000n 0 2.4000n 0 2.4500n vdd 8.7200n vdd 8.7700n 0 15.5200n 0 15.5700n vdd 23.2700n vdd 23.3200n 0 30.0700n 0 30.1200n vdd 39.7800n vdd 39.8300n 0 39.9000n 0 39.9500n vdd 41.7960n vdd 41.8460n 0 41.9000n 0 41.9500n vdd 43.8120n vdd 43.8620n 0 43.9000n 0 43.9500n vdd 45.8280n vdd 45.8780n 0)
Vg2 g2_src 0 pwl(0.0000n 0 2.4000n 0 2.4500n vdd 11.4700n vdd 11.5200n 0 26.0200n 0 26.0700n vdd 39.7820n vdd 39.8320n 0 39.9000n 0 39.9500n vdd 41.7980n vdd 41.8480n 0 41.9000n 0 41.9500n vdd 43.8140n vdd 43.8640n 0 43.9000n 0 43.9500n vdd 45.8300n vdd 45.8800n 0)
Vg3 g3_src 0 pwl(0.0000n vdd 18.6200n vdd 18.6700n 0 19.9200n 0 19.9700n vdd 33.1700n vdd 33.2200n 0 37.9000n 0 37.9500n vdd 39.7840n vdd 39.8340n 0 39.9000n 0 39.9500n vdd 41.8000n vdd 41.8500n 0 41.9000n 0 41.9500n vdd 43.8160n vdd 43.8660n 0 43.9000n 0 43.9500n vdd 45.8320n vdd 45.8820n 0)
Vm0 m0_src 0 pwl(0.0000n 0 2.4000n 0 2.4500n vdd 18.6200n vdd 18.6700n 0 19.9200n 0 19.9700n vdd 39.7860n vdd 39.8360n 0 39.9000n 0 39.9500n vdd 41.8020n vdd 41.8520n 0 41.9000n 0 41.9500n vdd 43.8180n vdd 43.8680n 0 43.9000n 0 43.9500n vdd 45.8340n vdd 45.8840n 0)
Vm1 m1_src 0 pwl(0.0000n 0 2.4000n 0 2.4500n vdd 39.7880n vdd 39.8380n 0 39.9000n 0 39.9500n vdd 41.8040n vdd 41.8540n 0 41.9000n 0 41.9500n vdd 43.8200n vdd 43.8700n 0 43.9000n 0 43.9500n vdd 45.8360n vdd 45.8860n 0)
Vm2 m2_src 0 pwl(0.0000n 0 2.4000n 0 2.4500n vdd 33.1700n vdd 33.2200n 0 37.9000n 0 37.9500n vdd 39.7900n vdd 39.8400n 0 39.9000n 0 39.9500n vdd 41.8060n vdd 41.8560n 0 41.9000n 0 41.9500n vdd 43.8220n vdd 43.8720n 0 43.9000n 0 43.9500n vdd 45.8380n vdd 45.8880n 0)
Vm3 m3_src 0 pwl(0.0000n 0 11.4700n 0 11.5200n vdd 26.0200n vdd 26.0700n 0 37.9000n 0 37.9500n vdd 39.7920n vdd 39.8420n 0 39.9000n 0 39.9500n vdd 41.8080n vdd 41.8580n 0 41.9000n 0 41.9500n vdd 43.8240n vdd 43.8740n 0 43.9000n 0 43.9500n vdd 45.8400n vdd 45.8900n 0)
XMP_rst rst_n rst_src vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN_rst rst_n rst_src 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_g0 g0 g0_src vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN_g0 g0 g0_src 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_g1 g1 g1_src vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN_g1 g1 g1_src 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_g2 g2 g2_src vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN_g2 g2 g2_src 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_g3 g3 g3_src vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN_g3 g3 g3_src 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_m0 m0 m0_src vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN_m0 m0 m0_src 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_m1 m1 m1_src vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN_m1 m1 m1_src 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_m2 m2 m2_src vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN_m2 m2 m2_src 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_m3 m3 m3_src vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN_m3 m3 m3_src 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* device under test
Xdut g0 g1 g2 g3 m0 m1 m2 m3 ck rst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mx0 mxb0 mx1 mxb1 mx2 mxb2 mx3 mxb3 vdd_dut 0 pi_retime

* load with selector and mux inputs plus wire
XMP_l0 lo0 sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_l0 lo0 sel0 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw0 sel0 0 5f
XMP_l1 lo1 sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_l1 lo1 sel1 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw1 sel1 0 5f
XMP_l2 lo2 sel2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_l2 lo2 sel2 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw2 sel2 0 5f
XMP_l3 lo3 sel3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_l3 lo3 sel3 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw3 sel3 0 5f
XMP_l4 lo4 sel4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_l4 lo4 sel4 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw4 sel4 0 5f
XMP_l5 lo5 sel5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_l5 lo5 sel5 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw5 sel5 0 5f
XMP_l6 lo6 sel6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_l6 lo6 sel6 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw6 sel6 0 5f
XMP_l7 lo7 sel7 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_l7 lo7 sel7 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw7 sel7 0 5f
XMP_l8 lo8 sel8 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_l8 lo8 sel8 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw8 sel8 0 5f
XMP_l9 lo9 sel9 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_l9 lo9 sel9 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw9 sel9 0 5f
XMP_l10 lo10 sel10 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_l10 lo10 sel10 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw10 sel10 0 5f
XMP_l11 lo11 sel11 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_l11 lo11 sel11 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw11 sel11 0 5f
XMP_l12 lo12 sel12 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_l12 lo12 sel12 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw12 sel12 0 5f
XMP_l13 lo13 sel13 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_l13 lo13 sel13 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw13 sel13 0 5f
XMP_l14 lo14 sel14 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_l14 lo14 sel14 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw14 sel14 0 5f
XMP_l15 lo15 sel15 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_l15 lo15 sel15 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw15 sel15 0 5f
XMP_lmx0 lomx0 mx0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMN_lmx0 lomx0 mx0 0 0 sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
Cwmx0 mx0 0 4f
XMP_lmxb0 lomxb0 mxb0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMN_lmxb0 lomxb0 mxb0 0 0 sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
Cwmxb0 mxb0 0 4f
XMP_lmx1 lomx1 mx1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMN_lmx1 lomx1 mx1 0 0 sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
Cwmx1 mx1 0 4f
XMP_lmxb1 lomxb1 mxb1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMN_lmxb1 lomxb1 mxb1 0 0 sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
Cwmxb1 mxb1 0 4f
XMP_lmx2 lomx2 mx2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMN_lmx2 lomx2 mx2 0 0 sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
Cwmx2 mx2 0 4f
XMP_lmxb2 lomxb2 mxb2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMN_lmxb2 lomxb2 mxb2 0 0 sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
Cwmxb2 mxb2 0 4f
XMP_lmx3 lomx3 mx3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMN_lmx3 lomx3 mx3 0 0 sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
Cwmx3 mx3 0 4f
XMP_lmxb3 lomxb3 mxb3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMN_lmxb3 lomxb3 mxb3 0 0 sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
Cwmxb3 mxb3 0 4f

.tran 2p 47.000n

.control
run
let vs = v(vdd)[0]
let half = vs / 2
let vlow = 0.1 * vs
let vhigh = 0.9 * vs
meas tran tck0 when v(ck)=$&half rise=1

* check the reset state with the clock running
echo checking reset
let lowmax = 0
let highmin = vs
foreach line sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 mx0 mx1 mx2 mxb3
  let level = vs
  meas tran level max v($line) from=0.2n to=3.300n
  if level > lowmax
    let lowmax = level
  end
end
foreach line sel0 mx3 mxb0 mxb1 mxb2
  let level = 0
  meas tran level min v($line) from=0.2n to=3.300n
  if level < highmin
    let highmin = level
  end
end
let reset_ok = 0
if lowmax < vlow
  if highmin > vhigh
    let reset_ok = 1
  end
end

* time every output move from the last rising edge of ck
echo timing output moves
let dmin = 1
let dmax = -1
let moves = 0
foreach line sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 mx0 mx1 mx2 mx3 mxb0 mxb1 mxb2 mxb3
  let n = 1
  while n < 40
    let tc = -1
    meas tran tc when v($line)=$&half cross=$&n from=4.570n to=37.470n
    if tc < 0
      break
    end
    let idx = floor((tc - tck0) / 1n) + 1
    let tr = -1
    meas tran tr when v(ck)=$&half rise=$&idx
    if tr < 0
      let dmin = -1
      break
    end
    let delay = tc - tr
    if delay < dmin
      let dmin = delay
    end
    if delay > dmax
      let dmax = delay
    end
    let moves = moves + 1
    let n = n + 1
  end
end

* time the latch inputs against the closing edge
echo timing latch inputs
let dmin_in = 1
let dmax_in = -1
foreach line sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d m0_n m1_n m2_n m3_n m0_p m1_p m2_p m3_p
  let n = 1
  while n < 40
    let tc = -1
    meas tran tc when v(xdut.$line)=$&half cross=$&n from=4.570n to=37.470n
    if tc < 0
      break
    end
    let idx = floor((tc - tck0) / 1n) + 1
    let tr = -1
    meas tran tr when v(xdut.ckb)=$&half fall=$&idx
    if tr < 0
      let dmin_in = -1
      break
    end
    let delay = tc - tr
    if delay < dmin_in
      let dmin_in = delay
    end
    let delay = tc - tck0 - (idx - 1) * 1n
    if delay > dmax_in
      let dmax_in = delay
    end
    let n = n + 1
  end
end

* follow the code walk, sampling once a cycle
echo following the code walk
compose ek values 0 1 2 3 4 5 6 7 8 7 6 5 4 3 2 1 0 15 14
compose em values 8 8 8 8 0 0 0 0 1 0 0 0 0 8 8 8 8 12 12
compose weight values 1 2 4 8
let nstep = 18
let step = 0
let bad = 0
let split = 0
let first = 1
let prevsel = -1
let prevmx = -1
let t = tck0 + (floor((4.570n - tck0) / 1n) + 1) * 1n + 0.25n
while t < 37.470n
  let count = 0
  let selidx = -1
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(sel$k) at=$&t
    if level > half
      let count = count + 1
      let selidx = $k
    end
  end
  if abs(count - 1) > 0.5
    let bad = bad + 1
  end
  let mxv = 0
  foreach s 0 1 2 3
    meas tran level find v(mx$s) at=$&t
    meas tran levelb find v(mxb$s) at=$&t
    let bitv = 0
    if level > half
      let bitv = 1
    end
    let bitb = 0
    if levelb > half
      let bitb = 1
    end
    if bitv = bitb
      let bad = bad + 1
    end
    let mxv = mxv + bitv * weight[$s]
  end
  if first = 1
    if abs(selidx - ek[0]) + abs(mxv - em[0]) > 0.5
      let bad = bad + 1
    end
    let first = 0
  else
    if abs(selidx - prevsel) + abs(mxv - prevmx) > 0.5
      let mxchange = 0
      foreach s 0 1 2 3
        if abs(floor(mxv / weight[$s]) - 2 * floor(mxv / weight[$s] / 2) - floor(prevmx / weight[$s]) + 2 * floor(prevmx / weight[$s] / 2)) > 0.5
          let mxchange = mxchange + 1
        end
      end
      if mxchange > 1
        let bad = bad + 1
      end
      if step >= nstep
        let bad = bad + 1
      else
        let next = step + 1
        if abs(selidx - ek[next]) + abs(mxv - em[next]) < 0.5
          let step = next
        else
          let selok = 0
          if abs(selidx - ek[next]) < 0.5
            let selok = 1
          end
          if abs(selidx - ek[step]) < 0.5
            let selok = 1
          end
          let mxok = 0
          if abs(mxv - em[next]) < 0.5
            let mxok = 1
          end
          if abs(mxv - em[step]) < 0.5
            let mxok = 1
          end
          if selok * mxok > 0.5
            let split = split + 1
          else
            let bad = bad + 1
          end
        end
      end
    end
  end
  let prevsel = selidx
  let prevmx = mxv
  let t = t + 1n
end
let step_ok = 0
if bad = 0
  if step = nstep
    let step_ok = 1
  end
end

* measure supply power over the walk
meas tran idd avg i(Vdd_dut) from=4.570n to=37.470n
let power_uw = -idd * vs * 1e6

* time rank A settling for bus edges near the clock edge
echo checking rank A settling
let worst = 0
let captured = 0
foreach cycle 39 41 43 45
  let edge = tck0 + floor(($cycle * 1n - tck0) / 1n + 1) * 1n
  foreach bit g0 g1 g2 g3 m0 m1 m2 m3
    let tend = edge + 0.9n
    meas tran before find v(xdut.a_$bit) at=$&edge
    meas tran after find v(xdut.a_$bit) at=$&tend
    let level = vlow
    if after > half
      let level = vhigh
    end
    if abs(after - before) > half
      let captured = captured + 1
    end
    let tl = -1
    meas tran tl when v(xdut.a_$bit)=$&level cross=last from=$&edge to=$&tend
    let settle = 0
    if tl > 0
      let settle = tl - edge
    end
    echo settle $cycle $bit $&settle
    if settle > worst
      let worst = settle
    end
  end
end

let out_delay_min_ps = dmin * 1e12
let out_delay_max_ps = dmax * 1e12
let rank_a_resolve_ps = worst * 1e12
let hold_margin_ps = dmin_in * 1e12
let decode_settle_ps = dmax_in * 1e12
echo out_delay_min_ps = $&out_delay_min_ps
echo out_delay_max_ps = $&out_delay_max_ps
echo output_moves = $&moves
echo hold_margin_ps = $&hold_margin_ps
echo decode_settle_ps = $&decode_settle_ps
echo reset_ok = $&reset_ok
echo step_ok = $&step_ok
echo code_steps = $&step
echo split_steps = $&split
echo power_uw = $&power_uw
echo rank_a_resolve_ps = $&rank_a_resolve_ps
echo rank_a_captured = $&captured
.endc

.end
