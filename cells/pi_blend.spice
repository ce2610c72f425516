* Two-stage symmetric phase blender
.subckt pi_blend p0 p1 p2 p3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vdd vss

* first doubler, slot s straight and blended with slot s+1
XMP1h0a h0 p0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ rise matched to fall
XMN1h0a h0 p0 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u $ drives 17 fF of drawn track and stubs besides four gates, edge still slower than the 125 ps between the slots it blends
XMP1h0b h0 p0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ rise matched to fall
XMN1h0b h0 p0 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u $ drives 17 fF of drawn track and stubs besides four gates, edge still slower than the 125 ps between the slots it blends
XMP1h1a h1 p0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ rise matched to fall
XMN1h1a h1 p0 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u $ drives 17 fF of drawn track and stubs besides four gates, edge still slower than the 125 ps between the slots it blends
XMP1h1b h1 p1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ rise matched to fall
XMN1h1b h1 p1 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u $ drives 17 fF of drawn track and stubs besides four gates, edge still slower than the 125 ps between the slots it blends
XMP1h2a h2 p1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ rise matched to fall
XMN1h2a h2 p1 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u $ drives 17 fF of drawn track and stubs besides four gates, edge still slower than the 125 ps between the slots it blends
XMP1h2b h2 p1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ rise matched to fall
XMN1h2b h2 p1 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u $ drives 17 fF of drawn track and stubs besides four gates, edge still slower than the 125 ps between the slots it blends
XMP1h3a h3 p1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ rise matched to fall
XMN1h3a h3 p1 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u $ drives 17 fF of drawn track and stubs besides four gates, edge still slower than the 125 ps between the slots it blends
XMP1h3b h3 p2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ rise matched to fall
XMN1h3b h3 p2 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u $ drives 17 fF of drawn track and stubs besides four gates, edge still slower than the 125 ps between the slots it blends
XMP1h4a h4 p2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ rise matched to fall
XMN1h4a h4 p2 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u $ drives 17 fF of drawn track and stubs besides four gates, edge still slower than the 125 ps between the slots it blends
XMP1h4b h4 p2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ rise matched to fall
XMN1h4b h4 p2 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u $ drives 17 fF of drawn track and stubs besides four gates, edge still slower than the 125 ps between the slots it blends
XMP1h5a h5 p2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ rise matched to fall
XMN1h5a h5 p2 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u $ drives 17 fF of drawn track and stubs besides four gates, edge still slower than the 125 ps between the slots it blends
XMP1h5b h5 p3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ rise matched to fall
XMN1h5b h5 p3 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u $ drives 17 fF of drawn track and stubs besides four gates, edge still slower than the 125 ps between the slots it blends
XMP1h6a h6 p3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ rise matched to fall
XMN1h6a h6 p3 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u $ drives 17 fF of drawn track and stubs besides four gates, edge still slower than the 125 ps between the slots it blends
XMP1h6b h6 p3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ rise matched to fall
XMN1h6b h6 p3 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u $ drives 17 fF of drawn track and stubs besides four gates, edge still slower than the 125 ps between the slots it blends
XMP1h7a h7 p3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ rise matched to fall
XMN1h7a h7 p3 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u $ drives 17 fF of drawn track and stubs besides four gates, edge still slower than the 125 ps between the slots it blends
XMP1h7b h7 p0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ rise matched to fall
XMN1h7b h7 p0 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.1870p ad=0.1870p ps=1.78u pd=1.78u $ drives 17 fF of drawn track and stubs besides four gates, edge still slower than the 125 ps between the slots it blends

* second doubler
XMP2c0a c0 h0 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c0a c0 h0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c0b c0 h0 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c0b c0 h0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c1a c1 h0 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c1a c1 h0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c1b c1 h1 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c1b c1 h1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c2a c2 h1 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c2a c2 h1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c2b c2 h1 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c2b c2 h1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c3a c3 h1 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c3a c3 h1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c3b c3 h2 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c3b c3 h2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c4a c4 h2 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c4a c4 h2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c4b c4 h2 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c4b c4 h2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c5a c5 h2 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c5a c5 h2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c5b c5 h3 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c5b c5 h3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c6a c6 h3 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c6a c6 h3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c6b c6 h3 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c6b c6 h3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c7a c7 h3 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c7a c7 h3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c7b c7 h4 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c7b c7 h4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c8a c8 h4 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c8a c8 h4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c8b c8 h4 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c8b c8 h4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c9a c9 h4 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c9a c9 h4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c9b c9 h5 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c9b c9 h5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c10a c10 h5 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c10a c10 h5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c10b c10 h5 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c10b c10 h5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c11a c11 h5 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c11a c11 h5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c11b c11 h6 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c11b c11 h6 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c12a c12 h6 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c12a c12 h6 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c12b c12 h6 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c12b c12 h6 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c13a c13 h6 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c13a c13 h6 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c13b c13 h7 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c13b c13 h7 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c14a c14 h7 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c14a c14 h7 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c14b c14 h7 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c14b c14 h7 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c15a c15 h7 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c15a c15 h7 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
XMP2c15b c15 h0 vdd vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.6460p ad=0.6460p ps=4.48u pd=4.48u $ rise matched to fall
XMN2c15b c15 h0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.2720p ad=0.2720p ps=2.28u pd=2.28u $ sharp edge into one selector input
.ends pi_blend
