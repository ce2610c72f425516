* Constant-gm bias and common-mode reference
.subckt rx_bias vbn vcm vdd vss

* beta multiplier
XMN1 vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ one tenth of a CTLE tail device
XMN2 mir vbn src vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u $ 4x the reference, gm = 1/RB at 34 uA
XRB src vss vss rppd w=1u l=11u b=0 $ 2.8 kohm, rppd like the CTLE degeneration so that gm x Rs holds over corners
XMP1 mir mir vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ Vsg about 0.6 V, XMN2 stays saturated at ss
XMP2 vbn mir vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ Vsg about 0.6 V, XMN2 stays saturated at ss

* Pull mir down while vbn is low so that the loop leaves its zero-current state.
XMS1 kick vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, about 1 uA
XMS2 kick vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overrides the pull-up once vbn is up
XMS3 mir kick vbn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, off in operation

* common-mode divider
XRT vdd vcm vss rppd w=0.5u l=38.6u b=0 $ 20 kohm, 20 uA total
XRD vcm vss vss rppd w=0.5u l=77.6u b=0 $ 40 kohm, two thirds of vdd is 0.80 V at tt
.ends
