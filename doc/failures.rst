Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made.

CTLE tails in triode
--------------------

The first stage had 20 um tails at 0.6 mA, so each tail dropped only about 0.2 V and left saturation. The low tail impedance shunted the degeneration and capped the peaking at 12.7 dB at tt. The tails were widened to 40 um by 0.5 um, with the bias reference scaled to keep the 10:1 mirror ratio.

CTLE stage 2 starved at ss
--------------------------

At 1.14 V with wcs rppd the first stage's output, which is the second stage's input, fell to 0.73 to 0.75 V. The second stage's sources fell to about 0.16 V, its tails left saturation, the DC gain rose 3 dB and the peaking fell to 11.4 dB. The tail current was cut to 0.46 mA and the load drop held near 0.35 V, which gives 13.1 dB at ss with the output common mode at 0.76 V.

Channel loss lumped in too few sections
---------------------------------------

One short lossy ladder with a single T line behind it missed the loss by 2.5 dB. With all the loss in 12 to 20 sections of about 20 ps each, the resistance per section was far above its inductive reactance, the sections were badly mismatched, and fitting the dielectric loss needed a negative shunt capacitance. The loss lumps are now spread along the line between T-line segments that carry the delay.

Channel ripple from equal segments
----------------------------------

Equal-length T segments gave 1.4 to 2.7 dB of ripple near 2 GHz, because the small reflections from the lumps added up where each segment is half a wavelength long. The segment lengths now vary linearly by 50% either way, which keeps the ripple under 0.8 dB up to 5 GHz.

Channel loss flat above 3 GHz
-----------------------------

Skin-effect corners that stopped at 1.78 GHz flattened the loss above 3 GHz, giving 37 dB at 5 GHz where the closed-form line gives 44 dB. The skin corners now reach 15 GHz, with a third dielectric corner at 30 GHz.

Lane measurement window past the last time point
------------------------------------------------

The first eye pass ended its measurement window exactly at the end of the transient, and the coverage check refused the waveform by a rounding margin. Every measurement window now ends 1 ns before the transient does.

Slow slicer at ss
-----------------

The first StrongARM sizing took 300 to 440 ps from clock to output at ss with a 20 mV input. The thin-oxide devices have about 0.5 V of threshold there, so the cross-coupled pair regenerates near threshold with a bare-latch time constant of 35 ps. A wider input pair (20 um) and a stronger tail (8 um) raise the integration gain and give 211 ps.

State-dependent latch load
--------------------------

A NAND SR latch behind the StrongARM loaded the latch nodes differently in each held state. Alternating 20 mV decisions were slowed, and some sizings never toggled. The latch nodes now drive separate inverters into the output stage with a weak keeper, so the load is the same in both states.

Threshold at minimum length
---------------------------

A 0.13 um NMOS has a higher threshold than a 0.15 to 0.2 um one in this kit, which slowed regeneration. The slicer's latch and input devices use 0.15 to 0.2 um.

Slicer offset
-------------

The first slicer had 7 mV of offset sigma because the latch NMOS offset reaches the input at 0.55 of its value. The latch NMOS area was raised to 0.6 um2 and the input pair to 3 um2, which gives 6.2 mV.

Slow divider edges
------------------

The first divider gave 110 to 170 ps edges on clk250b, because the falling TSPC output coupled its precharged node down and half turned on the output PMOS. A keeper gated by the output, stronger output stacks and a buffered 500 MHz stage fixed it, and CKD to clk250b fell from 435 to 349 ps at ss.

Transistor lane too slow for its budget
---------------------------------------

The first lane at tt ran at about 21 CPU seconds per simulated ns, so 447 bits would take about 80 CPU minutes against a plan of 10. The kit's PSP103 costs about 16 us per transistor per Newton iteration here and the lane holds about 1,950 transistors. The step cap was raised from 10 to 40 ps (the truncation error then sets the step), the lane now walks to the nearer of the two codes that sample the eye centre on opposite clock edges, and the window holds 256 bits.

Selector polarity
-----------------

The first interpolator fed the selector clocks that were inverted relative to CKD, so a register on the falling edge of CKD would have moved the selects while the candidate clocks were high. The phase buffer is now inverting, so the selector inputs rise with each phase, and CKD is taken inverted from the selector output.

Selector delay depended on the code
-----------------------------------

The AOI22 pull-up order and the position in the NAND4 stack changed the selector delay by 18 ps between even and odd codes and by about 10 ps per stack position, which gave a step of -11.6 ps and 34.7 ps of INL. Every series network is now built twice in opposite orders, so each input sees the same stack position. The selector delay varies by less than 6 ps across inputs and the INL is 8.5 ps at tt.

Retiming outputs late
---------------------

The first retiming cell moved its outputs 708 to 991 ps after its clock at tt, because an undersized clock buffer delayed the latches by 95 to 160 ps. The select latches are now pass gates opened directly by the clock and its complement, with stronger buffers.

Gray decode settling after the latches opened
---------------------------------------------

At ss the decode settled 620 ps after the clock rose, after the select latches had opened, so outputs moved as late as 798 ps. The path ran through the buffered clock, rank B, complement inverters and two gate levels. Rank B now runs on the clock itself, the complements come from its internal nodes, and the output inverters are larger, which gives 737 ps at worst.

Mux bit one inverter behind its complement
------------------------------------------

The true mux line trailed its complement by one inverter (up to 789 ps at ss), and once rank B moved to the clock the mux latches had only about 20 ps of hold margin. Two inverters from rank B now feed separate latches for the true and complement lines, which gives 38 to 77 ps of margin.

Late select moves
-----------------

With the retiming clock taken after the clock driver, it falls about 795 ps after the selected clock rises at tt, and the select lines move about 1,000 ps after it, outside the 570 to 930 ps window. On a DN step the new clock has already risen when its select arrives, which gave 930 ps periods at tt and a 179 ps pulse at ss.

Slow retiming clock edge
------------------------

The retiming clock inverter (1.9/0.8 um) drove the retime's 45 fF clock pin with 240 to 270 ps edges and 130 to 150 ps of delay, which opened the select latches late. Widening it to 5/2.4 um saved about 70 ps on the falling path.

Duty skew from a one-sided fix
------------------------------

Widening only the selector's four-high NMOS stacks slowed its rising edge and cut the high time of CKD by about 50 ps (duty about 44%). The parallel PMOS pull-ups were widened to 2.4 um to balance the edges again.

Walk step close to the clock period
-----------------------------------

The shift bench's DN walk stepped the bus every 975 ps, so a stretched cycle could take two codes at once. Both walks now step every 1.06 ns, longer than the longest allowed period.

Too many stages after the selected clock falls
----------------------------------------------

Three selector stages, the retiming clock inverter, the retime's internal complement inverter, the pass gate and the output inverter add up to 410 to 470 ps at tt after the selected clock falls. The select lines then move 904 to 945 ps after the selected clock rose at tt and up to 1,239 ps at ss, against a window of 570 to 930 ps, and DN steps give short periods and pulses at ss. Sizing alone cannot recover this. The fix still open is structural: fewer selector stages, or select latches switched directly by the retiming clock without the internal inverter.

