* Clock driver with true and complement outputs
.subckt clock_driver in ck ckb ckr vdd vss

* true branch, inverter and pass gate
XMPA x1 in vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.4760p ad=0.4760p ps=3.48u pd=3.48u $ rise matched to fall
XMNA x1 in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ with the pass gate, matches the complement branch delay
XMNT x1 vdd x2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u $ matches one inverter delay of the complement branch
XMPT x1 vss x2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ matches one inverter delay of the complement branch

* complement branch, two inverters
XMPC y1 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u $ rise matched to fall
XMNC y1 in vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ two stages, matched to inverter and pass gate
XMPD y2 y1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ rise matched to fall
XMND y2 y1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u $ two stages, matched to inverter and pass gate

* cross-coupled pair aligns the two branches
XMPX1 y2 x2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.3060p ad=0.3060p ps=2.48u pd=2.48u $ weak
XMNX1 y2 x2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ a third of the branch drive, aligns without fighting
XMPX2 x2 y2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.3060p ad=0.3060p ps=2.48u pd=2.48u $ weak
XMNX2 x2 y2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ a third of the branch drive, aligns without fighting

* output drivers
XMPK ck y2 vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=1 as=1.9040p ad=1.9040p ps=11.88u pd=11.88u $ rise matched to fall
XMNK ck y2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ 25 ps edges into 40 fF of pins and 20 fF of wire
XMPB ckb x2 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 as=2.3800p ad=2.3800p ps=14.68u pd=14.68u $ rise matched to fall
XMNB ckb x2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.0200p ad=1.0200p ps=6.68u pd=6.68u $ 25 ps edges into 60 fF of pins and 20 fF of wire
XMPR ckr in vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7000p ad=1.7000p ps=10.68u pd=10.68u $ rise matched to fall
XMNR ckr in vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ 45 fF retime clock pin, whose falling edge opens the select latches
.ends clock_driver
