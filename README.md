# jerphi

jerphi is a 2 Gb/s NRZ receiver slice in IHP SG13G2 1.2 V CMOS for links between accelerator cards on a carrier board. It takes a differential pad pair through termination, a two-stage CTLE and four half-rate StrongARM slicers to 1:4 deserialisers, and its clocks come from two phase interpolators steered by a bang-bang CDR. Each interpolator works from four interpolation clocks, one selection window between two reserve windows, so that a window move changes only the mux that feeds a reserve window and the output never carries a clock that is still settling. The selector's code is retimed by a delayed copy of the interpolator's own output.

```
 rxp/rxn -> rx_term -> ctle_stage -> ctle_stage -+-> strongarm (data even, CKD)  -> deser4 -+
            (pad, ESD,   (stage 1)    (stage 2)   +-> strongarm (data odd, CKDB)  -> deser4 -+-> logic -> word[15:0]
             100 ohm)                             +-> strongarm (edge even, CKE)  -> deser4 -+
                                                  +-> strongarm (edge odd, CKEB)  -> deser4 -+
 ph[7:0] -> phase_buffer -> data interpolator -> clock_driver (CKD, CKDB) -> clock_divider -> clk250
 (1 GHz)                 -> edge interpolator -> clock_driver (CKE, CKEB)
                            each: pi_mux x4 -> pi_blend [drawn] -> pi_select, pi_retime
                            ^ Gray selector code and slot mux bits, retimed inside each interpolator
```