Code walk too fast for the synchroniser at ss
---------------------------------------------

The INL walk holds each code for 2 ns. At ss the bus change for code 12 landed 47 ps before a clock edge, so the synchroniser took it one cycle later than its neighbours, and code 12 was selected for a single cycle whose edge was still stretched by the change. The walk measured that edge, which lies 80 ps off the line. The walk must hold each code for longer than the synchroniser's latency can vary, which is still to be done.

Logic reset without an edge in Verilator
----------------------------------------

The first closed-loop run stopped at its first cycle because the front end saw mux bits 0000, a bus no code produces. Verilator starts every flip-flop at 0, so the synchronised reset was already low and never fell, and the flops reset by it kept their power-up zeros. Silicon flops reset on the level, and Icarus treats X to 0 as an edge, so only the Verilator bench was affected. The bench now runs three clk250 cycles with rst_n high before it asserts reset.

Loop settled a quarter UI from the model's eye centre on a lossless channel
--------------------------------------------------------------------------

With the front end's default lossless channel, the loop settled 0.22 to 0.25 UI after the code that the model reports as the eye centre. Holding each code and counting votes and decision errors showed that the votes change sign in the middle of the error-free codes, so the loop was right and the reported centre was early. The model then looked for the eye centre within half a UI of the pulse's first maximum, which on a flat-topped lossless pulse is its leading corner. On board14 the pulse peaks, and the lock point and the model's centre agree within 0.017 UI. The logic bench therefore runs on board14, and its vote-direction case offsets the clock from the code where the loop settles rather than from the reported centre. The model's search now spans a UI around the peak, and with it the lossless case settles 0.026 UI from the reported centre.

Logic paths too long for clk250 at the slow corner
--------------------------------------------------

A synthesis of the first RTL with Yosys and ABC on the kit's slow library (1.08 V, 125 C), timed in OpenSTA at 4 ns without buffering, gave paths of 13.4 ns in the PRBS checker and 5 ns in the loop. The checker walked its eight bits in a chain, each bit updating a run counter, a sync flag and the error count. The loop added the vote's step to the phase and the integral path after the vote, through ripple adders and clamp comparisons. The checker now predicts the eight bits in closed form, judges runs of zeros and sync once per word and adds to the error count one cycle later. The loop registers its step candidates and integral steps one update ahead, forms every next phase from registers, lets the vote pick one at the end, and stops the integral path at its limit instead of clamping a sum. The bus now follows the accumulator's code one update later. The same estimate then gave 3.5 ns for the loop and 3.6 ns for the checker. The sequencer still shows -0.8 ns there, almost all of it in unbuffered nets with fanouts of 17 to 26, which the flow buffers.

Impulse response halved by the CTLE's hold
------------------------------------------

The model's CTLE is discretised for an input that is linear between samples. Started with the input at its first sample, it took an impulse response as a half triangle, so the equalised impulse of a unit sample summed to about half the CTLE's DC gain. For an impulse response the filter now starts from rest with the input at zero one sample earlier, and a started wave still begins in its steady state.

Eye centre on a flat-topped pulse
---------------------------------

The model looked for the eye centre within half a UI of the pulse's peak. On a pulse with a flat top the first peak sample sits at the start of the top, so the open phases were cut off half way and the centre came out 115 ps early on a lossless channel. The search now spans a UI either side of the peak.

Lock time at ss set by one interpolator step
--------------------------------------------

At ss the loop pulls in from the worst code within about 720 UI, but at 300 ppm the code later passes code 12, whose delay in the ss walk lies 80 ps off the line (a step of 111 ps), and the data phase jumps by 0.2 UI. The lock criterion (within 0.1 UI of the settled phase for 125 cycles) then counts from after that jump, 2,856 UI. The ss delay table comes from the walk that the INL rows record as too fast for the synchroniser at ss, so the figure stands until that walk is fixed.

CTLE tails in triode at crossed corners
---------------------------------------

At the crossed corners the first CTLE peaked only 9.9 dB with fast transistors at 105 C and 1.14 V, and 8.9 dB with slow transistors and bcs rppd and cmim (at least 11 dB). The constant-gm reference raises the tail current as mobility and rppd fall, to 0.60 to 0.65 mA at the hot fast crossing, so the loads dropped more, the second stage's input common mode fell to 0.69 V and its tails sat 60 mV below saturation. At the ss and bcs crossing both stages' tails were short of saturation, and at the locked ss corner the second stage's already was by 40 mV. The tails' low impedance shunted the degeneration, as in the first CTLE failure above.

The reference resistor was lengthened for 0.37 mA a tail at tt, the input pair lengthened to 0.2 um for 60 mV less threshold, the loads shortened to 720 ohm, and the degeneration raised to 1.24 kohm with 0.5 pF, which keeps the zero near 250 MHz. Every tail now stays at least 35 mV inside saturation at the locked and crossed corners, and the peaking is 11.6 to 14.7 dB over the three locked corners and the four crossings. A larger capacitor (zero near 150 MHz) made the peaking less sensitive to the passives, but it over-equalised and the eye pass at tt narrowed from 0.85 to 0.68 UI, so the zero was kept. The gain is lower, so the eye pass at the slicer input gives 0.847 UI and 367 mVppd at tt (0.853 UI and 579 mVppd before), 0.787 UI and 392 mVppd at ss (0.838 UI and 718 mVppd) and 0.871 UI and 350 mVppd at ff.

Deserialiser bench without an operating point when cold
-------------------------------------------------------

At ss transistors, 1.14 V and -40 C the deserialiser bench stops before its transient: gmin and source stepping and the transient operating point all fail, and the clock nodes come out as nan. The same failure appears at -30 C. With ``.options rshunt=1e12`` (1 Tohm from every node to ground) the operating point converges, so some node there has no DC path but the leakage of off transistors, which is too small at ss and -40 C for the Newton solve. The same deck started from zero (``uic``) runs and captures every bit, with an F0 setup margin of 267 ps. While its clock is low the output of a TSPC stage floats (f0q and the load-rank l nodes), and while its clock is high a y node floats when x is low, so their only DC path was off-transistor leakage, which left the matrix singular. A weak bus holder now keeps f0q, a weak inverter from each q keeps its l node, and a PMOS keeper gated by each stage output holds y high. The bench now finds its operating point at ss_cold and every capture margin there is at least 209 ps.

Lane time steps set by the phase sources
----------------------------------------

The lane at tt cost 2,190 CPU seconds of transient for 264 compared bits (8.3 s a bit). The output of ``rusage all`` put 83% of it in loading the matrix (the PSP103 evaluations) and 13% in factoring and solving with Sparse 1.3, at about 100 accepted time points a nanosecond and 3.9 Newton iterations a time point. Most time points were forced by the eight PULSE phase sources. Each corner of a source is a breakpoint, after which ngspice restarts at first order with a tenth of the gap to the next breakpoint, and the phases have 32 corners a nanosecond.

