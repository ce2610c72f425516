# jerphi

jerphi is a 2 Gb/s NRZ receiver slice in IHP SG13G2 1.2 V CMOS for links between accelerator cards on a carrier board. It takes a differential pad pair through termination, a two-stage CTLE and four half-rate StrongARM slicers to 1:4 deserialisers, and its clocks come from two phase interpolators steered by a bang-bang CDR. Each interpolator works from four interpolation clocks, one selection window between two reserve windows, so that a window move changes only the mux that feeds a reserve window and the output never carries a clock that is still settling. The selector's code is retimed by a delayed copy of the interpolator's own output.

```
 rxp/rxn -> rx_term -> ctle_stage -> ctle_stage -+-> strongarm (data even, CKD)  -> deser4 -+
            (pad, ESD,   (stage 1)    (stage 2)   +-> strongarm (data odd, CKDB)  -> deser4 -+-> logic -> word[15:0]
             100 ohm)                             +-> strongarm (edge even, CKE)  -> deser4 -+
                                                  +-> strongarm (edge odd, CKEB)  -> deser4 -+
 ph[7:0] -> phase_buffer -> data interpolator -> clock_driver (CKD, CKDB) -> clock_divider -> clk250
 (1 GHz)                 -> edge interpolator -> clock_driver (CKE, CKEB)
                            ^ Gray selector code and slot mux bits, retimed inside each interpolator
```

The circuits are hand-written SPICE subcircuits, one leaf block per file in `cells/`, with the reason for each size beside the device. The levels above the leaves (`blocks/`) hold only leaf instances and estimated wire loads. Benches are plain ngspice decks or Tcl scripts that write their decks, all in `benches/`, with shared helpers in `scripts/`. The logic (`rtl/`) is synthesisable SystemVerilog, linted by Verilator and parsed by Yosys, and its bench closes the CDR loop of the real RTL around the C++ IBIS-AMI model (`model/`) through DPI. The layout of the interpolator's blending stages, the OpenROAD flow of the logic and the IBIS files are not built yet (see `signoff/pending`).

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 2c852ac (the tree of this landing without its final documents), with `signoff run signoff/jerphi.toml` simulating the schematics in ngspice 45 with the kit's models (nothing is drawn yet). A figure marked "model" comes from the C++ model with parameters from block runs of the schematics at that corner, and is an estimate that assumes the slicer and CTLE noise of those runs, 1.5 ps rms random jitter, 0.1 UIpp of sinusoidal jitter at 1 MHz and 300 ppm. A lane run is a transient of the whole transistor slice through the bench transmitter, the board14 channel and the pads, on the code that the logic settled on in the model, and its compared bits prove no low error rate. ngspice's devices carry no noise in transient.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| PRBS7 bit errors, lane (bits compared) | 0 | 0 (264) | 0 (256) | 0 (264) | met |
| Eye width at the slicer input, lane | >= 0.50 UI | 0.838 | 0.787 | 0.863 | met |
| Eye height at the slicer input, lane | >= 100 mVppd | 368 | 390 | 350 | met |
| Model eye against the lane, height and width | <= 20% | 2.7%, 0.5% | 2.1%, 0.9% | 0.2%, 1.3% | met |
| Energy per bit, lane | <= 15 pJ/bit (stretch 10) at tt | 3.89 | 3.24 | 4.62 | met |
| Net RTL vote on the lane's words three and four codes early (words) | toward the code | +3 (3) | +3 (3) | +3 (3) | met |
| Opening at 1e-12, model | >= 0.20 UI | 0.565 | 0.414 | 0.634 | met |
| Data margin, model | >= 0.06 UI | 0.247 | 0.159 | 0.290 | met |
| Lock time, RTL on the model, worst of codes 0, 8, 16, 24 (stretch) | <= 2000 UI | 688 | 456 | 232 | met |
| Code the logic settled on, model | | 8 | 30 | 0 | |
| Logic bench cases, failures; reset unknowns | 8 cases, 0; 0 | 8, 0; 0 | | | met |
| CTLE peaking at 1 GHz over DC | >= 11 dB | 13.4 | 13.8 | 12.5 | met |
| Pad return loss, 10 MHz to 2 GHz | >= 10 dB | 21.1 | 19.7 | 20.7 | met |
| Interpolator INL, 32 codes | <= 45 ps | 6.8 | 18.2 | 6.9 | met |
| Smallest and largest interpolator step | >= 0 ps, <= 47 ps | 20.1, 39.9 | 8.5, 56.4 | 21.4, 43.1 | largest missed at ss, pending |
| INL and smallest step, 10 mismatch samples at tt | <= 45 ps, >= 0 ps | 28.3, 10.7 worst | | | met |
| CKD and CKE duty | 49 to 51% | 49.4, 49.1 | 46.2, 45.5 | 49.6, 49.3 | missed at ss, pending |
| CKD and CKE duty, 10 mismatch samples at tt | 49 to 51% | 46.9 to 50.9, 45.9 to 50.6 | | | missed, pending |
| Longest period, forced UP and DN | <= 1047 ps | 1046.0 | 1064.2 | 1045.0 | missed at ss, pending |
| Shortest period, forced UP and DN | >= 953 ps | 964.2 | 956.4 | 959.9 | met |
| Narrowest pulse, forced UP and DN | >= 400 ps | 455.3 | 395.6 | 459.1 | missed at ss, pending |
| Select and mux lines move after the selected clock | 570 to 930 ps | 621 to 750 | 740 to 894 | 594 to 696 | met |
| Synchroniser time left over resolution time constant | >= 36 | 24.8 | 15.7 | 39.4 | missed at tt and ss, pending |
| Slicer offset, 30 samples at tt (stretch) | within 25 mV at 3 sigma | mean -0.19, sigma 6.18 | | | met |

