* Source-degenerated CTLE stage
.subckt ctle_stage inp inn outp outn vbn vdd vss

* loads
XRLP vdd outp vss rppd w=2u l=5.6u b=0 $ 760 ohm, 0.35 V drop at 0.46 mA
XRLN vdd outn vss rppd w=2u l=5.6u b=0 $ 760 ohm, 0.35 V drop at 0.46 mA

* input pair
XMP outn inp srcp vss sg13_lv_nmos w=40u l=0.13u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u $ 12 uA/um keeps Vgs low for tail headroom
XMN outp inn srcn vss sg13_lv_nmos w=40u l=0.13u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u $ 12 uA/um keeps Vgs low for tail headroom

* degeneration
XRS srcp srcn vss rppd w=1u l=3.7u b=0 $ 1.03 kohm, 7 dB of peaking per stage, 1.4 Vppd linear range at DC
XCS srcp srcn cap_cmim w=20u l=20u $ 0.6 pF, zero near 250 MHz for 7 dB at 1 GHz

* split tail
XMTP srcp vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u $ 0.46 mA, ten times the reference, wide to stay saturated at 0.2 V at ss
XMTN srcn vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u $ 0.46 mA, ten times the reference, wide to stay saturated at 0.2 V at ss
.ends
