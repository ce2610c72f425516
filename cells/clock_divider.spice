* Clock divider, divide by four
.subckt clock_divider ck clk250 clk250b en vdd vss

* toggle at 500 MHz
* The falling output couples y down through the output devices, so a keeper gated by the output holds y.
XMP1a t1a h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ master pull-up, in series with the clock device
XMP1b t1x ck t1a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ master follows while ck is low
XMN1a t1x h1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ master pull-down
XMP1c t1y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge in the low phase
XMN1b t1y t1x t1e vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fast evaluate at 1 GHz
XMN1c t1e ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fast evaluate at 1 GHz
* The keeper is on whenever y evaluates. At 0.6 um it held y's fall back to 220 to 260 ps
* after ck, which made the enable too late for the data interpolator at ss.
XMP1k t1y h1 vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, holds y above 0.82 V while h1 falls
XMP1d h1 t1y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives the buffer and its own master
XMN1d h1 t1y t1f vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stacked, twice the single-device width
XMN1e t1f ck vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stacked, twice the single-device width

* buffer the 500 MHz clock
* The toggle output floats while ck is low, so it never drives the next clock pins itself.
XMP2 c500 h1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sharp c500 edges keep the divider delay under 350 ps at ss
XMN2 c500 h1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sharp c500 edges keep the divider delay under 350 ps at ss

* toggle at 250 MHz
XMP3a t2a h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ master pull-up, in series with the clock device
XMP3b t2x c500 t2a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ master follows while c500 is low
XMN3a t2x h2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ master pull-down
XMP3c t2y c500 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge in the low phase
XMN3b t2y t2x t2e vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ evaluate
XMN3c t2e c500 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ evaluate
* The keeper conducts only while x is low, which is when y must stay high. A keeper
* on h2 alone fought the evaluation and held the toggle for good with slow NMOS cold.
XMP3k t2y h2 t2k vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ holds y high while h2 falls
XMP3j t2k t2x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ off while x is high, so y evaluates unopposed
XMP3d h2 t2y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fan-out of four into the clk250b driver
XMN3d h2 t2y t2f vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked, fan-out of four into the clk250b driver
XMN3e t2f c500 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked, fan-out of four into the clk250b driver

* drive clk250b, 16 load flip-flops and wire
* Either phase of the toggle serves because the words are aligned later, so a single inverter drives clk250b.
XMP4 clk250b h2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ 130 ps edges into 120 fF at ss, set by the slope of h2
XMN4 clk250b h2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ 130 ps edges into 120 fF at ss, set by the slope of h2

* drive clk250, the logic clock input
XMP5 clk250 clk250b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 50 ps edges into 30 fF
XMN5 clk250 clk250b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ 50 ps edges into 30 fF

* code bus enable, active low, low in the CKD cycle where h1 is high and clk250 low
* en falls with the third CKD rise after the one that raised clk250 and rises with the next, which
* raises clk250 again. It moves only on h1 edges, and clk250b moves only after h1 has fallen, so
* en cannot glitch. Taking h1 rather than c500 saves a stage, which the data interpolator's enable
* latch needs at ss. h1 floats while ck is low, so it carries only this small gate.
XMPE1 en h1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ rises on h1's fall into 20 fF of route
XMPE2 en clk250b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds en high while clk250 is high, switches only while h1 is low
XMNE1 en h1 ene vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ falls on h1's rise, h1 nearest the output
XMNE2 ene clk250b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends clock_divider
