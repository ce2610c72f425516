* jerphi clock driver bench: duty-cycle corrector
.include "$ROOT/blocks/clock_load.spice"

.param pw=466p rlev={vdd} amp={vdd}
.param release=30n tstep=160n

* supplies ramped from zero, each driver on its own for power
Vdd vdd 0 pwl(0 0 0.5n {vdd})
Vdd_d vdd_d 0 pwl(0 0 0.5n {vdd})
Vdd_e vdd_e 0 pwl(0 0 0.5n {vdd})

* 1 GHz source behind 50 ohm, one code (31.25 ps) late after tstep
Va src_a 0 pulse(0 {amp} 0.2n 50p 50p {pw-50p} 1n {tstep/1n})
Vb src src_a pulse(0 {amp} {0.2n+tstep+31.25p} 50p 50p {pw-50p} 1n)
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

* the lane's slicer, capture and divider pins with their wires
* The slicer inputs sit at the CTLE's output common mode behind its output resistance,
* 10 mV apart so that every slicer resolves.
Vsp sp_src 0 {0.92+5m}
Vsn sn_src 0 {0.92-5m}
XRsp sp_src sp 0 rppd w=2u l=5.3u b=0 $ 720 ohm, the CTLE's load resistor
XRsn sn_src sn 0 rppd w=2u l=5.3u b=0 $ 720 ohm, the CTLE's load resistor
Xload sp sn ck_d ckb_d ck_e ckb_e den0 den1 den2 den3 don0 don1 don2 don3
+ een0 een1 een2 een3 eon0 eon1 eon2 eon3 clk250 vdd 0 clock_load
* word lines, the lane's logic inputs
Cl_den0 den0 0 5f
Cl_den1 den1 0 5f
Cl_den2 den2 0 5f
Cl_den3 den3 0 5f
Cl_don0 don0 0 5f
Cl_don1 don1 0 5f
Cl_don2 don2 0 5f
Cl_don3 don3 0 5f
Cl_een0 een0 0 5f
Cl_een1 een1 0 5f
Cl_een2 een2 0 5f
Cl_een3 een3 0 5f
Cl_eon0 eon0 0 5f
Cl_eon1 eon1 0 5f
Cl_eon2 eon2 0 5f
Cl_eon3 eon3 0 5f
Cl_clk250 clk250 0 5f
* retime clock pins and wire
XLN_ckr_d 0 ckr_d 0 0 sg13_lv_nmos w=9.7u l=0.13u ng=1 as=3.298p ad=3.298p ps=20.08u pd=20.08u
XLP_ckr_d vdd ckr_d vdd vdd sg13_lv_pmos w=25u l=0.13u ng=1 as=8.5p ad=8.5p ps=50.68u pd=50.68u
Cw_ckr_d ckr_d 0 8f
XLN_ckr_e 0 ckr_e 0 0 sg13_lv_nmos w=9.7u l=0.13u ng=1 as=3.298p ad=3.298p ps=20.08u pd=20.08u
XLP_ckr_e vdd ckr_e vdd vdd sg13_lv_pmos w=25u l=0.13u ng=1 as=8.5p ad=8.5p ps=50.68u pd=50.68u
Cw_ckr_e ckr_e 0 8f

* Every run starts from zero (uic), because the dynamic nodes of the divider and the
* deserialisers leave no operating point at ss.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input duty 46%, from power-up with reset held
alterparam pw=466p
reset
* keep the slow integrator tails' operating point, which reset drops
save all @n.xd.xms5.nsg13_lv_nmos[vds] @n.xd.xms5.nsg13_lv_nmos[vdss] @n.xe.xms5.nsg13_lv_nmos[vds] @n.xe.xms5.nsg13_lv_nmos[vdss]
tran 1p 192n 0 5p uic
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
tran 1p 192n 0 5p uic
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
alterparam amp=0
reset
tran 5p 20n 0 20p uic
meas tran i_d avg i(vdd_d) from=15n to=20n
meas tran vsupply avg v(vdd) from=15n to=20n
let corrector_power_uw = -1e6*i_d*vsupply
echo "corrector_power_uw = $&corrector_power_uw"
.endc
.end
