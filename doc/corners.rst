Crossed corners
===============

The three locked corners (tt, ss and ff) move process, supply, temperature and passives together: ss is slow, hot and at 1.14 V with wcs rppd and cmim, ff is fast, cold and at 1.26 V with bcs ones. The specification's ranges (1.2 V +/- 5%, -40 to 105 C, each of process and passives slow, typical or fast) also allow the crossings below, which the locked corners never reach. The benches of the pads, the CTLE, the slicer, the deserialiser, the clock driver and the interpolator were each run once at each crossing, outside CI. The divider was run at every crossing of supply and temperature with typical, slow, fast and skewed transistors.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - rppd and cmim
   * - ss_cold
     - slow
     - 1.14 V
     - -40 C
     - wcs
   * - ff_hot_low
     - fast
     - 1.14 V
     - 105 C
     - bcs
   * - ss_bcs
     - slow
     - 1.14 V
     - 105 C
     - bcs
   * - ff_wcs
     - fast
     - 1.26 V
     - -40 C
     - wcs

The crossings are corners of ``benches/crossings.toml``, a configuration that includes ``signoff/jerphi.toml`` and adds nothing but these four corners and the two skewed process corners sf (slow NMOS, fast PMOS) and fs, at 1.2 V and 27 C with typical passives. It lies outside ``signoff/``, so CI never runs it, and the locked rows keep their three corners. You run one bench at all four crossings with::

    signoff sim benches/crossings.toml BENCH --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 1

Add ``--out build/DIR`` to keep a run, because each call empties its output folder. The slicer bench needs ``--samples 0``, which runs it once at nominal without mismatch. A bench's own parameter can be set with ``--at``, for example ``--at vcm=0.94`` for the slicer's input common mode.

Results
-------

Every figure comes from the schematics. The pad and CTLE figures are those of the CTLE as now sized (see Design failures, "CTLE tails in triode at crossed corners"). The deserialiser figures are from ``benches/deser.sp`` and ``cells/deser4.spice`` as they stood on this branch. The specification sets limits only on the return loss and the peaking. For the other blocks the table gives the condition that the block must meet to work in the lane.

