* Device range case: sizes in several units, at the edges of the card
.subckt sizes a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=10u l=130n ng=2 as=1p ad=1p ps=4u pd=4u $ 5 um a finger
XM2 a b vss vss sg13_lv_nmos w=0.15e-6 l=10u ng=1 as=0.05p ad=0.05p ps=1u pd=1u $ narrowest and longest
XM3 a b vdd vdd sg13_lv_pmos w=8u l=0.5u
+ ng=4 as=1p ad=1p ps=4u pd=4u $ continued line
* XM4 a b vss vss sg13_lv_nmos w=40u l=0.13u ng=1 commented out
XR1 a b rppd w=0.5e-6 l=20u b=0 m=1
.ends sizes
