* pi_blend bench: blending stages alone across a window shift

.param period=1n phase=125p t0=200p edge=60p shift=6

Vdd vdd 0 {vdd}

* P0 timing reference, loads nothing
Vref ref 0 pulse(0 {vdd} {t0-edge/2} {edge} {edge} {period/2-edge} {period})

* inverted slot phases
* The second source in series moves slot 0 from P0 to P4 after the first six periods.
Vd0a drv0 drv0b pulse({vdd} 0 {t0-edge/2} {edge} {edge} {period/2-edge} {period} {shift})
Vd0b drv0b 0 pulse(0 {-vdd} {t0+shift*period+period/2-edge/2} {edge} {edge} {period/2-edge} {period})
Vd1 drv1 0 pulse({vdd} 0 {t0+1*phase-edge/2} {edge} {edge} {period/2-edge} {period})
Vd2 drv2 0 pulse({vdd} 0 {t0+2*phase-edge/2} {edge} {edge} {period/2-edge} {period})
Vd3 drv3 0 pulse({vdd} 0 {t0+3*phase-edge/2} {edge} {edge} {period/2-edge} {period})

* slot drivers
* The stack of a slot mux leg, widened to give the 170 ps slot edge (10-90) that the blend
* row assumes at tt. The mux's own 1.9u and 0.8u leg gives about 340 ps in the interpolator.
XDPS0 dp0 0 vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u
XDPA0 slot0 drv0 dp0 vdd sg13_lv_pmos w=3.7u l=0.13u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u
XDNA0 slot0 drv0 dn0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XDNS0 dn0 vdd 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XDPS1 dp1 0 vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u
XDPA1 slot1 drv1 dp1 vdd sg13_lv_pmos w=3.7u l=0.13u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u
XDNA1 slot1 drv1 dn1 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XDNS1 dn1 vdd 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XDPS2 dp2 0 vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u
XDPA2 slot2 drv2 dp2 vdd sg13_lv_pmos w=3.7u l=0.13u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u
XDNA2 slot2 drv2 dn2 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XDNS2 dn2 vdd 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XDPS3 dp3 0 vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u
XDPA3 slot3 drv3 dp3 vdd sg13_lv_pmos w=3.7u l=0.13u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u
XDNA3 slot3 drv3 dn3 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XDNS3 dn3 vdd 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* slot capacitors and wire
XCs0 slot0 0 cap_cmim w=3.1u l=3.1u
Cw_slot0 slot0 0 3f
XCs1 slot1 0 cap_cmim w=3.1u l=3.1u
Cw_slot1 slot1 0 3f
XCs2 slot2 0 cap_cmim w=3.1u l=3.1u
Cw_slot2 slot2 0 3f
XCs3 slot3 0 cap_cmim w=3.1u l=3.1u
Cw_slot3 slot3 0 3f

Xdut slot0 slot1 slot2 slot3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vdd 0 pi_blend

* selector input and retime latch clock gates, and wire
XLPa0 vdd c0 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLPb0 vdd c0 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLN0 0 c0 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP0 vdd c0 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN0 0 c0 0 0 sg13_lv_nmos w=0.25u l=0.25u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Cw_c0 c0 0 2f
XLPa1 vdd c1 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLPb1 vdd c1 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLN1 0 c1 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP1 vdd c1 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN1 0 c1 0 0 sg13_lv_nmos w=0.25u l=0.25u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Cw_c1 c1 0 2f
XLPa2 vdd c2 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLPb2 vdd c2 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLN2 0 c2 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP2 vdd c2 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN2 0 c2 0 0 sg13_lv_nmos w=0.25u l=0.25u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Cw_c2 c2 0 2f
XLPa3 vdd c3 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLPb3 vdd c3 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLN3 0 c3 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP3 vdd c3 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN3 0 c3 0 0 sg13_lv_nmos w=0.25u l=0.25u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Cw_c3 c3 0 2f
XLPa4 vdd c4 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLPb4 vdd c4 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLN4 0 c4 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP4 vdd c4 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN4 0 c4 0 0 sg13_lv_nmos w=0.25u l=0.25u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Cw_c4 c4 0 2f
XLPa5 vdd c5 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLPb5 vdd c5 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLN5 0 c5 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP5 vdd c5 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN5 0 c5 0 0 sg13_lv_nmos w=0.25u l=0.25u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Cw_c5 c5 0 2f
XLPa6 vdd c6 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLPb6 vdd c6 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLN6 0 c6 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP6 vdd c6 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN6 0 c6 0 0 sg13_lv_nmos w=0.25u l=0.25u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Cw_c6 c6 0 2f
XLPa7 vdd c7 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLPb7 vdd c7 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLN7 0 c7 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP7 vdd c7 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN7 0 c7 0 0 sg13_lv_nmos w=0.25u l=0.25u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Cw_c7 c7 0 2f
XLPa8 vdd c8 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLPb8 vdd c8 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLN8 0 c8 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP8 vdd c8 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN8 0 c8 0 0 sg13_lv_nmos w=0.25u l=0.25u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Cw_c8 c8 0 2f
XLPa9 vdd c9 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLPb9 vdd c9 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLN9 0 c9 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP9 vdd c9 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN9 0 c9 0 0 sg13_lv_nmos w=0.25u l=0.25u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Cw_c9 c9 0 2f
XLPa10 vdd c10 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLPb10 vdd c10 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLN10 0 c10 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP10 vdd c10 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN10 0 c10 0 0 sg13_lv_nmos w=0.25u l=0.25u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Cw_c10 c10 0 2f
XLPa11 vdd c11 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLPb11 vdd c11 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLN11 0 c11 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP11 vdd c11 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN11 0 c11 0 0 sg13_lv_nmos w=0.25u l=0.25u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Cw_c11 c11 0 2f
XLPa12 vdd c12 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLPb12 vdd c12 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLN12 0 c12 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP12 vdd c12 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN12 0 c12 0 0 sg13_lv_nmos w=0.25u l=0.25u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Cw_c12 c12 0 2f
XLPa13 vdd c13 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLPb13 vdd c13 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLN13 0 c13 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP13 vdd c13 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN13 0 c13 0 0 sg13_lv_nmos w=0.25u l=0.25u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Cw_c13 c13 0 2f
XLPa14 vdd c14 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLPb14 vdd c14 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLN14 0 c14 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP14 vdd c14 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN14 0 c14 0 0 sg13_lv_nmos w=0.25u l=0.25u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Cw_c14 c14 0 2f
XLPa15 vdd c15 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLPb15 vdd c15 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XLN15 0 c15 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP15 vdd c15 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN15 0 c15 0 0 sg13_lv_nmos w=0.25u l=0.25u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Cw_c15 c15 0 2f

.control
set wr_singlescale
set wr_vecnames

* P0 to P3 for six periods, then P4 to P3
tran 1p 12n 0 1p
wrdata blend.dat v(vdd) v(ref) v(slot0) v(slot1) v(slot2) v(slot3) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15)
.endc
.end