.. list-table::
   :header-rows: 1
   :widths: 10 12 40 20 8

   * - Bench
     - Crossing
     - Figures
     - Limit
     - Result
   * - pad
     - ss_cold
     - return loss 19.9 dB, bias 0.068 mW, centre tap 0.800 V
     - return loss >= 10 dB
     - pass
   * - pad
     - ff_hot_low
     - return loss 20.6 dB, bias 0.135 mW, centre tap 0.800 V
     - return loss >= 10 dB
     - pass
   * - pad
     - ss_bcs
     - return loss 20.7 dB, bias 0.125 mW, centre tap 0.800 V
     - return loss >= 10 dB
     - pass
   * - pad
     - ff_wcs
     - return loss 19.8 dB, bias 0.095 mW, centre tap 0.800 V
     - return loss >= 10 dB
     - pass
   * - ctle
     - ss_cold
     - peaking 14.10 dB (first sizing 13.16), 1 dB compression at 1032 mVppd, 1.15 mW
     - peaking >= 11 dB
     - pass
   * - ctle
     - ff_hot_low
     - peaking 11.87 dB (first sizing 9.85), 1 dB compression at 1202 mVppd, 2.44 mW
     - peaking >= 11 dB
     - pass, was a miss
   * - ctle
     - ss_bcs
     - peaking 11.61 dB (first sizing 8.85), 1 dB compression at 1469 mVppd, 2.14 mW
     - peaking >= 11 dB
     - pass, was a miss
   * - ctle
     - ff_wcs
     - peaking 14.69 dB (first sizing 13.57), 1 dB compression at 1271 mVppd, 1.63 mW
     - peaking >= 11 dB
     - pass
   * - slicer
     - ss_cold
     - clock to output 221.5 ps at 20 mV (227.9 ps at a 0.94 V input common mode), offset 0.06 mV, kickback 119 mV common mode
     - decides well inside the 500 ps before its deserialiser captures
     - pass
   * - slicer
     - ff_hot_low
     - clock to output 146.0 ps, offset 0.00 mV, kickback 163 mV common mode
     - as above
     - pass
   * - slicer
     - ss_bcs
     - clock to output 211.0 ps, offset 0.18 mV, kickback 125 mV common mode
     - as above
     - pass
   * - slicer
     - ff_wcs
     - clock to output 123.1 ps (121.8 ps at a 1.00 V input common mode), offset 0.00 mV, kickback 161 mV common mode
     - as above
     - pass
   * - deser
     - ss_cold
     - first cell: no operating point, the deck stopped before its transient. With the keepers and bus holders now in the cell, and with the shorter first hold delay and the wider S1 master of "Odd bits lost at ss with the corrector settled": F0 setup and hold 267 and 710 ps, S1 (at its master's node) 112 and 286 ps, shift stages 635 and 200 ps, load rank 425 and 379 ps
     - every capture margin >= 100 ps, and the bench runs
     - first cell failed (bench), mended (Design failures, "Deserialiser without an operating point at -40 C")
   * - deser
     - ff_hot_low
     - F0 setup and hold 351 and 641 ps, S1 288 and 176 ps, shift stages 756 and 160 ps, load rank 462 and 401 ps
     - every capture margin >= 100 ps
     - pass
   * - deser
     - ss_bcs
     - F0 setup and hold 278 and 703 ps, S1 198 and 246 ps, shift stages 676 and 191 ps, load rank 489 and 344 ps
     - every capture margin >= 100 ps
     - pass
   * - deser
     - ff_wcs
     - F0 setup and hold 378 and 612 ps, S1 288 and 181 ps, shift stages 758 and 174 ps, load rank 431 and 416 ps
     - every capture margin >= 100 ps
     - pass

The pad and CTLE rows come from ``signoff sim benches/crossings.toml ctle pad --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 1``, the first sizing's peaking from the same command run before the change. The slicer rows come from the command above with ``slicer`` (and ``--corner ss_cold --at vcm=0.94`` or ``--corner ff_wcs --at vcm=1.0`` for the common-mode runs, near the CTLE's output there), and the deserialiser rows from the same command with ``deser``, rerun on 2026-12-21 with the deserialiser cell and bench of that day (the first shift stage timed at its master's dynamic node).

After the CTLE change the locked corners give 13.43, 13.78 and 12.49 dB of peaking at tt, ss and ff (12.62, 11.94 and 11.74 before) and 21.1, 19.7 and 20.7 dB of return loss (21.3, 19.9 and 20.8 before), from ``signoff sim signoff/jerphi.toml ctle pad --corner tt,ss,ff``.

Eye at the slicer input
-----------------------

The CTLE's lower gain shows in the lane. The lane bench after the change (``signoff sim signoff/jerphi.toml lane --corner tt``, then ``ss`` and ``ff``) gives the figures below, with the lane's new phase sources and solver settings (see Design failures, "Lane time steps set by the phase sources"). Each run compared 264 PRBS7 bits with no error.

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye height (mVppd)
     - Eye width (UI)
     - Energy (pJ/bit)
     - Before the change
   * - tt
     - 364
     - 0.844
     - 3.17
     - 574 mVppd, 0.845 UI, 3.36 pJ/bit
   * - ss
     - 388
     - 0.787
     - 2.67
     - 715 mVppd, 0.840 UI, 2.82 pJ/bit
   * - ff
     - 350
     - 0.867
     - 3.78
     - 529 mVppd, 0.864 UI, 3.97 pJ/bit

The eye was also folded at the crossings, from the lane bench's eye pass (transmitter, channel, pads, CTLE and four slicers on bench clocks, 300 bits). These decks were made by hand from the eye deck that the lane bench writes, with the crossing's model lines, supply and temperature, so no signoff command made them. The eye was 0.77 to 0.89 UI wide and 326 to 423 mVppd high at every crossing (ss_cold 0.775 UI and 399 mVppd, ff_hot_low 0.880 and 326, ss_bcs 0.887 and 330, ff_wcs 0.771 and 423). With the first sizing the eye at ss_bcs and ff_hot_low was wider and higher (0.906 UI and 596 mVppd, 0.895 UI and 586 mVppd) despite its lower peaking, so the peaking row, not the eye, drove the change.

Rows kept
---------

The hot fast case of the CTLE is kept as the row ``ctle_peaking_ff_hot`` in ``signoff/jerphi.toml``: the ff corner at 105 C and 1.14 V, which is exactly ff_hot_low. The ss_bcs case can't be a row of that configuration, because rppd and cmim are set by the corner and ``at`` reaches only supply, temperature and parameters, so it stays a run of ``benches/crossings.toml``. The clock driver's bench was run at the four crossings with its second corrector (``signoff sim benches/crossings.toml clock_driver --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 1``). It holds 49 to 51% at ss_bcs (ck 49.20 to 49.56%, ckb 49.08 to 49.75%, settled in 28.8 ns) and ff_wcs (ck 49.27 to 50.18%, ckb 49.68 to 50.77%, 23.0 ns). At ss_cold the reset loop oscillates (33, 62, 40 and 58%) and the duty settles only after 137 ns, with ckb at 47.75%, which the first corrector did as well. At ff_hot_low a 54% input leaves trim still moving at release, and with a 46% input the reset clamp leaks at 105 C, so ck reaches 47.75% and ckb 52.06%. Both cases stand in ``signoff/pending`` as ``clock_driver_crossings``. The interpolator's benches at the crossings follow below.

Divider
-------

The divider bench (``benches/divider.sp``) drives the clock-load subcircuit with CKD, CKDB, CKE and CKEB at 1 GHz (50% duty, 50 ps edges behind 50 ohm), ramps its supply from zero, and counts clk250's rises against CKD's over 12 ns after 4 ns of settling. It also gives clk250's periods and its delay from the CKD rise that lowered h1. Its rows ``divider_cold_low`` and ``divider_cold_low_period`` hold the count and the periods at -40 C and 1.14 V at tt, ss and ff in CI. The table comes from ``signoff sim signoff/jerphi.toml divider --corner tt,ss,ff --at vdd=1.14,1.26 --at temp=-40,105`` on 2026-12-24, with a 1 ns supply ramp and again with ``--at ramp=100n``, on the schematic. The passives are those of the locked corner of each process, and the divider has none. The last column is the same 1 ns run on the divider as it was before "Divider stuck at slow and cold" (Design failures), from a copy of the tree with only the bench and its rows added.

.. list-table::
   :header-rows: 1

   * - Transistors
     - Supply
     - Temperature
     - clk250 delay after CKD, 1 ns ramp (ps)
     - Same, 100 ns ramp (ps)
     - Before the change (ps)
   * - tt
     - 1.14 V
     - -40 C
     - 526 to 527
     - 526 to 527
     - no rise
   * - tt
     - 1.26 V
     - -40 C
     - 408 to 409
     - 408 to 409
     - 762 to 773
   * - tt
     - 1.14 V
     - 105 C
     - 499 to 500
     - 499
     - 716
   * - tt
     - 1.26 V
     - 105 C
     - 411
     - 411
     - 538 to 539
   * - ss
     - 1.14 V
     - -40 C
     - 646
     - 645 to 646
     - no rise
   * - ss
     - 1.26 V
     - -40 C
     - 487 to 488
     - 487 to 488
     - 971 to 1050, periods 3924 to 3998 ps
   * - ss
     - 1.14 V
     - 105 C
     - 620 to 621
     - 620 to 621
     - 940 to 944
   * - ss
     - 1.26 V
     - 105 C
     - 498 to 499
     - 498
     - 672 to 677
   * - ff
     - 1.14 V
     - -40 C
     - 423
     - 423
     - no rise
   * - ff
     - 1.26 V
     - -40 C
     - 337 to 338
     - 338
     - 605 to 632
   * - ff
     - 1.14 V
     - 105 C
     - 407
     - 407
     - 584
   * - ff
     - 1.26 V
     - 105 C
     - 340 to 341
     - 340 to 341
     - 440 to 442

Every run of the present divider made three clk250 rises in the 12 ns window, one for every four CKD rises, each period within 1.5 ps of 4 ns. The first divider made no clk250 rise at 1.14 V and -40 C with tt, ss and ff transistors, and at ss with 1.26 V and -40 C its periods wandered by up to 76 ps. The skewed corners, from ``signoff sim benches/crossings.toml divider --corner sf,fs --at vdd=1.14,1.26 --at temp=-40,27,105`` with a 1 ns ramp, also divide everywhere, with clk250 406 to 533 ps after CKD, where the first divider made no clk250 rise with sf transistors at 1.14 V and -40 or 27 C, after ramps of 1 ns and 100 ns.

Interpolator
------------

The interpolator walk, the window-shift bench and the retime bench were run once at each crossing on the interpolator as it stands (second select timing, 30 fF on each slot, second corrector), from ``signoff sim benches/crossings.toml BENCH --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 4`` with ``pi_inl``, ``pi_shift`` and ``retime``. Every figure comes from the schematics. These runs predate the drawn blending stages, with their wider first doubler and the 14 fF slot cmim, and have not been repeated on the extracted block. The limits are those of the rows at the locked corners.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 38

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - Limit, and the rows missed
   * - INL (ps)
     - 17.6
     - 6.7
     - 13.5
     - 6.2
     - at most 45, met
   * - Code steps (ps)
     - 12.6 to 59.9
     - 22.7 to 43.1
     - 13.4 to 50.6
     - 22.5 to 42.2
     - at most 47, missed at ss_cold and ss_bcs
   * - CKD and CKE duty (%)
     - 46.45, 44.95
     - 50.56, 50.54
     - 46.60, 47.12
     - 49.89, 49.54
     - 49 to 51, missed at ss_cold and ss_bcs
   * - Longest and shortest period of CKD (ps)
     - 1067.3, 955.9
     - 1050.0, 962.2
     - 1059.1, 959.1
     - 1044.8, 960.4
     - at most 1047 and at least 953, the longest missed at ss_cold, ff_hot_low and ss_bcs
   * - Narrowest pulse of CKD and CKDB (ps)
     - 392.7
     - 445.9
     - 420.3
     - 457.9
     - at least 400, missed at ss_cold
   * - Select and mux lines move (ps after the selected clock)
     - 705 to 876
     - 642 to 751
     - 750 to 891
     - 597 to 698
     - 570 to 930, met
   * - Resolution ratio (time constant, time left)
     - 8.5 (70.2 ps, 594 ps)
     - 33.5 (22.1 ps, 740 ps)
     - 15.7 (37.5 ps, 589 ps)
     - 39.4 (20.1 ps, 792 ps)
     - at least 36, missed at ss_cold, ff_hot_low and ss_bcs

The slow crossings repeat the misses of the ss corner with the same causes (uneven first-doubler blends with slow slot edges, the corrector's trim range inside the interpolator, and rank A's regeneration), and cold makes each of them worse: at ss_cold the longest step is 59.9 ps, CKE runs at 44.95% and rank A resolves with a 70 ps time constant, which left six tests of the sweep unresolved. The retime cell has no passives, so ss_bcs and ff_wcs give exactly the figures of ss and ff. ff_hot_low adds two misses to the fast corners: its longest period is 1,050.0 ps, 3 ps over, with steps up to 43.1 ps, and its resolution ratio is 33.5. These cases stand in ``signoff/pending`` as ``crossings_interpolator``, beside the rows they share with ss.
