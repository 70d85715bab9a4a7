# snorx datasheet

snorx is a 10.3125 Gb/s burst-mode clock and data recovery receiver for the upstream port of a 10G-EPON optical line terminal, built on IHP SG13G2. It takes the differential output of a burst-mode TIA at its pads and delivers 128-bit words at 80.57 MHz, bit 0 first in time. Eight samplers clocked by eight 10.3125 GHz phases 45 degrees apart take every bit eight times (82.5 GS/s). Sticky edge flags tell the logic where the data edges fall, and the logic selects the phase four steps from their centre, trims the limiting amplifier's offset in idle and checks PRBS7 or PRBS31 payloads. The data path is npn13G2 CML at 2.5 V. Bias, level conversion, the shift-and-load and the logic are sg13_lv CMOS at 1.2 V.

## Ports

| port | direction | function |
|---|---|---|
| PADP, PADN | in | data from the TIA, DC-coupled, terminated in 100 ohm differential |
| PH0P/PH0N to PH7P/PH7N | in | 10.3125 GHz clock phases 45 degrees apart from the PLL, 50 ohm a side |
| rst_n | in | asynchronous reset, active low, 1.2 V; also holds the demultiplexer's dividers |
| data128[127:0] | out | received word, bit n the n-th bit received |
| clk_word | out | 80.57 MHz word clock; data128 is valid on its rising edge |
| reg_addr[3:0], reg_wdata[31:0], reg_we, reg_rdata[31:0] | in, out | register access on clk_word |
| ready, locked, in_burst, cal_fail, search_timeout | out | status |
| VCC | supply | 2.5 V, CML data path |
| VDD | supply | 1.2 V, bias, level shifters, shift-and-load and logic |
| VSS | supply | ground |

## Operating conditions

Both supplies are held within 5 % over 0 to 100 °C. The figures below are given at these corners.

| corner | MOS | HBT, R, C | VCC (V) | VDD (V) | temperature (°C) |
|---|---|---|---|---|---|
| typ | tt | typical | 2.5 | 1.2 | 27 |
| slow | ss | wcs | 2.375 | 1.14 | 100 |
| slow_cold | ss | wcs | 2.375 | 1.14 | 0 |
| fast | ff | bcs | 2.625 | 1.26 | 0 |

Every npn13G2 is kept at or below 1.6 V collector to emitter, and every sg13_lv device within 1.32 V across each terminal pair, at every corner.

