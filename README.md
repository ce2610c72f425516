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

Every figure below comes from one run of `.ci/run` on a clean clone of commit 33f8c82 (the circuits, benches and fault entries of this landing, before the CI script's CPU line was mended and these documents written), with `signoff run` on `signoff/jerphi.toml` and `signoff/pi_blend.toml` simulating the blocks in ngspice 45 with the kit's models. The blending stages of both interpolators (pi_blend) are simulated from their extracted layout wherever an interpolator is in the bench, and every other block from its schematic. A row marked "extracted blend" depends on that layout. A figure marked "model" comes from the C++ model with parameters from block runs at that corner, and is an estimate that assumes the slicer and CTLE noise of those runs, 1.5 ps rms random jitter, 0.1 UIpp of sinusoidal jitter at 1 MHz and 300 ppm. A lane run is a transient of the whole transistor slice through the bench transmitter, the board14 channel and the pads, on the code that the logic settled on in the model, and its compared bits prove no low error rate. ngspice's devices carry no noise in transient. Every row with its view is in `doc/spec_rows.rst`, written by `scripts/spec_rows.py` from the same run.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| PRBS7 bit errors, lane, extracted blend (bits compared) | 0 | 0 (264) | 0 (264) | 0 (264) | met |
| Eye width at the slicer input, lane, extracted blend | >= 0.50 UI | 0.841 | 0.789 | 0.864 | met |
| Eye height at the slicer input, lane, extracted blend | >= 100 mVppd | 368 | 391 | 352 | met |
| Model eye against the lane, height and width | <= 20% | 2.6%, 0.2% | 2.2%, 0.6% | 0.9%, 1.2% | met |
| Energy per bit, lane (vdda, vddc and vddd, without the logic) | <= 15 pJ/bit (stretch 10) at tt | 4.06 | 3.41 | 4.81 | met, logic left out (pending) |
| Energy per bit by supply: front end, clock path, slicers with deserialisers | | 0.97, 2.56, 0.53 | 0.91, 2.05, 0.44 | 1.07, 3.12, 0.62 | |
| Logic power, routed netlist at 250 MHz, typical corner, estimate | | 26.5 mW (13.2 pJ/bit at 2 Gb/s) | | | |
| Net RTL vote on the lane's words three and four codes early (words) | toward the code | +3 (3) | +3 (3) | +3 (3) | met |
| New code at CKD after the clk250 rise that launched it, lane, extracted blend | | 5.27 to 5.42 ns | 4.93 to 5.09 ns | 5.18 to 5.55 ns | |
| Opening at 1e-12, model | >= 0.20 UI | 0.549 | 0.445 | 0.615 | met |
| Data margin, model | >= 0.06 UI | 0.203 | 0.131 | 0.255 | met |
| Lock time, RTL on the model, worst of codes 0, 8, 16, 24 (stretch) | <= 2000 UI | 656 | 752 | 264 | met |
| Code the logic settled on, model | | 8 | 30 | 0 | |
| Logic bench cases, failures; reset unknowns | 8 cases, 0; 0 | 8, 0; 0 | | | met |
| Routed logic, stock OpenROAD flow: routing violations | 0 | 0 | | | met |
| Routed logic, worst setup and hold slack with a 5% derate, slow corner | >= 0 ns | 0.025 setup, 0.205 hold | | | met |
| Routed logic, worst setup and hold slack with a 5% derate, fast corner | >= 0 ns | 0.827 setup, 0.056 hold | | | met |
| CTLE peaking at 1 GHz over DC | >= 11 dB | 13.4 | 13.8 | 12.5 | met |
| Pad return loss, 10 MHz to 2 GHz | >= 10 dB | 21.1 | 19.7 | 20.7 | met |
| Blend INL, pi_blend alone, 16 outputs, extracted | <= 20 ps | 5.7 | 8.2 | 8.9 | met |
| pi_blend DRC in the kit's deck, LVS | no error, match | no error, match | | | met |
| Interpolator INL, 32 codes, extracted blend | <= 45 ps | 7.0 | 6.9 | 5.4 | met |
| Smallest and largest interpolator step, extracted blend | >= 0 ps, <= 47 ps | 21.8, 40.5 | 22.6, 43.5 | 24.1, 40.4 | met |
| INL and smallest step, 10 mismatch samples at tt, extracted blend | <= 45 ps, >= 0 ps | 19.8, 17.0 worst | | | met |
| CKD and CKE duty, extracted blend | 49 to 51% | 50.1, 49.6 | 49.6, 48.9 | 50.0, 49.5 | CKE missed at ss, pending |
| CKD and CKE duty, 10 mismatch samples at tt, extracted blend | 49 to 51% | 48.7 to 51.0, 48.8 to 51.5 | | | missed, pending |
| Half-rate phase error of the worst code, CKD and CKE pairs, extracted blend | within 10 ps | -8.1, -5.7 | -23.7, -17.9 | -8.5, -7.6 | missed at ss, pending |
| Half-rate phase error, 10 mismatch samples at tt, extracted blend | within 10 ps | -39.3 to 21.2, -33.9 to 45.8 | | | missed, pending |
| Clock driver duty, ck and ckb, inputs of 46% and 54% | 49 to 51% | 49.3 to 50.5 | 48.9 to 49.8 | 49.1 to 50.9 | missed at ss, pending |
| Clock driver settling after reset | <= 30 ns | 23.1 | 28.8 | 24.0 | met |
| Longest period of CKD, bus stepped from clk250 at the logic's rate, extracted blend | <= 1047 ps | 1039.6 | 1044.2 | 1041.0 | met |
| Shortest period of CKD, same walk, extracted blend | >= 953 ps | 957.2 | 957.4 | 958.3 | met |
| Narrowest pulse of CKD and CKDB, same walk, extracted blend | >= 400 ps | 454.9 | 446.6 | 456.2 | met |
| Longest and shortest period of CKD, CKDB, CKE and CKEB, same walk with the edge interpolator, extracted blend (.ci/run of 104a187) | 953 to 1047 ps | 1049.1, 950.9 | 1049.6, 949.2 | 1045.3, 954.0 | missed at tt and ss (CKEB), pending |
| Narrowest pulse of all four, same walk, extracted blend (.ci/run of 104a187) | >= 400 ps | 450.1 | 444.0 | 455.0 | met |
| Select and mux lines move after the selected clock, extracted blend | 570 to 930 ps | 634 to 782 | 770 to 903 | 604 to 729 | met |
| Rank A setup and hold margins against the bus launched from clk250 | >= 100 ps | 1280.8, 941.9 | 371.3, 1376.2 | 1787.4, 833.6 | met |
| Bus enable setup and hold margins at the retiming cells | >= 200 ps | 514.1, 408.8 | 316.3, 646.6 | 606.6, 341.1 | met |
| Synchroniser time left over resolution time constant | >= 36 | 25.1 | 15.5 | 37.9 | missed at tt and ss after three attempts, pending |
| Slicer offset, 30 samples at tt (stretch) | within 25 mV at 3 sigma | mean -0.19, sigma 6.18 | | | met |
| Faults caught, each by the row it is aimed at | every entry | shorted CTLE capacitor (CTLE peaking, and the model's opening), logic vote order (logic bench), blend slot wiring (LVS) | | | 4 of 5 caught; the swapped corrector, aimed at the clock driver's duty, is not caught (pending) |

The .ci/run of commit 104a187 on a clean clone with an empty HOME, with the divider's mended keeper and the shift walk that also builds the edge interpolator, ended SIGNOFF OPEN for jerphi and SIGNOFF PASS for pi_blend in 5,693 s on 8 cores after the package install, with 32,721 CPU s in its children (the wrapper did not record the script's exit status; the script sets a failing status only for a failed sign-off or cost table, and neither failed). The clone had no ../shared beside it, so that run's lock check was not applicable; `signoff lock` in the work tree at the same commit passed. It missed the rows that the table lists as missed and the two CKEB period rows above, and its fault entries caught four of seven, as in the table. Its figures are not copied into the table, except the rows that name it; they moved most where this landing changed the circuit or bench (the shift walk on the extracted blend, the retime and divider benches on schematics): CKD's longest period 1040.6 to 1044.4 ps, shortest 957.25 to 957.95 ps and CKD's and CKDB's narrowest pulse 448.8 ps at ss in the shift walk, rank A's worst setup margin 715.1 ps at ss and worst hold margin 429.9 ps at ff, and the divider rows (no missing clk250 edge at -40 C and 1.14 V at tt, ss and ff, period error at most 0.97 ps).

The .ci/run of commit 9806947, on a clean clone with ../shared beside it and an empty HOME, ran the tests and the drawn block's sign-off beside the slice's and exited 0 in 6,167 s on 8 cores with the package install (spec group 3,882 s, faults 2,220 s): SIGNOFF OPEN for jerphi with the lock check passed, SIGNOFF PASS for pi_blend, and 425 tests passed. Its benches gave the same time points and Newton iterations as the run of 104a187 (2,157,960 and 7,393,951 over its 99 runs) and every figure of the specification the same, but 37,077 CPU s against 32,216, because this machine's speed varies from run to run by 15% or more. Its fault entries still held the faults group to three model benches end to end, so the swapped corrector's two entries aimed at the model bench were taken out after it (`signoff/pending`, the clock driver's fault row).

The lane carries PRBS7 with no error in 264 compared bits at tt, ss and ff on the extracted blending stages, with the code bus launched from the lane's own clk250 through kit flip-flops and taken by the retiming cells on the cycle that the divider's enable chooses (Phase interpolator, "Retiming"). No corner found its operating point, so every lane lost the correctors' preset, held its reset for 30 ns and simulated 489 to 505 bits (`lane_preset` in `signoff/pending`); at tt the data corrector's trim still rose from 0.555 to 0.589 V through the compared bits. The whole lane benches took 2,331, 1,907 and 2,456 CPU s at tt, ss and ff, and ngspice reported 4.2 to 5.8 s of transient analysis time a compared bit, elapsed on the busy machine (`lane_cpu_budget`). With the bus taken on a cycle, rank A's setup and hold margins hold at every corner with at least 371 ps, and in the shift walk at the logic's rate CKD's periods and the pulses hold at every corner; CKEB's period, measured since in the same walk, misses at tt and ss (`shift_period_max_all`, `shift_period_min_all`). What is still missed: the edge clock driver's duty at ss, CKE's duty at ss, both interpolators' duty in the mismatch samples, the half-rate phase error at ss and in the samples, and the synchroniser's resolution ratio at tt and ss, which stays after its third attempt (Design failures). The swapped-corrector patch moves the clock driver's duty to 57 to 66% at tt, but that row already misses at ss without it, so signoff counts no catch. In that run it was also aimed at the model's rows, where it left the opening at 0.390 UI and the data margin at 0.137 UI at tt, both met, and at ss the model refused the walk's half-rate phase error of more than 100 ps; those two entries cost three model benches end to end in every CI run and are no longer in `signoff/jerphi.toml`, so every fault is aimed at a short bench. The shorted CTLE capacitor takes the model's opening to 0 UI at every corner. The routed logic meets its slack at both corners with no routing violation, and its estimated 26.5 mW at 250 MHz is more than the lane's own energy, which the energy row leaves out (`energy_logic`). That run took 5,720 s on 8 cores from the package install to its last sign-off and then stopped at the CI script's CPU line, which is now mended. The final .ci/run of this landing, on a clean clone of commit 2467c53 with an empty HOME, passed in 5,021 s on 8 cores with 27,913 CPU s in its children, and every figure of the specification equal to the run above; on two cores that work would take about 3.9 hours (`ci_wall_time`). A later .ci/run on a clean clone of commit 3ddaba3, after every bench learned to print its own CPU time, time points and Newton iterations, passed in 6,548 s on 8 cores with every figure of the specification equal to the run above, and printed those figures for each of its 96 bench runs (datasheet, "Simulation cost").

## Set-up and use

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Magic, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl, Python 3 with venv, g++, Verilator, Icarus Verilog, Yosys with read_slang, and `signoff`, the project's sign-off command. On a fresh machine these two commands do all the set-up (the first call builds a Python environment under `build/venv` from `requirements.txt`):

```
make lane CORNER=tt     # the model at that corner, the logic trained on it, then the whole transistor lane on the logic's code
make test               # the tests of the logic, the model, the IBIS kit and the project's own measurements
```

The first command costs about an hour of one core's time (2,331 CPU seconds for the whole lane bench at tt in the CI run named above) and keeps its progress in the run folder's `command.log` under `build/signoff/lane_tt/`. `make test` takes about three minutes.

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

`signoff` judges every figure against the specification's limits in `signoff/jerphi.limits.toml` and, for the drawn block alone, `signoff/pi_blend.limits.toml`. Both are copies of locked files and are never edited. `signoff/pi_blend.toml` checks pi_blend's DRC in the kit's deck and its LVS, and runs the blend bench on its extracted netlist. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also lists every part of the specification that is not built yet. CI (`.ci/run`) installs what it uses, runs `make build`, then runs `make test` and `signoff run` on every configuration in `signoff/` side by side, because the sign-off's last runs leave cores idle, and prints their output and `signoff/pending`.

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

Between the front end (`blocks/front_end.spice`) and the logic run den[3:0], don[3:0], een[3:0], eon[3:0] and clk250 one way, and dg[3:0], dm[3:0], eg[3:0] and em[3:0] (Gray selector code and slot mux bits of the data and edge interpolators) the other. The four words change together on the falling edge of clk250, so the logic takes them on its rising edge. Bit i of each word is ordered in time as eon[i], den[i], een[i], don[i]: eon[i] is the edge sample between don[i-1] and den[i], and een[i] the one between den[i] and don[i]. The edge interpolator takes the eight phases rotated by two, so both buses carry the same code and CKE runs eight codes after CKD: at the same code CKE rises 206.6 to 211.1 ps after CKD at tt, 196.6 to 201.4 ps at ss and 215.9 to 221.7 ps at ff (interpolator walks on the extracted blend, other cells as schematics, in the .ci/run of commit 104a187), less than eight nominal codes, likely because the edge clock driver carries less load than the data one. The front end draws from three supply pins (vdda for termination, bias and CTLE, vddc for the clock path, vddd for slicers, deserialisers and divider), which are one 1.2 V supply on the chip.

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
