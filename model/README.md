# jerphi AMI model

The model is the IBIS-AMI library `build/model/libjerphi_ami.so`, built by `make build` with g++ (C++17, `-O2`). Its `AMI_Init` applies the CTLE to the impulse response that the simulator passes in. `AMI_GetWave` runs the CTLE, four slicers with one offset and Gaussian noise, the two interpolators from their absolute delay tables and duty cycles, and the CDR loop (`CdrLoop`, the bit-exact copy of the RTL), and it returns one clock time per bit. The same code serves the logic bench through the front-end interface in `frontend.h`.

Every figure that the model produces is an estimate from block runs of the schematic at one corner. The model carries no transistor noise other than the slicer's and the CTLE's, and it carries no nonlinearity.

## Clock times

A simulator samples each bit half a UI after its clock time, so each clock time is the bit's sampling instant less 250 ps. Even bits are sampled at the rise of CKD and odd bits at its fall, at the measured duty cycle, each plus the slicer's aperture. The clock is half rate, so a clock time of half its period before the sample would put every sample on a crossing. The true instants stay inside the model.

Time zero of the wave is a rising edge of P0 at mid-swing, the reference of the interpolator's delay table. The loop starts from reset at code 0, with the acquire gains for `kAcquireCycles` clk250 cycles and the track gains after that, as the sequencer applies them.

## AMI parameters

| Name | Value | Default |
|---|---|---|
| `params_file` | path of the parameter file, quoted | required |
| `seed` | seed of the slicer noise | 1 |
| `noise` | 1 adds the slicer and CTLE noise at each decision, 0 leaves it out | 1 |
| `clock_offset_ui` | shift of every sampling instant, late positive | 0 |

The string is an IBIS-AMI tree, for example `(jerphi (params_file "build/model/params_ss.txt") (seed 3))`. An unknown name, an unbalanced parenthesis or a missing or garbled parameter file makes `AMI_Init` return 0 with the reason in its message.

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
| `duty_ckd_pct`, `duty_cke_pct` | % | duty cycles of CKD and CKE from `pi_walk.tcl table` |
| `delay_c00_ps` to `delay_c31_ps` | ps | P0 at mid-swing to the rise of CKD, each code |
| `edge_delay_c00_ps` to `edge_delay_c31_ps` | ps | P0 at mid-swing to the rise of CKE, each code |

## Commands

Run these from the project's root. The first needs `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_CORNER`, as a `signoff` command bench sets them, and works in `SIGNOFF_DIR` unless `-dir` is given.

```
tclsh scripts/model_params.tcl [-dir DIR] [-out FILE] [-pi FIGURES]
python3 scripts/model_channel.py --params FILE (--touchstone S4P | --run-dir DIR) -o IMPULSE
python3 scripts/stateye.py --params FILE --channel (board14 | S4P) --dir DIR [--plot PNG]
python3 scripts/model_wave.py --params FILE (--impulse IMPULSE | --touchstone S4P) --sent BITS \
    --t0 T0 --ui UI --start START --stop STOP -o WAVE
python3 scripts/ami_check.py --params FILE --dir DIR
make eye CH=board14 CORNER=ss PARAMS=FILE [PLOT=PNG]
make ami-check CORNER=tt PARAMS=FILE
```

`model_params.tcl` runs the interpolator walk (`benches/pi_walk.tcl table`) unless `-pi` names a file of its figures. `model_channel.py` takes the pads' values from the parameter file and writes h(t) dt at 1 ps from the open-circuit transmitter (50 ohm and 200 fF per side) to the differential pad voltage. `stateye.py` prints `opening_ui`, `data_margin_ui` and `lock_ui` with the noise and jitter that it assumes. `model_wave.py` writes the model's slicer-input waveform as time and voltage columns, which `scripts/lane_measure.py` reads like an ngspice wrdata file. `ami_check.py` loads the library through pyibis-ami, sends 6,000 PRBS31 bits through board14, samples the returned wave half a UI after each clock time as a simulator does, and fails on any error in 2,000 bits after the first 3,000. It also prints the errors of a simulator that would sample half a clock period late, which must be many.

## Statistical eye

The pulse response at the slicer input is the channel's impulse response after the library's CTLE (through `AMI_Init`), with 40 ps transmitter edges and 800 mVppd into a matched load. At each sampling time the intersymbol interference of every other cursor is summed as a density, for random data. The slicer offset and the Gaussian noise of slicer and CTLE give the error ratio at that time.

The sampling phase comes from a model run of 60,000 clk250 cycles with the loop closed, PRBS31 at 300 ppm, 0.1 UIpp of sinusoidal jitter at 1 MHz and 1.5 ps rms of random jitter on the transmitter's edges. The first 6,000 cycles are left out. Even and odd bits keep their own phase histograms, each spread by the 1.5 ps of random jitter, and the bathtub is the mean error ratio of the two against an extra offset of the clock. The opening is the width of the run of offsets at an estimated 1e-12 that holds offset zero, and the data margin is the distance from offset zero to its nearer edge.

The lock time is the longest over 32 starting codes of the first cycle from which the data phase holds within 0.1 UI of its settled mean for 125 cycles, at 300 ppm with random jitter and without the sinusoidal jitter.
