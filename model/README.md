# jerphi AMI model

The model is the IBIS-AMI library `build/model/libjerphi_ami.so`, built by `make build` with g++ (C++17, `-O2`). Its `AMI_Init` applies the CTLE to the impulse response that the simulator passes in. `AMI_GetWave` runs the CTLE, four slicers with one offset and Gaussian noise, the two interpolators from their absolute delay tables and half-rate phase errors, and the CDR loop (`CdrLoop`, the bit-exact copy of the RTL), and it returns one clock time per bit. The same code serves the logic bench through the front-end interface in `frontend.h`.

Every figure that the model produces is an estimate from block runs at one corner, on the schematics and on the extracted blending stages of the interpolators. The model carries no transistor noise other than the slicer's and the CTLE's, and it carries no nonlinearity.

## Clock times

A simulator samples each bit half a UI after its clock time, so each clock time is the bit's sampling instant less 250 ps. Even bits are sampled at the rise of CKD and odd bits at the rise of CKDB, half a period later plus the measured half-rate phase error, each plus the slicer's aperture. The odd slicers fire on the complement clock, so CKD's duty cycle does not enter the model. The edge samples follow CKE and CKEB in the same way. The clock is half rate, so a clock time of half its period before the sample would put every sample on a crossing. The true instants stay inside the model.

Time zero of the wave is a rising edge of P0 at mid-swing, the reference of the interpolator's delay table. The loop starts from reset at code 0, with the acquire gains for `kAcquireCycles` clk250 cycles and the track gains after that, as the sequencer applies them.

## AMI parameters

| Name | Value | Default |
|---|---|---|
| `corner` | `tt`, `ss` or `ff`, the corner of the block runs | none |
| `params_file` | path of the parameter file, quoted; empty takes `params_CORNER.txt` beside the library | required without `corner` |
| `seed` | seed of the slicer noise | 1 |
| `noise` | 1 adds the slicer and CTLE noise at each decision, 0 leaves it out | 1 |
| `clock_offset_ui` | shift of every sampling instant, late positive | 0 |

The string is an IBIS-AMI tree, for example `(jerphi (params_file "build/model/params_ss.txt") (seed 3))` or, in the IBIS kit, `(jerphi (corner "ss") (params_file ""))`. An unknown name, an unbalanced parenthesis, a corner other than `tt`, `ss` and `ff`, a parameter file whose `corner` line differs from `corner`, or a missing or garbled parameter file makes `AMI_Init` return 0 with the reason in its message.

## IBIS kit

`make ibis` writes the kit that board teams load into their channel simulator, in `build/ibis`.

| File | Contents |
|---|---|
| `jerphi.ibs` | IBIS 7.0 component `jerphi` with the receiver pins `rxp` and `rxn` as a differential pair, model `jerphi_rx` of type Input, and its `[Algorithmic Model]` for Linux x86_64 |
| `jerphi.ami` | reserved parameters (`Init_Returns_Impulse` and `GetWave_Exists` true, `Ignore_Bits` 3000) and the parameters above, with `corner` of format Corner |
| `libjerphi_ami.so` | the library |
| `params_tt.txt`, `params_ss.txt`, `params_ff.txt` | parameter files of `make model` at each corner |

The Typ, Min and Max columns of the IBIS model hold the tt, ss and ff corners, and `corner` follows the simulator's corner in the same way. C_comp is the exception, because IBIS wants its Min and Max to be the smallest and largest values. C_comp and the termination come from `benches/pad.sp` at each corner. The bench finds the impedance at the pads from its 100 ohm reference port. `r_term_diff_ohm` is its real part at 10 MHz, and `c_comp_ff` is the capacitance of each pad, twice the differential one, at 1 GHz. `pad_bias_v` is the pads' own voltage once the port is removed. The `[GND Clamp]` and `[POWER Clamp]` tables split half the differential termination between ground and supply, so that together they hold the pad at `pad_bias_v` through that resistance. They leave out the ESD diodes' conduction and the high common-mode impedance of the centre tap, and the component has no package.

`make ibis` runs the pad bench at the three corners (`signoff sim signoff/jerphi.toml pad --corner tt,ss,ff --samples 0 --out build/signoff/ibis_pad`), and the model bench at each corner whose parameter file is missing.

## Parameter file

`scripts/model_params.tcl` writes the file from block runs at one corner. It holds one `name = value` a line, and `#` starts a comment. Lists are separated by spaces.

