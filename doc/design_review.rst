Design review
=============

The plan was checked by reading and hand calculation before any circuit was drawn, and a second round of cases was raised against the same plan later. Each row below is a failing case that held for the plan, the change made, and the run that now covers it. Where the part is not built yet, the row names the entry of ``signoff/pending`` that stands until it is.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The model placed its clocks at c x 31.25 ps plus INL, but the slicer samples later by the whole clock path (about 250 ps at ff, 400 at tt, 550 at ss), so a code found on the model puts the data slicers on the crossings.
     - Blocks the PRBS rows
     - The interpolator walk reports the absolute delay from P0 to a slicer clock pin for all 32 codes at its corner. The lane takes its code from that table and the eye centre at the same corner.
     - ``pi_inl`` bench (``delay_cNN_ps``), ``lane`` bench. Model use: ``model`` in pending.
   * - R2
     - At ss a 200 ps window cannot hold a register, a Gray decode and drivers, and a code bus that changes near the capture edge can leave a bit metastable. After a DN step a gap between select lines puts a runt on CKD.
     - Blocks the shift rows and the lane
     - The bus is taken on the rising edge of the buffered output, decoded during the high phase, and the 20 lines change after the falling edge, 570 to 930 ps after the selected clock rose.
     - ``pi_shift`` bench (``sel_move_min_ps``, ``sel_move_max_ps``), ``retime`` bench.
   * - R3
     - All four deserialisers captured at CKD plus the divider delay, when the data-even latch changes, so bits dropped or repeated.
     - Blocks the PRBS rows
     - Each first capture is on the clock opposite its slicer's (CKDB for data even and edge odd, CKD for data odd and edge even). The shift chains all run on CKDB and the load rank on clk250b, so every word changes at one edge.
     - ``deser`` bench (capture margins), ``lane`` bench.
   * - R4
     - At a 0.20 UI opening the data sample may wander only 0.04 UI, which a one-code limit cycle, 90 ps of edge-to-data INL skew or 2% duty error each use up.
     - Blocks model_data_margin
     - Data-phase budget: limit cycle within half a code, INL(c+8) - INL(c) within 20 ps, CKD and CKE duty cycles within 1% of each other, and the measured duty cycles passed to the model.
     - ``pi_inl`` bench (``skew_ps``, ``duty_ck_pct``, ``duty_ckb_pct``). Model use: ``model`` in pending.
   * - R5
     - With no input transitions a self-synchronising PRBS checker syncs on all zeros, and the sequencer reports lock on a dead link.
     - Blocks the failed-calibration case
     - A run of 7 zeros (PRBS7) or 31 zeros (PRBS31) is loss of sync.
     - ``logic`` bench, case ``failed_calibration`` (all-zero input never locks, the sequencer times out to its failure status and the checker never reports sync).
   * - R6
     - The edge interpolator reset to code 0 while its bus asked for code 8, so its first capture was an 8-code jump with two slots switching.
     - Degrades margin
     - The edge interpolator takes the eight phases rotated by two, so the common reset state of the retiming cell is code 8 of the data clock, and both buses carry the same code.
     - ``lane`` bench start-up, the ``logic`` bench's ``reset`` case and the Icarus reset test (``logic.reset_unknowns``).
   * - R7
     - A forced code written straight to the bus is a step of many codes, which leaves runts on the clock and reaches the divider.
     - Degrades margin and lane settling
     - A forced code is reached by a walk of one code per update.
     - ``lane`` bench (walk from reset), ``pi_shift`` bench.
   * - R8
     - Long runs reach 790 to 840 mVppd at the pad with wcs termination and a short channel, above what stage 1 was to handle.
     - Degrades margin and model agreement
     - Stage 1 stays linear to 850 mVppd at its input.
     - ``ctle`` bench (``compression_in_mvppd`` at every corner).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The bus comes from routed logic with no timed relation to the capture edge, so a bit can go metastable with only the high phase to resolve. If it settles late, every select can be low, the output stops, and nothing clocks the registers again until reset.
     - Stops the link
     - Each bus bit passes a two-flop synchroniser on the rising edge of the buffered output before the decode, so the first flop has a full period to resolve. The logic is to drive the bus straight from clk250 flip-flops.
     - ``retime`` bench (resolution time constant and time left to resolve), ``pi_shift`` bench. The logic drives dg, dm, eg and em straight from clk250 flip-flops (``rtl/pi_mapper.sv``); their timing at the port waits for the flow (``flow`` in pending).
   * - S2
     - Odd edge samples reach the logic one bit late relative to the data, so a vote that reads den, een, don, eon in time order for each index compares half its edges with the wrong transition.
     - Halves the phase detector gain
     - The boundary order is defined: in each word, eon[i] lies between don[i-1] and den[i], and een[i] between den[i] and don[i]. The lane checks it on the transistors wherever the two data bits around an edge sample agree.
     - ``lane`` bench (``edge_order_errors``). The vote with the clock set early and late: ``lane_vote_direction`` in pending.
   * - S3
     - The register bus is synchronous to clk250, which the user never receives, so a host writing from its own clock can capture a mix of old and new bits.
     - Wrong gains on a live link
     - clk250 becomes an output port, with the register bus's setup and hold constrained at that port.
     - ``logic`` bench, case ``registers`` (a write timed against clk250 at the port). The constraint at the port: ``flow`` in pending.
   * - S4
     - IBIS-AMI tools sample half a clock period after each returned clock time, so clock times placed at the sampling instants put a board team's samples on the crossings.
     - Closed eye in users' tools
     - AMI_GetWave is to return each sampling instant less 0.5 UI and keep the true instants for internal use, with a test that reads the library by the IBIS convention.
     - The library's tests with a known sampling instant on one even and one odd bit, in C++ (``model/test_model.cpp``) and through pyibis-ami (``tests/test_model_ami.py``), and ``scripts/ami_check.py``, which samples half a UI after each clock time. The IBIS reader test: ``ibis`` in pending.
   * - S5
     - Forced UP runs only lengthen the period and never shift a window in the harder direction, where the slot that blends with the selected one switches.
     - Shift rows could pass while DN shifts fail
     - The shift bench runs forced UP and forced DN across all eight window shifts and reports the worst period and pulse of both.
     - ``pi_shift`` bench.
   * - S6
     - During window shifts CKEB's period reached 1049.6 ps at ss and 1049.1 at tt, against 1000 +/- 47 ps.
     - A slicer clock's period out of bounds
     - Not mended after three selector attempts.
     - Rows ``shift_period_max_all`` and ``shift_period_min_all``, pending.

