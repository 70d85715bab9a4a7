# snorx

snorx is a 10.3125 Gb/s burst-mode clock and data recovery receiver, an IP block for the upstream port of a 10G-EPON optical line terminal on IHP SG13G2. The data path is npn13G2 CML at 2.5 V, and bias, level conversion and logic are sg13_lv CMOS at 1.2 V. Eight samplers clocked by eight 10.3125 GHz phases 45 degrees apart take every bit eight times (82.5 GS/s). XORs of adjacent samples flag where the edges fall, the phase four steps from the centre of the flagged edges is selected, and an 8:1 phase mux passes that sampler's data into a CML 1:8 demultiplexer and level shifters to 1.2 V CMOS.

```
 TIA model -- channel -- PADP/PADN -- rx_term -- la (3 stages + offset DAC) --+-- sampler_bank (8 samplers)
                                                                              |        ^ clk_buf x8 <- PH0..PH7
                      q0..q7 --+-- edge_flag x8 -- level_shift x8 --> F0..F7  |
                               +-- phase_mux (data j, clock j+4) -- demux8 (div2 x3, demux2 x7)
                                     -- level_shift x9 --> D0..D7, CKO at 1.289 GHz
 C0..C5 (offset code), S0..S7 (phase select), CLR (flag_clr), RSTN (rst_n) from the 1.2 V logic
```

One bias block (`cml_bias`) feeds every CML tail. The SystemVerilog logic in `rtl/` (burst detector, idle offset calibration, edge search, PRBS7 and PRBS31 checker, registers and the last 1:2 to 128 bits) finds the phase and offset codes, and its bit-exact Python reference in `snorx/logic.py` closes the model's loops. The model in `snorx/model.py` (NumPy and numba) takes its block parameters from ngspice runs of the same corner and gives the statistical eye and the 10,000-burst acquisition run. The CMOS shift-and-load to 64 bits, the logic's OpenROAD flow and the drawn sampler bank are not built yet. `signoff/pending` lists every row and part that is still open, with its reason.

## Results

Every figure comes from the run named beside it. "Schematic" means the transistor netlists in `spice/` with estimated wire loads, and "model" means `snorx/model.py` with the block parameters that the blocks bench measured at that corner. No block is drawn yet, so no figure is extracted. The `signoff sim` runs named in the tables below were made on the final netlists before the last `make test` run on a clean clone, which ran every bench again through `signoff run` and gave the same figures for every bench.

### Lane on transistors

The lane uses the phase and offset codes that the logic (the RTL on Icarus, checked word for word against the Python reference) found on the model at the same corner.

| figure | typ | slow | slow_cold | fast | limit |
|---|---|---|---|---|---|
| PRBS7 bit errors in the 40 mVppd packet after the 600 mVppd packet | 0 of 96 | 0 of 96 | 0 of 96 | 0 of 96 | 0 of at least 96 |
| power from pad to demux output (W) | 0.615 | 0.478 | 0.481 | 0.759 | at most 1.3 at typ |
| phase and DAC code from the logic on the model | 0, 32 | 0, 32 | 0, 32 | 0, 32 |  |
| edge flags after the weak preamble, transistors | {3, 4} | {3, 4, 5} | {3, 4, 5} | {3, 4} |  |
| the same, model | {3, 4} | {3, 4} | {3, 4} | {2, 3, 4} |  |
| eye at the sampler input, transistors (UI, mV) | 0.935, 541 | 0.932, 326 | 0.933, 486 | 0.936, 628 |  |
| the same, model | 0.940, 541 | 0.938, 351 | 0.939, 481 | 0.941, 627 |  |
| model against transistors, width and height (%) | 0.56, 0.05 | 0.69, 7.70 | 0.61, 1.12 | 0.47, 0.22 | at most 20 |
| integration | trapezoidal | gear | gear | trapezoidal |  |

All figures in this table are schematic, from the lane bench in the last `make test` run on a clean clone (`signoff run signoff/snorx.toml`, bench lane). In that run the lane at slow and slow_cold first ran with trapezoidal steps, which stopped on a collapsed time step in a self-heating node (at 2.56 and 7.02 ns), and then with gear integration, which gave the figures above. Because sign-off voids a run whose output carries an ngspice error, that run ended SIGNOFF FAIL on the lane rows at those two corners. The lane bench now integrates with gear at the ss corners and with trapezoidal steps elsewhere from the start (`docs/lane.md`), which is the same deck at each corner as the run that gave the figures.

Ninety-six bits with no error show that the lane carries data. They prove no low error rate, and ngspice's devices make no noise in a transient run. The sampler bank is not drawn, so the lane row, which asks for the extracted bank, stays open. The lane bench is described in `docs/lane.md`.

### Front end, flags and logic

| figure | typ | slow | slow_cold | fast | limit | source | run |
|---|---|---|---|---|---|---|---|
| differential return loss, 50 MHz to 5.16 GHz (dB) | 12.80 | 12.07 | 12.00 | 13.36 | at least 10 | schematic | `signoff sim signoff/snorx.toml rl --corner typ,slow,slow_cold,fast` |
| input-referred offset after trim, worst of 20 fixed-seed mismatch samples (mV) | | 2.26 | 1.60 | | at most 5 | schematic | `signoff sim signoff/snorx.toml offset --corner slow,slow_cold --samples 20` |
| offset before trim, worst of the same samples (mV), and its sigma (mV) | | 15.01, 7.32 | 10.86, 5.52 | | reported | schematic | the same |
| DAC range at the input (mV) | | ±65 to ±69 | ±48 to ±51 | | ±40 planned | schematic | the same |
| eye width at the LA output, 40 mVppd in, nominal devices, trimmed code (UI) | | 0.896 | 0.899 | | at least 0.6 | schematic | `signoff sim signoff/snorx.toml la_eye --corner slow,slow_cold` |
| one edge flag: false, missed, lost and failed checks | 0 | 0 | 0 | 0 | 0 | schematic | `signoff sim signoff/snorx.toml flag --corner typ,slow,slow_cold,fast` |
| one edge flag: smallest decision margin (mV) | 88.8 | 61.7 | 71.6 | 109.9 | at least 50 | schematic | the same |
| one edge flag: blind window after flag_clr rises (ps) | 212 | 309 | 333 | 139 | reported | schematic | the same |
| logic bench: failing cases of 39, unknown output bits after reset | 0, 0 | | | | 0, 0 | Icarus with the model | `signoff sim signoff/snorx.toml logic --corner typ` |

