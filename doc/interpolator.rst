Phase interpolator
==================

Each interpolator takes the eight bench phases through four slot muxes, two cascaded phase-blending doublers and a 16:1 AND-OR selector, and its clock driver makes the true and complement clocks. The code arrives as a Gray selector code and four slot-mux bits, and the retiming cell turns it into 16 select lines and four pairs of mux lines. Every line is held in a pass-gate latch that drives the selector or a slot mux directly.

Select timing
-------------

A line may move only while the selected clock and the clock that replaces it are both low. Measured from the rise of the selected clock, that is 570 to 930 ps (after the next clock has fallen at 531 ps and before the previous one rises at 969 ps), so a line must move 70 to 430 ps after the fall of the clock that times it, at every corner.

Each select latch is timed by its own selector input, not by the selector's output. Two small inverters on input k give the latch's NMOS gate (one stage after the input falls) and its PMOS gate (two stages after), so latch k is open while input k is low. A one-code step moves the line of the selected input and the line of a neighbour, whose input is 31.25 ps away, so every moving line is timed by a clock that falls within one step of the selected one. The path no longer runs through the selector, so the selector keeps its three stages (AOI22, NAND4, NOR2) and only its clock path sees them.

The slot-mux lines of slot s are latched on the straight clock of slot s+2. Slot s changes only when the window moves, and at that moment the selected clock is that straight clock or the one a step before it.

Hand calculation
~~~~~~~~~~~~~~~~

The first cut's stage delays were 80 ps at tt, 106 ps at ss and about 60 ps at ff. A pass gate into a select line is taken as half a stage. The rising line passes the PMOS half, so it counts two inverters and the pass gate. The falling line passes the NMOS half one inverter earlier.

.. list-table::
   :header-rows: 1

   * - Path after the fall of the latch's own clock
     - Stages
     - ss
     - tt
     - ff
   * - Rising line, PMOS half
     - 2.5
     - 265 ps
     - 200 ps
     - 150 ps
   * - Falling line, NMOS half
     - 1.5
     - 159 ps
     - 120 ps
     - 90 ps

Against the rise of the selected clock the worst cases add 469 ps (a DN step, whose new clock falls a step early) or 531 ps (an UP step). The rising line then moves between 619 ps (ff, DN) and 796 ps (ss, UP), and the falling line between 590 ps and 659 ps, inside 570 to 930 ps at every corner. At ff the margin to 570 ps is small, so the first inverter of each pair has a 0.25 um channel, which adds about 30 ps at ff.

