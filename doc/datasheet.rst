jerphi datasheet
================

jerphi receives 2 Gb/s NRZ on a DC-coupled differential pair and delivers four 4-bit words (data and edge samples, even and odd) at 250 MHz to its logic. This sheet gives the figures of the blocks that are built. Every figure comes from the schematics (no block is drawn yet), simulated in ngspice 45 with the kit's models, and names the run that made it.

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

Input
-----

The pads are terminated in 2 x 50 ohm of rppd to a centre tap that rx_bias holds at 0.80 V through a divider and that a 3 pF cmim decouples. Each pad carries about 200 fF (two ESD diodes and a cmim). The link is DC coupled, so the transmitter sets the input common mode (0.80 V in the benches).

Block figures
-------------

All figures come from one run of ``.ci/run`` on a clean clone of commit 2c852ac, on the schematics, except the slicer's clock to output at ss and ff, which comes from the slicer bench at those corners, run while the slicer was designed.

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
     - 461
     - 456
     - 464
   * - Interpolator INL (ps)
     - 6.8
     - 18.2
     - 6.9
   * - Interpolator smallest and largest step (ps)
     - 20.1 / 39.9
     - 8.5 / 56.4
     - 21.4 / 43.1
   * - INL(c+8) - INL(c), worst (ps)
     - 5.4
     - 13.1
     - 3.2
   * - Delay from P0 to the slicer clock at code 0 (ps)
     - 961
     - 1323
     - 695
   * - CKD and CKDB duty cycle, corrector closed (%)
     - 49.4 / 50.0
     - 46.2 / 52.3
     - 49.6 / 50.1
   * - CKE and CKEB duty cycle, corrector closed (%)
     - 49.1 / 50.1
     - 45.5 / 52.5
     - 49.3 / 50.1
   * - Select and mux lines move after the selected clock (ps)
     - 621 to 750
     - 740 to 894
     - 594 to 696
   * - Longest and shortest period, forced UP and DN (ps)
     - 1046.0 / 964.2
     - 1064.2 / 956.4
     - 1045.0 / 959.9
   * - Narrowest pulse, forced UP and DN (ps)
     - 455.3
     - 395.6
     - 459.1
   * - Interpolator walk bench power, eight phase buffers and both interpolators (mW)
     - 4.74
     - 3.78
     - 5.81

The slicer offset over 30 fixed-seed mismatch samples at tt has a mean of -0.19 mV and a sigma of 6.18 mV. Over 10 fixed-seed samples at tt the interpolator INL is 28.3 ps at worst, with a smallest step of 10.7 ps and a largest of 58.4 ps, and CKD's duty spans 46.9 to 50.9% and CKE's 45.9 to 50.6%.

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
     - 0.565
     - 0.414
     - 0.634
   * - Data margin (UI)
     - 0.247
     - 0.159
     - 0.290
   * - Opening with the sampling phase fixed (UI)
     - 0.812
     - 0.764
     - 0.843
   * - Lock time of the RTL, worst of codes 0, 8, 16 and 24 (UI)
     - 688
     - 456
     - 232
   * - Code the RTL settled on from code 0
     - 8
     - 30
     - 0
   * - Slicer and CTLE noise assumed (mV rms)
     - 0.71
     - 0.79
     - 0.63
   * - CPU time of the model bench (s)
     - 881
     - 823
     - 953

Lane
----

