* Device range case: one fault on each edge of the card
.subckt outside a b vdd vss
XWIDE a b vdd vdd sg13_lv_pmos w=16u l=1.5u ng=1 as=5p ad=5p ps=32u pd=32u
XNARROW a b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=2 as=0.1p ad=0.1p ps=1u pd=1u
XSHORT a b vss vss sg13_lv_nmos w=1u l=0.12u ng=1 as=0.3p ad=0.3p ps=2u pd=2u
XLONG a b vdd vdd sg13_lv_pmos w=1u l=12u ng=1 as=0.3p ad=0.3p ps=2u pd=2u
XFINE a b vdd vdd sg13_lv_pmos w=16u l=1.5u ng=2 as=5p ad=5p ps=32u pd=32u
.ends outside
