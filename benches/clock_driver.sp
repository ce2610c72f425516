* jerphi clock driver bench: duty-cycle corrector

.param pw=466p rlev={vdd}
.param release=30n tstep=160n

* supplies, each driver on its own for power
Vdd vdd 0 {vdd}
Vdd_d vdd_d 0 {vdd}
Vdd_e vdd_e 0 {vdd}

* 1 GHz source behind 50 ohm, one code (31.25 ps) late after tstep
Va src_a 0 pulse(0 {vdd} 0.2n 50p 50p {pw-50p} 1n {tstep/1n})
Vb src src_a pulse(0 {vdd} {0.2n+tstep+31.25p} 50p 50p {pw-50p} 1n)
Rs_d src g_d 50
Rs_e src g_e 50

* selector output stand-ins: the NAND stage, then the output stage into the driver input
XPG_d h_d g_d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNG_d h_d g_d 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
Ch_d h_d 0 10f
XPO_d in_d h_d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNO_d in_d h_d 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
Cw_in_d in_d 0 3f
XPG_e h_e g_e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNG_e h_e g_e 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
Ch_e h_e 0 10f
XPO_e in_e h_e vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNO_e in_e h_e 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
Cw_in_e in_e 0 3f

* reset through a bench inverter, released at 30 ns
Vrst rst_src 0 pwl(0 {rlev} {release} {rlev} {release+50p} 0)
XPR rst_n rst_src vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR rst_n rst_src 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* data and edge drivers
Xd in_d ck_d ckb_d ckr_d rst_n vdd_d 0 clock_driver
Xe in_e ck_e ckb_e ckr_e rst_n vdd_e 0 clock_driver

* CKD: slicer, two first captures, divider, balance load, wire
* The whole clock load would cost this bench about ten times its run time and its operating
* point, so its pins stand here as gate loads of the same widths beside the balance cell.
XLN_ck_d 0 ck_d 0 0 sg13_lv_nmos w=15.1u l=0.13u ng=2 as=2.567p ad=2.567p ps=15.78u pd=15.78u
XLP_ck_d vdd ck_d vdd vdd sg13_lv_pmos w=6.3u l=0.13u ng=1 as=2.142p ad=2.142p ps=13.28u pd=13.28u
Xbal_d ck_d vdd 0 clock_balance
Cw_ck_d ck_d 0 15f
* CKDB: slicer, two first captures, the shift stages of four deserialisers, wire
XLN_ckb_d 0 ckb_d 0 0 sg13_lv_nmos w=38u l=0.13u ng=4 as=3.23p ad=3.23p ps=19.68u pd=19.68u
XLP_ckb_d vdd ckb_d vdd vdd sg13_lv_pmos w=22.8u l=0.13u ng=3 as=2.584p ad=2.584p ps=15.88u pd=15.88u
Cw_ckb_d ckb_d 0 20f
* CKE and CKEB: one slicer each, wire
XLN_ck_e 0 ck_e 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLP_ck_e vdd ck_e vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Cw_ck_e ck_e 0 10f
XLN_ckb_e 0 ckb_e 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLP_ckb_e vdd ckb_e vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Cw_ckb_e ckb_e 0 10f
* retime clock pins and wire
XLN_ckr_d 0 ckr_d 0 0 sg13_lv_nmos w=9.7u l=0.13u ng=1 as=3.298p ad=3.298p ps=20.08u pd=20.08u
XLP_ckr_d vdd ckr_d vdd vdd sg13_lv_pmos w=25u l=0.13u ng=3 as=2.833p ad=2.833p ps=17.35u pd=17.35u
Cw_ckr_d ckr_d 0 8f
XLN_ckr_e 0 ckr_e 0 0 sg13_lv_nmos w=9.7u l=0.13u ng=1 as=3.298p ad=3.298p ps=20.08u pd=20.08u
XLP_ckr_e vdd ckr_e vdd vdd sg13_lv_pmos w=25u l=0.13u ng=3 as=2.833p ad=2.833p ps=17.35u pd=17.35u
Cw_ckr_e ckr_e 0 8f

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Cap the time step at 5 ps. A 10 ps cap moved the duty figures by up to 0.013% at tt, ss and
* ff, but at ss it took the edge driver's ck from 48.991 to 49.002%, across the row's limit, so
* the row's verdict would rest on the cap.
set step_cap=5p