The phases are now smooth sources (the tanh of a sine, with the mid-supply slope and crossing of the 50 ps ramp), the matrix is factored by KLU, and only the written vectors are saved. The table gives the transient's CPU seconds of the same lane deck at tt (first CTLE sizing), from ``rusage all``. Variants were first run on the first 45 ns of the deck, then on the whole deck, where they were kept only if the bits, eye and energy agreed with the run without them.

.. list-table::
   :header-rows: 1

   * - Deck
     - First 45 ns (s)
     - Whole run (s)
     - s a compared bit
     - Eye (mVppd, UI)
     - pJ/bit
   * - As it was (Sparse, PULSE phases, trtol 7)
     - 633
     - 2190
     - 8.30
     - 574.5, 0.845
     - 3.356
   * - KLU
     - 554
     -
     -
     -
     -
   * - KLU, method=gear
     - 688
     -
     -
     -
     -
   * - KLU, smooth phases, saved vectors (kept)
     - 357
     - 1215
     - 4.60
     - 574.2, 0.852
     - 3.354
   * - The same with a 100 ps step cap
     - 365
     -
     -
     -
     -
   * - The same with trtol 10
     - 292
     - 949
     - 3.60
     - 573.6, 0.849
     - 3.357
   * - The same with trtol 15
     -
     - 920
     - 3.48
     - 572.8, 0.854
     - 3.358

Every whole run at tt compared 264 bits with no error and the same latency. KLU left the time points and iterations unchanged and cut the factor and solve time from 80 to 26 s. Gear took 31% more time points, and the step cap never bound. trtol 10 agreed at tt but not at ff: there clk250 lost edges (periods of 3.5 to 6.0 ns from a clean CKD), the lane found no latency, and the same deck with trtol 7 kept every clk250 period within 3.9 to 4.1 ns over its first 75 ns. The divider's dynamic nodes need the default truncation error, so trtol stays at 7. CPU times on this shared machine vary by about 15% between runs of one deck (the deck as it was took 1,857 s in an earlier run), so a difference of a few percent between whole runs means little. The screening runs were started two at a time. With the kept settings and the resized CTLE the lane took 1,120, 1,063 and 1,638 s at tt, ss and ff (4.2, 4.0 and 6.2 s a compared bit), against 1,857, 1,880 and 2,388 s in the last whole sign-off run. About 91% of the transient is the evaluation of about 1,950 PSP103 devices, so the rest of the saving must come from the device count.

Shift stages with no hold margin
--------------------------------

In the data-even and edge-odd deserialisers the first capture and the shift stages share CKDB, and every shift stage takes the one before it on the same edge. The hold margin at each shift input was only the clock-to-output delay of the stage ahead, 33 ps at ff, 40 ps at tt and 52 ps at ss. Each TSPC output that feeds a stage on the same edge now drives a 7.9 kohm rppd and a 14 fF cmim, which delay the data by about 100 ps at tt and give 125 to 186 ps of hold margin. The RC spreads less over the corners than a gate delay would, so the setup margin into S1 from the half-period capture stays at 263 ps at ss.

Weak TSPC output behind an RC load
----------------------------------

The first try put the hold delay behind the TSPC output stages as they were. Their 0.4 um NMOS stacks, kept weak to limit the output dip, could not discharge the delay capacitor within the high phase at ss. When the clock fell the output floated, took charge back from the capacitor and sat at 0.46 V, so S1 sampled a mid-rail level with 87 ps of apparent setup margin. The output stages that drive a delay are now 1.6 um and 1.2 um, and the RC filters the deeper dip.

Trim on both branch inputs moved the skew
-----------------------------------------

The first corrector trimmed the first inverter of each branch. The pass-gate branch and the inverter branch answered the trim differently, so the sum of the ck and ckb duty cycles moved by 3% across the trim range, and the loop, which only equalises the two averages, would have left both clocks off by half of that. One trimmed inverter now feeds a restoring inverter that drives both branches, and the sum stays within 0.1% over the whole trim range.

Integrator slewing from the rail
--------------------------------

The first integrator was a weak-inversion amplifier whose tail current the reset raised tenfold. From power-up trim sits at a rail, where the trim curve is flat, and the pair was saturated by its 70 mV linear range, so it slewed for more than 30 ns. On release its mirror gate was still at the reset voltage and pushed trim by about 80 mV. Reset now runs a separate degenerated amplifier that reaches trim through a pass gate, and the amplifier used in operation never changes its bias.

Slow mirror in the slow amplifier
---------------------------------

A mirror of 1 um by 8 um at 0.3 uA had a pole near 30 ns. After reset its gate was still recovering, which at ss looked like a 67 mV offset and held ck at 47%. The mirror is now 0.5 um by 4 um in strong inversion.

Slow amplifier out of headroom at low trim
------------------------------------------

At ff with a 54% input trim settles near 0.5 V, and the output device of the slow pair had only 0.11 V across it. The loop then balanced at 40 mV between the averages, which gave 48.2% on ck. The slow pair now takes the averages through a 30 k / 90 k divider, at a common mode of 0.42 V.

Reset loop ringing at ss
------------------------

With 6.8 kohm averaging sections and the first reset tails, the reset loop came out of the flat end of the trim curve at full slew, overshot to 57% at ss and still rang by 1% when reset was released. Sections of 4.7 kohm, weaker tails and more degeneration cut the overshoot to about 4% and the ringing to within 0.5% by 30 ns at tt. At ss and ff the duty is within 0.5% of its settled value only from 30.5 to 30.8 ns, so the settling row is still open.

Trim range at ff
----------------

The trim curve is flattest at ff. A 45% or 55% input needs trim from 0.4 V to 0.9 V there, where the fast amplifier's systematic offset reaches 20 mV and the slow pair leaves saturation, and the 55% case settled at 48.2% on ck. The bench drives 46% and 54%, which covers the first cut's 46.5% at ss with margin. A wider input range needs a trim curve that is steeper at ff without being steeper at ss.

Interpolator walk too slow for the model bench
----------------------------------------------

With both interpolators in the deck, 4.5 ns held on each code and 30 ns of reset, the walk at tt cost about 25 CPU minutes, which alone took the model bench to 1,666 to 1,813 CPU seconds a corner against a plan of about 10 minutes. Its eight PULSE phases cut the time step at every corner, as in the lane before. The walk now takes the lane's smooth phase sources and factors with KLU, and saves only the vectors it writes. The same deck at tt then took 728 CPU seconds with 9,120 time points, with INL, steps and duty cycles within 1.6 ps and 0.2% of the PULSE run. Every delay grew by 7.4 to 9.9 ps, because the phase buffers answer the rounder edge later, and the table now holds for the lane's own phases. A time-step cap of 40 ps instead of 20 ps took it to 454 CPU seconds but moved single steps by up to 10 ps, so the cap stays at 20 ps.

Ripple at the fast amplifier's inputs
-------------------------------------

The averaging sections pass about 200 mV of the 1 GHz clock (avg_t swung from 0.35 to 0.78 V at ff). The fast pair rectified this ripple, so the reset loop balanced 10 to 15 mV away from the slow amplifier, and it drove a 1 GHz current into trim that stopped at release. At ff the duty moved by 0.3% with a 54% input and 0.8% with a 46% input. A third 4.7 kohm, 50 fF section (fin_t, fin_c) now feeds the fast pair, and the fast mirror is 4 um by 0.5 um to keep the reset loop's phase margin at ss. The step at release is now 0.2 to 0.5% at ff.

