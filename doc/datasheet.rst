jerphi datasheet
================

jerphi receives 2 Gb/s NRZ on a DC-coupled differential pair and delivers four 4-bit words (data and edge samples, even and odd) at 250 MHz to its logic. This sheet gives the figures of the blocks that are built. Every figure comes from ngspice 45 with the kit's models and names the run that made it. The blending stages of both interpolators (pi_blend) are simulated from their extracted layout wherever an interpolator is in the bench, and every other block from its schematic.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - rppd and cmim
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - ss
     - slow
     - 1.14 V
     - 105 C
     - worst case
   * - ff
     - fast
     - 1.26 V
     - -40 C
     - best case

Specification rows
------------------

Every row of the specification and every row of the project's own at each corner where it is judged. Rows that are open stand in ``signoff/pending`` with their reasons and attempts, and stretch rows gate nothing.

.. include:: spec_rows.rst

Input
-----

The pads are terminated in 2 x 50 ohm of rppd to a centre tap that rx_bias holds at 0.80 V through a divider and that a 3 pF cmim decouples. Each pad carries about 200 fF (two ESD diodes and a cmim). The link is DC coupled, so the transmitter sets the input common mode (0.80 V in the benches).

Block figures
-------------

All figures come from one run of ``.ci/run`` on a clean clone of commit 33f8c82, except the rows and the cost table that name the .ci/run of commit 104a187, and the slicer's clock to output at ss and ff, which comes from the slicer bench at those corners, run while the slicer was designed. The interpolator rows are on the extracted blending stages, and the other rows on the schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Pad return loss, lowest to 2 GHz (dB)
     - 21.1
     - 19.7
     - 20.7
   * - CTLE peaking, 1 GHz over DC, both stages (dB)
     - 13.4
     - 13.8
     - 12.5
   * - CTLE DC gain (dB)
     - -3.7
     - -4.0
     - -3.3
   * - CTLE stage 1, 1 dB compression input (mVppd)
     - 1415
     - 1459
     - 1321
   * - CTLE power, both stages (mW)
     - 1.84
     - 1.72
     - 2.02
   * - Bias power (mW)
     - 0.106
     - 0.098
     - 0.120
   * - Slicer clock to output at 20 mV (ps)
     - 158
     - 211
     - 123
   * - Deserialiser F0 setup margin (ps)
     - 338
     - 278
     - 378
   * - Deserialiser S1 setup margin, at its master's dynamic node (ps)
     - 254
     - 161
     - 313
   * - Deserialiser load-rank setup margin (ps)
     - 489
     - 494
     - 484
   * - Interpolator INL (ps)
     - 7.0
     - 6.9
     - 5.4
   * - Interpolator smallest and largest step (ps)
     - 21.8 / 40.5
     - 22.6 / 43.5
     - 24.1 / 40.4
   * - INL(c+8) - INL(c), worst (ps)
     - 4.7
     - 8.1
     - 3.0
   * - Delay from P0 to the slicer clock at code 0 (ps)
     - 969
     - 1331
     - 704
   * - CKD and CKDB duty cycle, corrector closed (%)
     - 50.1 / 50.3
     - 49.6 / 50.5
     - 50.0 / 50.6
   * - CKE and CKEB duty cycle, corrector closed (%)
     - 49.6 / 49.8
     - 48.9 / 49.5
     - 49.5 / 50.0
   * - Select and mux lines move after the selected clock (ps)
     - 634 to 782
     - 770 to 903
     - 604 to 729
   * - Longest and shortest period of CKD, bus stepped from clk250 at the logic's rate (ps)
     - 1039.6 / 957.2
     - 1044.2 / 957.4
     - 1041.0 / 958.3
   * - Narrowest pulse of CKD and CKDB, same walk (ps)
     - 454.9
     - 446.6
     - 456.2
   * - Longest and shortest period of CKD, CKDB, CKE and CKEB, same walk with the edge interpolator, .ci/run of 104a187 (ps); CKEB misses at tt and ss
     - 1049.1 / 950.9
     - 1049.6 / 949.2
     - 1045.3 / 954.0
   * - Interpolator walk bench power, eight phase buffers and both interpolators (mW)
     - 5.09
     - 4.13
     - 6.24