| Name | Unit | Source |
|---|---|---|
| `corner` | | the signoff corner |
| `ctle_dc_gain`, `ctle_zero_hz`, `ctle_pole_hz` | V/V, Hz | real zeros and poles fitted to v(sp,sn)/v(rxp,rxn) of `benches/model_ctle.sp` |
| `ctle_fit_error_db`, `ctle_fit_error_deg` | dB, degrees | largest error of that fit below 5 GHz |
| `ctle_noise_mv` | mV rms | noise at the slicer input, 1 MHz to 20 GHz, with 50 ohm per side at the pads |
| `pad_r_diff_ohm`, `pad_c_side_ff` | ohm, fF | termination and capacitance per side seen at the pads, fitted from the same run |
| `slicer_offset_mv` | mV | trip point of `benches/model_slicer.sp`, mean after a low and a high decision |
| `slicer_aperture_ps` | ps | from CKD at mid-swing to the sampling instant, found with a 20 mV step |
| `slicer_integration_ps` | ps | from the clock to the start of regeneration (latch common mode 0.4 V below the supply) |
| `slicer_noise_mv` | mV rms | density of the input pair at 1 GHz (`benches/model_noise.sp`) over a bandwidth of 1/(2 x integration time) |
| `deser_latency_cycles`, `retime_latency_cycles` | clk250 cycles | latency of the deserialisers and of the retiming synchroniser |
| `half_phase_ckd_ps`, `half_phase_cke_ps` | ps | rise of CKDB less the rise of CKD less 500 ps, and the same for CKEB and CKE, from `pi_walk.tcl table`; within +/-100 ps |
| `delay_c00_ps` to `delay_c31_ps` | ps | P0 at mid-swing to the rise of CKD, each code |
| `edge_delay_c00_ps` to `edge_delay_c31_ps` | ps | P0 at mid-swing to the rise of CKE, each code |

## Commands

Run these from the project's root. The first needs `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_CORNER`, as a `signoff` command bench sets them, and works in `SIGNOFF_DIR` unless `-dir` is given.

```
tclsh scripts/model_params.tcl [-dir DIR] [-out FILE] [-pi FIGURES]
python3 scripts/model_channel.py --params FILE (--touchstone S4P | --run-dir DIR) -o IMPULSE
python3 scripts/stateye.py --params FILE --channel (board14 | S4P) --dir DIR [--plot PNG]
python3 scripts/model_train.py --params FILE --impulse IMPULSE --dir DIR [--plot PNG]
python3 scripts/model_wave.py --params FILE (--impulse IMPULSE | --touchstone S4P) --sent BITS \
    --t0 T0 --ui UI --start START --stop STOP -o WAVE
python3 scripts/ami_check.py --params FILE --dir DIR [--lane LANE_RUN]
python3 model/ibis.py --pad tt=LOG --pad ss=LOG --pad ff=LOG --params tt=FILE --params ss=FILE \
    --params ff=FILE --library SO --corners signoff/jerphi.limits.toml --out DIR
make model CORNER=ss
make eye CH=board14 CORNER=ss [PARAMS=FILE] [PLOT=PNG]
make training CORNER=ss [PARAMS=FILE] [TRAIN_PLOT=PNG]
make ami-check CORNER=tt [PARAMS=FILE] [LANE_DIR=LANE_RUN]
make ibis
```

`model_params.tcl` runs the interpolator walk (`benches/pi_walk.tcl table`) unless `-pi` names a file of its figures. `model_channel.py` takes the pads' values from the parameter file and writes h(t) dt at 1 ps from the open-circuit transmitter (50 ohm and 200 fF per side) to the differential pad voltage. `stateye.py` prints `opening_ui`, `data_margin_ui` and `lock_ui` with the noise and jitter that it assumes. `model_train.py` trains the RTL on the model in the lane's timing (see below). `model_wave.py` writes the model's slicer-input waveform as time and voltage columns, which `scripts/lane_measure.py` reads like an ngspice wrdata file. `ami_check.py` loads the library through pyibis-ami, sends 6,000 PRBS31 bits through board14, samples the returned wave half a UI after each clock time as a simulator does, and fails on any error in 2,000 bits after the first 3,000. It also prints the errors of a simulator that would sample half a clock period late, which must be many. With `--lane` it folds the transistor eye of a lane run folder (`window.txt`, `sent.txt` and `lane_slicer.txt`), and the eye of the library's slicer input for the same bits and window without noise, as the lane bench does. It prints both and their difference in percent of the transistors' figure, and fails beyond the specification's 20%.