Trim slewing from the rail at power-up
--------------------------------------

From the operating point at power-up, trim sits at the rail. At ss the reset loop slewed for 11 ns through the flat top of the trim curve, overshot to 53% and was still ringing at release. In reset a PMOS clamp on the fast output now holds trim 0.25 to 0.3 V under vdd. A PMOS diode at the same current density sets it, so it follows the PMOS threshold. A clamp set by a fixed fraction of vdd sat at 0.95 V at ss but 0.80 V at ff, below the trim that ff needs with a 46% input. The clamp still leaks with fast transistors at 105 C and 1.14 V.

Faster reset loop rang at ss
----------------------------

Doubling the fast tails made the reset loop converge in 12 ns at ff, but at ss the duty swung from 47% to 57% and still rang at release. The loop gain at ss is about twice that at ff, because the trim curve is 2 to 5 times steeper there and the triode tails give only 2.7 times the transconductance at ff. NMOS cascodes biased from a fixed fraction of vdd left the pair without headroom at ss, a 4x pass gate added 0.9% at release, and 100 fF on the slow pair's inputs slowed the reset loop at ss, where the slow amplifier also acts in reset. None of these was kept.

Corrector preset lost under uic
-------------------------------

The PSP103 devices start a ``uic`` transient with no charge, whatever ``.ic`` says. In a small deck a trim preset of 0.47 V fell to 0.24 V at the first step, shared onto the gate capacitance of the trim devices, and in the lane it started near 0 V. The lane now sets ``.ic`` at an operating point without ``uic``, with the supplies on from time zero.

Lane operating point at ff
--------------------------

At ff dynamic and true gmin stepping, source stepping and then the transient fallback all failed, and the run stopped. With 1 Tohm from every node to ground and the corrector's reset filter discharged the operating point converges at ff, but the same deck falls back to the transient start at tt and ss and loses the preset, after which CKD ran at 64% at ss and the words matched no latency. The bench now solves the operating point alone first and takes the shunted deck only where the plain one needs the fallback. At tt both decks still need it. The bench took the shunted deck's fallback for a held preset, so the later lanes at ss and ff ran without it as well (see "Corrector preset lost in the shunted deck").

Charged reset filter at the operating point
-------------------------------------------

In reset the operating point charges the corrector's reset filter, so the fast amplifier ran from time zero, before the clock did, and pulled trim 90 mV off its preset at ss. The shunted deck now starts that filter discharged.

Shared-node tristate selector too slow
--------------------------------------

A selector of one tristate inverter per input onto a shared node put 32 drains and about 150 fF on that node, which swung only 0.3 to 0.9 V at ss. A two-level version took 330 ps to its second level at ss and moved the lines 1,080 to 1,150 ps after the selected clock. Each select latch is now timed by its own selector input, and the selector keeps its first cell.

Walk read the select lines at the clock output
----------------------------------------------

At ss the clock output comes 683 ps after the selector input that made it, so by then the lines had already moved and the walk saw two lines high. The walk now reads the lines at the selector input's rise that made each edge.

Late code at ss
---------------

The slowest select input changed about 1,000 ps after the selected clock rose, and a latch still open let its line fall while its clock was high, so the clock lost a pulse. The Gray pairs are now predecoded ahead of rank B, which drives one NOR gate, and the lines move 742 to 894 ps after the selected clock at ss.

Local latch clocks too fast at ff
---------------------------------

A DN step moved a line 543 ps after the selected clock at ff, before its window opens at 570 ps. The first local inverter of each latch now has a 0.25 um channel, and the earliest move at ff is 594 ps.

Code-0 delay wrapped at ss
--------------------------

At ss the whole path from P0 to CKD is about 1.3 ns, so the table placed code 0 a period early (315 ps instead of 1,314.6 ps). The walk now places code 0 by its two halves, each shorter than a period.

Resolution sweep depended on its history
----------------------------------------

With tests back to back, the slave's last value loaded rank A's master and moved the balance point by more than 20 ps. A clock edge with the bit low now separates the tests. Sweeps finer than 0.1 ps could not be compared across runs, so the balance point and the fit come from one run. At ss one test lay so close to the balance point that the master had not parted 480 ps after its edge, which stopped the bench. Such a test is now kept without an outcome, and the bench fails only if it lies in the range of the fit.

Slow regeneration in rank A
---------------------------

Rank A's master resolved with a time constant of about 40 ps at tt, with its clock buffer 245 ps behind the retime clock. Widening the regenerative pair and the buffer gave 28.7 ps, still short of a ratio of 36 to the time left (``retime_resolution`` in ``signoff/pending``).

Corrector out of range inside the interpolator at ss
----------------------------------------------------

Inside the interpolator at ss the corrector's trim stops at 0.48 V with its averages 115 mV apart, and CKD runs at 46.2%, CKE at 45.5%. The selector's own duty there lies beyond what the trim reaches, although the clock driver's bench holds 49.1 to 49.7% with 46% and 54% inputs at ss. The rows stay open (``pi_duty_*`` in ``signoff/pending``).

Lane without an operating point at tt
-------------------------------------

With the second corrector (its reset clamp and third averaging section) the CI run's lane at tt found no operating point in either deck: gmin and source stepping failed with a singular matrix at the clamp's resistor, and the transient fallback stopped with its time step too small, so the bench stopped before its transient. The bench now checks the shunted deck's operating point alone as well, and when that fails too it starts the lane from zero with its supplies ramped in 0.5 ns, without the preset, and prints ``node_shunt = 2``. The correctors then settle during the walk.

Slicer timing run without an operating point
--------------------------------------------

With the deserialiser's keepers and bus holders in the slicer's load, 3 of the 30 mismatch samples at tt (samples 1, 13 and 30) found no operating point for the timing run, where both deserialiser clocks start high. Each held stage then forms a latch through its keeper, and gmin and source stepping failed with the hold-delay resistor's internal node singular. A 1 Tohm shunt on every node mended those three samples but lost sample 11 in the same way. The timing run now starts from zero (``uic``), because it measures only after five clock periods. Sample 2 gives the same clock-to-output time, kickback and power either way, and samples 1, 11, 13 and 30 now run. The offset search keeps its operating point.

Vote check without early words at ss and ff
-------------------------------------------

The lane walked from the logic's reset code, code 0, to its code. At ss and ff the logic settled within two codes of code 0 (codes 30 and 0), so no word of the walk was sampled more than two codes early and the vote check had nothing to judge. The lane now steps from code 0 to four codes below its code, one code every 1.5 ns, and then walks up one code per update, so every corner gives words sampled four and three codes early. The check starts 12 ns after the start code is set, because the retiming takes up to 3.35 ns and a word leaves the deserialisers up to 8.1 ns after its first sample. The first check at ss, which started 4 ns after the steps, read late (net -3 on 4 words); its words still held samples taken during the steps, and their even data bits were wrong (see the next note).