### Blocks and model

| figure | typ | slow | slow_cold | fast | limit | source | run |
|---|---|---|---|---|---|---|---|
| bursts within one step of the eye centre by 400 ns, of 10,000 | 99.75 % | 99.63 % | 99.69 % | 99.91 % | at least 99.9 % | model | `signoff sim signoff/snorx.toml blocks --corner typ,slow,slow_cold,fast` |
| time by which 99.9 % of bursts have chosen (ns) | 400 | 400 | 400 | 390 | at most 200 (stretch) | model | the same |
| worst and mean pick error (steps) | 1.07, 0.26 | 1.04, 0.26 | 1.05, 0.26 | 1.04, 0.24 | reported | model | the same |
| low-jitter bursts acquired, least over the arrival phases | 100 % | 100 % | 100 % | 100 % | 100 % | model | the same |
| no-guard bursts acquired, least over shifts of 1 to 7 steps | 100 % | 100 % | 100 % | 100 % | 100 % | model | the same |
| idle words declared a burst, residual offset 0 to 5 sigma, of 10,000 each | 0 | 0 | 0 | 0 | 0 | model | the same |
| errors in a 20,000-bit payload at 5 ppm | 0 | 0 | 0 | 0 | 0 (stretch) | model estimate | the same |
| input-referred noise (uV rms) | 133 | 168 | 130 | 120 | | schematic (`.noise`) | the same |
| LA small-signal gain at mid-band | 36.2 | 16.4 | 31.6 | 60.4 | 30 dB planned | schematic | the same |
| DAC LSB (mV) and half of it beside the 5 mV trimmed-offset bound | 1.49, 0.75 | 1.77, 0.88 | 1.35, 0.67 | 1.36, 0.68 | | schematic | the same |
| smallest and largest latch swing (mV) | 182, 266 | 153, 244 | 163, 240 | 198, 285 | 250 to 320 | schematic | the same |
| largest base-collector forward bias in the latches (V) | 0.338 | 0.286 | 0.293 | 0.382 | at most 0.3 | schematic | the same |
| clock swing at a sampler's clock pins (mVppd) | 500 | 345 | 371 | 583 | reported | schematic | the same |

The acquisition figures are model estimates over 10,000 bursts with 1 ps rms random and 18 ps peak-to-peak dual-Dirac jitter, the input-referred noise measured by `.noise` at the corner, and the specification's 5 mV bound on the trimmed offset. The payload figure counts 20,000 bits at 5 ppm and is an estimate with the same noise and jitter, not a proof of an error rate.

### Crossed corners

Each block's shortest bench was run once outside CI at corners that cross the locked ones (`make crossed`, `benches/crossed.toml`). The return loss, the edge flag and the calibration work at every crossing, and the latch window fails there as it fails at the locked corners. The figures are in the design notes (`docs/notes.md`, "Crossed corners").

### Plots

`make plots` draws these from the typ runs of the lane and blocks benches: the channel loss (`docs/img/channel_loss.png`), the transistor lane's eye at the sampler input (`sampler_eye_schematic.png`), the model's eye for the same stimulus (`sampler_eye_model.png`), a training trace of one burst on the model (`training_trace.png`) and a bathtub from the statistical eye (`bathtub.png`, a model estimate).

## Use

Two commands do all set-up on a fresh machine of this kind (they install the pinned Python packages first):

| command | what it does |
|---|---|
| `make lane` | builds the channel ladder and runs the transistor lane at the typical corner through `signoff sim` (about 26 CPU minutes) |
| `make test` | builds from source, runs pytest, runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` runs `make test`. Other targets: `make plots` (from the typ runs), `make bench-times` (each bench once at typ with its CPU time) and `make crossed` (the crossed corners).

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off. It runs the benches at every corner and holds each figure to the specification's limits. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and `SIGNOFF FAIL` means that something failed that is not |
| ngspice 45 | every transistor bench, one thread a run |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models (npn13G2, sg13_lv, rppd, cap_cmim, ESD diodes, wire-load elements) |
| Python 3.11 with NumPy, SciPy, scikit-rf, numba, matplotlib, cocotb and pytest | the channel model, the model, the lane's stimulus and measurements, the logic bench, and their tests (`requirements.txt`) |
| Icarus Verilog 13 and Yosys | the logic bench and the RTL's word-for-word check; synthesis of the RTL by hand |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, and the levels above (`la.sp`, `demux8.sp`, `lane.sp`) |
| `snorx/` | the channel model, the model, the logic's Python reference, the benches (`snorx.corner` for blocks and lane) and their measurements |
| `rtl/` | the SystemVerilog logic, one module a file |
| `benches/` | the return-loss deck and the crossed-corner configuration |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest for the measurement code, the channel, the model and the logic reference; the cocotb bench in `tests/logic/`; the planted faults in `tests/faults/` |
| `docs/` | block interfaces, the lane bench, the port from the published design, design notes, plots |
| `doc/` | the design review |