The slicer offset over 30 fixed-seed mismatch samples at tt has a mean of -0.19 mV and a sigma of 6.18 mV. Over 10 fixed-seed samples at tt the interpolator INL is 19.8 ps at worst, with a smallest step of 17.0 ps and a largest of 56.8 ps, and CKD's duty spans 48.7 to 51.0% and CKE's 48.8 to 51.5%.

The clocks' half-rate phase (CKDB's rise less CKD's rise less 500 ps, worst code) is -8.1, -23.7 and -8.5 ps for the data pair and -5.7, -17.9 and -7.6 ps for the edge pair at tt, ss and ff, against +/-10 ps, and over the ten samples at tt it spans -39.3 to +21.2 ps and -33.9 to +45.8 ps. The code bus, launched from the chip's clk250 and taken by rank A only on the retime cycle that the divider's enable chooses, about 3 ns after that clk250 rise, reaches rank A with at least 1,280.8, 371.3 and 1,787.4 ps of setup and 941.9, 1,376.2 and 833.6 ps of hold margin at tt, ss and ff, against 100 ps each, for buses settled from 0.2 to 2.3 ns after clk250. The enable reaches the retiming cells' latches with at least 316.3 ps of setup and 341.1 ps of hold. With the bus stepped from clk250 one code per cycle, through all eight window moves up and down and eight dithered pairs across a window boundary, the longest period is 1,044.2 ps at worst (ss) and the narrowest pulse 446.6 ps. These figures come from the same CI run, on the extracted blending stages and the other cells as schematics. The MTBF behind the resolution row (an MTBF of about 1,000 years at a ratio of 36) assumes code changes that reach rank A spread evenly over the retime period; with the enable, the bus settles at least 371 ps before rank A's setup at every corner in the retime bench, so in the chip a code change reaches rank A inside its aperture only if its launch or its wire is later than the bench's late bus. The Phase interpolator document, section "Clock phase and code timing", gives every corner with the run behind each figure.

Blending stages layout
----------------------

The blending stages of both interpolators (pi_blend) are the one drawn block. ``layout/pi_blend.tcl`` places the kit's Magic device generators and wires them with straight straps, and ``make layout`` draws it under ``build/layout/``, extracts it with ``signoff extract`` (capacitance only) and redraws the picture below. Every bench that holds an interpolator simulates that extracted netlist in place of the schematic, and the other blocks stay schematics.

.. image:: pi_blend_layout.png
   :width: 100%

The 16 second-doubler units sit in one row of columns 2.1 um wide, N devices above and P devices below a channel of eight h tracks, and the 8 first-doubler units span two columns each above a channel of four slot tracks. Each track runs the whole width between vss shields 0.4 um away, each gate stub crosses its whole channel, and each output crosses the h channel on Metal4 and leaves on Metal2 at the bottom edge, so every slot, h node and output sees the same wire whatever its place, and the wrap from c15 to c0 costs nothing extra. A dummy column at each end gives c0 and c15 the neighbours of the others. The stubs of c0 and c15 that sit on h0 face those dummy columns instead of a stub of their own node, which is why h0 carries 0.8 fF more wire than the other h nodes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size (um)
     - 41.4 x 26.0 (1,074.7 um2)
   * - Devices
     - 128 transistors, 12 dummies with every terminal on a rail
   * - DRC in the kit's deck, LVS against ``cells/pi_blend.spice``
     - no error; match, 22 ports
   * - Wire on each output c0 to c15 (fF)
     - 3.00 (2.95 on c0 and c15)
   * - Wire on each h node (fF)
     - 17.05 (17.82 on h0, 17.12 on h7)
   * - Wire on each slot input (fF)
     - 12.25 (12.44 on p0)
   * - All wire of the block (fF)
     - 209.4

