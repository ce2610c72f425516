* Clock driver with duty-cycle corrector
.subckt clock_driver in ck ckb ckr rst_n vdd vss

* The lane presets avg_t1, avg_c1, avg_t, avg_c and trim with .ic from an interpolator
* run at the same corner, so these nodes must keep their names.

* first stage, trimmed
XMPA a0 in vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ weak base, keeps the clock alive at either end of the trim
XMNA a0 in vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.0680p ad=0.0680p ps=1.08u pd=1.08u $ weak base, keeps the clock alive at either end of the trim
XMPL a0 in pa vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.0200p ad=1.0200p ps=6.68u pd=6.68u $ pull-up leg, wide enough that the trim device sets its strength
XMPT pa trim vdd vdd sg13_lv_pmos w=16u l=1.5u ng=2 as=5.4400p ad=3.0400p ps=33.36u pd=16.76u $ long, so the leg weakens gradually as trim rises, two 8u fingers inside the model's width range with pa shared between them
XMNL a0 in na vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.4080p ad=0.4080p ps=3.08u pd=3.08u $ pull-down leg, wide enough that the trim device sets its strength
XMNT na trim vss vss sg13_lv_nmos w=3u l=1.5u ng=1 as=1.0200p ad=1.0200p ps=6.68u pd=6.68u $ long, so the leg strengthens gradually as trim rises

* restoring stage, the branches see the same edge at every trim
XMPB0 b0 a0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ drives the pass gate into x2 and the y2 inverter
XMNB0 b0 a0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u $ drives the pass gate into x2 and the y2 inverter

* true branch, pass gate
XMNP b0 vdd x2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u $ matches one inverter delay of the complement branch
XMPP b0 vss x2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ matches one inverter delay of the complement branch

* complement branch, inverter
XMPY y2 b0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ rise matched to fall
XMNY y2 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u $ matched to the pass gate

* cross-coupled pair aligns the two branches
XMPX1 y2 x2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.3060p ad=0.3060p ps=2.48u pd=2.48u $ weak
XMNX1 y2 x2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ a third of the branch drive, aligns without fighting
XMPX2 x2 y2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.3060p ad=0.3060p ps=2.48u pd=2.48u $ weak
XMNX2 x2 y2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ a third of the branch drive, aligns without fighting

* output drivers
XMPK ck x2 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 as=2.3800p ad=2.3800p ps=14.68u pd=14.68u $ rise matched to fall
XMNK ck x2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.0200p ad=1.0200p ps=6.68u pd=6.68u $ as ckb, whose load the balance load on CKD matches
XMPB ckb y2 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 as=2.3800p ad=2.3800p ps=14.68u pd=14.68u $ rise matched to fall
XMNB ckb y2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.0200p ad=1.0200p ps=6.68u pd=6.68u $ the CKDB pins of the odd slicer, two captures and every shift stage
XMPR ckr in vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7000p ad=1.7000p ps=10.68u pd=10.68u $ rise matched to fall
XMNR ckr in vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.8160p ad=0.8160p ps=5.48u pd=5.48u $ 45 fF retime clock pin, untrimmed so the retime timing does not move

* averages of ck and ckb, two sections each
XRT1 ck avg_t1 vss rppd w=0.5u l=9u b=0 $ 4.7 kohm, poles near 0.3 ns keep the reset loop damped
XCT1 avg_t1 vss cap_cmim w=5.8u l=5.8u $ 50 fF
XRT2 avg_t1 avg_t vss rppd w=0.5u l=9u b=0 $ second section, with the amplifier gates
XCT2 avg_t vss cap_cmim w=3.6u l=3.6u $ 19 fF, the amplifier gates add to it
XRC1 ckb avg_c1 vss rppd w=0.5u l=9u b=0 $ as for ck
XCC1 avg_c1 vss cap_cmim w=5.8u l=5.8u $ as for ck
XRC2 avg_c1 avg_c vss rppd w=0.5u l=9u b=0 $ as for ck
XCC2 avg_c vss cap_cmim w=3.6u l=3.6u $ as for ck

* averages divided down, so the slow pair keeps its drain headroom with trim at 0.5 V
XRDT1 avg_t sen_t vss rppd w=0.5u l=58u b=0 $ 30 kohm
XRDT2 sen_t vss vss rppd w=0.5u l=173u b=0 $ 90 kohm, 0.42 V common mode
XRDC1 avg_c sen_c vss rppd w=0.5u l=58u b=0 $ as for avg_t
XRDC2 sen_c vss vss rppd w=0.5u l=173u b=0 $ as for avg_t

