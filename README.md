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

The shift-and-load to 64 bits, the logic that assembles 128-bit words at 80.57 MHz, the model and the drawn sampler bank are not built yet. `signoff/pending` lists every row and part that is still open, with its reason.

## Results

Every figure comes from the run named beside it. "Schematic" means the first-cut transistor netlists in `spice/` with estimated wire loads. No block is drawn yet, so no figure is extracted.

| figure | value | limit | source | run |
|---|---|---|---|---|
| PRBS7 bit errors in the 40 mVppd packet after the 600 mVppd packet, typ | 0 of 96 bits | 0 | schematic | `make lane` (bench lane, typ) |
| bits compared, typ | 96 | at least 96 | schematic | `make lane` |
| power from pad to demux output (VCC, and VDD of bias, DAC and level shifters), typ | 0.589 W | at most 1.3 W | schematic | `make lane` |
| edge flags set by the weak preamble, typ | flags 3 and 4 | | schematic | `make lane` |
| phase selected from those flags by round(c + 4) mod 8, typ | 0 | | schematic | `make lane` |
| PRBS7 bit errors, slow_cold and fast | 0 of 96 bits at each | 0 | schematic | `signoff sim signoff/snorx.toml lane --corner slow,slow_cold,fast` |
| PRBS7 bit errors, slow | no figure: every edge flag reads set, so no phase is picked | 0 | schematic | the same |
| eye at the sampler bank's feed, payload, typ | 0.934 UI wide, 553 mV high | | schematic | `make test` (signoff run, bench lane, typ) |
| eye at the sampler bank's feed, payload, slow_cold and fast | 0.93 and 0.94 UI wide, 454 and 695 mV high | | schematic | the same |
| power, slow_cold and fast | 0.439 and 0.770 W | | schematic | the same |
| channel loss, 3 dB point | 5.16 GHz | 5.16 GHz | model | `pytest tests/test_channel.py` |

Ninety-six bits with no error show that the lane carries data. They prove no low error rate, and ngspice's devices make no noise in a transient run. The lane uses offset code 32 and a phase code taken from its own first transistor run, as described in `signoff/pending` under `lane_codes`. The sampler bank is not drawn, so the all-corner lane row, which asks for the extracted bank, stays open. The lane bench is described in `docs/lane.md`.

## Use

Two commands do all set-up on a fresh machine of this kind (they install the pinned Python packages first):

| command | what it does |
|---|---|
| `make lane` | builds the channel ladder and runs the transistor lane at the typical corner through `signoff sim` |
| `make test` | builds from source, runs pytest, runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` runs `make test`.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off. It runs the benches at every corner and holds each figure to the specification's limits. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and `SIGNOFF FAIL` means that something failed that is not |
| ngspice 45 | every transistor bench, one thread a run |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models (npn13G2, sg13_lv, rppd, cap_cmim, ESD diodes, wire-load elements) |
| Python 3.11 with NumPy, SciPy, scikit-rf, matplotlib and pytest | the channel model, the lane's stimulus and measurements, and their tests (`requirements.txt`) |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, and the levels above (`la.sp`, `demux8.sp`, `lane.sp`) |
| `snorx/` | the channel model, the lane bench (`snorx.corner`) and its measurements |
| `benches/behavioural/` | behavioural stand-ins used to bring the lane up, judged by no row |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest for the measurement code and the channel model |
| `docs/` | block interfaces, the port from the published design, design notes |
| `doc/` | the design review |
