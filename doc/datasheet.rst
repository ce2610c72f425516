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