Corrector preset lost in the shunted deck
-----------------------------------------

The lane bench accepted the shunted deck whenever it ran to its end, also when ngspice reached its operating point only through the transient fallback, which drops every ``.ic``. The lanes of the CI run and the later ones at ss and ff therefore started with trim near 0 V after a 3 ns reset, and CKD ran at about 58% at ss (0.57 V crossings of the loaded clock). The compared window had no bit error, but during the walk at ss the even data bits disagreed with the slicer input at their sampling instants in 6 of 16 samples, and the vote check on those words pointed the wrong way (net -3). The bench now checks whether the shunted deck holds the preset as well, and when neither deck does, the lane holds its reset for 30 ns as the interpolator benches do, and prints ``preset_held = 0``.

Odd bits lost at ss with the corrector settled
----------------------------------------------

With a 30 ns reset the data corrector settles in its fast mode at ss (trim 0.49 V), and CKD then runs at 45 to 47% in the lane's window (0.57 V crossings), as pi_inl reports at ss. In that lane 17 of 264 bits were wrong, every one an odd bit, each a 1 read as 0 while the slicer input stood near +300 mV. The even bits and the eye at the slicer input (391 mVppd, 0.78 UI) were clean. The same lane with the corrector left near 0 V, at about 58%, had no error.

The ss lane's deck, copied by hand with the odd path's nodes added to its ``.save`` and run with ngspice to 130 ns, shows every odd slicer decision right at the next CKD edge. The loss is in the odd deserialiser, whose first stage is clocked by CKD and whose second stage by CKDB, so the second stage must take the first stage's output within the high time of CKD (about 490 ps from CKD's rise to CKDB's there). For a 1 the first stage pulls its output low through the clocked NMOS stack into the 7.9 kohm and 14 fF hold delay. The delayed line crosses 0.57 V about 296 ps after CKD rises and has reached only 0.31 to 0.36 V when CKDB rises, and the second stage's master, which must pull its dynamic node high through two series PMOS gated by that line, has not done so. A 0 passes, because that master pulls low through one NMOS. The deserialiser bench reported a 169 ps setup margin for this stage with ideal 45% clocks at ss, because it timed the line's 0.57 V crossing and not the master's node, so it missed the failure.

The bench now times the first shift stage at its master's dynamic node (s1x). On that measure the stage had 68.6 ps of setup at ss with 50% clocks and 29.1 ps with CKD high for 46% of the period (a copy of the bench with its clock pulses shortened). Doubling the master's PMOS pair alone (S1a and S1b, 0.6 to 1.2 um), tried first, gave 0 errors in a copy of the ss lane deck but only 54.9 ps at 50%, because a 0 then had to pull s1x down through the 0.4 um NMOS against the wider pair while the line was still rising. The first hold delay is now 3.7 kohm instead of 7.9 kohm, with the wider PMOS pair and the NMOS doubled to 0.8 um. The bench then gives 160.9 ps at ss with 50% clocks, 123.9 ps with 46% and 104.0 ps with 44%, while the hold margin that the delay exists for is 164.8 ps at ff, where it is smallest (deserialiser bench outside CI). The bench also stops now when any one of its data nodes never changes around a capture, where before a stuck node was hidden by the others of its figure. With the mended cell the lane benches at tt, ss and ff compared 264, 256 and 264 bits with no error, both when run with ``signoff sim`` outside CI and in the CI run of 2c852ac. At ss the shunted deck held the corrector preset taken from the lane's own interpolator run, where the data corrector had settled at 46.2% duty.

Blending stages short of the rails at ss once drawn
---------------------------------------------------

The first layout of pi_blend ran each slot track and each h track the whole width of the block between vss shields 0.22 um away, put a vss stub between every two columns of the second doubler, and took each output strap across the channel on Metal2 between its own unit's gate stubs. Its extraction gave 32.0 fF of wire on each h node (23.8 fF of it to the shields, and 2.4 fF to the even output between its stubs, which switches the other way), 22.9 fF on each slot and 4.0 fF on each output. The first doubler had been sized with no wire on its outputs. In the blend bench at ss its h nodes swung only from 0.25 to 1.02 V, and the outputs had not reached a steady period within 5 ns. In the code walk at tt CKD's duty fell to 45.7% and the largest step rose to 51.2 ps.

The tracks then moved to 0.4 um from their shields, the column stubs went (the stubs that face each other across a column boundary are on the same h node), and the output straps now cross the channel on Metal4. That left 17.0 fF on each h node, 12.3 fF on each slot and 3.0 fF on each output. With the first doubler still at 0.9 and 0.4 um and the slot cmim at 30 fF, the code walk at ss dropped CKD cycles. Its slots swung from 0.21 to 0.95 V and its h nodes from 0.39 to 1.10 V, where the schematic's swung from 0.17 to 0.97 V and from 0.11 to 1.13 V in the same deck, and at tt CKE's duty was 48.8%.

The first doubler is now 1.2 and 0.55 um, and the slot cmim 14 fF instead of 30 fF, so that each slot keeps the first cut's total load. The same ss deck then swings the slots from 0.11 to 1.03 V and the h nodes from 0.05 to 1.13 V. A wider first doubler (1.35 and 0.6 um) gave nearly the same figures at ss, but a longest forced-step period of 1,047.1 ps at tt, where the narrower one gives 1,046.4 ps. These runs were made with ``signoff sim`` of pi_inl, pi_shift and the blend bench outside CI, and the ss swings in copies of the pi_inl deck cut to 45 ns with the slot and h nodes saved.

Logic short of setup at the slow corner on the first constraints
----------------------------------------------------------------

The first constraints gave the register bus 2 ns of input delay at the clk250 pin, which leaves 2 ns of setup, and gave the status outputs no more than the period less their output delay. At the slow corner with a 5% derate the routed logic then had -0.168 ns of setup on a reg_addr path, where the flow had put a hold-delay cell, and, once that was mended, -0.26 ns on locked and fault. The register bus now needs 2.5 ns of setup at the pin and gets its read data and status 2.5 ns after the edge, which a host that times its writes against the clk250 it receives can meet. The routed logic then has 0.025 ns of setup slack at the slow corner, the least of the four slacks, on the interpolator bus (dg[3]). Timing-driven global placement in the stock flow stops in OpenSTA (an assertion in the required-time update while it removes buffers) when word_clk is declared on its port, so placement is driven by wire length alone, and clock-tree building, repair and routing run with that clock declared. These runs were made with the flow bench outside CI.

Select and mux lines floating between updates
---------------------------------------------

The pass-gate latches that hold the 16 select lines and the four mux pairs floated whenever their clock was high. The slot edges that run beside them kicked the selected lines up to 1.247 V and the mux lines to 1.236 V, and slot s's high time moved from about 473 to 506 ps over the cycles after a window move, so the narrowest CKD high came right after an UP move. Each line now has a feedback tristate clocked with its pass gate, so the latch is static, and the mux pairs are cross-coupled. The mux lines then peak at 1.184 V and the narrowest CKD high at ss rose from 437.8 to 466.3 ps (pi_shift at ss with steps at 4 ns, extracted pi_blend).

