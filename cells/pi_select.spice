* One-hot 16:1 clock selector
.subckt pi_select in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 out vdd vss

* Each series network is built twice in opposite orders, so every input sees the
* same stack position and the selector delay does not depend on the code.

* pairs of inputs
* With the input device above the select, an unselected partner shared charge with the falling
* pair node in steady cycles only, and the first edge after a select rose came 13 ps late at ss.
XMPA0 t0 in0 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPS0 t0 sel0 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPB0 o0 in1 t0 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPT0 o0 sel1 t0 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPC0 r0 in1 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPU0 r0 sel1 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPD0 o0 in0 r0 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPV0 o0 sel0 r0 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMNA0 u0 in0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNS0 o0 sel0 u0 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNB0 v0 in1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNT0 o0 sel1 v0 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMPA1 t1 in2 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPS1 t1 sel2 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPB1 o1 in3 t1 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPT1 o1 sel3 t1 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPC1 r1 in3 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPU1 r1 sel3 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPD1 o1 in2 r1 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPV1 o1 sel2 r1 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMNA1 u1 in2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNS1 o1 sel2 u1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNB1 v1 in3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNT1 o1 sel3 v1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMPA2 t2 in4 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPS2 t2 sel4 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPB2 o2 in5 t2 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPT2 o2 sel5 t2 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPC2 r2 in5 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPU2 r2 sel5 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPD2 o2 in4 r2 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPV2 o2 sel4 r2 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMNA2 u2 in4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNS2 o2 sel4 u2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNB2 v2 in5 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNT2 o2 sel5 v2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMPA3 t3 in6 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPS3 t3 sel6 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPB3 o3 in7 t3 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPT3 o3 sel7 t3 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPC3 r3 in7 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPU3 r3 sel7 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPD3 o3 in6 r3 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPV3 o3 sel6 r3 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMNA3 u3 in6 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNS3 o3 sel6 u3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNB3 v3 in7 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNT3 o3 sel7 v3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMPA4 t4 in8 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPS4 t4 sel8 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPB4 o4 in9 t4 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPT4 o4 sel9 t4 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPC4 r4 in9 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPU4 r4 sel9 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPD4 o4 in8 r4 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPV4 o4 sel8 r4 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMNA4 u4 in8 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNS4 o4 sel8 u4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNB4 v4 in9 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNT4 o4 sel9 v4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMPA5 t5 in10 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPS5 t5 sel10 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPB5 o5 in11 t5 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPT5 o5 sel11 t5 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPC5 r5 in11 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPU5 r5 sel11 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPD5 o5 in10 r5 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPV5 o5 sel10 r5 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMNA5 u5 in10 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNS5 o5 sel10 u5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNB5 v5 in11 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNT5 o5 sel11 v5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMPA6 t6 in12 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPS6 t6 sel12 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPB6 o6 in13 t6 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPT6 o6 sel13 t6 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPC6 r6 in13 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPU6 r6 sel13 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPD6 o6 in12 r6 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPV6 o6 sel12 r6 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMNA6 u6 in12 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNS6 o6 sel12 u6 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNB6 v6 in13 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNT6 o6 sel13 v6 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMPA7 t7 in14 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPS7 t7 sel14 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPB7 o7 in15 t7 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPT7 o7 sel15 t7 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPC7 r7 in15 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPU7 r7 sel15 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPD7 o7 in14 r7 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMPV7 o7 sel14 r7 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.3740p ad=0.3740p ps=2.88u pd=2.88u $ half of the pull-up, order swapped in the other half
XMNA7 u7 in14 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNS7 o7 sel14 u7 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNB7 v7 in15 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node
XMNT7 o7 sel15 v7 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ select above input, so an unselected input never reaches the pair node

* groups of eight
XMPG00 g0 o0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ one input is active at a time, rise matched to the stack fall
XMPG01 g0 o1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ one input is active at a time, rise matched to the stack fall
XMPG02 g0 o2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ one input is active at a time, rise matched to the stack fall
XMPG03 g0 o3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ one input is active at a time, rise matched to the stack fall
XMNG0a0 g0 o0 s0a0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u $ four in series into 14 fF, both orders so the stack charge does not depend on the position
XMNG0a1 s0a0 o1 s0a1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u $ four in series into 14 fF, both orders so the stack charge does not depend on the position
XMNG0a2 s0a1 o2 s0a2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u $ four in series into 14 fF, both orders so the stack charge does not depend on the position
XMNG0a3 s0a2 o3 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u $ four in series into 14 fF, both orders so the stack charge does not depend on the position
XMNG0b3 g0 o3 s0b0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u $ four in series into 14 fF, both orders so the stack charge does not depend on the position
XMNG0b2 s0b0 o2 s0b1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u $ four in series into 14 fF, both orders so the stack charge does not depend on the position
XMNG0b1 s0b1 o1 s0b2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u $ four in series into 14 fF, both orders so the stack charge does not depend on the position
XMNG0b0 s0b2 o0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u $ four in series into 14 fF, both orders so the stack charge does not depend on the position
XMPG10 g1 o4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ one input is active at a time, rise matched to the stack fall
XMPG11 g1 o5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ one input is active at a time, rise matched to the stack fall
XMPG12 g1 o6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ one input is active at a time, rise matched to the stack fall
XMPG13 g1 o7 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ one input is active at a time, rise matched to the stack fall
XMNG1a0 g1 o4 s1a0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u $ four in series into 14 fF, both orders so the stack charge does not depend on the position
XMNG1a1 s1a0 o5 s1a1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u $ four in series into 14 fF, both orders so the stack charge does not depend on the position
XMNG1a2 s1a1 o6 s1a2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u $ four in series into 14 fF, both orders so the stack charge does not depend on the position
XMNG1a3 s1a2 o7 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u $ four in series into 14 fF, both orders so the stack charge does not depend on the position
XMNG1b3 g1 o7 s1b0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u $ four in series into 14 fF, both orders so the stack charge does not depend on the position
XMNG1b2 s1b0 o6 s1b1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u $ four in series into 14 fF, both orders so the stack charge does not depend on the position
XMNG1b1 s1b1 o5 s1b2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u $ four in series into 14 fF, both orders so the stack charge does not depend on the position
XMNG1b0 s1b2 o4 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.5440p ad=0.5440p ps=3.88u pd=3.88u $ four in series into 14 fF, both orders so the stack charge does not depend on the position

* output
XMPO0 wa g0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.3600p ad=1.3600p ps=8.68u pd=8.68u $ half of the stack, order swapped in the other half
XMPO1 out g1 wa vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.3600p ad=1.3600p ps=8.68u pd=8.68u $ half of the stack, order swapped in the other half
XMPO2 wb g1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.3600p ad=1.3600p ps=8.68u pd=8.68u $ half of the stack, order swapped in the other half
XMPO3 out g0 wb vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.3600p ad=1.3600p ps=8.68u pd=8.68u $ half of the stack, order swapped in the other half
XMNO0 out g0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6800p ad=0.6800p ps=4.68u pd=4.68u $ clock driver input and the retime clock buffer, 14 fF
XMNO1 out g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6800p ad=0.6800p ps=4.68u pd=4.68u $ clock driver input and the retime clock buffer, 14 fF
.ends pi_select
