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

One bias block (`cml_bias`) feeds every CML tail. The SystemVerilog logic in `rtl/` (burst detector, idle offset calibration, edge search, PRBS7 and PRBS31 checker, registers and the last 1:2 to 128 bits) finds the phase and offset codes, and its bit-exact Python reference in `snorx/logic.py` closes the model's loops. The model in `snorx/model.py` (NumPy and numba) takes its block parameters from ngspice runs of the same corner and gives the statistical eye and the 10,000-burst acquisition run. The sampler bank is drawn (`layout/sampler_bank.py`), passes the kit's DRC and LVS, and its extracted netlist stands in for the schematic in every bench that holds it. The CMOS shift-and-load to 64 bits and the logic's OpenROAD flow are not built yet. `signoff/pending` lists every row and part that is still open, with its reason.

## Results

Every figure comes from the clean-clone run of `make test` (`.ci/run`, 32 minutes of wall time on 8 cores) on the commit that added the walk bench, and is tagged by its source. "Schematic" means the transistor netlists in `spice/`, with estimated wire loads where a block is not drawn. "Bank extracted" means the same, with the sampler bank's netlist extracted by the sign-off run from the drawn layout (capacitance only). "Model" means `snorx/model.py` with the block parameters that the blocks bench measured at that corner. The sign-off tables name every row of a bench that holds an undrawn block "schematic", including those whose bank was extracted.

### Lane on transistors

The lane uses the phase and offset codes that the logic (the RTL on Icarus, checked word for word against the Python reference) found on the model at the same corner. All figures in this table are transistors with the bank extracted, from the lane bench (`signoff run signoff/snorx.toml`, bench lane) except the model rows.

| figure | typ | slow | slow_cold | fast | limit |
|---|---|---|---|---|---|
| PRBS7 bit errors in the 40 mVppd packet after the 600 mVppd packet | 0 of 96 | 0 of 96 | 0 of 96 | 0 of 96 | 0 of at least 96 |
| power from pad to demux output (W) | 0.615 | 0.478 | 0.481 | 0.759 | at most 1.3 at typ |
| phase and DAC code from the logic on the model | 0, 32 | 0, 32 | 0, 32 | 0, 32 |  |
| edge flags after the weak preamble, transistors | {3, 4} | {3, 4, 5} | {3, 4, 5} | {3, 4} |  |
| the same, model | {3, 4} | {3, 4} | {3, 4} | {3, 4} |  |
| eye at the sampler input, transistors (UI, mV) | 0.934, 537 | 0.930, 322 | 0.932, 483 | 0.935, 626 |  |
| the same, model | 0.940, 538 | 0.937, 348 | 0.938, 478 | 0.940, 625 |  |
| model against transistors, width and height (%) | 0.64, 0.27 | 0.74, 8.17 | 0.70, 0.97 | 0.53, 0.12 | at most 20 |
| integration | trapezoidal | gear | gear | trapezoidal |  |

Ninety-six bits with no error show that the lane carries data. They prove no low error rate, and ngspice's devices make no noise in a transient run. The lane bench is described in `docs/lane.md`. With the bank on its schematic and estimated wire loads, the earlier clean-clone run gave the same bits, codes and flags and eyes within 4 mV.

### Drawn sampler bank

| figure | typ | slow | slow_cold | fast | limit | source | run |
|---|---|---|---|---|---|---|---|
| DRC violations, sampler and bank | 0, 0 | | | | 0 | layout | `signoff run signoff/sampler_bank.toml` |
| LVS | 24 devices and 10 ports match (sampler), 192 and 38 (bank) | | | | match | layout | the same |
| area (um2) and extracted wiring capacitance (fF) of the bank | 19,269, 1,254 | | | | | layout | the same |
| bank alone on ideal phases: largest distance of a step from 12.12 ps (ps) | 0 | 0 | 0 | 0.19 | at most 4 | bank extracted | the same, bench bank |
| through the clock buffers: smallest and largest step (ps) | | 12.12, 12.12 | 11.56, 12.31 | 12.12, 12.12 | 8.1 to 16.1 | bank extracted | `signoff run signoff/snorx.toml`, bench phase_step |