Selector's first edge late after a select rises
-----------------------------------------------

The selector's input device sat above its select device in each pair. In steady cycles the mid node of the unselected partner sat at -0.12 to -0.2 V, but before the first edge after a select it sat at +0.57 V, because the partner rises 31 ps behind. The first edge therefore shared charge that the steady edges did not: the pair node fell in 115.7 ps against 107.0 ps, and the first edge reached the clock 13 to 20 ps late, which made the longest period at ss 1,056.1 ps. The same node made the fall delay depend on the code (726 to 751 ps at ss). Pairing inputs half a period apart cut the first-edge error only to 3 to 14 ps and spread the fall delay over 45 ps, so it was taken out again. With the select device on top the first edge lies within -1.6 to +2.0 ps of the steady delay, the fall delay spans 740 to 758 ps at ss, and the longest period at ss came to 1,043.5 ps with the bus stepped by bench sources at 4 ns.

Slow integrator tail in triode
------------------------------

The slow amplifier's tail had 0.134 V across it against a saturation voltage of 0.211 V at ss, so its current followed the sensed common mode and the loop's time constant followed the supply and the duty. The pair was widened to 4 um by 4 um (deep weak inversion, lower gate-source voltage), the tail to 2 um and the reference diode with it. The clock_driver bench now prints the tail's margin: 23.9 mV at ss, 50.5 mV at tt and 81.6 mV at ff. With this change the corrector's reset loop no longer settles at ss within 30 ns (96.3 ns, against 29.3 ns before), while ff improved from 30.5 to 21.0 ns (``clock_driver_settle`` in ``signoff/pending``).

Clock decks on the whole clock load
-----------------------------------

With the lane's own clock load (slicers, divider, balance load and the four deserialisers) in the walk, clock-driver and retime decks, ngspice found no operating point at ss: gmin stepping, source stepping and the transient fallback all failed, because the dynamic nodes of the divider and the deserialisers have no DC path. Those decks now start from zero with the supplies ramped in 0.5 ns and hold the 30 ns reset. The whole load also made the clock-driver bench about ten times slower (33 minutes a corner) and the retime bench about five times, which with the clock driver's ten mismatch samples would not fit CI. The clock-driver, shift and retime decks therefore carry the load's pins as gate loads of the same widths beside the real divider and balance cell, and only the walks that feed the model and the lane (pi_inl and its table) instantiate the whole subcircuit (``clock_load_benches`` in ``signoff/pending``).

Half-rate phase set by the selector's per-code duty
---------------------------------------------------

