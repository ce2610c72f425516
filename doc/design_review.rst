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
     - ``logic`` in pending.
   * - R6
     - The edge interpolator reset to code 0 while its bus asked for code 8, so its first capture was an 8-code jump with two slots switching.
     - Degrades margin
     - The edge interpolator takes the eight phases rotated by two, so the common reset state of the retiming cell is code 8 of the data clock, and both buses carry the same code.
     - ``lane`` bench start-up. The reset test of the logic: ``logic`` in pending.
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
     - ``retime`` bench (``rank_a_resolve_ps``), ``pi_shift`` bench. Logic part: ``logic`` in pending.
   * - S2
     - Odd edge samples reach the logic one bit late relative to the data, so a vote that reads den, een, don, eon in time order for each index compares half its edges with the wrong transition.
     - Halves the phase detector gain
     - The boundary order is defined: in each word, eon[i] lies between don[i-1] and den[i], and een[i] between den[i] and don[i]. The lane checks it on the transistors wherever the two data bits around an edge sample agree.
     - ``lane`` bench (``edge_order_errors``). The vote with the clock set early and late: ``lane_vote_direction`` in pending.
   * - S3
     - The register bus is synchronous to clk250, which the user never receives, so a host writing from its own clock can capture a mix of old and new bits.
     - Wrong gains on a live link
     - clk250 becomes an output port, with the register bus's setup and hold constrained at that port.
     - ``logic`` and ``flow`` in pending.
   * - S4
     - IBIS-AMI tools sample half a clock period after each returned clock time, so clock times placed at the sampling instants put a board team's samples on the crossings.
     - Closed eye in users' tools
     - AMI_GetWave is to return each sampling instant less 0.5 UI and keep the true instants for internal use, with a test that reads the library by the IBIS convention.
     - ``model`` and ``ibis`` in pending.
   * - S5
     - Forced UP runs only lengthen the period and never shift a window in the harder direction, where the slot that blends with the selected one switches.
     - Shift rows could pass while DN shifts fail
     - The shift bench runs forced UP and forced DN across all eight window shifts and reports the worst period and pulse of both.
     - ``pi_shift`` bench.