The blend bench drives pi_blend's extracted netlist alone from four slot drivers, each the stack of a slot mux leg widened to give the 170 ps slot edge (10 to 90%) that the blend row assumes at tt, into 14 fF of slot cmim and 3 fF of wire, with its outputs loaded by the selector's input gates and the retiming clock inverter, and measures the 16 output delays against a straight line over one slot spacing. In the CI run of commit 15323a6 the blend INL is 5.70, 8.15 and 8.92 ps at tt, ss and ff (limit 20 ps), with steps of 20.6 to 39.4, 18.7 to 39.1 and 24.3 to 46.1 ps. Its slot edges rise in 170, 242 and 113 ps from 10 to 90%. The mux's own leg gives about 340 ps at tt in the interpolator, so the bench judges the blend's own symmetry and not the interpolator's steps, which pi_inl measures.

Model
-----

These figures come from the model bench of the same CI run, which measures the blocks at each corner, writes the model's parameter file, trains the RTL on the model and runs the statistical eye. They are model estimates that assume the slicer and CTLE noise of the block runs, 1.5 ps rms random jitter, 0.1 UIpp of sinusoidal jitter at 1 MHz and 300 ppm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Opening at an estimated 1e-12 (UI)
     - 0.549
     - 0.445
     - 0.615
   * - Data margin (UI)
     - 0.203
     - 0.131
     - 0.255
   * - Opening with the sampling phase fixed (UI)
     - 0.812
     - 0.764
     - 0.843
   * - Lock time of the RTL, worst of codes 0, 8, 16 and 24 (UI)
     - 656
     - 752
     - 264
   * - Code the RTL settled on from code 0
     - 8
     - 30
     - 0
   * - Slicer and CTLE noise assumed (mV rms)
     - 0.71
     - 0.79
     - 0.63
   * - CPU time of the model bench, its own process and every child (s)
     - 616
     - 544
     - 690

Lane
----

Every column comes from the lanes of the same CI run, transistor transients of the schematics with the extracted blending stages. No corner found its operating point, so the correctors' preset was lost at every corner and each lane held its reset for 30 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Code the logic settled on, and the walk's start code
     - 8, 4
     - 30, 26
     - 0, 28
   * - Bits simulated
     - 489
     - 505
     - 489
   * - PRBS7 bits compared / errors
     - 264 / 0
     - 264 / 0
     - 264 / 0
   * - Eye height at the slicer input, transistors / model (mVppd)
     - 368 / 358
     - 391 / 382
     - 352 / 349
   * - Eye width at the slicer input, transistors / model (UI)
     - 0.841 / 0.843
     - 0.789 / 0.794
     - 0.864 / 0.874
   * - Net RTL vote on the words three and four codes early (words)
     - +3 (3)
     - +3 (3)
     - +3 (3)
   * - Energy per bit, vdda, vddc and vddd (pJ/bit)
     - 4.06
     - 3.41
     - 4.81
   * - Transient analysis time as ngspice reports it, in all and per compared bit (s)
     - 1318 / 4.99
     - 1120 / 4.24
     - 1522 / 5.77
   * - CPU time of the whole lane bench, its own process and every child (s)
     - 2331
     - 1907
     - 2456

ngspice's transient analysis time counts elapsed time, so it depends on how busy the machine is. The lanes took 11,784, 11,031 and 12,512 accepted time points and 72,455, 60,993 and 84,247 Newton iterations at tt, ss and ff. A code launched on a clk250 rise reached CKD on the sixth CKD rise after it, 5.27 to 5.42 ns later at tt, 4.93 to 5.09 ns at ss and 5.18 to 5.55 ns at ff.

