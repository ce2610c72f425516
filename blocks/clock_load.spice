* jerphi clock load: everything that CKD, CKDB, CKE and CKEB drive, with its wires
* The front end instantiates it behind its interpolators, and every interpolator and
* clock-driver bench instantiates the same subcircuit, so the clocks see the lane's own
* slicer, capture and divider pins. Benches tie sp and sn to a level and leave the words open.
.subckt clock_load sp sn ckd ckdb cke ckeb
+ den0 den1 den2 den3 don0 don1 don2 don3 een0 een1 een2 een3 eon0 eon1 eon2 eon3
+ clk250 en vddd vss

* estimated wire loads: clock spines to slicers, deserialisers and divider
Cw_ckd ckd vss 15f
Cw_ckdb ckdb vss 20f
Cw_cke cke vss 10f
Cw_ckeb ckeb vss 10f

* slicers
xsde sp sn ckd qde qdeb vddd vss strongarm
xsdo sp sn ckdb qdo qdob vddd vss strongarm
xsee sp sn cke qee qeeb vddd vss strongarm
xseo sp sn ckeb qeo qeob vddd vss strongarm

* divider
xdiv ckd clk250 clk250b en vddd vss clock_divider

* CKD balance load
* CKDB drives the shift stages of all four deserialisers, about three times CKD's gate.
* The balance load evens them, so one driver cell with equal outputs keeps CKDB's rise
* half a period after CKD's for both clock pairs.
xbal ckd vddd vss clock_balance
* estimated wire load: load clock to four deserialisers
Cw_clk250b clk250b vss 10f

* deserialisers, first capture on the clock opposite the slicer's
xdde qde ckdb ckdb clk250b den0 den1 den2 den3 vddd vss deser4
xddo qdo ckd  ckdb clk250b don0 don1 don2 don3 vddd vss deser4
xdee qee ckd  ckdb clk250b een0 een1 een2 een3 vddd vss deser4
xdeo qeo ckdb ckdb clk250b eon0 eon1 eon2 eon3 vddd vss deser4
.ends clock_load
