* CKD balance load
.subckt clock_balance ck vdd vss
XMN vss ck vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.3600p ad=4.5600p ps=38.12u pd=25.52u $ the shift-stage NMOS gates on CKDB less the divider's on CKD, plus 5 fF of wire
XMP vdd ck vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8000p ad=3.8000p ps=41.36u pd=20.76u $ the shift-stage PMOS gates on CKDB less the divider's on CKD
.ends clock_balance