The edge order check compares each edge sample with its two neighbouring data bits wherever they agree, using the order eon[i], den[i], een[i], don[i] of the four words. The eye is folded over the compared bits at the measured delay from the transmitter. After the reset the bus steps from code 0 to four codes below the lane's code, one code every 1.5 ns, and the walk then moves one code every 4 ns, one clk250 update. The vote check takes the words sampled while the clock is three and four codes early. Where the correctors' preset is lost (``lane_preset`` in ``signoff/pending``), the lane holds its reset for 30 ns.

Energy by block
---------------

The lane draws its three supply pins apart, so its energy splits by block. The logic is not in the lane, and its figure is the flow's estimate from the routed netlist (see Logic below), which assumes that the front-end words toggle in half the clk250 cycles, the register bus is idle and OpenSTA propagates the activity inside. The transistor figures come from the lanes of the CI run of commit 33f8c82 (schematics with the extracted blending stages), averaged over the compared bits.

.. list-table::
   :header-rows: 1

   * - Block (supply)
     - tt
     - ss
     - ff
   * - Termination, bias and CTLE (vdda), transistors (pJ/bit)
     - 0.97
     - 0.91
     - 1.07
   * - Phase buffers, interpolators and clock drivers (vddc), transistors (pJ/bit)
     - 2.56
     - 2.05
     - 3.12
   * - Slicers, clock divider and deserialisers (vddd), transistors (pJ/bit)
     - 0.53
     - 0.44
     - 0.62
   * - Lane, the three together (pJ/bit)
     - 4.06
     - 3.41
     - 4.81
   * - Logic with its clk250 tree, routed netlist at the typical corner, estimate (pJ/bit)
     - 13.2
     -
     -

The logic's estimate is larger than the whole lane. The energy row of the specification is judged on the lane's figure alone, so ``energy_logic`` in ``signoff/pending`` lists the gap.

Logic
-----

The logic is placed and routed by the kit's stock OpenROAD flow (``make flow``, ``flow/run_flow.sh``), which reads the SystemVerilog through slang, repairs setup and hold at the slow and fast corners, and routes with the platform's own settings. The routed design is then timed at each corner's Liberty with its extracted parasitics, scaled by 1.11 at the slow corner and 0.89 at the fast one, and a 5% derate. The constraints (``flow/constraint.sdc``) give clk250 its 4 ns period and word_clk as clk250 divided by two, the register bus 2.5 ns of setup and no hold at the clk250 pin with read data and status valid 2.5 ns after the edge, and the front-end words 0 to 0.5 ns after clk250 falls. The interpolator bus (dg, dm, eg and em) leaves clk250 flip-flops and must settle within 1.5 ns of the clk250 edge at the pin. The figures come from the flow bench of the same CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, of them flip-flops
     - 3,207, 344
   * - Cell area, utilisation
     - 49,147 um2, 50%
   * - Routing violations
     - 0
   * - Worst setup and hold slack, slow corner, 5% derate (ns)
     - 0.025, 0.205
   * - Worst setup and hold slack, fast corner, 5% derate (ns)
     - 0.827, 0.056
   * - Power at 250 MHz, typical corner, estimate (mW)
     - 26.5 (sequential 9.3, combinational 12.3, clock tree 4.9)

IBIS-AMI kit
------------

``make ibis`` writes the kit into ``build/ibis``: ``jerphi.ibs`` (IBIS 7.0), ``jerphi.ami``, ``libjerphi_ami.so`` for Linux x86_64, and the model's parameter files at tt, ss and ff. The component jerphi has the pins rxp and rxn as a differential pair on the Input model jerphi_rx, with die pads only and no package. The Typ, Min and Max columns hold the tt, ss and ff corners, and the AMI parameter ``corner`` follows the simulator's corner in the same way, except for C_comp, whose Min and Max are its smallest and largest values. The figures below come from the pad bench on the schematics in the CI run of commit 15323a6. C_comp includes the CTLE input, so it is larger than the 200 fF of pad and ESD alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (Typ)
     - ss (Min)
     - ff (Max)
   * - Differential termination at 10 MHz (ohm)
     - 99.70
     - 108.71
     - 91.28
   * - C_comp, each pad at 1 GHz (fF)
     - 281.1
     - 298.0
     - 263.4
   * - Pads' own bias (V)
     - 0.800
     - 0.761
     - 0.840