Balancing CKD's load against CKDB's (a balance cell of 24 um NMOS and 20 um PMOS gate on CKD, and equal output stages) removed the load skew: CKDB's rise less CKD's fall came to -0.1, -4.3 and -4.9 ps at ss, tt and ff, against +16.7, +7.6 and +4.5 ps on the walk's earlier lighter loads. The half-rate phase error of the worst code stayed at -51.7 ps at ss, -19.8 ps at tt and -13.6 ps at ff, because CKD's high time repeats a four-code pattern (447 to 502 ps at ss before the selector's pairs were reordered), and a corrector with a 50 ns time constant can only null its mean. The pattern belongs to the blends and the selector (``pi_half_phase_*`` in ``signoff/pending``).

Code bus arrival moving with the corner
---------------------------------------

The path from the retime clock through CKD, the divider and a kit flip-flop to rank A takes 0.92 ns at ff and 1.57 ns at ss, so the arrival moves about 650 ps across the corners, against a window of about 700 ps that keeps 100 ps from rank A's setup and hold. At tt the bus arrives 106 to 141 ps after the retime clock rose (hold margin 56.7 ps) and at ff 916 to 939 ps (setup margin 61.9 ps). Both clk250 edges come from CKD rises, so no choice of launch edge moves it, and no added delay that scales with the corner puts all three inside. The path must be shortened by about 250 ps at tt, for example by clocking the bus flip-flops ahead of the divider's output drivers or by retiming the bus from CKD in the front end (``retime_bus_*`` in ``signoff/pending``). The routed bus delays of the logic are 1.02 to 1.42 ns at the slow corner and 0.42 to 0.59 ns at the fast one, a ratio of 2.4, so no output-delay window on clk250 can be met either: a trial with -0.55 and 2.2 ns left -0.178 ns of hold slack at the fast corner, and the constraints were left as they were.

The bus is now taken on a cycle instead of at a phase. The divider gives an active-low enable (a NAND of h1 and clk250b) for the one CKD period in four where h1 is high and clk250 low, about 3 ns after clk250 rose. Each retiming cell latches it while its retime clock is low and gates rank A's clock with it, so rank A closes only on that cycle, when the bus has been settled for at least 1 ns. The edge interpolator latches the data interpolator's latched enable, which holds through the data clock's high phase, where the edge retime clock rises. Straight from the divider the enable would have reached the edge cell only about 100 ps after its retime clock at ff.

Divider toggle keeper fighting its evaluation
---------------------------------------------

The first toggle's keeper (0.6 um PMOS gated by h1) stays on while y evaluates, and in every other cycle x is coupled down to about 0.78 V as y falls, so y fell only 219 to 263 ps after CKD and h1 came late. An enable derived from the first toggle then reached the data interpolator's latch about 1,030 ps after its retime clock rose at ss, a whole period late. The keeper is now 0.3 um by 0.26 um, which still holds y above 0.82 V while h1 falls, and h1 rises 150 to 220 ps earlier. clk250 now follows CKD by 90 to 150 ps more, because of the NAND load on h1. The second toggle's keeper (XMP3k) fought in the same way, until it held the divider for good at slow and cold ("Divider stuck at slow and cold").

XSPICE devices doubling the walk's cost
---------------------------------------

The first clk250-synchronous launch of the walk's bus used the state machine and DAC bridge of the shift walk's launch. It took the walk at tt from 9,198 to 14,092 accepted time points with 6,405 rejected, and from 43,865 to 82,126 Newton iterations. One adc_bridge on a grounded node with nothing connected did the same on a 40 ns deck (3,318 accepted and 1,513 rejected points against 2,051 and 48), so any XSPICE event device costs ngspice 45 about half of its steps here. The inl and table walks now step their bus from a state machine of B sources on clk250, which costs nothing measurable (2,040 accepted and 48 rejected points on the same 40 ns). The XSPICE devices had made ngspice run the whole deck at trtol 1 ("Reducing trtol to 1 for xspice 'A' devices" in its log), which accounts for most of their cost. The shift walk and the lane now launch their bus through the same kit flip-flops, clock tree and output buffers as before, with the flops' inputs stepped by a sequencer of B sources. pi_shift at ss took 19,562 accepted and 1 rejected time point and 82,646 Newton iterations against 22,832, 6,642 and 115,684, and at ff 96,047 iterations against 202,639, with every figure within 2 ps, and within 0.7 ps when the new deck is run at trtol 1.

Launch sequencer on chained voltage-type B sources
--------------------------------------------------

The first sequencer for the launch flops read each flop input from a voltage-type B source of the cycle count, itself the output of another voltage-type B source. In the shift walk at ss the time step then fell to a steady 3.5 ps after the supply ramp, and 2 ns of the deck took more than 100 CPU s against 2.5 s. A source that read the count, even as zero times it, was enough, and the same deck without KLU ran normally, so the branch equations of those sources under KLU were the cause. Every node of the sequencer is now a capacitor charged by a current-type B source, with no branch equation.

Lane time step collapsing at tt with the XSPICE launch
------------------------------------------------------

With the XSPICE launch and the corrector's lead capacitor, the lane at tt stopped at 66.2 ns with its time step too small at an ESD diode of the termination, in a run outside CI. The same deck before the lead capacitor ran through, and with the B-source launch the lane with the lead capacitor ran past that point as well. The cause was not pinned down further.

Lane cost with the launched bus
-------------------------------

The lane with its bus launched from clk250 through five clock-tree buffers, eight kit flip-flops and sixteen output buffers ran without error at ss (0 errors in 264 compared bits), but took 13.3 CPU seconds a simulated bit against 5.2, with 34,347 time points against 10,569 and 10,179 of them rejected. The same launch costs the shift walk about 30%, so the cause lay in the lane's deck. The lane now launches its bus from clk250 through the same flops, with the sequencer of capacitors charged by current-type B sources and the XSPICE settings left out (see "Launch sequencer on chained voltage-type B sources"). In the CI run of 2467c53 the three lanes took 11,031 to 12,512 accepted and 2,706 to 3,995 rejected time points.

Walk measurement stopped on a repeated time point
-------------------------------------------------

Once the walk decks started from a supply ramp, ngspice wrote one time point twice at a breakpoint near the end of the run. The average of a corrector node over the last period then divided zero by zero, and pi_inl, the model bench and the lane's table run stopped with a domain error at ss in a run outside CI. The average now skips a repeated time point, and a test feeds the walk a table with one row repeated.

Shift walk past its time limit
------------------------------

The first shift walks at the logic's rate, 390 ns on the whole clock load with the launched bus, ran into the bench's 30-minute limit at ss and tt, and had no operating point until the supply was ramped from zero. The slicer inputs now sit apart so that the latches decide at once, the deck carries the clock load's pins as gate loads beside the real divider, and the bench is allowed 60 minutes. At ss the walk then took about 26 minutes.

Reset loop ringing at ss
------------------------

With a 46% input at ss the fast loop crosses over at about 2.6e8 rad/s, where the averaging sections and the fast amplifier cost 36 degrees and the 1.2 ns from trim to duty another 18, which left about 36 degrees of phase margin (a damping ratio of about 0.32 in a run with the reset held). After slewing down from the clamp, trim overshot by 52 mV and was still 1.2% of duty off at release, and the slow loop took the next 70 ns to remove it (settling 96.3 ns). The trim-to-duty gain is 2.96 V/V of the averages' difference at ss with a 46% input, 1.27 with 54%, and 1.27 and 0.55 at ff, so ss with a low input is the corner that sets the margin. A 108 fF capacitor across the fast pair's degeneration adds lead, which gives about 48 degrees there. The third averaging section is 100 fF to hold back the ripple that the lead passes, and the fast mirror is 6 um so that the reset balance sits within about 0.1% of the slow loop's. The reset loop now settles in 28.8 ns at ss, 23.1 ns at tt and 24.0 ns at ff. A 10 kohm resistor in series with the trim capacitor, self-cascoded pairs and wider tails were tried and not kept.

CI script stopping at its CPU line
----------------------------------

The line that reads the children's CPU time from the shell's ``times`` turned the output's newlines into spaces, so ``read`` met the end of its input without a newline and returned 1, and under ``set -e`` the script stopped with exit 1 after its last sign-off, before printing the CPU time and ``signoff/pending``. The CI runs of 5bceba9 and 33f8c82 both ended there. The line now ends its input with a newline.

Walk step cap too wide for the divider
--------------------------------------

With the walks' step capped at 40 ps in place of 20 ps, code steps moved by up to 10.6 ps, pulses by up to 18.3 ps and the CKE half-rate phase by up to 16.7 ps, and at ff the divider's 250 MHz stage missed toggles (clk250 periods up to 9.9 ns), so neither walk could be measured there. The dynamic divider needs a step of 20 ps or less, and the walks keep 20 ps.

Clock driver step cap moving a verdict
--------------------------------------

A 10 ps cap halved the clock driver bench's points and moved its duty figures by at most 0.013% at the corners, but it took the edge driver's ck at ss from 48.991 to 49.002%, across the row's limit, and moved two of the ten mismatch samples by 0.041 to 0.045%. The bench keeps its 5 ps cap.

Lean interpolator table disagreeing at ss
-----------------------------------------

A table run on the two interpolator cores, with bench inverters on the select and mux lines and the retiming cells left out, agreed with the full walk within 2.8 ps a code at tt and ff, but at ss codes 1 to 11 and 30 to 31 came 2 to 9 ps early and the worst-code CKE half-rate phase turned from -17.89 to +9.42 ps. The model applies that one figure to every odd edge sample, so its lock time at ss rose from 752 to 2,128 UI. The slot clocks agree between the two decks, and the cause further on was not found, so the model bench keeps the full walk.

A second lean table kept the inl walk's whole schedule (the same 30 ns reset, the bus stepped from the real divider's clk250, the same clock load and stop time), put each retiming cell's clock, reset, enable and selector-input pins back as gate loads of the same summed widths, and drove the select and slot mux lines from bench latches on the selector inputs through bench inverters. It ran outside CI on the schematic of every cell but the extracted blend, from the CI run of commit 104a187's header and netlist, with 366 to 420 s of ngspice's transient time, three runs at once, against 693 to 750 s for the full walk in that CI run (566 s alone at tt). At ff it agreed within 2.9 ps a code and 0.03% of duty, but both trims settled 21 to 24 mV higher. At ss the delays came up to 10.9 ps early (codes 3, 7, 10 and 11), CKE's duty read 49.21% against 48.92%, and the worst-code half-rate phase read -13.04 and +10.34 ps against -23.73 and -17.89 ps, with the trims 15 and 17 mV higher. At tt the walk's analysis stopped, because code 1 reached the clock 2 ns sooner than through the retiming cell and its complement had no rise within the steady edges. The corrector's operating loop is still moving through the walk at ss, so the table follows the loads on the clock driver, its retime output among them, and gate loads with their sources and drains on the rails do not stand for the retiming cell's stacked clock gates. It saved about a third of the walk and was not kept.

Deserialiser keepers fighting the evaluation
--------------------------------------------

A first keeper on the x nodes, an NMOS gated by y from x to the evaluate node, pulled x down during its dip at each clock rise, and at tt s1 setup fell from 253.7 to 103.9 ps. A PMOS keeper alone left x floating when low, and the operating point still needed the transient fallback. A bus holder with 0.3/4 um feedback lagged x by 300 to 400 ps and carried the old value into the evaluation. The holder kept reads x through a small inverter with 0.15/2 um feedback, which meets every deser row at every corner. It is not merged, because it costs the lane at ss its odd bits ("Holders slowing the odd deserialiser at ss").