The new code must also reach the latch inputs early enough. It is taken by rank B on the retime clock, four stages after the selected clock rose (the selector and the clock driver's retime inverter), then passes rank B (two stages) and one NOR gate, seven stages in all. At ss that is 742 ps, after the latches opened, so a line moves when the code arrives, about 800 ps, still inside the window. At ff the code arrives at about 420 ps, before the latches open, and the lines move when they open. Rank B changes its outputs at least six stages after the selected clock rose, while the latches closed one to two local stages after it, which leaves a hold margin of about 200 ps at ff.

Retiming
--------

Rank A is a static master-slave flip-flop whose clock is gated by the bus enable, so it closes only on one retime cycle in four, about 3 ns after clk250 rose, when the bus has long settled. On the other cycles its master stays open and its slave holds. The divider gives the enable, active low, as a NAND of h1 and clk250b for the CKD period in which h1 is high and clk250 low. The retiming cell latches it while its retime clock is low and gates rank A's clock buffer with the latched value, which also leaves the cell as enq. The edge interpolator's cell takes the data cell's enq, which holds through the data retime clock's high phase, where the edge retime clock rises. While reset is asserted the enable is forced on, because rank A has no reset and must follow the bus, which the logic holds at code 0. The Gray pairs are predecoded between the ranks, where a whole period is available, and rank B, which runs on every retime cycle, holds the eight predecoded lines and the four mux bits. Rank B's dynamic outputs drive the NOR gates of the select decode, which float only while the retime clock is low and the lines are steady. Rank B and the line latches reset to code 0.

Slot edges
----------

With fast transistors the slot edges were short next to the 125 ps between slots, so the first doubler's blend landed late and the steps repeated a four-code pattern (32, 50, 22 and 26 ps at ff). Each slot node was then given 30 fF of cmim, which slows the slot edges enough for a linear blend. The drawn blending stages hold 12 fF of slot track, and their first doubler is wider for the wire on its own outputs, so the cmim is now 14 fF and each slot keeps about the same load. The slot mux gives edges of about 340 ps (10 to 90%) at tt with that load.

Results
-------

These figures come from one run of ``.ci/run`` on a clean clone of commit 33f8c82, with the blending stages extracted from their layout and the other cells as schematics. pi_shift steps its bus from its own clk250 one code per cycle (see "Clock phase and code timing"). The crossed corners were run once outside CI on the schematics, before the blending stages were drawn (Crossed corners, "Interpolator").

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Select line moves (pi_shift), ps
     - 634 to 769
     - 770 to 903
     - 604 to 717
   * - Mux line moves (pi_shift), ps
     - 735 to 782
     - 811 to 889
     - 679 to 729
   * - Longest period of CKD, up and down through every window move and dithered, ps
     - 1039.6
     - 1044.2
     - 1041.0
   * - Shortest period of CKD, ps
     - 957.2
     - 957.4
     - 958.3
   * - Narrowest pulse of CKD and CKDB, ps
     - 454.9
     - 446.6
     - 456.2
   * - INL, ps
     - 7.0
     - 6.9
     - 5.4
   * - Smallest and largest step, ps
     - 21.8, 40.5
     - 22.6, 43.5
     - 24.1, 40.4
   * - CKD and CKE duty, %
     - 50.1, 49.6
     - 49.6, 48.9
     - 50.0, 49.5
   * - Rank A time constant, time left and their ratio
     - 28.9 ps, 724 ps, 25.1
     - 39.4 ps, 612 ps, 15.5
     - 21.1 ps, 800 ps, 37.9

CKD's periods, the narrowest pulse of CKD and CKDB and the steps hold at every corner, and the select and mux lines move inside their window. Over all four outputs, CKEB misses the period at tt and ss: 1049.1 and 950.89 ps at tt and 1049.6 and 949.19 ps at ss against 1000 +/- 47 ps, with CKD, CKDB and CKE inside (shift walks on the extracted blend in the .ci/run of commit 104a187, where ff holds at 1045.3 and 954.0 ps and the narrowest pulse of all four outputs is 444.0 ps at ss; Design failures, "CKEB's period at window shifts"). At ss CKE's duty misses (48.9%), because the edge clock driver alone settles below 49% at ss and the operating loop answers a bias that the code steps and the blends' per-position duty put on its averages (Design failures, "Reset loop ringing at ss", and ``pi_duty_*`` in ``signoff/pending``). Rank A regenerates too slowly for the synchroniser's ratio of 36 at tt and ss, because its master nodes carry the slave and, through it, the predecode gates; taking the bus on a cycle keeps code changes out of its aperture, but did not move the ratio (``retime_resolution``, after three attempts).

Clock phase and code timing
---------------------------

The odd slicers fire on the rise of CKDB and CKEB, so what the odd samples need is the time from CKD's rise to CKDB's rise, 500 ps within 10 ps. CKDB drives the odd slicer, two first captures and every shift stage of the four deserialisers, about three times CKD's gate, so a balance cell (24 um of NMOS and 20 um of PMOS gate) sits on CKD inside the clock-load subcircuit, and the clock driver's two output stages are equal. The walk decks that feed the model and the lane instantiate that subcircuit, and the walk prints the half-rate phase error of the worst code for each pair. The model places the odd bits at CKDB's and CKEB's measured rise.

The code bus leaves clk250 flip-flops, and clk250 is divided from CKD, so every code change reaches the interpolators at one phase for each corner. That phase moved about 650 ps across the corners (Design failures, "Code bus arrival moving with the corner"), so rank A takes the bus on a cycle instead (see "Retiming"). The retime bench drives the data and edge clock drivers 250 ps apart, divides CKD through the real divider on the lane's pin loads, and launches an early bus (a kit flip-flop and 30 fF of route) and a late one (the same flip-flop through a kit RC and buffer, settled 1.2 to 2.3 ns after clk250). It times both against rank A's enabled clock edge in both cells, with rank A's setup and hold requirements taken at its clock pin from the bench's own offset sweep, times the enable at each cell's latch, and counts rank A's clocks, which must come on one retime cycle in four. The synchroniser's resolution figure is still printed. It assumes that code changes reach rank A spread evenly over the retime period, which the enable now prevents.

Every walk launches its bus from its own clk250, one code per clk250 cycle, as the logic steps. The shift walk and the lane do it as the logic does, through five clock-tree buffers, kit flip-flops and output buffers, with the flops' inputs stepped by a sequencer of B sources. The shift walk goes up through all eight window moves, down through all eight, then through eight up and down pairs across the boundary between windows 0 and 1. The inl and table walks step their bus through bench inverters from a state machine of B sources, and measure each code on its third and fourth edges, because after a window move the output settles over about three periods (at ss the first edge is up to 12.8 ps late and the first high phase 16 ps short). A code launched on a clk250 rise reaches CKD 4.9 to 5.1 ns later at ss, on the sixth CKD rise, and the model places it at the second clk250 boundary after its launch, one CKD period early (``model_code_timing`` in ``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Half-rate phase error, CKD and CKE pairs, worst code, ps (pi_inl)
     - -8.1, -5.7
     - -23.7, -17.9
     - -8.5, -7.6
   * - CKD and CKE duty, % (pi_inl)
     - 50.1, 49.6
     - 49.6, 48.9
     - 50.0, 49.5
   * - Largest code step, ps (pi_inl)
     - 40.5
     - 43.5
     - 40.4
   * - Rank A's enabled clock after the clk250 rise that launched the bus, data and edge cells, ps (retime)
     - 3203 to 3211, 3453 to 3461
     - 2918 to 2930, 3166 to 3179
     - 3225 to 3229, 3475 to 3479
   * - Rank A setup and hold margins, worst of both cells and both buses, ps (retime)
     - 1280.8, 941.9
     - 371.3, 1376.2
     - 1787.4, 833.6
   * - Enable setup and hold margins at the retiming cells' latches, ps (retime)
     - 514.1, 408.8
     - 316.3, 646.6
     - 606.6, 341.1
   * - CKD's longest and shortest period and CKD's and CKDB's narrowest pulse, bus from clk250, ps (pi_shift)
     - 1039.6, 957.2, 454.9
     - 1044.2, 957.4, 446.6
     - 1041.0, 958.3, 456.2

Every row comes from the .ci/run of commit 33f8c82, on the extracted blending stages and the other cells as schematics. The retime bench's early bus settles 206 to 472 ps and its late bus 1,189 to 2,272 ps after clk250 rose, and rank A took four clocks in the thirteen or fourteen retime cycles of each cell, one in four. In the ten mismatch samples at tt of the same run, the half-rate phase error of the worst code spans -39.3 to +21.2 ps for the data pair and -33.9 to +45.8 ps for the edge pair, and CKD's and CKE's duty 48.7 to 51.0% and 48.8 to 51.5%. The half-rate phase misses at ss and in every sample, and CKE's duty at ss and in three samples (``signoff/pending``).
