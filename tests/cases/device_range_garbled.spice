* Device range case: a length that is not a number
.subckt garbled a b vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.1.3u ng=1 as=0.3p ad=0.3p ps=2u pd=2u
.ends garbled