Each instant is the middle of a 0.2 ps bracket, so a step is known to ±0.2 ps, and a step error of 0 means that every step fell in the same brackets. The benches are described in `docs/blocks.md`, with a picture of the bank in `docs/img/sampler_bank_layout.png`.

### Edge flags and phase walk

The walk bench places the lane's own flags, mux and dividers on the extracted bank, clears the flags nine times and walks phase_sel from 0 to 7 and back to 0 (`docs/lane.md`). Figures are transistors with the bank extracted, from `signoff run signoff/snorx.toml`, bench walk.

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| flags that disagree with the samples, of those judged | 0 of 72 | 0 of 72 | 0 of 72 | 0 |
| mux bits in error, of those compared | 0 of 45 | 0 of 46 | 0 of 45 | 0 |
| mux data or clock phases more than half a step off, of 18 | 0 | 0 | 0 | 0 |
| runt or lost clock pulses, of the pulses and divider half-periods checked | 0 of 467 and 217 | 0 of 467 and 217 | 0 of 467 and 217 | 0 |

### Front end, flags and logic

| figure | typ | slow | slow_cold | fast | limit | source | run |
|---|---|---|---|---|---|---|---|
| differential return loss, 50 MHz to 5.16 GHz (dB) | 12.80 | 12.07 | 11.99 | 13.36 | at least 10 | schematic | bench rl |
| input-referred offset after trim, worst of 20 fixed-seed mismatch samples (mV) | | 2.26 | 1.60 | | at most 5 | schematic | bench offset |
| offset before trim, worst of the same samples (mV), and its sigma (mV) | | 15.01, 7.32 | 10.86, 5.52 | | reported | schematic | the same |
| DAC range at the input (mV) | | ±65 to ±69 | ±47 to ±51 | | ±40 planned | schematic | the same |
| eye width at the LA output, 40 mVppd in, nominal devices, trimmed code (UI) | | 0.897 | 0.900 | | at least 0.6 | bank extracted | bench la_eye |
| one edge flag: false, missed, lost and failed checks | 0 | 0 | 0 | 0 | 0 | schematic | bench flag |
| one edge flag: smallest decision margin (mV) | 88.8 | 61.7 | 71.6 | 109.9 | at least 50 | schematic | the same |
| one edge flag: blind window after flag_clr rises (ps) | 212 | 309 | 333 | 139 | reported | schematic | the same |
| logic bench: failing cases of 39, unknown output bits after reset | 0, 0 | | | | 0, 0 | Icarus with the model | bench logic |

### Blocks and model

The blocks bench measures every block at the corner on transistors (the bank extracted) and runs the model on what it measured. Figures are from bench blocks of the same run.

| figure | typ | slow | slow_cold | fast | limit | source |
|---|---|---|---|---|---|---|
| bursts within one step of the eye centre by 400 ns, of 10,000 | 99.80 % | 99.66 % | 99.73 % | 99.86 % | at least 99.9 % | model |
| time by which 99.9 % of bursts have chosen (ns) | 400 | 400 | 400 | 400 | at most 200 (stretch) | model |
| worst and mean pick error (steps) | 1.04, 0.25 | 1.05, 0.26 | 1.05, 0.26 | 1.05, 0.24 | reported | model |
| low-jitter bursts acquired, least over the arrival phases | 100 % | 100 % | 100 % | 100 % | 100 % | model |
| no-guard bursts acquired, least over shifts of 1 to 7 steps | 100 % | 100 % | 100 % | 100 % | 100 % | model |
| idle words declared a burst, residual offset 0 to 5 sigma, of 10,000 each | 0 | 0 | 0 | 0 | 0 | model |
| errors in a 20,000-bit payload at 5 ppm | 0 | 0 | 0 | 0 | 0 (stretch) | model estimate |
| input-referred noise (uV rms) | 130 | 165 | 128 | 117 | | schematic (`.noise`) |
| LA small-signal gain at mid-band | 36.1 | 16.4 | 31.6 | 60.4 | 30 dB planned | schematic |
| DAC LSB (mV) and half of it beside the 5 mV trimmed-offset bound | 1.49, 0.75 | 1.77, 0.88 | 1.35, 0.67 | 1.36, 0.68 | | schematic |
| smallest and largest latch swing (mV) | 182, 266 | 153, 244 | 163, 240 | 198, 285 | 250 to 320 | bank extracted |
| largest base-collector forward bias in the latches (V) | 0.338 | 0.286 | 0.293 | 0.382 | at most 0.3 | bank extracted |
| clock swing at a sampler's clock pins (mVppd) | 500 | 345 | 371 | 583 | reported | schematic |