Every column comes from the lanes of the same CI run. The correctors' preset held at ss, where the lane held its reset for 3 ns. At tt and ff it was lost, so those lanes held their reset for 30 ns.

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
     - 425
     - 376
     - 425
   * - PRBS7 bits compared / errors
     - 264 / 0
     - 256 / 0
     - 264 / 0
   * - Eye height at the slicer input, transistors / model (mVppd)
     - 368 / 358
     - 390 / 382
     - 350 / 349
   * - Eye width at the slicer input, transistors / model (UI)
     - 0.838 / 0.843
     - 0.787 / 0.794
     - 0.863 / 0.874
   * - Net RTL vote on the words three and four codes early (words)
     - +3 (3)
     - +3 (3)
     - +3 (3)
   * - Energy per bit (pJ/bit)
     - 3.89
     - 3.24
     - 4.62
   * - CPU time of the transient, in all and per compared bit (s)
     - 1687 / 6.39
     - 1244 / 4.86
     - 1964 / 7.44
   * - CPU time of the whole lane bench (s)
     - 2981
     - 2384
     - 3540

The edge order check compares each edge sample with its two neighbouring data bits wherever they agree, using the order eon[i], den[i], een[i], don[i] of the four words. The eye is folded over the compared bits at the measured delay from the transmitter. After the reset the bus steps from code 0 to four codes below the lane's code, one code every 1.5 ns, and the walk then moves one code every 4 ns, one clk250 update. The vote check takes the words sampled while the clock is three and four codes early. Where the correctors' preset is lost (``lane_preset`` in ``signoff/pending``), the lane holds its reset for 30 ns.

Known limits
------------

At ss the interpolator misses three rows. Its select lines move inside their window at every corner, but at ss the blends' steps span 8.5 to 56.4 ps and the duty-cycle corrector cannot reach the selector's own duty inside the interpolator, so CKD runs at 46.2% and CKE at 45.5%. The longest forced-step period there is 1,064 ps and the narrowest pulse 396 ps. The synchroniser's ratio of time left to resolution time constant is below 36 at tt and ss. The duty corrector settles in 30.5 ns at ff, and it fails at two crossed corners. Every open row is listed with its figures in ``signoff/pending``.

Channel used by the benches
---------------------------

board14 is the project's own RLGC ladder for 70 cm of stripline with two connectors and package escapes (``python3 scripts/channel.py``). Its differential insertion loss is 8.22 dB at 0.5 GHz, 14.00 dB at 1 GHz and 23.42 dB at 2 GHz, and its delay is 4.82 ns. Its transient pulse response agrees with the inverse FFT of its Sdd21 within 0.01% of the peak. No compliance with any standard is claimed.

Simulation cost
---------------

The kit's PSP103 model costs about 16 microseconds per transistor per Newton iteration on this machine, and the lane holds about 2,100 transistors. A lane run simulates 376 to 425 bits, of which 256 to 264 are compared, in 1,244 to 1,964 CPU seconds of transient (4.9 to 7.4 s a compared bit), and the whole lane bench takes 40 to 59 CPU minutes. Each interpolator walk (both interpolators over 177 ns) takes 12 to 15 CPU minutes, and a CI run holds 19 of them. The CI run of commit 2c852ac took 100 minutes on 8 cores.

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

The loop takes one update per clk250 cycle (8 UI). Each word is voted on the eight transitions it holds, in the order eon[i], den[i], een[i], don[i], with eon[0] after don[3] of the word before. An early transition count above the late count is UP (code + 1, the clock 31.25 ps later), the reverse is DN, and a tie holds. A word taken at one rising edge is voted at the next, moves the phase accumulator at the one after, and reaches the bus one edge later again. With the front end's word leaving the deserialisers one cycle after its samples, the earliest decision of a word reaches the interpolator's bus within five clk250 cycles. The accumulator adds the proportional step (at most 1/8 code) and the integral path. The integral path stops growing once it passes 0.125 code per update, so it ends at most one integral step beyond that (about 1,000 ppm, against 0.0384 code per update for 300 ppm). The gains are taken one update before they act. A limiter holds every update to one code, and the forced modes ask for two, so forced UP and DN move exactly one code per update and a forced code is reached by a walk of one code per update the shorter way round. The forced modes clear the integral path. Both buses carry the same code from clk250 flip-flops, and reset puts code 0 on both (dg 0, dm 8, eg 0, em 8).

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