Third round
-----------

These cases were raised after the first lane ran on every corner, against the interpolator, the duty of its clocks, the lane's cost, the reset state of the buses and the model's clock times.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the select latches clocked from the selector's output, a rising select still crossed the selector's AOI22, NAND4 and NOR2 stacks, the local inverter and the latch's PMOS half, five stages of 80 to 106 ps at ss. On a DN step at ss the select of the earlier clock was fully high only after that clock rose, so the next period came out about 941 ps.
     - Blocks the shift rows
     - The rising-select path from the selected clock's fall must reach the selector within three to four stages, 70 to 430 ps at every corner. The delay was worked out by hand at ss before the cells were redrawn (Phase interpolator, "Hand calculation"). Each select latch is now timed by its own selector input, two stages for a rising line.
     - ``pi_shift`` bench at every corner, forced UP and DN across all eight window shifts, printing when the select and mux lines move after the selected clock rose, with the project's own rows on that window.
   * - D2
     - A passive duty trim has a loop gain near one (22.8 mV between the averages per 1% at ss), so a 3.5% error at ss would fall only to about 1.75%, which puts every data sample 9 to 14 ps off the centre of its bit.
     - Blocks model_data_margin at ss
     - Each clock driver holds a corrector with an integrating error amplifier between the averages and the trim, about 50 ns closed loop in operation and about 5 ns under reset, with the amplifier in the mismatch run.
     - ``clock_driver`` bench (duty at every corner and in 10 mismatch samples, settling, step response) and the ``pi_inl`` bench, which prints the duty of CKD and CKE at every corner and in its mismatch samples against the project's own 49 to 51% rows.
   * - D3
     - A 30 ns reset for the corrector, a walk of up to 16 codes and longer code holds in the delay table would take the lane at ff to about an hour of CPU time, and CI past its 60 minutes.
     - Blocks CI
     - The lane walks to the nearer of the two equivalent codes, presets the correctors' nodes from its own interpolator run at the same corner, and keeps within about 40 CPU minutes. Every interpolator bench holds reset for 30 ns. The preset holds only where ngspice finds the lane's operating point without its transient fallback, which it did only at ss in the CI run of 2c852ac, so at tt and ff the lane holds reset for 30 ns too (``lane_preset`` in ``signoff/pending``).
     - The ``lane`` bench prints its CPU seconds per compared bit (``lane.lane_cpu_s_per_bit``), and CI prints its wall time.
   * - D4
     - The plan reset the edge interpolator to code 8 with the slots of an unrotated interpolator, while it takes the phases rotated by two and so resets to its own code 0. Code 8 on eg and em would move four lines at once at reset release, cut a runt on CKE and hold CKE a whole UI after CKD, so every vote would point one way.
     - Degrades start-up, can stop lock
     - Both interpolators reset to code 0, both buses always carry the same code, and the logic's reset outputs are code 0 on both.
     - The ``logic`` bench's ``reset`` case with its assertion that eg equals dg and em equals dm on every edge of every case, and the Icarus reset test (``logic.reset_unknowns``).
   * - D5
     - The clock is half rate, so half a clock period after a clock time is a whole UI. A model that returned each sampling instant less 500 ps would make a user's tool sample on the crossings.
     - Closed eye in users' tools
     - One clock time per bit, each the sampling instant less 0.5 UI (250 ps), even bits from CKD's rise and odd bits from its fall at the measured duty.
     - The library's tests with a known instant on one even and one odd bit (``model/test_model.cpp``, ``tests/test_model_ami.py``). The IBIS reader test: ``ibis`` in pending.
   * - D6
     - A code step is a change of period, so the shift rows need every step within 31.25 +/- 15.75 ps, which the INL row does not bound. The first cut's steps repeated a four-code pattern (32, 50, 22 and 26 ps at ff) because the first doubler's blend of two slots 125 ps apart landed about 20 ps late when the slot edges were fast.
     - Blocks shift_period_max at ff
     - Hold every step within 15.75 ps of 31.25 ps at every corner.
     - ``pi_inl`` bench, which prints the largest step beside the smallest at every corner, with the project's own row holding the largest within 47 ps.

