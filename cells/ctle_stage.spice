* Source-degenerated CTLE stage
.subckt ctle_stage inp inn outp outn vbn vdd vss

* loads
XRLP vdd outp vss rppd w=2u l=5.3u b=0 $ 720 ohm, 0.27 V drop at 0.37 mA leaves stage 2 tail headroom at ss with bcs rppd
XRLN vdd outn vss rppd w=2u l=5.3u b=0 $ 720 ohm, 0.27 V drop at 0.37 mA leaves stage 2 tail headroom at ss with bcs rppd

* input pair
XMP outn inp srcp vss sg13_lv_nmos w=40u l=0.2u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u $ 0.2 um has 60 mV less threshold than 0.13 um, for tail headroom
XMN outp inn srcn vss sg13_lv_nmos w=40u l=0.2u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u $ 0.2 um has 60 mV less threshold than 0.13 um, for tail headroom

* degeneration
XRS srcp srcn vss rppd w=1u l=4.5u b=0 $ 1.24 kohm, 6.7 dB of peaking per stage at tt, 1.4 Vppd linear range at DC
XCS srcp srcn cap_cmim w=18.2u l=18.2u $ 0.5 pF, zero near 250 MHz as with the first sizing, which sets the eye width

* split tail
XMTP srcp vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u $ 0.37 mA, eleven times the reference, saturated at every corner and crossing
XMTN srcn vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u $ 0.37 mA, eleven times the reference, saturated at every corner and crossing
.ends
