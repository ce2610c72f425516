* Phase interpolator
.subckt interpolator p0 p1 p2 p3 p4 p5 p6 p7 g0 g1 g2 g3 m0 m1 m2 m3 rst_n en enq ck ckb vdd vss

* slot muxes, slot s takes p(s) or p(s+4)
XM0 p0 p4 mx0 mxb0 slot0 vdd vss pi_mux
XM1 p1 p5 mx1 mxb1 slot1 vdd vss pi_mux
XM2 p2 p6 mx2 mxb2 slot2 vdd vss pi_mux
XM3 p3 p7 mx3 mxb3 slot3 vdd vss pi_mux

* Slow the slot edges, so the first doubler's blend of two slots 125 ps apart stays linear with
* fast transistors. The drawn pi_blend holds 12 fF of slot track and its first doubler is
* wider, so these carry about 14 fF and each slot keeps the first cut's total load.
XCs0 slot0 vss cap_cmim w=3.1u l=3.1u
XCs1 slot1 vss cap_cmim w=3.1u l=3.1u
XCs2 slot2 vss cap_cmim w=3.1u l=3.1u
XCs3 slot3 vss cap_cmim w=3.1u l=3.1u

* blending and selection
XB slot0 slot1 slot2 slot3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vdd vss pi_blend
XS c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 so vdd vss pi_select
XD so ck ckb ckr rst_n vdd vss clock_driver

* code retiming on the buffered output, line latches on the selector inputs
XR g0 g1 g2 g3 m0 m1 m2 m3 ckr rst_n en enq c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mx0 mxb0 mx1 mxb1 mx2 mxb2 mx3 mxb3 vdd vss pi_retime

* estimated wire loads
* The drawn pi_blend holds the slot tracks and the output straps, so what is left here is
* the route from the slot muxes to its tracks and from its pins to the selector inputs.
Cw_slot0 slot0 vss 3f
Cw_slot1 slot1 vss 3f
Cw_slot2 slot2 vss 3f
Cw_slot3 slot3 vss 3f
Cw_c0 c0 vss 2f
Cw_c1 c1 vss 2f
Cw_c2 c2 vss 2f
Cw_c3 c3 vss 2f
Cw_c4 c4 vss 2f
Cw_c5 c5 vss 2f
Cw_c6 c6 vss 2f
Cw_c7 c7 vss 2f
Cw_c8 c8 vss 2f
Cw_c9 c9 vss 2f
Cw_c10 c10 vss 2f
Cw_c11 c11 vss 2f
Cw_c12 c12 vss 2f
Cw_c13 c13 vss 2f
Cw_c14 c14 vss 2f
Cw_c15 c15 vss 2f
Cw_sel0 sel0 vss 4f
Cw_sel1 sel1 vss 4f
Cw_sel2 sel2 vss 4f
Cw_sel3 sel3 vss 4f
Cw_sel4 sel4 vss 4f
Cw_sel5 sel5 vss 4f
Cw_sel6 sel6 vss 4f
Cw_sel7 sel7 vss 4f
Cw_sel8 sel8 vss 4f
Cw_sel9 sel9 vss 4f
Cw_sel10 sel10 vss 4f
Cw_sel11 sel11 vss 4f
Cw_sel12 sel12 vss 4f
Cw_sel13 sel13 vss 4f
Cw_sel14 sel14 vss 4f
Cw_sel15 sel15 vss 4f
Cw_mx0 mx0 vss 4f
Cw_mxb0 mxb0 vss 4f
Cw_mx1 mx1 vss 4f
Cw_mxb1 mxb1 vss 4f
Cw_mx2 mx2 vss 4f
Cw_mxb2 mxb2 vss 4f
Cw_mx3 mx3 vss 4f
Cw_mxb3 mxb3 vss 4f
Cw_so so vss 3f
Cw_ckr ckr vss 8f
.ends interpolator