Fourth round
------------

These cases were raised after the corners landing, against the phase of the odd samples, the code bus's timing, the clock driver and the shift walk. V4, V5, V8 to V12 and V15 are still open and are taken up next.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The odd slicers sample on CKDB's rise, but the corrector equalises only the averages of ck and ckb, CKDB carries about three times CKD's gate, and the model placed odd bits at CKD's fall.
     - Degrades data margin, model wrong by up to 17 ps
     - A balance cell on CKD and equal output stages even the loads. The walk prints the half-rate phase error of both pairs (CKDB's rise less CKD's rise less 500 ps, worst code), and the model takes the odd instants from it.
     - ``pi_inl`` bench (``half_phase_ckd_ps``, ``half_phase_cke_ps`` at every corner and in the ten mismatch samples, rows ``pi_half_phase_*``), the model's parameter file and the library tests. In the CI run of commit 33f8c82 the rows are met at tt and ff and missed at ss (-23.7 and -17.9 ps) and in every sample (``pi_half_phase_*`` in ``signoff/pending``).
   * - V2
     - The walk and the clock-driver bench loaded ckb lighter than the front end does, so the duty rows, the delay table, the model and the preset came from other loads than the lane's.
     - Degrades every interpolator figure
     - One clock-load subcircuit (``blocks/clock_load.spice``) holds the slicers, divider, balance load and deserialisers with their wires. The front end and the walk and table decks instantiate it.
     - ``pi_inl`` bench and its table run in the ``model`` and ``lane`` benches. The shift, retime and clock-driver decks carry the same pins as gate loads beside the real divider (``clock_load_benches`` in ``signoff/pending``). Run at every corner in the CI run of commit 33f8c82.
   * - V3
     - The bus comes from clk250 flip-flops and clk250 from CKD, so every code change reaches rank A at one phase fixed at each corner, while the benches drove the bus at fixed times.
     - Risks a metastable bus bit at every code change at one corner
     - The shift walk launches the bus from its own clk250 through kit flip-flops. The retime bench times the chip's launch against rank A and prints the margins.
     - ``retime`` bench (``rank_a_setup_margin_ps``, ``rank_a_hold_margin_ps``, rows ``retime_bus_setup`` and ``retime_bus_hold``), ``pi_shift`` and ``lane`` benches, which launch their bus from clk250 through kit flip-flops. A launch at one phase could not hold the margins at every corner, so the bus is now taken on a cycle (W1 below). In the CI run of commit 33f8c82 both rows are met at every corner (at least 371.3 ps of setup and 833.6 ps of hold).
   * - V5
     - In deser4, s1q and the shift stages' s2n, s3n and s4n float while their clock is low, and the x nodes while it is high with a low input. In the divider, t1x, t2x, h1 and h2 float. The deser bench at ff and the lanes find their operating point only through ngspice's transient fallback, which drops the corrector preset.
     - Degrades start-up, and holds leak at 105 C
     - A holder on every dynamic node, as f0q has.
     - Not built. Two attempts were run outside CI and not merged (Design failures, "Deserialiser keepers fighting the evaluation" and "Holders slowing the odd deserialiser at ss"). The second gave the deser bench and every lane their operating points, but the lane at ss lost 39 of 264 odd bits. ``fault_V5_keepers``, ``deser_op_ff``, ``clock_divider_dc_path`` and ``lane_preset`` in ``signoff/pending``.
   * - V6
     - The clock driver's trim PMOS was 16 um on one finger, outside the 0.15 to 10 um of width for which the kit's PSP103 card is valid.
     - Model outside its range on the device that sets the duty
     - Two 8 um fingers, and every cell and bench deck kept inside the card's stated width and length.
     - ``tests/test_device_range.py``, which reads the range from the kit's model card and checks every device of ``cells/``, ``blocks/`` and the bench decks; it ran and passed in ``make test`` in the CI run of commit 33f8c82.
   * - V7
     - The slow integrator's tail sat in triode at every corner, so the loop's time constant followed the supply and the duty.
     - Degrades the duty loop
     - A wider pair in deep weak inversion and a wider tail keep it saturated.
     - ``clock_driver`` bench (``slow_tail_margin_mv`` with the row ``clock_driver_tail_margin``), met at every corner in the CI run of commit 33f8c82 (24.0 mV at least, at ss).
   * - V13
     - pi_shift stepped a code every 1.06 ns, faster than the logic ever steps, and single steps at 4 ns gave longer periods.
     - Blocks shift_period_max at ff as well as ss
     - pi_shift steps one code per clk250 cycle from the launched bus, up and down through all eight window moves, then eight up and down pairs across the boundary from window 0 to window 1. The selector's pairs put the select device on top, so the first edge after a select has its steady delay.
     - ``pi_shift`` bench at every corner (``period_max_ps``, ``period_min_ps``, ``pulse_min_ps``), met at every corner in the CI run of commit 33f8c82 (1,044.2 ps longest, 957.2 ps shortest).
   * - V14
     - The mux and select lines floated between latch events, so the slot edges beside them bootstrapped them and the first CKD high after an UP window move came out narrowest.
     - Blocks shift_pulse_min at ss
     - Each line latch has a feedback tristate clocked with its pass gate, so every line is held statically, and the mux pairs are cross-coupled.
     - ``pi_shift`` bench (``pulse_min_ps``) at every corner, met in the CI run of commit 33f8c82 (446.6 ps at ss).

