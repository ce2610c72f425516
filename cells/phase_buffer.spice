* Phase buffer, inverting
.subckt phase_buffer in out vdd vss

* inverting buffer
XMP1 out in vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ rise matched to fall
XMN1 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u $ drives a mux input in each interpolator and 12 fF of wire
.ends phase_buffer
