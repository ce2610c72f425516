* Slot mux, inverting
.subckt pi_mux a b sel selb out vdd vss

* leg a, enabled when sel is low
XMPA1 pa sel vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ slot edge about 340 ps (10 to 90%) at tt on the slot cmim and track, slow enough to blend phases 125 ps apart
XMPA2 out a pa vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ slot edge about 340 ps (10 to 90%) at tt on the slot cmim and track, slow enough to blend phases 125 ps apart
XMNA2 out a na vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ slot edge about 340 ps (10 to 90%) at tt on the slot cmim and track, slow enough to blend phases 125 ps apart
XMNA1 na selb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ slot edge about 340 ps (10 to 90%) at tt on the slot cmim and track, slow enough to blend phases 125 ps apart

* leg b, enabled when sel is high
XMPB1 pb selb vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ same as leg a
XMPB2 out b pb vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ same as leg a
XMNB2 out b nb vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ same as leg a
XMNB1 nb sel vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ same as leg a
.ends pi_mux