Between bursts the TIA output must rest at zero differential, within the offset DAC's range, because the logic trims the LA's offset on the idle line and takes the line's level for that offset. The lane row is met with the line idle at zero before the 600 mVppd packet. A 40 mVppd packet that follows, with no guard time, a line held at the 600 mVppd packet's zero level for 21.5 ns is received with errors at slow_cold (whole-lane transient at the lane's codes outside CI, sampler bank extracted). The held level closes the eye as a long run does, for the cause given under row eye_after_long_run.

VDD must reach its level no later than VCC, either first or together with it. With VCC up alone the bias block's PMOS mirror stands at 1.38 V from drain to source at fast (power-up bench, VCC first, `signoff sim` at fast on this design, extracted), over the 1.32 V rating of sg13_lv, because NBIAS and the mirror's cascode gate come from VDD. Every other block holds its ratings with either supply alone. The power-up bench starts the lane from zero with VCC first, VDD first, both in 200 ps and both over 6 ns. In every order some devices still pass their ratings for tens to a few hundred picoseconds at the supply edges, the bias block's replica and mirror most (rows power_up_mos_terminal and power_up_npn_vce, which stay open).

## How the figures were made

Every figure is tagged with its source.

| source | meaning |
|---|---|
| model | `snorx/model/` on the block parameters that the blocks bench measured on transistors at the same corner |
| schematic | ngspice on the hand-written transistor netlists in `spice/`, with estimated wire loads |
| extracted | for analog benches, ngspice with the sampler bank's netlist extracted from its layout (capacitance only) and every other block on its schematic; for the logic's flow, the routed layout with its extracted parasitics |
| RTL | the SystemVerilog logic on Icarus |

A short transistor run proves no low error rate, and ngspice's devices make no noise in a transient run, so the error counts below are counts of bits compared and no rate is claimed from them. Rates and acquisition shares from the model are estimates that assume 1 ps rms random jitter and 18 ps peak-to-peak deterministic jitter at the sampler.

## Figures

Each row of the sign-off configurations is listed with its value at every corner where it is judged (for a mismatch run, the worst sample), its limit, its status and the run that made it. The logic's rows have no corner, and the flow's rows give the worse of the flow's own slow and fast corners; both stand in the typ column. A row marked pending stays open in `signoff/pending` with the reason given in the last table. The lane's power (row power, and the split by block) counts every VCC current and the VDD current of the bias, the offset DAC and the level shifters. The shift-and-load's own VDD power is row shift_load_power, and the logic's power is not estimated. The lane compares 144 PRBS7 bits, the specification's 96 and the 48 that follow them, which the replay through the logic needs for one whole data128 word.

<!-- figures: generated by python3 -m snorx.docgen.datasheet; edit the generator, not these tables -->

#### Configuration snorx

| row | about | source | typ | slow | slow_cold | fast | unit | limit | status | run |
|---|---|---|---|---|---|---|---|---|---|---|
| lane_typ | errors in 96 PRBS7 bits of the 40 mVppd packet after the 600 mVppd packet, whole transistor lane | extracted | 0 |  |  |  | bits | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| lane | errors in 96 PRBS7 bits of the 40 mVppd packet after the 600 mVppd packet, whole transistor lane, sampler bank extracted | extracted | 0 | 0 | 0 | 0 | bits | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| lane_bits | PRBS7 bits compared with those sent | extracted | 144 | 144 | 144 | 144 | bits | at least 96 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| power | power from pad to demultiplexer output, clock buffers and dividers included | extracted | 0.6159 |  |  |  | W | at most 1.3 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| eye_height_agreement | model against transistors, eye height at the sampler input | model against extracted | 2.64 | 2.61 | 2.85 | 1.21 | % | at most 20 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| eye_width_agreement | model against transistors, eye width at the sampler input | model against extracted | 0.32 | 0.64 | 0.33 | 0.37 | % | at most 20 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| return_loss | differential return loss, 50 MHz to 5.16 GHz, 200 fF of pad and ESD a side, schematic | schematic | 11.62 | 11.1 | 10.88 | 12.09 | dB | at least 10 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| offset_trimmed | input-referred offset after trim, worst of a fixed-seed mismatch run | schematic |  | 1.286 (20 samples) | 1.049 (20 samples) |  | mV | at most 5 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| offset_raw | input-referred offset before trim, worst of the same run | schematic |  | 13.72 (20 samples) | 9.544 (20 samples) |  | mV | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| eye_width | eye width at the limiting amplifier output, 40 mVppd in, nominal devices, trimmed code | extracted |  | 0.6708 | 0.6803 |  | UI | at least 0.6 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| phase_step_min | smallest adjacent sampling-phase step, wrap-around included, extracted sampler bank | extracted |  | 12.12 | 12.12 | 12.12 | ps | at least 8.1 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| phase_step_max | largest adjacent sampling-phase step, wrap-around included, extracted sampler bank | extracted |  | 12.12 | 12.12 | 12.12 | ps | at most 16.1 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| shift_load | CMOS 1:8 shift-and-load to 64 bits at 161.13 MHz, transistor bench | schematic | 0 | 0 | 0 | 0 | bits | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| shift_load_bits | bits compared in the shift-and-load bench | schematic | 256 | 256 | 256 | 256 | bits | at least 256 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| acquisition | model estimate: bursts whose chosen phase is within one step of the eye centre by 400 ns after preamble start, 1 ps rms random and 18 ps peak-to-peak deterministic jitter | model | 100 | 99.93 | 99.95 | 100 | % | at least 99.9 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| acquisition_bursts | bursts simulated by the model | model | 10000 | 10000 | 10000 | 10000 | bursts | at least 10000 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| acquisition_200ns | model: time by which 99.9% of bursts have chosen their phase | model | 361.4 | 382.9 | 378.9 | 279.5 | ns | at most 200 | missed (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| payload_5ppm | model estimate: errors in a 20,000-bit payload at 5 ppm frequency offset | model | 0 | 0 | 0 | 0 | bits | at most 0 | met (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| logic_bench | self-checking cocotb bench with its loops closed around the model | RTL | 0 (no corner) |  |  |  | cases | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| logic_cases | cases run by the logic bench | RTL | 48 (no corner) |  |  |  | cases | at least 8 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| logic_reset | unknown output bits after reset, Icarus | RTL | 0 (no corner) |  |  |  | bits | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| flow_setup | worst setup slack of the routed logic at the slow and fast corners, 5% derate | extracted | 0.57 (the flow's slow and fast corners) |  |  |  | ns | at least 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| flow_hold | worst hold slack of the routed logic at the slow and fast corners, 5% derate | extracted | 0.093 (the flow's slow and fast corners) |  |  |  | ns | at least 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| flow_violations | detailed-route violations of the logic in the kit's stock flow | extracted | 0 (the flow's slow and fast corners) |  |  |  | markers | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| walk_flag_mismatches | lane on transistors: flags read at F0 to F7 before each of nine flag_clr pulses that disagree with the samplers' own decisions since the clear | extracted | 0 | 0 |  | 0 | flags | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| walk_flag_checks | flag comparisons that the samples decide, of 72 | extracted | 70 | 70 |  | 70 | flags | at least 64 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| walk_mux_errors | bits taken from the phase mux on both edges of the first divider at each settled phase of the walk 0, 7, 0, 1 to 6, across the wrap both ways, that differ from the sent bits at the one latency found | extracted | 0 | 0 |  | 0 | bits | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| walk_mux_bits | bits compared at the settled phases of the walk | extracted | 45 | 46 |  | 45 | bits | at least 40 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| walk_mux_phase_faults | settled phases at which the mux data edges or rising clock edges lie more than half a step from where the first phase puts them against the selected bench phase, of 18 | extracted | 0 | 0 |  | 0 | phases | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| walk_stream_errors | bits of the demultiplexer's outputs D0 to D7, read at each fall of its word clock from 3 ns to the end of the walk, that differ from the sent PRBS7 along the one alignment found, through both wrap crossings | extracted | 0 | 0 |  | 0 | bits | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| walk_stream_slips | bits repeated or dropped in the same demultiplexed stream, the places where its best alignment to the sent PRBS7 moves by a bit | extracted | 0 | 0 |  | 0 | bits | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| walk_stream_bits | demultiplexed bits compared over the walk | extracted | 120 | 120 |  | 120 | bits | at least 112 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| walk_clock_faults | pulses of the mux clock and the three divider outputs over the walk shorter than 40 % or longer than 150 % of the nominal half-period or within 100 mV of zero, and divider half-periods without exactly one rising edge of the divider's input | extracted | 0 | 0 |  | 0 | pulses | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| walk_clock_pulses | clock pulses checked over the walk | extracted | 467 | 468 |  | 467 | pulses | at least 420 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| walk_clock_toggles | divider half-periods checked over the walk | extracted | 216 | 217 |  | 216 | half-periods | at least 190 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| power_up_mos_terminal | lane power-up from zero with VCC first, VDD first, both in 200 ps and both over 6 ns: largest voltage between two terminals of any sg13_lv device | extracted | 1.68 | 1.799 | 1.748 | 1.613 | V | at most 1.32 | missed, pending | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| power_up_npn_vce | lane power-up, the same four supply sequences: largest collector-emitter voltage of any npn13G2 | extracted | 1.615 | 1.499 | 1.601 | 1.662 | V | at most 1.6 | missed, pending | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| power_up_npn_veb | lane power-up, the same four supply sequences: largest reverse base-emitter voltage of any npn13G2, against BVEBO | extracted | 0.402 | 0.344 | 0.344 | 0.458 | V | at most 1 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| flag_false_sets | one edge flag: checks that read set after a clear with equal samples on both inputs | schematic | 0 | 0 | 0 | 0 | checks | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| flag_missed_sets | one edge flag: single-UI edges, one before and one inside a flag_clr pulse, that leave no set flag | schematic | 0 | 0 | 0 | 0 | edges | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| flag_hold_lost | one edge flag: checks over 129 UI after a set that read cleared | schematic | 0 | 0 | 0 | 0 | checks | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| flag_clear_failed | one edge flag: 776 ps flag_clr pulses with equal samples after which the flag still reads set | schematic | 0 | 0 | 0 | 0 | clears | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| flag_margin | one edge flag: smallest distance of the flag and edge-pulse differentials from their threshold where their state is known | schematic | 89.7 | 61.8 | 72 | 113.8 | mV | at least 50 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| flag_blind | one edge flag: time after flag_clr rises in which a sampled edge leaves no set flag once the clear is over | schematic | 212.1 | 309.1 | 333.3 | 139.4 | ps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| shift_load_setup | shift-and-load: worst first-stage setup margin over 32 captures of eight lanes skewed over 300 ps, less the flop's own setup found at the corner | schematic | 223.8 | 187.1 | 191 | 233.8 | ps | at least 25 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| shift_load_hold | shift-and-load: worst first-stage hold margin, as for setup | schematic | 234.2 | 262.5 | 260.1 | 230.6 | ps | at least 25 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| shift_load_flag_clr_delay | shift-and-load: least time from a clk_word rise to the next flag_clr rise at the outputs, in 1.289 GHz cycles | schematic | 4.046 | 4.048 | 4.041 | 4.037 | cycles | at least 3 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| shift_load_flag_clr_width | shift-and-load: flag_clr pulse width farthest from one 1.289 GHz cycle (776 ps) | schematic | 781.2 | 780.6 | 787.8 | 773.8 | ps | 700 to 850 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| shift_load_flag_clr_count | shift-and-load: clk_word periods with other than exactly one flag_clr pulse | schematic | 0 | 0 | 0 | 0 | periods | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| shift_load_terminal | shift-and-load: largest voltage between two terminals of one sg13_lv device over the PRBS7 run | schematic | 1.265 | 1.196 | 1.221 | 1.311 | V | at most 1.32 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| shift_load_clkw_from_load | shift-and-load: least time from a CLK161 rise (the load) to the next clk_word edge | schematic | 3040 | 3026 | 3034 | 3055 | ps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| shift_load_power | shift-and-load: VDD power with PRBS7 on all lanes | schematic | 0.00244 | 0.00219 | 0.00217 | 0.00274 | W | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| lane_replay_errors | PRBS7 checker errors of the RTL in the data128 words that lie wholly in the lane's payload with their history, the demux lanes replayed through the shift-and-load's bit order | extracted | 0 | 0 | 0 | 0 | bits | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| lane_replay_words | data128 words that the replay judges, over the 16 word boundaries | extracted | 1 | 1 | 1 | 1 | words | at least 1 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| lane_replay_errors_before | checker errors in the word before the first judged word, which holds the preamble and shows that the checker reads the replayed bits | extracted | 20 | 25 | 27 | 20 | bits | at least 1 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| latch_swing_min | smallest settled swing over every CML latch kind of the lane | extracted | 181.5 | 152.3 | 162.7 | 197.8 | mV | at least 250 | missed, pending | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| latch_swing_max | largest settled swing over every CML latch kind of the lane | extracted | 265.6 | 243.2 | 239.6 | 285.2 | mV | at most 320 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| latch_vbc_max | largest base-collector forward bias of every npn13G2 of those latches, toggles included | extracted | 0.3433 | 0.297 | 0.3026 | 0.3838 | V | at most 0.3 | missed, pending | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| clock_swing | differential peak-to-peak clock at a sampler's clock pins | extracted | 549.8 | 455.8 | 491.1 | 601.3 | mV | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| thermal_offset | model: first LA stage's thermal offset, input-referred, with the whole tail on one side, fitted on transistors after 600 mVppd held for 25 ns | model | 4.162 | 3.463 | 3.703 | 4.764 | mV | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| thermal_tau | model: time constant of the first LA stage's thermal offset, fitted on the same run | model | 5.57 | 5.548 | 5.56 | 5.593 | ns | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| acquisition_every_phase | model: least share of low-jitter bursts acquired over the arrival phases | model | 100 | 100 | 100 | 100 | % | at least 100 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| acquisition_no_guard | model: least share of no-guard bursts acquired over shifts of 1 to 7 steps | model | 100 | 100 | 100 | 100 | % | at least 100 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| idle_no_burst | model: idle words declared a burst over 10,000 idle words at each residual offset from 0 to 5 sigma of the noise | model | 0 | 0 | 0 | 0 | words | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_dj27 | model estimate: bursts acquired at 27 ps pp DJ and 1 ps rms RJ, 1.5 times the specification's jitter, 2,000 bursts of random amplitude 40 to 600 mVppd with the 5 mV trimmed offset held | model | 100 | 100 | 100 | 100 | % | at least 99.9 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_worst_pick_dj | model: largest distance of a chosen phase from the eye centre at any point of the DJ scan, 18 to 36 ps pp with 1 ps rms RJ | model | 1.263 | 1.014 | 1 | 0.9899 | steps | at most 2 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_worst_pick | model: largest distance of a chosen phase from the eye centre at any point of the margin scans | model | 4 | 3.999 | 4 | 4 | steps | at most 2 | missed, pending | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_dj18 | model estimate: bursts acquired in the margin scan at 18 ps pp DJ and 1 ps rms RJ, the specification's point, random amplitude 40 to 600 mVppd, 5 mV trimmed offset held | model | 100 | 99.95 | 99.95 | 100 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_dj18_worst | model: largest distance of a chosen phase from the eye centre at the margin point dj18 | model | 0.9831 | 1.014 | 1 | 0.9899 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_dj24 | model estimate: bursts acquired in the margin scan at 24 ps pp DJ, otherwise as dj18 | model | 99.95 | 100 | 100 | 100 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_dj24_worst | model: largest distance of a chosen phase from the eye centre at the margin point dj24 | model | 1.004 | 0.905 | 0.9158 | 0.9279 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_dj27_worst | model: largest distance of a chosen phase from the eye centre at the margin point dj27 | model | 0.8984 | 0.9558 | 0.912 | 0.9633 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_dj30 | model estimate: bursts acquired in the margin scan at 30 ps pp DJ, otherwise as dj18 | model | 100 | 100 | 100 | 100 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_dj30_worst | model: largest distance of a chosen phase from the eye centre at the margin point dj30 | model | 0.9112 | 0.9962 | 0.9539 | 0.9478 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_dj36 | model estimate: bursts acquired in the margin scan at 36 ps pp DJ, twice the specification's, otherwise as dj18 | model | 99.95 | 100 | 100 | 100 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_dj36_worst | model: largest distance of a chosen phase from the eye centre at the margin point dj36 | model | 1.263 | 0.9798 | 0.9487 | 0.963 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_rj2 | model estimate: bursts acquired in the margin scan at 2 ps rms RJ with 18 ps pp DJ, otherwise as dj18 | model | 100 | 100 | 100 | 99.9 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_rj2_worst | model: largest distance of a chosen phase from the eye centre at the margin point rj2 | model | 0.8853 | 0.892 | 0.9817 | 3.95 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_rj3 | model estimate: bursts acquired in the margin scan at 3 ps rms RJ with 18 ps pp DJ, otherwise as dj18 | model | 100 | 99.95 | 100 | 99.85 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_rj3_worst | model: largest distance of a chosen phase from the eye centre at the margin point rj3 | model | 0.8622 | 3.893 | 0.8419 | 3.95 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_pwdm3 | model estimate: bursts acquired in the margin scan at the TIA's ones 0.3 UI shorter than its zeros, otherwise as dj18 | model | 95.5 | 95.2 | 95.1 | 94.5 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_pwdm3_worst | model: largest distance of a chosen phase from the eye centre at the margin point pwdm3 | model | 4 | 3.993 | 3.996 | 3.987 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_pwdm2 | model estimate: bursts acquired in the margin scan at ones 0.2 UI shorter than zeros, otherwise as dj18 | model | 100 | 100 | 100 | 100 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_pwdm2_worst | model: largest distance of a chosen phase from the eye centre at the margin point pwdm2 | model | 0.9333 | 0.9374 | 0.8421 | 0.928 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_pwdm1 | model estimate: bursts acquired in the margin scan at ones 0.1 UI shorter than zeros, otherwise as dj18 | model | 100 | 100 | 100 | 100 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_pwdm1_worst | model: largest distance of a chosen phase from the eye centre at the margin point pwdm1 | model | 0.935 | 0.9441 | 0.9539 | 0.9577 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_pwdp1 | model estimate: bursts acquired in the margin scan at ones 0.1 UI longer than zeros, otherwise as dj18 | model | 98.7 | 98.8 | 98.6 | 98.5 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_pwdp1_worst | model: largest distance of a chosen phase from the eye centre at the margin point pwdp1 | model | 3.973 | 3.994 | 3.982 | 3.997 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_pwdp2 | model estimate: bursts acquired in the margin scan at ones 0.2 UI longer than zeros, otherwise as dj18 | model | 84.9 | 85.7 | 85.2 | 85.2 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_pwdp2_worst | model: largest distance of a chosen phase from the eye centre at the margin point pwdp2 | model | 3.999 | 3.994 | 3.984 | 3.993 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_pwdp3 | model estimate: bursts acquired in the margin scan at ones 0.3 UI longer than zeros, otherwise as dj18 | model | 46.2 | 46 | 44.6 | 46.1 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_pwdp3_worst | model: largest distance of a chosen phase from the eye centre at the margin point pwdp3 | model | 3.999 | 3.996 | 3.995 | 3.999 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_vppd20 | model estimate: bursts acquired in the margin scan at every burst at 20 mVppd, half the specification's least, otherwise as dj18 | model | 10.7 | 9.5 | 10.4 | 6.5 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_vppd20_worst | model: largest distance of a chosen phase from the eye centre at the margin point vppd20 | model | 3.997 | 3.999 | 4 | 4 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_vppd1000 | model estimate: bursts acquired in the margin scan at every burst at 1 Vppd, otherwise as dj18 | model | 99.4 | 99.8 | 99 | 99.4 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_vppd1000_worst | model: largest distance of a chosen phase from the eye centre at the margin point vppd1000 | model | 1.032 | 1.023 | 1.056 | 1.029 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_offset0 | model estimate: bursts acquired in the margin scan at no trimmed offset, otherwise as dj18 | model | 100 | 100 | 100 | 100 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| margin_offset0_worst | model: largest distance of a chosen phase from the eye centre at the margin point offset0 | model | 0.9831 | 0.9545 | 0.997 | 0.963 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| payload_slips | model: bits repeated or dropped in the payloads of payload_5ppm (20,000 PRBS31 bits at +5 and at -5 ppm from eight eye positions each, 40 mVppd, worst trimmed offset), found where the received stream's alignment to the sent bits moves | model | 0 | 0 | 0 | 0 | bits | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| payload_wraps | model: moves of the data phase across the wrap between phases 7 and 0 during the payloads of payload_5ppm | model | 12 | 10 | 12 | 13 | moves | at least 1 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| payload_long_errors | model estimate: mismatches of the self-synchronising PRBS31 check, as the logic's checker counts them, over 1,000,000-bit payloads at +5 and at -5 ppm, 40 mVppd, worst trimmed offset, through the demultiplexer's frame | model | 0 | 0 | 0 | 0 | bits | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| payload_long_slips | model: bits repeated or dropped in the same payloads | model | 0 | 0 | 0 | 0 | bits | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| payload_long_bits | model: payload bits compared in the two long payloads | model | 2000000 | 2000000 | 2000000 | 2000000 | bits | at least 2e+06 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| payload_long_wraps | model: moves across the wrap between phases 7 and 0 in each of the two long payloads, the fewer of the two | model | 27 | 13 | 19 | 23 | moves | at least 1 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| idle_calibration | model: successive approximation completed at every residual offset of the idle sweep | model | 1 | 1 | 1 | 1 | runs | at least 1 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| pick_error_mean | model: mean distance of the chosen phase from the eye centre | model | 0.2477 | 0.2661 | 0.2613 | 0.2237 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| pick_error_worst | model: largest distance of the chosen phase from the eye centre | model | 0.9967 | 1.073 | 1.041 | 0.9843 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| pick_within_0p8 | model: share of bursts whose chosen phase lies within 0.8 step of the eye centre 400 ns after preamble start | model | 95.17 | 94.72 | 95 | 96.62 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| pick_within_0p9 | model: as pick_within_0p8, within 0.9 step | model | 98.91 | 98.64 | 98.67 | 99.53 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| pick_within_1p0 | model: as pick_within_0p8, within one step | model | 100 | 99.93 | 99.95 | 100 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| pick_error_p999 | model: 99.9th percentile of the distance of the chosen phase from the eye centre | model | 0.9702 | 0.9883 | 0.9859 | 0.9541 | steps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| model_blind_span | model: time from the flags' read at a clk_word rise, through flag_clr four CKO cycles later, to the end of the measured blind window, in which sampled edges are cleared unread | model | 3315 | 3412 | 3436 | 3242 | ps | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| front_termination | front end given to the model: termination per side, from the real part of the admittance at the pads below 100 MHz, AC run of the termination, pads, ESD and LA | extracted | 49.8 | 53.99 | 53.47 | 45.87 | ohm | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| front_pad_capacitance | front end given to the model: capacitance per side, fitted to the imaginary part of the admittance at the pads up to 5.16 GHz | extracted | 344.3 | 352.5 | 367.1 | 329.9 | fF | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| front_pad_to_input | front end given to the model: LA input per volt at the pads below 100 MHz | extracted | 0.9598 | 0.9534 | 0.9662 | 0.9606 | V/V | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| front_fit_error | front end given to the model: largest error of the fitted pad-to-LA-input response against the measured one from 50 MHz to 15.5 GHz; above 2 % the model takes the measured response | extracted | 7.253 | 6.478 | 8.245 | 7.212 | % | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| offset_raw_sigma | standard deviation of the input-referred offset before trim over the fixed-seed mismatch run | schematic |  | 6.593 (sigma of 20 samples) |  |  | mV | reported | reported (stretch) | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| dac_step | largest input-referred step of the offset DAC between adjacent codes, worst of a fixed-seed mismatch run | schematic |  | 1.915 (20 samples) | 1.607 (20 samples) |  | mV | at most 2 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| dac_step_nominal | largest input-referred step of the offset DAC between adjacent codes, no mismatch | schematic | 1.47 |  |  | 1.347 | mV | at most 2 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| dac_range | half the input-referred shift from code 0 to code 63, worst of a fixed-seed mismatch run | schematic |  | 44.46 (20 samples) |  |  | mV | at least 40 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| dac_range_cold | half the input-referred shift from code 0 to code 63 at 0 °C, against ±40 mV scaled by 273/373, worst of a fixed-seed mismatch run | schematic |  |  | 36.41 (20 samples) |  | mV | at least 29 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| dac_range_fast | half the input-referred shift from code 0 to code 63 at 0 °C, against ±40 mV scaled by 273/373, no mismatch | schematic |  |  |  | 34.79 | mV | at least 29 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| dac_monotonic | codes whose input-referred offset does not rise above that of the code below, worst of a fixed-seed mismatch run | schematic |  | 0 (20 samples) | 0 (20 samples) |  | codes | at most 0 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| offset_terminal | largest voltage between two terminals of one sg13_lv device of the LA, the offset DAC and the bias, at every code at zero input and at its null, worst of a fixed-seed mismatch run | schematic |  | 1.26 (20 samples) | 1.262 (20 samples) |  | V | at most 1.32 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| offset_terminal_nominal | largest voltage between two terminals of one sg13_lv device of the LA, the offset DAC and the bias, at every code at zero input and at its null, no mismatch | schematic | 1.2 |  |  | 1.26 | V | at most 1.32 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| offset_vce | largest collector-emitter voltage of any npn13G2 of the LA, the offset DAC and the bias, at every code at zero input and at its null, worst of a fixed-seed mismatch run | schematic |  | 1.246 (20 samples) | 1.317 (20 samples) |  | V | at most 1.6 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |
| offset_vce_nominal | largest collector-emitter voltage of any npn13G2 of the LA, the offset DAC and the bias, at every code at zero input and at its null, no mismatch | schematic | 1.264 |  |  | 1.282 | V | at most 1.6 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall) |

#### Configuration sampler_bank

| row | about | source | typ | slow | slow_cold | fast | unit | limit | status | run |
|---|---|---|---|---|---|---|---|---|---|---|
| bank_phase_step | largest distance of any adjacent sampling-phase step from 12.12 ps, wrap-around included, extracted sampler bank alone, driven by eight ideal 10.3125 GHz phases 45 degrees apart | extracted | 0 | 0 | 0 | 0.194 | ps | at most 4 | met | clean-clone CI run on eda3915 (make test, 1,467 s wall), sampler bank |

#### Release verdicts

`signoff run --release` on each configuration (make release on d02420b in the same clean clone after its CI run, 2,091 s wall). Any open item fails the release bars.

| configuration | verdict |
|---|---|
| snorx | SIGNOFF FAIL snorx (not signed off): 1 passed; failed: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals |
| sampler_bank | SIGNOFF PASS sampler_bank: 5 passed; not applicable: lock, lef, rebuilt, goals |

#### Power by block at typ

Extracted (the lane on transistors with the sampler bank extracted), from make power-split on the lane deck of a typ lane run with the 144-bit payload (signoff sim, 749 CPU s).

| block | from VCC (mW) | from VDD (mW) | share (%) |
|---|---|---|---|
| termination and pads | 0.000 | 0.000 | 0.00 |
| LA with offset DAC | 53.851 | 0.000 | 8.75 |
| bias | 15.126 | 7.679 | 3.71 |
| clock buffers | 139.507 | 0.000 | 22.67 |
| sampler bank | 68.692 | 0.000 | 11.16 |
| edge flags | 132.816 | 0.000 | 21.58 |
| phase mux | 11.363 | 0.000 | 1.85 |
| demux | 160.417 | 0.000 | 26.07 |
| demux dividers (part of demux) | 32.995 | 0.000 | 5.36 |
| demux 1:2 stages (part of demux) | 127.422 | 0.000 | 20.71 |
| level shifters | 14.070 | 11.525 | 4.16 |
| bench sources on the supplies | 0.349 | 0.000 | 0.06 |
| sum of the blocks | 596.191 | 19.205 | 100.00 |

#### Open items (signoff/pending)

| item | reason |
|---|---|
| snorx:spec:latch_swing_min | the latch window of the review's L2, unmet after three recorded attempts (the shared bandgap bias, re-sized latch loads, the loop-free bias): the edge flag's output swings 152.5 to 198 mV, because its loads hold its forward bias under 0.3 V, and without it the phase mux and the first divider reach 210 and 226 mV at slow and slow_cold; best figure 152.5 mV at slow; the crossed corners give 161 to 200 mV |
| snorx:spec:latch_vbc_max | the latch window of the review's L2, unmet after the same three attempts: the sampler master's data pair reaches 0.338 V at typ and 0.382 V at fast (the data line's high on its base, the master's low on its collector, and the kick at each toggle); 0.286 and 0.293 V at slow and slow_cold; the crossed corners give up to 0.382 V |
| snorx:spec:power_up_mos_terminal | the power-up bench still finds sg13_lv devices over 1.32 V for tens to a few hundred picoseconds at the supply edges: the bias block's replica NMOS xmf and follower xmo (up to 1.80 V drain or gate to bulk at slow when VDD follows VCC) and its PMOS cascode xpc and mirror xpo (up to 1.61 V drain to source; with VCC up alone xpo stands at 1.38 V at fast, so the datasheet asks for VDD no later than VCC), the offset DAC's steering switches and code inverters (up to 1.56 V at the VCC edge with VDD first and 1.44 V at the VDD edge with VCC first), the level shifters' xm3 and xm4 (up to 1.44 V gate to bulk), the dividers' reset switch xmrsw (1.37 V at fast) and the edge flags' output inverters (1.336 V at fast); the bias's mirror and replica settle only after the ramp, and moving its cascode gate from VDD to VCC would move its corner compensation, so none of these is fixed yet (design notes, "Power-up with either supply first"); largest 1.680, 1.799, 1.748 and 1.613 V at typ, slow, slow_cold and fast (clean-clone CI runs on 84f2fa8 and 8127b76) |
| snorx:spec:power_up_npn_vce | the dividers' reset cascode xqrk passes 1.6 V collector to emitter for some 40 ps when rst_n is released and at the VCC edge, because its emitter falls with the reset switch before its collector falls with the level shift's current, and in reset its emitter must sit between VCC - 1.6 V and 1.32 V, a 0.3 V window at fast; largest 1.615, 1.499, 1.601 and 1.662 V at typ, slow, slow_cold and fast (clean-clone CI runs on 84f2fa8 and 8127b76) |
| snorx:spec:margin_worst_pick | the margin scans leave picks about 4 steps from the eye centre (clean-clone CI run on 422c856, 2,000 bursts a point): with the TIA's ones 0.1, 0.2 and 0.3 UI longer than its zeros (98.65 to 98.8, 84.15 to 85.35 and 45.3 to 46.6 % acquired over the corners), with them 0.3 UI shorter (94.3 to 95.2 %), at 20 mVppd, half the specification's least amplitude (6.7 to 10.55 %), and in one burst of 2,000 at 3 ps rms RJ at slow (3.89 steps) and at 2 and 3 ps rms at fast (3.95 steps); in hand runs at typ, with ones 0.3 UI longer 56 % of the words of the first 200 bursts lay in a declared burst, against 87 % with them 0.3 UI shorter and 17 % at 20 mVppd, and the distortion's mean adds to or takes from the 5 mV trimmed offset on a weak burst, which would leave the data sampler's words one-sided (not traced further); no detector rule has yet been tried against it (design notes, "Margin scans"); the DJ points stay within 1.26 steps at every corner and are gated on their own (margin_worst_pick_dj) |
| bench_budgets | R11, L4 and the review's W7, unmet in CPU and on two cores: the clean-clone CI run on 06bc979 (make test on 8 cores, both configurations at once) took 1,543 s wall, inside the 30 minutes, and 11,250 CPU s against 11,000, and the one on 0758185 on two cores (taskset -c 0,1, the configurations one after the other) took 6,245 s (104 minutes) against 100 and 11,892 CPU s (from 3,020 s and 18,810 CPU s on 8 cores on 658b89d), with every row, corner, sample count and stimulus kept (design notes, "CI on two cores"); at two CPU seconds a second, 100 minutes hold only under about 11,400 CPU s. The same code cost 12,470 CPU s in an 8-core run one after the other, so this machine's CPU figures for one code move by about 10 % from run to run. The largest parts are the whole-lane transients: lane 3,334 CPU s over four corners, power_up 1,568, walk 1,327 (06bc979 run). Three recorded attempts at those did not hold: a larger maximum step (3.5 and 4 ps set flag 5 in the typ lane, lost walk checks at slow and moved the power-up Vce 10 to 13 mV, and 4.5 ps and more stop in a resolving latch), solver and integration options at 6 ps (all stopped but trtol 1, which cost more than 3 ps), and the walk from an operating point (no operating point at fast, the review's W8) (design notes, "Cuts that did not hold"). The lane transient costs 2.6 to 3.3 CPU s a bit against one (553 to 696 CPU s for its 211 UI in the 06bc979 run), and the lane, blocks, phase_step, shift_load, offset and flow benches stay over their plan budgets |
| la_gain | the LA's small-signal gain at mid-band is 18.8 (25.5 dB) at slow against the plan's 30 dB, and 43.3 at typ, 37.1 at slow_cold and 74.6 at fast (hand AC runs of the LA alone as built); the bias holds each stage's I·R flat, so each stage's gain I·R/2VT falls as 1/T, and slow and slow_cold differ only in temperature. Three recorded attempts (higher loads, more tail current with the level plan rebalanced, larger pairs; design notes, "LA gain under the plan at slow") reach 28 to 32 at slow only with the second pair's forward bias over 0.3 V or the bandwidth under 8 GHz, and a PTAT share of the tails rises 1.24 times from 27 to 100 °C where each of stages 1 and 2 needs 1.33. 40 mVppd still reaches the samplers limited at slow, and the eye-width row is met there |
| wire_rparasitic | tool: signoff stops with "the schematic of rx_term has no .subckt Rparasitic" for the kit's wire-load resistor in a listed cell, so wire resistance in spice/ is written as the element that Rparasitic holds (r*res_rpara, tc1 3.53m), which simulates the same; the item stays open until signoff takes Rparasitic |
| eye_after_long_run | after a 600 mVppd packet ending in 48 zeros the LA output eye over the weak packet's first 100 PRBS7 bits reads 0.574 UI at slow and 0.587 at slow_cold against the 0.6 UI of the eye-width row, which la_eye judges after a run of 32 (0.671 and 0.680 UI); the channel's skin-effect tail closes most of it (0.895 UI with the channel shorted), and low-frequency equalisation of the channel is not built (design notes, "Eye after a strong packet's long run") |
| review_open | V5 to V7, V10, V13 and V16 of the review of the built receiver, and the lane.bits and shift_load.bits counts of V14, are not built yet (design review, "Review of the built receiver"); V7 and V10 stand also under latch_swing_min, latch_vbc_max and la_gain, and the part of V9 that the power-up bench still finds under power_up_mos_terminal and power_up_npn_vce. W3 to W6 and W8 of the review after the front-end repairs are not built yet (design review, "Review after the front-end repairs"), W7 stands also under bench_budgets, and the part of W2 beyond the specification's jitter under snorx:spec:margin_worst_pick |

Runs, earlier first; a later run's figure replaces an earlier one's:

- clean-clone CI run on eda3915 (make test, 1,467 s wall)
- clean-clone CI run on eda3915 (make test, 1,467 s wall), sampler bank

<!-- figures: end -->

## Plots

Each plot is made by `make plots` from the typ runs of the lane and blocks benches of the clean-clone CI run on eda3915 (the margin scans from its blocks runs at every corner) and from the built GDS.

| plot | what it shows | source |
|---|---|---|
| ![channel loss](img/channel_loss.png) | insertion loss of the package and board channel model, 3 dB at 5.16 GHz | scikit-rf channel model (`python3 -m snorx.model.channel`) |
| ![model eye](img/sampler_eye_model.png) | eye at the sampler input for the lane's stimulus, 40 mVppd at the pads | model, typ, on the blocks bench's parameters |
| ![lane eye](img/sampler_eye_lane.png) | eye at the sampler input in the transistor lane over the 144-bit payload | extracted, typ, lane bench |
| ![bathtub](img/bathtub.png) | bit error rate estimate against sampling phase, from the statistical eye | model estimate, typ |
| ![training trace](img/training_trace.png) | the logic's flags, centre and chosen phase word by word through a burst's preamble | model with the logic's Python reference, typ |
| ![margin scans](img/margin_scan.png) | acquisition and worst pick against DJ, RJ, pulse-width distortion, amplitude and trimmed offset | model estimate with the logic's Python reference, every corner |
| ![sampler bank](img/sampler_bank_layout.png) | the drawn sampler bank, 275 x 70.1 um | layout (`layout/sampler_bank.py`) |