The clamp tables hold the linear termination and leave out the ESD diodes' conduction and the centre tap's common-mode impedance. ``AMI_Init`` returns 0 with a message for a garbled parameter string, an unknown corner (such as nokit), or a parameter file of another corner. The tests load the kit through pyibis-ami, and a reader that samples each returned clock time plus 0.5 UI recovers 2,000 PRBS31 bits on board14 with no error. ``make ami-check CORNER=tt``, run on the tt model and lane folders of the CI run of commit 15323a6, recovered 2,000 PRBS31 bits with no error at half a UI after each clock time (322 errors at a whole UI), and its eye at the slicer input differed from the transistor lane's by 2.4% in height (358.2 against 367.2 mVppd) and 0.4% in width (0.843 against 0.840 UI).

Known limits
------------

Every requirement that is not met, with its best figure and the run that gave it, stands once in ``signoff/pending``, which CI prints.

Channel used by the benches
---------------------------

board14 is the project's own RLGC ladder for 70 cm of stripline with two connectors and package escapes (``python3 scripts/channel.py``). Its differential insertion loss is 8.22 dB at 0.5 GHz, 14.00 dB at 1 GHz and 23.42 dB at 2 GHz, and its delay is 4.82 ns. Its transient pulse response agrees with the inverse FFT of its Sdd21 within 0.01% of the peak. No compliance with any standard is claimed.

Simulation cost
---------------

The kit's PSP103 model costs about 16 microseconds per transistor per Newton iteration on this machine, and the lane holds about 2,100 transistors. In the CI run of commit 33f8c82 a lane run simulated 489 to 505 bits, of which 264 are compared, and ngspice reported 1,120 to 1,522 s of transient analysis time for them (4.2 to 5.8 s a compared bit). That time is elapsed time, so it grows when the machine is busy. The whole lane bench took 32 to 41 CPU minutes, and each interpolator walk (both interpolators over 178 ns, one code per clk250 cycle) 564 to 675 CPU s (pi_inl at tt, ss and ff); the shift walk took 696 to 790 CPU s a corner and the retime bench's launch run 220 to 239 CPU s. That CI run took 5,720 s on 8 cores to its last sign-off (spec group 3,293 s, faults 2,146 s). The final run of this landing, on commit 2467c53, took 5,021 s on 8 cores (spec group 2,969 s, faults 1,789 s) and 27,913 CPU s in all.

