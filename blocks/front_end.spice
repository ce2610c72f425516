* jerphi front end
.subckt front_end rxp rxn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ dg0 dg1 dg2 dg3 dm0 dm1 dm2 dm3 eg0 eg1 eg2 eg3 em0 em1 em2 em3 rst_n
+ den0 den1 den2 den3 don0 don1 don2 don3 een0 een1 een2 een3 eon0 eon1 eon2 eon3
+ clk250 vdda vddc vddd vss

* pads, termination and bias
xterm rxp rxn vcm vdda vss rx_term
xbias vbn vcm vdda vss rx_bias

* equaliser
xctle rxp rxn sp sn vbn vdda vss ctle
* estimated wire load: CTLE output to four slicers, 150 um
Cw_sp sp vss 20f
Cw_sn sn vss 20f

* phase buffers shared by both interpolators
xpb0 ph0 pb0 vddc vss phase_buffer
xpb1 ph1 pb1 vddc vss phase_buffer
xpb2 ph2 pb2 vddc vss phase_buffer
xpb3 ph3 pb3 vddc vss phase_buffer
xpb4 ph4 pb4 vddc vss phase_buffer
xpb5 ph5 pb5 vddc vss phase_buffer
xpb6 ph6 pb6 vddc vss phase_buffer
xpb7 ph7 pb7 vddc vss phase_buffer
* estimated wire load: each phase to two interpolators, 100 um
Cw_pb0 pb0 vss 12f
Cw_pb1 pb1 vss 12f
Cw_pb2 pb2 vss 12f
Cw_pb3 pb3 vss 12f
Cw_pb4 pb4 vss 12f
Cw_pb5 pb5 vss 12f
Cw_pb6 pb6 vss 12f
Cw_pb7 pb7 vss 12f

* data and edge interpolators
* The edge interpolator takes the phases rotated by two (250 ps), so the same
* code on both buses puts CKE eight codes after CKD and one reset state serves both.
xpid pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 dg0 dg1 dg2 dg3 dm0 dm1 dm2 dm3 rst_n en_div enq_d ckd ckdb
+ vddc vss interpolator
xpie pb2 pb3 pb4 pb5 pb6 pb7 pb0 pb1 eg0 eg1 eg2 eg3 em0 em1 em2 em3 rst_n enq_d enq_e cke ckeb
+ vddc vss interpolator

* code bus enable, active low
* The edge interpolator takes the data interpolator's latched enable, which holds through the
* data clock's high phase, where the edge retime clock rises 250 ps after the data one.
* estimated wire loads: divider to the data interpolator, 150 um, and between the interpolators, 100 um
Cw_en_div en_div vss 20f
Cw_enq_d enq_d vss 12f

* slicers, divider and deserialisers with the clock wires, the load that every
* interpolator and clock-driver bench also instantiates
xck sp sn ckd ckdb cke ckeb den0 den1 den2 den3 don0 don1 don2 don3
+ een0 een1 een2 een3 eon0 eon1 eon2 eon3 clk250 en_div vddd vss clock_load
.ends front_end