* input duty 46%, from power-up with reset held
alterparam pw=466p
reset
* keep the slow integrator tails' operating point, which reset drops
save all @n.xd.xms5.nsg13_lv_nmos[vds] @n.xd.xms5.nsg13_lv_nmos[vdss] @n.xe.xms5.nsg13_lv_nmos[vds] @n.xe.xms5.nsg13_lv_nmos[vdss]
tran 1p 192n 0 $step_cap
rusage totiter accept rejected time
wrdata clock_driver_low.dat v(vdd) v(in_d) v(ck_d) v(ckb_d) v(in_e) v(ck_e) v(ckb_e) v(xd.trim) v(xe.trim) v(xd.avg_t1) v(xd.avg_c1) v(xd.avg_t) v(xd.avg_c) v(xe.avg_t1) v(xe.avg_c1) v(xe.avg_t) v(xe.avg_c) v(ckr_d) v(ckr_e)
meas tran i_d avg i(vdd_d) from=140n to=158n
meas tran i_e avg i(vdd_e) from=140n to=158n
meas tran vsupply avg v(vdd) from=140n to=158n
let power_data_uw = -1e6*i_d*vsupply
let power_edge_uw = -1e6*i_e*vsupply
echo "driver_power_data_uw = $&power_data_uw"
echo "driver_power_edge_uw = $&power_edge_uw"
meas tran tail_vds_d avg @n.xd.xms5.nsg13_lv_nmos[vds] from=140n to=158n
meas tran tail_vdsat_d avg @n.xd.xms5.nsg13_lv_nmos[vdss] from=140n to=158n
meas tran tail_vds_e avg @n.xe.xms5.nsg13_lv_nmos[vds] from=140n to=158n
meas tran tail_vdsat_e avg @n.xe.xms5.nsg13_lv_nmos[vdss] from=140n to=158n
let slow_tail_margin_mv = 1e3*(tail_vds_d - tail_vdsat_d)
if tail_vds_e - tail_vdsat_e < tail_vds_d - tail_vdsat_d
  let slow_tail_margin_mv = 1e3*(tail_vds_e - tail_vdsat_e)
end
* A lost vector measures as zero, so print no figure then.
if tail_vdsat_d > 0 & tail_vdsat_e > 0
  echo "slow_tail_margin_mv = $&slow_tail_margin_mv"
else
  echo "clock_driver: no operating point of the slow tails"
end

* input duty 54%
alterparam pw=546p
reset
* keep the slow integrator tails' operating point, which reset drops
save all @n.xd.xms5.nsg13_lv_nmos[vds] @n.xd.xms5.nsg13_lv_nmos[vdss] @n.xe.xms5.nsg13_lv_nmos[vds] @n.xe.xms5.nsg13_lv_nmos[vdss]
tran 1p 192n 0 $step_cap
rusage totiter accept rejected time
wrdata clock_driver_high.dat v(vdd) v(in_d) v(ck_d) v(ckb_d) v(in_e) v(ck_e) v(ckb_e) v(xd.trim) v(xe.trim) v(xd.avg_t1) v(xd.avg_c1) v(xd.avg_t) v(xd.avg_c) v(xe.avg_t1) v(xe.avg_c1) v(xe.avg_t) v(xe.avg_c) v(ckr_d) v(ckr_e)
meas tran i_d avg i(vdd_d) from=140n to=158n
meas tran i_e avg i(vdd_e) from=140n to=158n
meas tran vsupply avg v(vdd) from=140n to=158n
let power_data_uw = -1e6*i_d*vsupply
let power_edge_uw = -1e6*i_e*vsupply
echo "driver_power_data_uw = $&power_data_uw"
echo "driver_power_edge_uw = $&power_edge_uw"
meas tran tail_vds_d avg @n.xd.xms5.nsg13_lv_nmos[vds] from=140n to=158n
meas tran tail_vdsat_d avg @n.xd.xms5.nsg13_lv_nmos[vdss] from=140n to=158n
meas tran tail_vds_e avg @n.xe.xms5.nsg13_lv_nmos[vds] from=140n to=158n
meas tran tail_vdsat_e avg @n.xe.xms5.nsg13_lv_nmos[vdss] from=140n to=158n
let slow_tail_margin_mv = 1e3*(tail_vds_d - tail_vdsat_d)
if tail_vds_e - tail_vdsat_e < tail_vds_d - tail_vdsat_d
  let slow_tail_margin_mv = 1e3*(tail_vds_e - tail_vdsat_e)
end
* A lost vector measures as zero, so print no figure then.
if tail_vdsat_d > 0 & tail_vdsat_e > 0
  echo "slow_tail_margin_mv = $&slow_tail_margin_mv"
else
  echo "clock_driver: no operating point of the slow tails"
end

* static current with reset released and the input held, the corrector's bias
alterparam rlev=0
reset
op
rusage totiter accept rejected time
let corrector_power_uw = -1e6*i(vdd_d)*v(vdd)
echo "corrector_power_uw = $&corrector_power_uw"

* Print the process's CPU time, user and system. $$ is ngspice's own process, and getconf -a
* is grepped because ngspice folds a backquoted command to lower case.
set cpu_ticks = ( `cut -d ' ' -f 14,15 /proc/$$/stat` `getconf -a | grep -i '^clk_tck '` )
let bench_cpu_s = ($cpu_ticks[1] + $cpu_ticks[2])/$cpu_ticks[4]
echo "bench_cpu_s = $&bench_cpu_s"
.endc
.end