* integrator in operation, slow
XMS1 ot sen_t os vss sg13_lv_nmos w=4u l=4u ng=1 as=1.3600p ad=1.3600p ps=8.68u pd=8.68u $ deep weak inversion, a low gate-source voltage leaves the tail its drain headroom, 16 um2 for offset
XMS2 trim sen_c os vss sg13_lv_nmos w=4u l=4u ng=1 as=1.3600p ad=1.3600p ps=8.68u pd=8.68u $ as XMS1
XMS3 ot ot vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.1700p ad=0.1700p ps=1.68u pd=1.68u $ strong inversion, mirror pole well inside the 50 ns loop
XMS4 trim ot vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.1700p ad=0.1700p ps=1.68u pd=1.68u $ strong inversion, mirror pole well inside the 50 ns loop
XMS5 os vbias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.6800p ad=0.6800p ps=4.68u pd=4.68u $ sub-uA tail, sets the loop time constant of 50 ns or more, wide for a low saturation voltage
XRB vdd vbias vss rppd w=0.5u l=190u b=0 $ 99 kohm, 8 uA reference
XMS6 vbias vbias vss vss sg13_lv_nmos w=10.8u l=1u ng=2 as=3.6720p ad=2.0520p ps=22.96u pd=11.56u $ reference diode, widened with the tail so the current ratio stays
XCI trim vss cap_cmim w=12u l=12u $ 216 fF, with the trim gates about 0.45 pF

* third section for the fast pair
* The averages still carry about 200 mV of 1 GHz ripple. Through the fast pair it shifted the reset balance
* and reached trim as a ripple current, whose loss at release moved the duty by up to 0.8%.
XRT3 avg_t fin_t vss rppd w=0.5u l=9u b=0 $ 4.7 kohm, as the other sections
XCT3 fin_t vss cap_cmim w=8.2u l=8.2u $ 100 fF, halves the ripple at the pair, which the lead capacitor passes at higher gain
XRC3 avg_c fin_c vss rppd w=0.5u l=9u b=0 $ as for avg_t
XCC3 fin_c vss cap_cmim w=8.2u l=8.2u $ as for avg_t

* integrator in reset, fast
* The tails conduct only while rst_n is low, and the pass gate lets go of trim when it rises.
* The reset loop's gain follows the trim curve, which is 2.3 to 2.7 times steeper with a 46% input than with
* a 54% input. The lead capacitor keeps the steep end damped and the shallow end fast enough to arrive in 30 ns.
XMF1 ft fin_t fst vss sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4000p ad=3.4000p ps=20.68u pd=20.68u $ short, small gate load on the third section
XMF2 fast fin_c fsc vss sg13_lv_nmos w=10u l=0.25u ng=1 as=3.4000p ad=3.4000p ps=20.68u pd=20.68u $ short, small gate load on the third section
XMF3 ft ft vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.0400p ad=2.0400p ps=12.68u pd=12.68u $ short for a fast mirror, wide so ft sits near the trim in use and the reset balance stays near the slow pair's
XMF4 fast ft vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.0400p ad=2.0400p ps=12.68u pd=12.68u $ as XMF3
XMF5 fst vdd fsc vss sg13_lv_nmos w=0.5u l=5u ng=1 as=0.1700p ad=0.1700p ps=1.68u pd=1.68u $ degeneration, widens the linear range and sets the lead capacitor's gain step
XCD fst fsc cap_cmim w=8.5u l=8.5u $ 108 fF, lead that offsets the averaging sections' lag, 48 degrees of phase margin at ss with a 46% input
XMF6 fst rst_d vss vss sg13_lv_nmos w=0.5u l=1.6u ng=1 as=0.1700p ad=0.1700p ps=1.68u pd=1.68u $ tail in triode while rst_n is low
XMF7 fsc rst_d vss vss sg13_lv_nmos w=0.5u l=1.6u ng=1 as=0.1700p ad=0.1700p ps=1.68u pd=1.68u $ tail in triode while rst_n is low
XMF8 ft rst_d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.68u pd=1.68u $ turns the mirror off in operation
XMF9 fast rst_b trim vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.68u pd=1.68u $ small, little charge onto trim at release
XMF10 fast rst_n trim vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.68u pd=2.68u $ small, little charge onto trim at release
XMF11 rst_b rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.68u pd=1.68u $ reset inverter
XMF12 rst_b rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.28u pd=1.28u $ reset inverter

* clamp trim below the flat top of the trim curve in reset
* From power-up trim sat at the rail, and at ss the loop spent 11 ns slewing where the duty barely moves.
* The clamp sits 0.25 to 0.3 V under vdd and tracks the PMOS threshold. At tt, ss and ff it leaks under 0.2 uA at the
* highest trim in use, but with fast transistors at 105 C and 1.14 V it holds trim near 0.75 V, below what a 46% input needs.
XMF13 vss vcl fast vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.3600p ad=1.3600p ps=8.68u pd=8.68u $ sinks the fast amplifier's full current
XMF14 vcl vcl vclr vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ reference at the clamp's current density, 2 uA
XRK1 rst_b vclr vss rppd w=0.5u l=120u b=0 $ 63 kohm, sets the clamp level under vdd
XRK2 vcl vss vss rppd w=0.5u l=306u b=0 $ 160 kohm, the reference current, in reset only

* The amplifier stops only after the pass gate has let go of trim, so its output swing does not reach trim.
XRRD rst_b rst_d vss rppd w=0.5u l=96u b=0 $ 50 kohm
XCRD rst_d vss cap_cmim w=5u l=5u $ 37 fF, about 3 ns with the tail gates
.ends clock_driver
