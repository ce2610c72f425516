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

DATASHEET_TABLES

Channel used by the benches
---------------------------

board14 is the project's own RLGC ladder for 70 cm of stripline with two connectors and package escapes (``python3 scripts/channel.py``). Its differential insertion loss is 8.22 dB at 0.5 GHz, 14.00 dB at 1 GHz and 23.42 dB at 2 GHz, and its delay is 4.82 ns. Its transient pulse response agrees with the inverse FFT of its Sdd21 within 0.01% of the peak. No compliance with any standard is claimed.

Simulation cost
---------------

The kit's PSP103 model costs about 16 microseconds per transistor per Newton iteration on this machine, and the lane holds about 1,950 transistors. A lane run at tt simulates 320 bits (160 ns) in about 31 CPU minutes, plus about 6 CPU minutes for its eye pass and the interpolator's delay table. That is about 6 CPU seconds a bit, against a plan of one, so CI takes longer than its 30-minute aim.