The acquisition figures are model estimates over 10,000 bursts with 1 ps rms random and 18 ps peak-to-peak dual-Dirac jitter, the input-referred noise measured by `.noise` at the corner, and the specification's 5 mV bound on the trimmed offset. The payload figure counts 20,000 bits at 5 ppm and is an estimate with the same noise and jitter, not a proof of an error rate.

### Crossed corners

Each block's shortest bench was run once outside CI at corners that cross the locked ones (`make crossed`, `benches/crossed.toml`). The return loss, the edge flag and the calibration work at every crossing, and the latch window fails there as it fails at the locked corners. The figures are in the design notes (`docs/notes.md`, "Crossed corners").

### Plots

`make plots` draws these from the typ runs of the lane and blocks benches and from the built GDS: the channel loss (`docs/img/channel_loss.png`), the transistor lane's eye at the sampler input (`sampler_eye_lane.png`, transistors with the bank extracted), the model's eye for the same stimulus (`sampler_eye_model.png`), a training trace of one burst on the model (`training_trace.png`), a bathtub from the statistical eye (`bathtub.png`, a model estimate) and the drawn bank (`sampler_bank_layout.png`). The committed pictures were drawn from the typ lane and blocks runs of the clean-clone run named above (`make plots LANE_RUN=... BLOCKS_RUN=...`).

## Use

Two commands do all set-up on a fresh machine of this kind (they install the pinned Python packages first):

| command | what it does |
|---|---|
| `make lane` | builds the channel ladder and the bank's GDS and runs the transistor lane at the typical corner through `signoff sim` (about 12 CPU minutes) |
| `make test` | builds from source, runs pytest, runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` runs `make test`. Other targets: `make plots` (from the typ runs), `make bench-times` (each bench once at typ with its CPU time) and `make crossed` (the crossed corners).

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off. It runs the benches at every corner and holds each figure to the specification's limits. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and `SIGNOFF FAIL` means that something failed that is not |
| ngspice 45 | every transistor bench, one thread a run |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models (npn13G2, sg13_lv, rppd, cap_cmim, ESD diodes, wire-load elements), PCells and the fixed npn13G2 cell for the layout |
| KLayout's Python module (`klayout`, pinned in `requirements.txt`) | draws the sampler bank and its picture |
| Python 3.11 with NumPy, SciPy, scikit-rf, numba, matplotlib, cocotb and pytest | the channel model, the model, the lane's stimulus and measurements, the logic bench, and their tests (`requirements.txt`) |
| Icarus Verilog 13 and Yosys | the logic bench and the RTL's word-for-word check; synthesis of the RTL by hand |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, and the levels above (`la.sp`, `demux8.sp`, `lane.sp`) |
| `layout/` | the sampler bank's layout script |
| `snorx/` | the channel model, the model, the logic's Python reference, the benches (`snorx.corner` for blocks and lane) and their measurements |
| `rtl/` | the SystemVerilog logic, one module a file |
| `benches/` | the return-loss deck and the crossed-corner configuration |
| `signoff/` | the configurations of the receiver and of the drawn bank, the locked limits and the pending list |
| `tests/` | pytest for the measurement code, the channel, the model and the logic reference; the cocotb bench in `tests/logic/`; the planted faults in `tests/faults/` |
| `docs/` | block interfaces, the lane bench, the port from the published design, design notes, plots |
| `doc/` | the design review |