`make model` runs the model bench at one corner and copies its parameter file to `build/model/params_CORNER.txt`, where `make eye`, `make training`, `make ami-check` and `make ibis` look for it by default. When that file is missing, each of them runs `make model` at that corner first (about 17 CPU minutes), and `make ibis` does so at tt, ss and ff. `make ami-check` also needs the lane run of `make lane` at the same corner, which it looks for in `build/signoff/lane_CORNER/spec/lane/CORNER` and runs first when it is missing (about an hour). `PARAMS=` and `LANE_DIR=` point them at other runs.

## Model and lane benches

One script serves the two command benches, `tclsh benches/lane.tcl model` and `tclsh benches/lane.tcl lane`. Each corner repeats the block runs, because benches share no results. Both benches do the following at the corner:

1. `pi_walk.tcl table` walks both interpolators and gives the delay tables, the duty cycles, the half-rate phase errors and the settled nodes of both duty correctors.
2. `model_params.tcl` runs the CTLE, slicer and noise decks and writes the parameter file.
3. `model_channel.py` runs the board14 ladder's AC and writes the impulse response.
4. `stateye.py` gives the opening and data margin (see Statistical eye), without its own lock time.
5. `model_train.py` trains the RTL on the model.

The model bench stops there and prints these figures.

| Figure | Meaning |
|---|---|
| `opening_ui`, `data_margin_ui` | statistical eye at an estimated 1e-12, with the assumptions printed beside them (`assumed_*`) |
| `lock_ui` | longest lock time of the RTL from codes 0, 8, 16 and 24, at 300 ppm with 1.5 ps rms random jitter |
| `settled_code` | code that the RTL settles on from code 0, in the lane's timing without offset or jitter |
| `lane_code` | the nearer to code 0 of `settled_code` and the code sixteen on |
| `centre_code` | fractional code at which the model's transmitter puts the lane's bit timing |
| `duty_ckd_pct`, `duty_cke_pct` | duty cycles of CKD and CKE from the walk, for reference |
| `half_phase_ckd_ps`, `half_phase_cke_ps` | half-rate phase errors passed to the model |
| `model_cpu_s` | CPU seconds of every process that the bench ran |

The lane bench prints the same figures with the prefix `model_`, then runs the whole transistor lane on `lane_code`.

The training trace below shows the RTL on the model at ss, released from each of codes 0, 8, 16 and 24 in the lane's timing. From code 0 it settles on code 30, two codes down, which the ss lane therefore walks to, and from codes 8 and 16 on code 14, its equivalent on the other clock edge. The parameter file came from one model bench run at ss (`signoff sim signoff/jerphi.toml model --corner ss --samples 0`) on the interpolator with its second select timing, as merged before the landing's CI run. Make it with:

```
make model CORNER=ss
make training CORNER=ss TRAIN_PLOT=doc/training_ss.png
```

![Training trace at ss](../doc/training_ss.png)

### Training in the lane's timing

The logic bench (`build/logic/bench/logic_bench train`) closes the Verilator RTL around the model's front end. The front end places its transmitter by a centre code. `model_train.py` chooses that code so that the model's bits start 25 ps before P0 crosses mid-supply, modulo a UI, as the lane's transmitter starts them (bits from 1,000 ps, P0 at 1,025 ps). The code that the RTL settles on from code 0 is then a code of the lane. A code and the code sixteen on sample the same eye on opposite edges, so the lane goes to the nearer one.

### Lane

The deck holds every block as transistors, with PRBS7 from the bench transmitter through board14 and the pads.

| Time | Event |
|---|---|
| 0 | operating point, with the nodes `avg_t1`, `avg_c1`, `avg_t`, `avg_c` and `trim` of both clock drivers held at the interpolator run's settled values |
| 0 to 3 ns, or 0 to 30 ns without the preset | reset asserted, code 0 |
| 1 ns after the reset | one code every 1.5 ns, the shorter way from code 0 to the start code, four below `lane_code` |
| 12 ns after the last of those steps | start of the vote check |
| one update later, plus 0.37 ns | one code every 4 ns from the start code up to `lane_code` |
| walk end plus 12 ns | start of the compared window, at least 256 bits |