Fifth round
-----------

These cases were raised after the layout, the routed logic and the first clock-phase work landed, against the code bus's timing, and were checked once more against the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With the chip's launch the bus reached rank A 128 to 161 ps after the retime clock rose at tt and 933 to 957 ps at ff, so rank A kept 78.1 ps of hold at tt and 44 ps of setup at ff, and the routed logic adds 0.42 to 1.42 ns on top.
     - A code change lands on rank A's edge at some temperature
     - Rank A loads only on the retime cycle about 3 ns after clk250 rose. The divider gives an active-low enable for that CKD period, the data interpolator's retiming cell latches it while its retime clock is low and gates rank A's clock with it, and the edge interpolator latches the data cell's latched enable.
     - ``retime`` bench at every corner, both interpolators, an early and a late bus: rows ``retime_bus_setup`` and ``retime_bus_hold`` (at least 100 ps beyond rank A's setup and hold) and ``retime_enable_setup`` and ``retime_enable_hold`` (at least 200 ps), and a count of rank A's clocks (one cycle in four), all met at every corner in the CI run of commit 33f8c82.
   * - W4
     - The divider's second toggle stuck at 1.14 V and -40 C, its keeper fighting the evaluation.
     - Start-up hang
     - The keeper conducts only while the toggle's master node is low.
     - Rows ``divider_cold_low*``; the duty range stays pending (``fault_W4_P4_divider_range``).
   * - W5
     - The .ci/run of efbd1ae did not finish in 7,200 s on 8 cores, and a machine of two cores could not land this CI at all. The model bench runs twelve times a CI, the 13 interpolator walks and three shift walks take 10 to 45 minutes each, and every lane loses its preset.
     - Every landing is at risk
     - A CPU budget for every bench, derived from devices, iterations and simulated time (P3). Every bench prints its own CPU time, time points and Newton iterations, on a failed run too, and .ci/run prints them in a table beside the budgets with its total CPU and wall time.
     - Partly met. In the .ci/run on a clean clone of commit 3ddaba3 with an empty HOME, which passed, the table of all 96 bench runs (spec rows and fault reruns) came to 34,575 CPU s, the run's children to 35,068 CPU s, and the run took 6,548 s on 8 cores from the package install to the last sign-off (spec group 3,940 s, faults 2,306 s). That is over the 60 minutes aimed at, and 55 of the 96 runs are over their budgets (``ci_wall_time``, ``ci_total_cpu`` and the budget rows in ``signoff/pending``).
   * - W8
     - In a lane at ss whose preset was lost, the compared bits start while the data trim is still falling and CKD's duty rises through the window.
     - The lane's eye is measured on a clock that is still settling
     - Every deck reaches its operating point (V5), and the lane compares only after both trims have settled within a stated band.
     - Partly built. The lane prints both trims at the start and end of its compared window (``trim_d_start_v`` to ``trim_e_end_v``). It does not yet compare only after the trims settle, because no lane holds its preset through the window (``fault_W8_lane_settled_window`` and ``lane_preset`` in ``signoff/pending``).
   * - P1
     - A re-launch bank beside the divider has the same spread of about 650 ps across the corners, so no placement holds 100 ps at both ranks for both interpolators.
     - The re-launch cannot meet its row
     - As W1, no re-launch bank.
     - As W1.
   * - P2
     - A bank on clk250b would leave the logic half a period, about 360 ps for its clock tree at the slow corner.
     - Flow slack or corrupted code bits at ss
     - The logic keeps its whole period to a settled bus (output delay of 2.5 ns on a 4 ns clock in ``flow/constraint.sdc``), and the enable adds one cycle to the loop, which the model counts (``retime_latency_cycles`` of 2).
     - ``flow`` bench (setup and hold slack at both corners), the ``retime`` bench's late bus, which settles 1.5 to 2.3 ns after clk250, and the lane's check of each code's arrival at CKD (4.93 to 5.55 ns after the launching clk250 rise over the three corners in the CI run of commit 33f8c82).
   * - P3
     - The lane's first budget (600 CPU s) lay below its floor of about 745 s (2,450 devices at 16 us an iteration over 190 ns), and the first total left out every other bench.
     - Budgets that cannot be met
     - Budgets derived from devices, iterations and simulated time, with every bench counted (about 10,000 CPU s).
     - The budgets stand in ``scripts/bench_cost.py`` (lane 900, model 120, pi_inl 300 and pi_shift 600 CPU s, every other run 30), whose tests read known run folders. In the .ci/run on a clean clone of commit 3ddaba3 with an empty HOME every run printed its CPU time, accepted and rejected time points and Newton iterations beside its budget, a failed fault rerun's too. The budgets themselves are missed (``lane_cpu_budget``, ``model_bench_cpu``, ``pi_inl_cpu_budget``, ``pi_shift_cpu_budget``, ``other_bench_cpu_budget``).
