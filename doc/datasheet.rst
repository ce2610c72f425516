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

All figures come from one run of ``signoff run signoff/jerphi.toml`` on a clean clone, on the schematics, with three exceptions that the whole run does not simulate: the deserialiser margins come from the deserialiser bench (``benches/deser.sp``, the deck behind ``make deser``) and the slicer's clock to output at ss and ff from the slicer bench at those corners, both run while the blocks were designed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Pad return loss, lowest to 2 GHz (dB)
     - 21.3
     - 19.9
     - 20.8
   * - CTLE peaking, 1 GHz over DC, both stages (dB)
     - 12.6
     - 11.9
     - 11.7
   * - CTLE DC gain (dB)
     - 0.2
     - 1.5
     - 0.3
   * - CTLE stage 1, 1 dB compression input (mVppd)
     - 1372
     - 1304
     - 1342
   * - CTLE power, both stages (mW)
     - 2.20
     - 2.02
     - 2.43
   * - Bias power (mW)
     - 0.129
     - 0.121
     - 0.144
   * - Slicer clock to output at 20 mV (ps)
     - 158
     - 211
     - 123
   * - Deserialiser F0 setup margin (ps)
     - 338
     - 278
     - 378
   * - Deserialiser load-rank setup margin (ps)
     - 629
     - 679
     - 596
   * - Interpolator INL (ps)
     - 8.0
     - 77.8
     - 12.5
   * - Interpolator smallest step (ps)
     - 21.1
     - -49.7
     - 20.8
   * - INL(c+8) - INL(c), worst (ps)
     - 5.6
     - 78.3
     - 2.7
   * - Delay from P0 to the slicer clock at code 0 (ps)
     - 695
     - 971
     - 506
   * - CKD and CKDB duty cycle (%)
     - 49.1 / 51.1
     - 46.5 / 53.3
     - 49.6 / 50.6
   * - Select lines move after the selected clock (ps)
     - 904 to 945
     - 1061 to 1239
     - 801 to 831
   * - Interpolator bench power, eight phase buffers and one interpolator (mW)
     - 2.11
     - 1.78
     - 2.59

The slicer offset over 30 fixed-seed mismatch samples at tt has a mean of -0.19 mV and a sigma of 6.18 mV. The interpolator INL over 10 fixed-seed samples at tt is 25.2 ps at worst, with a smallest step of 10.1 ps.

Lane
----

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Code reached by the walk from reset
     - 1
     - 25
     - 6
   * - Bits simulated
     - 320
     - 368
     - 360
   * - PRBS7 bits compared / errors
     - 264 / 0
     - 264 / 0
     - 264 / 0
   * - Edge samples checked / order errors
     - 130 / 0
     - 132 / 0
     - 129 / 0
   * - Eye height at the slicer input (mVppd)
     - 574
     - 715
     - 529
   * - Eye width at the slicer input (UI)
     - 0.845
     - 0.840
     - 0.864
   * - Power of every transistor block, bench phases excepted (mW)
     - 6.71
     - 5.64
     - 7.95
   * - Energy per bit (pJ/bit)
     - 3.36
     - 2.82
     - 3.97
   * - CPU time of the transistor run (s)
     - 1857
     - 1880
     - 2388

The edge order check compares each edge sample with its two neighbouring data bits wherever they agree, using the order eon[i], den[i], een[i], don[i] of the four words. The eye is folded over the compared bits at the measured delay from the transmitter. The code walk moves one code every 4 ns, one clk250 update, from the reset code 0.

Known limits
------------

The interpolator misses its shift rows at every corner and its INL rows at ss. Its select lines move later than the 570 to 930 ps window after the selected clock, because seven stages follow the selected clock's fall. At ss one code (12) of the INL walk lies 80 ps off the line while the other 31 codes stay within 11 ps. Its bus change landed 47 ps before a clock edge, so the synchroniser took it one cycle late, it was selected for one cycle only, and the walk measured its transitional edge. The walk must hold each code longer.

Channel used by the benches
---------------------------

board14 is the project's own RLGC ladder for 70 cm of stripline with two connectors and package escapes (``python3 scripts/channel.py``). Its differential insertion loss is 8.22 dB at 0.5 GHz, 14.00 dB at 1 GHz and 23.42 dB at 2 GHz, and its delay is 4.82 ns. Its transient pulse response agrees with the inverse FFT of its Sdd21 within 0.01% of the peak. No compliance with any standard is claimed.

Simulation cost
---------------

The kit's PSP103 model costs about 16 microseconds per transistor per Newton iteration on this machine, and the lane holds about 1,950 transistors. A lane run simulates 320 to 368 bits in 31 to 40 CPU minutes, plus about 6 CPU minutes for its eye pass and the interpolator's delay table. That is about 6 CPU seconds a bit, against a plan of one, so a CI run takes about 70 minutes against its 30-minute aim.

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

The loop takes one update per clk250 cycle (8 UI). Each word is voted on the eight transitions it holds, in the order eon[i], den[i], een[i], don[i], with eon[0] after don[3] of the word before. An early transition count above the late count is UP (code + 1, the clock 31.25 ps later), the reverse is DN, and a tie holds. The vote is registered, and the next code goes to the bus flip-flops at the edge after, so a word taken at one rising edge moves the bus two edges later. The phase accumulator adds the proportional step (at most 1/8 code) and the integral path, which is limited to 0.125 code per update (about 980 ppm, against 0.0384 code per update for 300 ppm). A limiter holds every update to one code, and the forced modes ask for more than one code, so forced UP and DN move exactly one code per update and a forced code is reached by a walk of one code per update the shorter way round. The forced modes clear the integral path. Both buses carry the same code from clk250 flip-flops, and reset puts code 0 on both (dg 0, dm 8, eg 0, em 8).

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

The checker predicts each bit from the received bits (b(n-6) xor b(n-7) for PRBS7, b(n-28) xor b(n-31) for PRBS31) until 64 predictions in a row are right, then runs free and counts each wrong bit. A run of 7 zeros (PRBS7) or 31 zeros (PRBS31), which neither sequence holds, and four or more wrong bits in one 8-bit word are loss of sync. The data word is word[15:0], the earliest bit in word[0], and it changes as word_clk falls.

The logic bench (``tclsh benches/logic/logic.tcl``) runs the RTL in Verilator with its loop closed through the model's front end over the board14 channel, with the model's test parameters, and gave these figures. They come from the model, not from transistors. The limit cycle is the largest distance of the phase accumulator (code and fraction) from its centred 33-update average after lock, so code quantisation and the tracked jitter are not counted in it. A loop phase that stays within half a code of that average toggles between at most two neighbouring codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Lock from codes 0, 8, 16 and 24, eye centre at code 6.6 (UI, worst)
     - 264
   * - Limit cycle, +300 and -300 ppm with 0.1 UIpp at 1 MHz and 1.5 ps rms (code)
     - 0.173 and 0.164
   * - Bits compared in each of those runs / errors
     - 120,568 / 0
   * - Word at the logic's input to a bus change (clk250 edges, capture edge included)
     - 3
   * - Cases / failures of the bench
     - 8 / 0
   * - Outputs unknown after reset in Icarus
     - 0