The lane carries PRBS7 with no error at tt, ss and ff. At ss the data corrector settles to the 46% duty that the pi_duty row misses there, and the odd deserialiser's first shift stage must then take its input within the shorter high time of CKD. Its first hold delay was shortened and its master strengthened after it lost 1s there, and the deserialiser bench now times that stage at its master's node, which gives 161 ps of setup margin at ss with 50% clocks (Design failures, "Odd bits lost at ss with the corrector settled"). The correctors' preset held at ss, where ngspice found the lane's operating point with the node shunt and without its transient fallback. At tt and ff it was lost, so those lanes held their reset for 30 ns. The select lines of the interpolator move inside their window at every corner, so the period and pulse rows hold at tt and ff. At ss the blends' steps are uneven and the corrector cannot reach the selector's own duty inside the interpolator, which leaves the longest period 17 ps and the narrowest pulse 4 ps outside their limits. The lane costs 4.9 to 7.4 CPU seconds a compared bit in its transient and 40 to 59 CPU minutes as a whole bench. The CI run took 100 minutes on 8 cores, against 60 (see `signoff/pending`).

## Set-up and use

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Tcl, Python 3 with venv, g++, Verilator, Icarus Verilog, Yosys with read_slang, and `signoff`, the project's sign-off command. On a fresh machine these two commands do all the set-up (the first call builds a Python environment under `build/venv` from `requirements.txt`):

```
make lane CORNER=tt     # the model at that corner, the logic trained on it, then the whole transistor lane on the logic's code
make test               # the tests of the logic, the model and the project's own measurements
```

Other targets: `make model CORNER=ss` (block runs, parameter file, statistical eye and the logic trained on the model), `make training CORNER=ss` and `make eye CH=board14 CORNER=ss` after it (see `model/README.md`), `make logic-run` (the logic bench and the reset test), `make pi CORNER=ff` (all codes, then forced UP and DN runs across window shifts), `make pad`, `make ctle`, `make slicer`, `make deser`, `make retime`, `make channel` (regenerates `channel/board14.spice` and `doc/channel_loss.png`), and `make signoff` (the whole sign-off, as CI runs it). Each bench's run folder is under `build/signoff/`.

`signoff` judges every figure against the specification's limits in `signoff/jerphi.limits.toml`, which is a copy of the locked file and is never edited. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also lists every part of the specification that is not built yet. CI (`.ci/run`) installs what it uses, runs `make build` and `make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Ports

The slice's ports are those of the plan, with clk250 added as an output because the register bus is synchronous to it and a host must be able to time its writes against it.

| Port | Direction | Description |
|---|---|---|
| rxp, rxn | in | Receiver pads, DC coupled, common mode 0.80 V |
| ph[7:0] | in | Eight 1 GHz phases, 125 ps apart |
| rst_n | in | Asynchronous reset, synchronous release in the logic |
| reg_addr[5:0], reg_wdata[15:0], reg_write | in | Register bus, synchronous to clk250 |
| reg_rdata[15:0] | out | Register read data |
| clk250 | out | Divided recovered clock that times the register bus |
| word[15:0], word_clk | out | Received data and its 125 MHz clock |
| locked, fault | out | Sequencer status |
| vdd, vss | supply | 1.2 V +/- 5% |

Between the front end (`blocks/front_end.spice`) and the logic run den[3:0], don[3:0], een[3:0], eon[3:0] and clk250 one way, and dg[3:0], dm[3:0], eg[3:0] and em[3:0] (Gray selector code and slot mux bits of the data and edge interpolators) the other. The four words change together on the falling edge of clk250, so the logic takes them on its rising edge. Bit i of each word is ordered in time as eon[i], den[i], een[i], don[i]: eon[i] is the edge sample between don[i-1] and den[i], and een[i] the one between den[i] and don[i]. The edge interpolator takes the eight phases rotated by two, so both buses carry the same code and CKE runs eight codes (250 ps) after CKD. The front end draws from three supply pins (vdda for termination, bias and CTLE, vddc for the clock path, vddd for slicers, deserialisers and divider), which are one 1.2 V supply on the chip.

## Documents

- `doc/datasheet.rst`: block figures per corner, with the run that made each.
- `doc/design_review.rst`: the failing cases found by reading the plan, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/interpolator.rst`: the interpolator's select timing, with its hand calculation.
- `doc/corners.rst`: the blocks at the crossed corners that the specification's ranges allow.
- `model/README.md`: the model, its parameter file, the model and lane benches, the training trace and the bathtub.
- `doc/channel_loss.png`: differential insertion loss of the board14 channel model.