The retime bench runs the chip's launch deck beside its three resolution sweeps, since the launch needs none of their figures, and ``.ci/run`` runs ``make test`` and the drawn block's sign-off beside the slice's. signoff divides its workers among the fault entries and reruns each entry's corners on its share, so with six entries on eight cores each ran its three corners one after another (``-j 1`` in its run's command line) and the three entries aimed at the model bench held the faults group to three model benches end to end. With four entries, each aimed at a short bench but the one that must move a model row, each entry gets two workers.

Every bench prints its own CPU time (its process and every child, read from the kernel), its accepted and rejected time points and its Newton iterations (ngspice's ``rusage``), and ``.ci/run`` prints them for every run beside its budget with ``scripts/bench_cost.py``. Compare runs by the counts: the seconds grow with the machine's load. The model bench at tt, for example, gave the same 20,425 points and 72,381 iterations in 554 CPU s alone and in 755 CPU s within a whole CI run. The .ci/run on a clean clone of commit 3ddaba3 passed and gave the following per bench, at its three corners or over its samples.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s a run
     - Accepted points a run
     - Budget (CPU s)
   * - lane
     - 3
     - 2,074 to 2,689
     - 31,441 to 33,141
     - 900
   * - model
     - 3, and 9 fault reruns
     - 483 to 676
     - 20,360 to 20,546
     - 120
   * - pi_inl
     - 13
     - 595 to 701
     - 8,448 to 8,634
     - 300
   * - pi_shift (with the edge interpolator and its slicers)
     - 3
     - 1,322 to 1,612
     - 19,562 to 19,759
     - 600
   * - retime
     - 3
     - 694 to 720
     - 54,009 to 54,020
     - 30
   * - clock_driver
     - 13, and 3 fault reruns
     - 113 to 126
     - 81,452
     - 30
   * - flow
     - 1
     - 694
     - none (no ngspice)
     - 30
   * - divider
     - 3
     - 11.4 to 12.3
     - 928 to 946
     - 30
   * - deser, slicer, pad, ctle, logic
     - 41, and 4 fault reruns
     - 0.2 to 30.2
     - up to 5,985
     - 30

Every figure of this table comes from the .ci/run of commit 104a187 on a clean clone with an empty HOME. Its 99 runs came to 32,216.5 CPU s, 52 of them over their budgets, the run's children to 32,721 CPU s, and the run took 5,693 s on 8 cores from the package install to its last sign-off (spec group 3,598 s, faults 1,747 s), with one other shift walk sharing the machine in its first 25 minutes. Each budget missed is listed in ``signoff/pending`` with its figures.

Registers
---------

The register bus is synchronous to clk250, which the slice drives out so that you can time your writes against it. A write is taken by the rising edge of clk250 that samples reg_write high, with reg_addr and reg_wdata held around that edge. Read data is registered, so reg_rdata shows the register addressed at one rising edge after the next. Unlisted addresses read 0 and ignore writes, as do the status registers.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 12 56

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - LOOP
     - RW
     - 0x0000
     - [1:0] loop mode: 0 track, 1 forced UP, 2 forced DN, 3 forced code. [12:8] forced code.
   * - 0x01
     - KP_ACQUIRE
     - RW
     - 128
     - [7:0] proportional step while acquiring, in 1/1024 code per vote. Values above 128 act as 128.
   * - 0x02
     - KI_ACQUIRE
     - RW
     - 128
     - [7:0] integral step while acquiring, in 2^-16 code per update per vote.
   * - 0x03
     - KP_TRACK
     - RW
     - 32
     - [7:0] proportional step while tracking, as KP_ACQUIRE.
   * - 0x04
     - KI_TRACK
     - RW
     - 16
     - [7:0] integral step while tracking, as KI_ACQUIRE.
   * - 0x05
     - ACQUIRE_CYCLES
     - RW
     - 160
     - [15:0] clk250 updates spent with the acquisition gains.
   * - 0x06
     - CHECKER
     - RW
     - 1
     - [1:0] PRBS checker pattern: 1 PRBS7, 2 PRBS31, 0 or 3 off (the sequencer then skips the sync wait).
   * - 0x07
     - COMMAND
     - W
     - 0
     - Write 1 to [0] to restart acquisition, 1 to [1] to clear the error count. Reads 0.
   * - 0x10
     - STATUS
     - R
     - 0x0000
     - [2:0] sequencer state, [5:4] status code, [8] locked, [9] fault, [10] checker in sync.
   * - 0x11
     - CODE
     - R
     - 0
     - [4:0] interpolator code on both buses.
   * - 0x12
     - PHASE
     - R
     - 0x0200
     - [14:0] phase accumulator, code and 10 fractional bits.
   * - 0x13
     - FREQUENCY
     - R
     - 0
     - [15:0] integral path, two's complement, in 2^-16 code per update.
   * - 0x14
     - ERRORS
     - R
     - 0
     - [15:0] PRBS errors counted in sync, saturating at 65535.
   * - 0x15
     - VOTE
     - R
     - 0
     - [0] UP, [1] DN, [7:4] early and [11:8] late transitions of the last word.
   * - 0x3f
     - ID
     - R
     - 0x4a52
     - Identification.

The loop takes one update per clk250 cycle (8 UI). Each word is voted on the eight transitions it holds, in the order eon[i], den[i], een[i], don[i], with eon[0] after don[3] of the word before. An early transition count above the late count is UP (code + 1, the clock 31.25 ps later), the reverse is DN, and a tie holds. A word taken at one rising edge is voted at the next, moves the phase accumulator at the one after, and reaches the bus one edge later again. With the front end's word leaving the deserialisers one cycle after its samples, the earliest decision of a word reaches the interpolator's bus within five clk250 cycles. The retiming takes the bus on the retime cycle about 3 ns after the clk250 rise that launched it, and the new code reaches CKD 4.9 to 5.1 ns after that rise (lane at ss outside CI, on the enable cells). The accumulator adds the proportional step (at most 1/8 code) and the integral path. The integral path stops growing once it passes 0.125 code per update, so it ends at most one integral step beyond that (about 1,000 ppm, against 0.0384 code per update for 300 ppm). The gains are taken one update before they act. A limiter holds every update to one code, and the forced modes ask for two, so forced UP and DN move exactly one code per update and a forced code is reached by a walk of one code per update the shorter way round. The forced modes clear the integral path. Both buses carry the same code from clk250 flip-flops, and reset puts code 0 on both (dg 0, dm 8, eg 0, em 8).

The sequencer leaves reset for the bias wait, which ends after at least 256 cycles once 64 cycles have shown data transitions. It then acquires for ACQUIRE_CYCLES updates, and tracks until a window of 256 updates holds at least 128 votes with a net vote within 64. With the checker on, it then waits for PRBS sync and runs. A forced mode holds it in the forced state, and returning the mode to track restarts acquisition.

.. list-table::
   :header-rows: 1

   * - State
     - Gains
     - Time-out
     - Status code on time-out
   * - 0 bias wait
     - none, the loop holds
     - 4,096 cycles
     - 1, no input
   * - 1 acquire
     - KP_ACQUIRE, KI_ACQUIRE
     - none, a fixed length
     -
   * - 2 track
     - KP_TRACK, KI_TRACK
     - 16 windows of 256 updates
     - 2, no lock
   * - 3 PRBS sync
     - KP_TRACK, KI_TRACK
     - 1,024 cycles
     - 3, no sync
   * - 4 run (locked)
     - KP_TRACK, KI_TRACK
     - none, back to PRBS sync on loss of sync
     -
   * - 5 forced
     - loop mode from LOOP
     - none
     -
   * - 6 failure (fault)
     - none, the loop holds
     - left by reset, restart or a forced mode
     -

The checker predicts each bit from the received bits (b(n-6) xor b(n-7) for PRBS7, b(n-28) xor b(n-31) for PRBS31) until eight words (64 bits) in a row are predicted right, then runs free and counts each wrong bit one cycle later. A run of 7 zeros (PRBS7) or 31 zeros (PRBS31), which neither sequence holds, and four or more wrong bits in one 8-bit word are loss of sync. The data word is word[15:0], the earliest bit in word[0], and it changes as word_clk falls.

The logic bench (``tclsh benches/logic/logic.tcl``) runs the RTL in Verilator with its loop closed through the model's front end over the board14 channel, with the model's test parameters, and gave these figures. They come from the model, not from transistors. The limit cycle is the largest distance of the phase accumulator (code and fraction) from its centred 33-update average after lock, so code quantisation and the tracked jitter are not counted in it. A loop phase that stays within half a code of that average toggles between at most two neighbouring codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Lock from codes 0, 8, 16 and 24, eye centre at code 6.6 (UI, worst)
     - 280
   * - Limit cycle, +300 and -300 ppm with 0.1 UIpp at 1 MHz and 1.5 ps rms (code)
     - 0.173 and 0.163
   * - Bits compared in each of those runs / errors
     - 120,560 / 0
   * - Word at the logic's input to a bus change (clk250 edges, capture edge included)
     - 4
   * - Cases / failures of the bench
     - 8 / 0
   * - Outputs unknown after reset in Icarus
     - 0