The circuits are hand-written SPICE subcircuits, one leaf block per file in `cells/`, with the reason for each size beside the device. The levels above the leaves (`blocks/`) hold only leaf instances and estimated wire loads. Benches are plain ngspice decks or Tcl scripts that write their decks, all in `benches/`, with shared helpers in `scripts/`. The logic (`rtl/`) is synthesisable SystemVerilog, linted by Verilator and parsed by Yosys, and its bench closes the CDR loop of the real RTL around the C++ IBIS-AMI model (`model/`) through DPI. The blending stages of the interpolators (pi_blend, marked drawn above) are laid out in Magic by `layout/pi_blend.tcl` from the kit's device generators, and every bench simulates the netlist extracted from that layout. The other blocks are simulated as schematics. The logic is placed and routed by the kit's stock OpenROAD flow (`flow/run_flow.sh`, with its own `flow/config.mk` and `flow/constraint.sdc`), and `make ibis` writes the IBIS-AMI kit that board teams load (`jerphi.ibs`, `jerphi.ami` and the library).

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 15323a6 (the tree of this landing before its last fault entries and documents); the faults row comes from the final run named below, with `signoff run` on `signoff/jerphi.toml` and `signoff/pi_blend.toml` simulating the blocks in ngspice 45 with the kit's models. The blending stages of both interpolators (pi_blend) are simulated from their extracted layout wherever an interpolator is in the bench, and every other block from its schematic. A row marked "extracted blend" depends on that layout. A figure marked "model" comes from the C++ model with parameters from block runs at that corner, and is an estimate that assumes the slicer and CTLE noise of those runs, 1.5 ps rms random jitter, 0.1 UIpp of sinusoidal jitter at 1 MHz and 300 ppm. A lane run is a transient of the whole transistor slice through the bench transmitter, the board14 channel and the pads, on the code that the logic settled on in the model, and its compared bits prove no low error rate. ngspice's devices carry no noise in transient.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| PRBS7 bit errors, lane, extracted blend (bits compared) | 0 | 0 (264) | 0 (264) | 0 (264) | met |
| Eye width at the slicer input, lane, extracted blend | >= 0.50 UI | 0.839 | 0.784 | 0.866 | met |
| Eye height at the slicer input, lane, extracted blend | >= 100 mVppd | 367 | 392 | 350 | met |
| Model eye against the lane, height and width | <= 20% | 2.4%, 0.4% | 2.4%, 1.3% | 0.4%, 1.0% | met |
| Energy per bit, lane (vdda, vddc and vddd, without the logic) | <= 15 pJ/bit (stretch 10) at tt | 4.02 | 3.38 | 4.77 | met, logic left out (pending) |
| Energy per bit by supply: front end, clock path, slicers with deserialisers | | 0.97, 2.54, 0.51 | 0.91, 2.04, 0.44 | 1.07, 3.09, 0.60 | |
| Logic power, routed netlist at 250 MHz, typical corner, estimate | | 26.5 mW (13.2 pJ/bit at 2 Gb/s) | | | |
| Net RTL vote on the lane's words three and four codes early (words) | toward the code | +3 (3) | +3 (3) | +3 (3) | met |
| Opening at 1e-12, model | >= 0.20 UI | 0.567 | 0.431 | 0.628 | met |
| Data margin, model | >= 0.06 UI | 0.243 | 0.183 | 0.288 | met |
| Lock time, RTL on the model, worst of codes 0, 8, 16, 24 (stretch) | <= 2000 UI | 696 | 184 | 280 | met |
| Code the logic settled on, model | | 8 | 30 | 0 | |
| Logic bench cases, failures; reset unknowns | 8 cases, 0; 0 | 8, 0; 0 | | | met |
| Routed logic, stock OpenROAD flow: routing violations | 0 | 0 | | | met |
| Routed logic, worst setup and hold slack with a 5% derate, slow corner | >= 0 ns | 0.025 setup, 0.205 hold | | | met |
| Routed logic, worst setup and hold slack with a 5% derate, fast corner | >= 0 ns | 0.827 setup, 0.056 hold | | | met |
| CTLE peaking at 1 GHz over DC | >= 11 dB | 13.4 | 13.8 | 12.5 | met |
| Pad return loss, 10 MHz to 2 GHz | >= 10 dB | 21.1 | 19.7 | 20.7 | met |
| Blend INL, pi_blend alone, 16 outputs, extracted | <= 20 ps | 5.7 | 8.2 | 8.9 | met |
| pi_blend DRC in the kit's deck, LVS | no error, match | no error, match | | | met |
| Interpolator INL, 32 codes, extracted blend | <= 45 ps | 7.6 | 11.8 | 7.8 | met |
| Smallest and largest interpolator step, extracted blend | >= 0 ps, <= 47 ps | 19.7, 40.2 | 14.8, 48.4 | 20.9, 43.0 | largest missed at ss, pending |
| INL and smallest step, 10 mismatch samples at tt, extracted blend | <= 45 ps, >= 0 ps | 23.0, 12.9 worst | | | met |
| CKD and CKE duty, extracted blend | 49 to 51% | 49.6, 49.3 | 46.9, 48.0 | 49.7, 49.5 | missed at ss, pending |
| CKD and CKE duty, 10 mismatch samples at tt, extracted blend | 49 to 51% | 48.4 to 50.5, 47.1 to 50.5 | | | missed, pending |
| Longest period, forced UP and DN, extracted blend | <= 1047 ps | 1046.4 | 1054.6 | 1045.3 | missed at ss, pending |
| Shortest period, forced UP and DN, extracted blend | >= 953 ps | 963.4 | 961.1 | 961.4 | met |
| Narrowest pulse, forced UP and DN, extracted blend | >= 400 ps | 454.1 | 437.9 | 459.0 | met |
| Select and mux lines move after the selected clock, extracted blend | 570 to 930 ps | 621 to 735 | 749 to 889 | 594 to 696 | met |
| Synchroniser time left over resolution time constant | >= 36 | 24.8 | 15.7 | 39.4 | missed at tt and ss, pending |
| Slicer offset, 30 samples at tt (stretch) | within 25 mV at 3 sigma | mean -0.19, sigma 6.18 | | | met |
| Faults caught, each by the row it is aimed at | 4 | shorted CTLE capacitor (CTLE peaking, and the model's opening), logic vote order (logic bench), blend slot wiring (LVS), swapped corrector (clock driver duty) | | | met; the swapped corrector aimed at the model's rows is not caught (pending) |

The lane carries PRBS7 with no error at tt, ss and ff on the extracted blending stages. Drawing them first put 32 fF of wire on each internal node of the blend and left it short of both rails at ss, so the tracks now sit 0.4 um from their shields and the first doubler is wider, with the slot cmim cut to keep each slot's load (Design failures, "Blending stages short of the rails at ss once drawn"). With the drawn block the narrowest pulse at ss rose from 396 to 438 ps and now meets its row, and the longest period at ss fell from 1,064 to 1,055 ps and the largest step from 56.4 to 48.4 ps, both still outside their limits. At ss the corrector still cannot reach the selector's own duty inside the interpolator (CKD 46.9%). The correctors' preset held at ss. At tt and ff it was lost, so those lanes held their reset for 30 ns. The swapped-corrector patch is caught by the clock driver's duty row at every corner. Aimed at the model's rows it is not caught, because at tt it moves the data margin only to 0.067 UI, which still meets its row, and the opening to 0.162 UI, which misses its row, but the model bench at ss stops on the broken clock and a run without a value voids the catch, so both entries stand in `signoff/pending`. The shorted CTLE capacitor takes the model's opening to 0 UI at every corner, so it is the circuit fault that moves a row of the model. The routed logic meets its slack at both corners with no routing violation, and its estimated 26.5 mW at 250 MHz is more than the lane's own energy, which the energy row leaves out (`energy_logic` in `signoff/pending`). ngspice reported 973 to 1,526 s of transient analysis time for the lanes (3.7 to 5.8 s a compared bit), which counts elapsed time on a busy machine, and each whole lane bench took 30 to 41 CPU minutes. The final .ci/run of this landing, on a clean clone of commit 1f5cc1d with an empty HOME, passed in 5,611 s (94 minutes) on 8 cores, against 60 (see `signoff/pending`), and its faults row is the one above.

This landing added a clock-load subcircuit (slicers, divider, balance load and deserialisers) that the front end and the walk decks share, the half-rate phase in the walk and the model, a bus launched from clk250 in the shift walk, and rank A's margins against that launch in the retime bench. At ss, in `signoff sim` runs on commit 43cdeab outside CI on the extracted blending stages with the other cells as schematics, the half-rate phase error is -24.4 and -19.1 ps (limit +/-10 ps, pending), the shift walk at the logic's rate gives 1,044.6 ps at longest and 447.0 ps for the narrowest pulse, both now met, and the largest code step is 43.3 ps, now met. Rank A's bus margins miss at tt and ff, because the launch path moves about 650 ps across the corners (Design failures, "Code bus arrival moving with the corner"). See the Phase interpolator document, section "Clock phase and code timing". In the .ci/run of efbd1ae the lane carried PRBS7 with no error in 264 compared bits at tt, ss and ff, and the model met its opening, data margin and lock rows at every corner (lock within 752 UI), but that run had not finished when this was written and takes longer than the 120 minutes a landing may take (`ci_wall_time` in `signoff/pending`).

## Set-up and use

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Magic, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl, Python 3 with venv, g++, Verilator, Icarus Verilog, Yosys with read_slang, and `signoff`, the project's sign-off command. On a fresh machine these two commands do all the set-up (the first call builds a Python environment under `build/venv` from `requirements.txt`):

```
make lane CORNER=tt     # the model at that corner, the logic trained on it, then the whole transistor lane on the logic's code
make test               # the tests of the logic, the model, the IBIS kit and the project's own measurements
```

The first command costs about an hour of one core's time (2,229 CPU seconds for the whole lane bench at tt in the CI run named below) and keeps its progress in the run folder's `command.log` under `build/signoff/lane_tt/`. `make test` takes about three minutes.

Other targets:

| Command | What it does |
|---|---|
| `make model CORNER=ss` | block runs, parameter file, statistical eye and the logic trained on the model |
| `make eye CH=board14 CORNER=ss` | the statistical eye and bathtub of the model (runs `make model` first when its parameter file is missing) |
| `make training CORNER=ss` | the training trace of the logic on the model |
| `make ibis` | the IBIS-AMI kit in `build/ibis` from the pad bench and the model at tt, ss and ff |
| `make ami-check CORNER=tt` | the library through pyibis-ami on board14, sampled half a UI after each clock time, and its eye beside the transistor lane's at that corner (runs `make lane` first when that run is missing) |
| `make flow` | the logic through the stock OpenROAD flow in `build/flow`, then slack at the slow and fast corners with a 5% derate, routing violations and power |
| `make pi CORNER=ff` | all codes, then forced UP and DN runs across window shifts (mismatch samples only at tt) |
| `make layout` | draws pi_blend into `build/layout/`, extracts it with `signoff extract` and redraws `doc/pi_blend_layout.png` with KLayout's Python module, which `$PYTHON_EXE` must have |
| `make logic-run` | the logic bench and the reset test |
| `make pad`, `make ctle`, `make slicer`, `make deser`, `make retime` | one block bench at `CORNER` |
| `make channel` | regenerates `channel/board14.spice` and `doc/channel_loss.png` |
| `make signoff` | the whole sign-off, as CI runs it |

`make build`, which CI runs first, regenerates `channel/board14.spice` from its generator and fails if the committed netlist differs. Each lane, model and interpolator run has its own folder for its corner under `build/signoff/`, so a run at one corner keeps the others.

`signoff` judges every figure against the specification's limits in `signoff/jerphi.limits.toml` and, for the drawn block alone, `signoff/pi_blend.limits.toml`. Both are copies of locked files and are never edited. `signoff/pi_blend.toml` checks pi_blend's DRC in the kit's deck and its LVS, and runs the blend bench on its extracted netlist. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also lists every part of the specification that is not built yet. CI (`.ci/run`) installs what it uses, runs `make build` and `make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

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
- `doc/pi_blend_layout.png`: the drawn blending stages, written by `make layout`.
- `doc/eye_tt.png`, `doc/eye_ss.png`: eyes at the slicer input of the transistor lanes of the CI run, drawn by `scripts/plot_eye.py`.
- `doc/bathtub_ss.png`: the model's statistical eye and bathtub at ss, drawn by `make eye`.
- `doc/training_ss.png`: the training trace of the logic on the model at ss, drawn by `make training`.
- `flow/`: the stock OpenROAD flow of the logic, its constraints and its report reader.
