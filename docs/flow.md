# Logic flow

The logic in `rtl/` (top module `snorx_logic`) is synthesised, placed and routed by OpenROAD-flow-scripts on the ihp-sg13g2 platform. The design configuration is `flow/config.mk` and the constraints are `flow/snorx_logic.sdc`. The flow bench (`python3 -m snorx.benches.flow`) runs the flow to detailed route and fill cells, and then times the routed design itself at the slow corner and at the fast corner.

## Running the flow

The bench runs the stock flow from its run folder, which is `$SIGNOFF_DIR` under signoff and `build/flow` otherwise:

```
make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder> NUM_CORES=2 route
```

Nothing is written under `$FLOW_HOME`. Every run removes the folder's earlier results and starts from synthesis. `python3 -m snorx.benches.flow --time-only FOLDER` times a routed design that is already in FOLDER. The route step ends with fill cells. Metal density fill, the final report and the GDS (`make finish`) are not run, and `make lvs` is not used because it fails as installed.

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, and Yosys has `read_slang` built in |
| ABC_AREA | 1 | 6,527 cells after synthesis instead of 7,247, which shortens routing, and every slack stays positive |
| CORNERS | slow fast | repair works on both corners at once |
| HOLD_SLACK_MARGIN | 0.1 ns | margin for the difference between the flow's parasitics and the extraction |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.6 | room for the cell padding below |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 2, 2 | keeps neighbouring pins' Metal2 access apart, which shortens pin access and detailed routing |
| MAKE_TRACKS | `flow/make_tracks.tcl` | Metal1 to Metal5 tracks at 0.48 um in x and 0.42 um in y, on the site width and row grid |
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment 0.3 on Metal2 to Metal5 |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 also binds the clock tree |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | they hold only the rails, so placing them after routing cannot break a rule, while the decap cells hold Metal1 shapes |

The constraints do not change once the clock tree is built, so the stock flow's timing repair after the tree is kept and no POST_CTS_TCL is needed.

## Constraints

clk_word is clk_161 divided by 2 in the shift-and-load, with a period of 12.412 ns (80.57 MHz). Every input and output delay counts from clk_word at the port, so the propagated insertion delay of the tree is taken from the hold margin of every input and from the setup margin of every output. Uncertainty is 0.2 ns for setup and 0.05 ns for hold, and cells and nets are derated by 5 % early and late.

| ports | constraint | reason |
|---|---|---|
| data64 | input delay 2.603 to 3.603 ns after both edges of clk_word | data64 is loaded on the clk_161 edge opposite to clk_word's toggle, so it changes half a clk_161 period (3.103 ns) after every clk_word edge. The first load of a word is taken on the falling edge and the second on the rising edge (`rtl/word_assembly.sv`). The 0.5 ns allowance covers the clock-to-output of the data flops against the divider, clk_161's duty cycle and the wire. |
| flag | input delay of at least 2.127 ns after the rising edge, and no setup check | flag_clr clears the flags no earlier than three 1.289 GHz cycles (2.327 ns) after clk_word rises at the shift-and-load, and 0.2 ns is allowed for clk_word's wire to the logic, which delays the sampling edge. A data edge sets a flag at any time, and the two-flop synchroniser takes a late set one word later. |
| rst_n | false path | asserted asynchronously and released through the reset synchroniser, whose output is timed for recovery and removal |
| reg_addr, reg_wdata, reg_we | input delay 0 to 3.724 ns (30 % of the period) | the register master on clk_word |
| reg_rdata, data128 | output delay 0 to 3.724 ns | the user's logic on clk_word |
| phase_sel, dac_code, ready, cal_fail, search_timeout, in_burst, locked | output delay 0 to 6.206 ns | they change at most once a word and are read as levels |

| ports | drive or load | reason |
|---|---|---|
| clk_word | sg13g2_buf_2 | the shift-and-load's clk_word inverter (2/4 um) lies between buf_2 and buf_4 |
| data64 | sg13g2_buf_1 | the shift-and-load's 0.6 um output inverters |
| other inputs | sg13g2_buf_4 | the level shifters' 3/6 um output stage and the user's logic |
| outputs | 10 fF | a few gates and 100 um of wire |
| phase_sel, dac_code | 30 fF | the longer wire to the lane |

## Timing read-out

`flow/timing.tcl` times `5_route.odb` in a separate OpenROAD run for each corner, with that corner's Liberty alone, so that no clock latency mixes the corners. Parasitics are extracted from the routed design by OpenRCX with the platform's rules (`rcx_patterns.rules`), written to SPEF and read back. The rules hold one nominal corner, so resistance and capacitance are scaled by `adjust_rc`. Clocks are propagated and the 5 % derate is applied. `check_setup` must report nothing, or the bench fails.

| corner | Liberty | RC scale |
|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.1 |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 0.9 |

The bench prints the worse of the two corners for each slack. The route violations are the markers in the detailed router's final report (`5_route_drc.rpt`), which must agree with the last count in its log. A failed flow, a missing file, a report without its section or a line that does not parse makes the bench exit non-zero.

## Results

All figures come from one run of the bench, `signoff sim signoff/snorx.toml flow --corner typ -j 1 --out build/signoff/flow.typ`, and are extracted: the routed layout timed with its OpenRCX parasitics. The clean-clone CI runs gave the same slacks and violations. The bench times its own corners, so signoff's corner typ is only a label here.

| figure | slow | fast | limit |
|---|---|---|---|
| worst setup slack (ns) | 0.572 | 2.539 | at least 0 |
| worst hold slack (ns) | 0.309 | 0.097 | at least 0 |
| flag hold slack (ns) | 1.287 | 1.749 | |
| longest clock insertion delay (ns) | 1.003 | 0.424 | |
| detailed-route violations | 0 | | 0 |
| cells without fill | 7,082 | | |
| core area (um2) | 194,264 | | |
| CPU time of the bench (s) | 674 | | |

The worst setup path is the combinational register read from reg_addr to reg_rdata, which has 4.76 ns once its two 30 % budgets and the uncertainty are taken off. The worst hold path at fast runs between two registers of the burst detector's flag window, and it ends near the flow's hold margin of 0.1 ns. The bench took 384 s of wall time on two cores.
