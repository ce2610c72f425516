* StrongARM slicer with SR latch
.subckt strongarm inp inn clk q qb vdd vss

* clocked tail
XMN0 tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ strong tail, shortens the common-mode fall ahead of regeneration

* input pair
XMN1 xp inp tail vss sg13_lv_nmos w=20u l=0.15u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 3 um2 for 3.2 mV pair sigma, width for 200 ps at ss with 20 mV
XMN2 xn inn tail vss sg13_lv_nmos w=20u l=0.15u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 3 um2 for 3.2 mV pair sigma, width for 200 ps at ss with 20 mV

* cross-coupled latch
XMN3 sb rb xp vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 0.6 um2, half of its offset reaches the input
XMN4 rb sb xn vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 0.6 um2, half of its offset reaches the input
XMP5 sb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, the latch is self-loaded
XMP6 rb sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, the latch is self-loaded

* precharge
XMP7 sb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ full reset in the low half period, no memory
XMP8 rb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ full reset in the low half period, no memory
XMP9 xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the last decision from xp
XMP10 xn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the last decision from xn

* buffer the latch nodes
XMP11 sbi sb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ load on sb independent of the held state
XMN11 sbi sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ load on sb independent of the held state
XMP12 rbi rb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ load on rb independent of the held state
XMN12 rbi rb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ load on rb independent of the held state

* drive the outputs
XMP13 q sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets q as soon as sb falls
XMN13 q rbi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears q when rb falls
XMP14 qb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets qb as soon as rb falls
XMN14 qb sbi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears qb when sb falls

* hold the decision
XMP15 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, overridden by the drivers
XMN15 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, overridden by the drivers
XMP16 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, overridden by the drivers
XMN16 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, overridden by the drivers
.ends strongarm