Holders slowing the odd deserialiser at ss
------------------------------------------

A second attempt at V5 put a holder on every dynamic node of the deserialiser and the divider: each x node read by a small inverter with 0.15/2 um feedback, a bus holder on s1q, s2n to s4n held from their own output inverters, and t1x, t2x, h1 and h2 held in the same way. The deser bench then found its operating point at tt, ss and ff without the transient fallback and met every row, with S1 setup at ss down from 161 to 118.5 ps. Every lane held its corrector preset, with no error in 264 bits at tt and ff. The lane at ss lost 39 of its 264 bits, so no latency was found. All runs were made outside CI, on the schematic, and the holders were not merged.

A lane at ss that saved the odd deserialiser's first two stages showed every fall of the odd bit stream captured and 48 of its 52 rises lost in S1. At a lost rise f0 was still at 0.24 to 0.30 V when CKDB rose, and s1x had reached only 0.56 to 0.86 V. It then sagged while the slave evaluated, so S2 took a 0. As s1x rose, its holder's sense node stayed high long enough for the 0.15/2 um NMOS feedback to pull against the master's PMOS pair for the whole rise. The f0q bus holder's PMOS feedback slowed f0q's fall and pulled it back to 0.20 to 0.27 V once CKD fell, so f0 never reached the rail. With the f0x, f0q, s1x and s1q holders taken out of a 30 ns copy of that deck, every lost bit was captured. The deser bench times s1x at its 0.57 V crossing, which the lost bits also pass, so its margin did not show the loss.

Removing the NMOS feedback of the f0x and s1x holders gave 148.1 ps of S1 setup at ss and 244.4 ps at tt in the deser bench, but it was not run in a lane. The holders wait for that lane at every corner, a weaker f0q feedback, and a deser bench that checks the level of s1x through the evaluation.

The same work found the lane's trims pulled off the preset in the 3 ns reset: the plain deck's operating point had charged the reset filter, so the fast amplifier pulled the data trim from 0.561 to 0.419 V at tt. With the filter started discharged the reset moved the trims by 24 and 47 mV at tt, and the trims still ended the compared window up to 50 mV from the walk's preset. That preset is an average over the walk's last period while the code steps, not a settled value at the lane's code.

Fault reruns without a cost line
--------------------------------

The first CI runs with the cost table failed although signoff ended open. The model bench's reruns of the swapped-corrector fault at ss stop when the model's parameter reader refuses the walk's half-rate phase error, and the bench printed its CPU time only at its normal end, so 2 of the 96 runs had no cost figures. Every command bench now prints its cost lines from an exit hook (a trap in the flow script), so a failed run prints them too. The plain decks print theirs after their last analysis or before each early quit. In the .ci/run of commit 3ddaba3 every run printed its figures.

Divider stuck at slow and cold
------------------------------

With typical, slow or fast transistors at 1.14 V and -40 C the divider's second toggle never switched, so clk250 stopped after the supply ramp and the logic never left reset. While h2 was low, its keeper (a 0.6/0.13 um PMOS gated by h2) was fully on against the evaluation stack, whose gate t2x floats in the evaluation phase and sagged to about 0.80 V. Slow NMOS at 1.14 V and -40 C pulled t2y only to 0.65 V, so h2 never rose and the keeper never let go. Slow NMOS with fast PMOS (sf) stuck in the same way at 1.14 V and 27 C. No locked corner is cold at the low supply, so no bench had counted clk250's edges there.

The keeper now has a PMOS in series gated by t2x, so it conducts only while t2x is low, which is when t2y must stay high, and the evaluation is never opposed. The divider bench (``benches/divider.sp``) counts clk250 rises against CKD rises after a supply ramp, with the rows ``divider_cold_low`` and ``divider_cold_low_period`` at -40 C and 1.14 V (Crossed corners, "Divider"). Without the fight h2 rises sooner, and clk250 follows CKD by 451 to 452, 620 to 621 and 337 to 338 ps at tt, ss and ff, against 682, 940 to 944 and 605 to 632 ps before. In runs of the retime and deser benches at tt, ss and ff the earlier clk250 leaves rank A 715 ps of setup (ss) and 430 ps of hold (ff) beyond its own at worst, the enable margins as they were, and the deserialiser's load rank 488 ps of setup and 301 ps of hold.

CKEB's period at window shifts
------------------------------

The shift walk measured periods on CKD's rises alone and built no edge interpolator, so CKE and CKEB were never measured there. With the edge interpolator on its two slicers in the deck, CKEB's longest and shortest periods are 1049.1 and 950.89 ps at tt and 1049.6 and 949.19 ps at ss, against 1000 +/- 47 ps, while CKD, CKDB and CKE hold (the .ci/run of commit 104a187, the same figures as runs outside CI before it). The steady high time of CK and CKE follows a four-code sawtooth, about 498 ps at codes that are multiples of four down to about 475 ps three codes later at ss, so the step into codes 0, 8, 16 and 24 moves the fall about 20 to 26 ps further than the rise, and CKEB, which follows CKE's fall, takes the whole fall step. Part of the sawtooth is the blends' per-position high time (about 479 ps at positions 0 and 1 against 468 to 474 ps at 2 and 3 at ss), which the drawn blend fixes. The other part is the selector's pair pull-up, where the partner's input PMOS sits in parallel with the on select PMOS, so a partner that fell first pulls the pair node up sooner and gives the second input of each pair 5 to 8 ps less high time.

Three attempts at the selector's pull-up were run outside CI (pi_shift at tt and ss, and at ff for the third; pi_inl at tt, ss and ff; no mismatch samples), and none was kept:

1. Each input in series with its partner's select (2.2 um each) and a 0.3 um select-only branch for the unselected pair. CKE's duty at ss rose to 49.23% and the half-rate phase error to -21.63 and -14.93 ps, but at tt the first CKD fall after each select move inside a pair came about 80 ps late, so CKD had low pulses of 392 ps and CKDB periods of 1070.7 and 897.5 ps, and at ss CKD's shortest period was 945.2 ps.
2. The old pull-up with the select PMOS at 2.2 um, twice the input's width. At tt every output held (1044.2 and 955.7 ps, pulse 453.6 ps), but at ss CKD's longest period was 1052.5 ps and the select lines moved up to 939.6 ps after the selected clock, past 930 ps.
3. Each input beside its own select (0.8 um) in series with its partner's select (2.2 um), so a pair that loses its select is pulled up as strongly as before. CKE's duty at ss was 49.30% and the half-rate phase error -18.72 and +14.11 ps, but the late first fall inside a pair stayed: CKD pulses of 395.6 ps and CKDB periods of 1066.4 and 901.2 ps at tt, CKD's shortest period 948.0 ps at ss and CKDB's 920.0 ps at ff. The same topology at 0.55 and 1.65 um gave 946.8 ps at ss.

Both pull-ups that take the partner's input out of the chosen path lose the first fall after a move inside a pair, which the saved nodes (selects, slot mux and blend outputs, not the pair nodes) do not explain. The rows ``shift_period_max_all`` and ``shift_period_min_all`` stand in ``signoff/pending`` with the present circuit's figures.