The steps to the start code are 1.5 ns apart, longer than any output period, so no retime cycle takes two codes. The lane starts four codes early at every corner, so the vote check always has words sampled more than two codes from `lane_code`. A word leaves the deserialisers 4.2 to 8.1 ns after its first sample (from the ss lane's waveforms), so the vote check starts 12 ns after the start code is set, when the retiming (3.35 ns) and the deserialisers have passed it.

The preset goes in as `.ic` at the operating point, not under `uic`. Under `uic` the PSP devices take no initial charge from `.ic`, and the trim devices' gate capacitance would share away about half of the preset at the first step. The preset also holds only when ngspice finds the operating point without its transient fallback, which drops every `.ic`. The bench tries the plain deck first (`lane_op.sp`), then the deck with a 1 Tohm shunt on every node (`rshunt`) and both reset filters (`rst_d`) discharged (`lane_op_shunt.sp`). When neither holds the preset, the lane holds its reset for 30 ns, as the interpolator benches do, so the correctors settle in their fast mode. It runs the shunted deck when that one converges through the fallback, and otherwise starts from zero with its supplies ramped in 0.5 ns. The bench prints `preset_held`, `reset_ns` and `node_shunt` (0 plain, 1 shunted, 2 from zero). In the CI run of 2c852ac the shunted deck held the preset at ss. At ff both decks needed the transient fallback, and at tt neither converged, so those lanes started from zero with a 30 ns reset. Before the deserialiser's first hold delay was shortened, both decks needed the fallback at every corner, mostly at the deserialisers' held stages and the resistors of the corrector's reset clamp. Before the bench checked the shunted deck's fallback, the lane ran at ss with trim starting near 0 V and a 3 ns reset, and CKD ran at about 58% duty at 0.57 V in the window, still with no bit error in the window but with even data bits wrong during the walk.

| Figure | Meaning |
|---|---|
| `bit_errors`, `bits_compared` | PRBS7 bits from the deserialisers against those sent, over the window |
| `eye_height_mv`, `eye_width_ui` | transistor eye at the slicer input over the window |
| `model_eye_height_mv`, `model_eye_width_ui` | the model's eye for the same bits and window (`model_wave.py`, without noise) |
| `height_error_pct`, `width_error_pct` | difference of the two eyes in percent of the transistors' |
| `vote_words_checked`, `vote_net`, `vote_direction_errors` | vote check, below |
| `energy_pj_per_bit` | supply energy over the window, bench phases excepted |
| `lane_cpu_s`, `lane_cpu_s_per_bit` | CPU time of the transient, in all and per compared bit |
| `bench_cpu_s` | CPU seconds of every process that the bench ran |
| `node_shunt`, `preset_held`, `reset_ns` | which deck ran (0 plain, 1 with the node shunt, 2 from zero under `uic`), whether the correctors' preset held at its operating point, and the reset length |

The vote check passes the lane's own transistor words to the RTL vote (`logic_bench vote`). It takes every word captured from the start of the vote check until the bus moves to the code two below `lane_code`, so each of these words was sampled more than two codes early. The net vote (UP less DN) must be UP, toward `lane_code`. `vote_direction_errors` is 1 when it is not, or when no word qualifies.

## Statistical eye

The pulse response at the slicer input is the channel's impulse response after the library's CTLE (through `AMI_Init`), with 40 ps transmitter edges and 800 mVppd into a matched load. At each sampling time the intersymbol interference of every other cursor is summed as a density, for random data. The slicer offset and the Gaussian noise of slicer and CTLE give the error ratio at that time.

The sampling phase comes from a model run of 60,000 clk250 cycles with the loop closed, PRBS31 at 300 ppm, 0.1 UIpp of sinusoidal jitter at 1 MHz and 1.5 ps rms of random jitter on the transmitter's edges. The first 6,000 cycles are left out. Even and odd bits keep their own phase histograms, each spread by the 1.5 ps of random jitter, and the bathtub is the mean error ratio of the two against an extra offset of the clock. The opening is the width of the run of offsets at an estimated 1e-12 that holds offset zero, and the data margin is the distance from offset zero to its nearer edge.

`make eye` draws the statistical eye to the left of the bathtub (`stateye.py --eye-plot`). It maps the error ratio against the slicer threshold and the time from the loop's mean sampling instant, over two UI, with the noise but without jitter, and its contours mark 1e-3 to 1e-12.

The bathtub at ss below comes from the same ss parameter file (opening 0.414 UI, data margin 0.159 UI), and was drawn before the statistical eye was added beside it. Make it with:

```
make model CORNER=ss
make eye CH=board14 CORNER=ss PLOT=doc/bathtub_ss.png
```

![Bathtub at ss](../doc/bathtub_ss.png)

`stateye.py` on its own takes the lock time as the longest over 32 starting codes of the first cycle from which the data phase holds within 0.1 UI of its settled mean for 125 cycles, at 300 ppm with random jitter and without the sinusoidal jitter. The model and lane benches leave that out and take the lock time of the RTL from the logic bench instead.
