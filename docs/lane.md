# Lane and block benches

Two command benches, `snorx.benches.blocks` and `snorx.benches.lane`, simulate the receiver at the run's own corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with every block on transistors. The blocks bench (`python3 -m snorx.benches.blocks`) measures the blocks that the model needs and runs the model's 10,000-burst acquisition on them. The lane bench (`python3 -m snorx.benches.lane`) measures the same blocks, runs the logic on the model to find its codes, and then carries the lane's packet sequence from the TIA model to the level-shifter outputs in one transient at those codes. Each bench writes its decks into the run folder that `signoff` gives it and shares no result with the other.

## Block measurements

The measurements run two ngspice processes at a time. Every deck holds the bias block, and the transient and small-signal decks hold the termination, the LA with the offset DAC, the eight clock buffers fed from the lane's bench phases, and the sampler bank, with the lane's 100 um wires to the phase mux on every sampler output and clock.

| run | deck | what it gives |
|---|---|---|
| steps | transient at a 2 ps maximum step, powered up from zero with `uic` | each LA stage's fit and the eight sampling instants |
| small | DC sweeps at codes 24, 32 and 40, a `.noise` run and an AC run at code 32, default solver, the sweeps straight to gmin stepping, and every run straight to source stepping at the ff process | nominal offset, DAC LSB, DC gain, input-referred noise and the termination as the pads see it |
| flag | `snorx.benches.flag.blind_window` | the flags' blind window after flag_clr rises |
| swing | `snorx.benches.swing.measure` (blocks bench only) | latch swings, largest base-collector forward bias and clock swing |

The steps run powers up from zero with `uic` and holds its input at -40 mVppd until its first step at 2 ns, by which the bias has settled. The held input leaves the LA's devices unevenly heated at the start, so each stage's fit carries its own input offset. The TIA model (50 ohm a side, no channel, 15 ps edges) then steps between plus and minus 4, 40 and 600 mVppd, 250 ps at each level, and sends a 40 mVppd 1010 pattern whose bits last one UI plus 2.5 ps, so that its edges walk through one UI against the clocks in 46 bits.

Each LA stage is fitted to the model's stage, a gain, a second-order low pass (natural frequency and damping), a delay and `v_sat * tanh(x / v_sat)`, from its own differential input and output over all three step sizes together. An input offset is fitted beside it and printed but not passed on, because the model takes the amplifier's offset at its input. Every sample of the fit is weighted by the output swing expected around it, so that the small steps set the linear part and the large ones set `v_sat`. A stage whose fit leaves more than 5 % rms of its output swing fails the bench.

The sampling instants are found from the samplers' decisions during the sweep. Each decision is read from Q 0.6 UI after the rising edge of the sampler's clock at the bank's clock pins. For each sampler, the offsets from its clock edges at which the sign of the data line at the bank's input predicts its decisions form one interval, searched within half a UI of the edges and about one sweep step (2.5 ps) wide. The samplers share nearly one aperture offset, so the offset that explains the most decisions of all eight together is found to a fraction of the step, and each sampler's instant is that offset from its own clock edges, held within its own interval. Instants are given modulo one UI in the lane's time frame, in which bench phase k rises at 20 ps + k x 12.12 ps. The bench fails when a sampler leaves more than two decisions unexplained, when its interval is not one interval bounded on both sides, when the shared offset spreads over more than two sweep steps, or when a vector is missing.

The termination is measured at the noise run's operating point by an AC run from 10 MHz to 40 GHz. The differential voltage and current at the pads give the admittance per side of the termination with its pads, ESD and wire, loaded by the LA's first stage, and the LA input per volt at the pads. The model's front end takes these figures at the corner. A termination of r_term in parallel with c_pad and a pad-to-input factor is fitted first (r_term from the conductance below 100 MHz, c_pad from the susceptance up to 5.16 GHz). Where that fit misses the measured LA input by more than 2 % anywhere from 50 MHz to 15.5 GHz, the model takes the measured admittance and ratio as a table instead, because the pad capacitance and the LA's input capacitance sit on either side of the 2 ohm wire and one pole a side cannot hold both. The bench fails when the AC result is missing, does not span its range or gives no termination.

The offset is the LA input at which the DC sweep at code 32 nulls the output, with its sign reversed. The DAC LSB is the move of that null from code 24 to code 40 divided by 16, and a higher code must move the output up. The `.noise` run is taken with 1 mV across the pads and every bench phase held low, so that every master tracks, for the same reason as the steps run, and its output noise from 1 MHz to 100 GHz is referred to the LA input through the run's mid-band gain. Self-heating lowers the gain below some tens of MHz, where little of the noise lies, so the DC slope is not used there.

## Blocks bench

The model's acquisition run (`snorx.model.acquisition`), margin scans (`snorx.model.margins.scans`) and payload runs take the measured parameters with the offset set to the specification's bound on the trimmed offset, 5 mV, at every corner. The bench prints the measured half LSB beside it.

The margin scans run one schedule of arrivals drawn before the run (seed 1000), so that every point sees the same bursts: all 2,000 at the DJ and RJ points, which share one LA run, and the first 1,000 at the points that need an LA run of their own, whose rows are stretch rows. As in the acquisition run, half the bursts follow the last one with no guard time, 1 to 7 steps later, and the others start at a random point of a word 11 to 14 words after the last one ends. Each burst has a random amplitude from 40 to 600 mVppd (log-uniform) and frequency offset within ±5 ppm, is cut 400 ns after its first edge and is judged there as the acquisition run judges it. The scans step the specification's point (18 ps pp DJ, 1 ps rms RJ, no distortion, random amplitude, 5 mV) away along one axis at a time: DJ at 24, 27, 30 and 36 ps pp, RJ at 2 and 3 ps rms, the TIA's ones longer than its zeros by -0.3 to +0.3 UI in steps of 0.1 UI, every burst at 20 mVppd or at 1 Vppd, and no trimmed offset. The jitter points share one LA run, because jitter acts only where the samplers read the LA's output (several sets of samplers, `WordLink.add_tap`). The distortion moves each rising edge half the distortion earlier and each falling edge half of it later (`Burst.edges`, with the step response's difference `snorx.model.front.pwd_table`). The logic's offset calibration runs on the idle line, but its codes do not reach the link.

The payloads go through the demultiplexer's frame (`snorx.model.closed_loop.Frame`), which follows the selected phase across the wrap, and are counted as the logic's self-synchronising PRBS31 checker counts them, with slips apart (design notes, "Words framed on the reference clock at a wrap"). payload_5ppm sums 16 payloads of 20,000 bits, at +5 and at -5 ppm from eye centres 0.2 and 0.3 step above each phase, so that the offset carries the centre past the middle between two phases and, from phases 0 and 7, across the wrap. The long payloads are 1,000,000 bits at +5 and at -5 ppm from a random start.

| figure | meaning |
|---|---|
| `acquired_pct`, `bursts`, `acquire_p999_ns` | share of bursts within one step of the eye centre by 400 ns, bursts simulated to 400 ns and judged, time by which 99.9 % have their phase (model) |
| `pick_within_0p8_pct`, `pick_within_0p9_pct`, `pick_within_1p0_pct`, `pick_error_p999_steps`, `pick_error_worst_steps` | shares of the judged bursts within 0.8, 0.9 and 1.0 step of the eye centre at 400 ns, and the 99.9th percentile and the largest of that distance (model) |
| `payload_errors`, `payload_bit_errors`, `payload_slips`, `payload_bits`, `payload_wraps` | mismatches of the PRBS31 check, bit errors and slips against the sent bits, bits compared and moves across the wrap, over the 16 payloads of 20,000 bits (model) |
| `payload_long_errors`, `payload_long_bit_errors`, `payload_long_slips`, `payload_long_bits`, `payload_long_wraps`, `payload_long_wraps_least` | the same over the two 1,000,000-bit payloads, and the fewer moves across the wrap of the two (model) |
| `margin_NAME_acquired_pct`, `margin_NAME_worst_steps` | share of the point's bursts acquired and the largest pick error, for the points dj18 (the specification's point), dj24, dj27, dj30, dj36, rj2, rj3, pwdm3 to pwdp3, vppd20, vppd1000 and offset0 (model) |
| `margin_dj_worst_steps`, `margin_worst_steps` | the largest pick error over the DJ points, and over every point (model) |
| other figures of `snorx.model.acquisition` | arrival-phase and no-guard sweeps, idle bursts declared, calibration, pick error, bits simulated (model) |
| `latch_swing_min_mv`, `latch_swing_max_mv`, `vbc_max_v`, `clock_swing_mv` | from `snorx.benches.swing.measure` |
| `blind_ps`, `flag_clr_delay_ui`, `blind_span_ps` | flag blind window after flag_clr rises, the designed delay from the read to flag_clr (four CKO cycles, 32 UI), and the span from the read to the end of the window in which the model's flags set nothing |
| `front_r_term_ohm`, `front_c_pad_ff`, `front_pad_to_input`, `front_fit_error_pct`, `front_measured_table` | fitted termination per side, pad-to-input factor, the fit's largest error against the measured LA input, and 1 when the model takes the measured table |
| `half_lsb_mv`, `worst_trimmed_offset_mv` | half the measured DAC LSB, and the trimmed offset that the model holds |
| `stageN_gain`, `stageN_fn_ghz`, `stageN_zeta`, `stageN_delay_ps`, `stageN_vsat_mv`, `stageN_offset_mv`, `stageN_fit_rms_pct` | LA stage fits |
| `t0_ps` to `t7_ps` | sampling instants |
| `la_dc_gain`, `la_noise_gain`, `noise_in_rms_uv`, `noise_out_rms_mv` | LA gain at the null (DC) and in mid-band, and the noise |
| `offset_nominal_mv`, `dac_lsb_mv` | nominal offset at code 32 and the DAC LSB |

## Lane bench

The lane bench measures the blocks as above, without the swing run and the 10,000 bursts. The logic reference (`snorx.model.logic.Logic`) then runs on the model's word stream (`snorx.model.WordLink`) from reset, with the measured nominal offset and a live DAC code. It calibrates on idle words, and then the lane's packet sequence arrives at the lane's phase to the bench clocks, except that the weak packet has a 4,800-bit preamble. Its payload is the lane's 144 PRBS7 bits and 24 more. The codes are those standing as the weak payload begins, and phase_sel must then select one phase. The RTL (`snorx.benches.rtl.run`, Icarus) runs on the same words from reset, and the bench fails if it differs from the reference on any output of any word.

The whole transistor lane then runs once with that phase and DAC code. Its own stimulus keeps the 16-bit preamble. The flags are read from the level shifters once the weak preamble has passed, and the model's flags for the same stimulus are printed beside them. They come from the model's sampler-input waveform sampled at the measured instants, between the rise of flag_clr and the time the flags are read, less the level shifters' delay.

### Stimulus

| item | value |
|---|---|
| TIA model | 50 ohm a side, common mode VCC - 0.4 V, linear edges of 58.3 ps (35 ps from 20 to 80 %) |
| amplitude | stated across the matched 100 ohm load, so the open-circuit swing is twice the figure |
| channel | `snorx.model.channel` ladder on each side, 3 dB down at 5.16 GHz |
| sequence | 1 ns idle at zero differential, 16 bits of 600 mVppd PRBS7 (seed 0x35), then with no guard time 16 bits of 1010 and 144 bits of PRBS7 (x^7 + x^6 + 1 from the all-ones state) at 40 mVppd, followed by 24 more PRBS7 bits that cover the demultiplexer's latency |
| weak packet phase | its bit boundaries lie 0.37 UI after those of the strong packet |
| bench phases | eight 10.3125 GHz sines 45 degrees apart, common mode VCC - 0.3 V, 0.2 V amplitude a side open circuit, through 50 ohm a side |
| rst_n | low until 0.6 ns, then a 50 ps edge to VDD through 100 ohm |
| flag_clr | low from power-up, then one 776 ps pulse (one 1.289 GHz cycle) that rises two UI after the weak packet reaches the LA; the flags clear on its rising edge |
| codes | phase_sel and dac_code from the logic on the model |
| loads | each level-shifter output drives an sg13_lv inverter (1 um and 2 um) on a separate supply |

The lane starts from zero volts with `uic`, because the operating point of the whole lane does not converge. VCC and VDD ramp up in 200 ps, and every bench source is referred to the supply that it follows. The transient prints every 5 ps with a maximum step of 3 ps, and the TIA's levels come from a B source's piecewise-linear function of time, which sets no breakpoints (see the design notes, "Run time"). It integrates with gear at the ss corners (slow and slow_cold) and with trapezoidal steps elsewhere, because trapezoidal steps drive a self-heating node to NaN at the ss corners and gear steps are far slower at fast (see the design notes). The bench prints `gear_integration` as 1 where gear was used.

### Figures

D0 to D7 are sampled at the falling edges of CKO and concatenated in time order, the 144 payload bits are aligned once with the sent PRBS7 at the offset with the fewest errors, and the errors at that offset are counted. Both eyes come from `snorx.measure.eye` over the payload.

| figure | meaning |
|---|---|
| `logic_words`, `logic_locked` | words run by the logic on the model, and whether it was locked as the payload began |
| `phase_sel`, `dac_code` | the phase (0 to 7) and DAC code used |
| `flag0` to `flag7`, `model_flag0` to `model_flag7` | edge flags after the weak preamble, transistors and model |
| `sampler_eye_width_ui`, `sampler_eye_height_mv` | eye of v(xlane.dlp) - v(xlane.dln) over the payload (transistors) |
| `model_eye_width_ui`, `model_eye_height_mv` | the model's eye at the sampler input for the same stimulus and code |
| `eye_width_error_pct`, `eye_height_error_pct` | model against transistors, relative to the transistors |
| `bits`, `errors` | payload bits compared and bit errors |
| `power_w` | mean power drawn from VCC and VDD over the payload |

The script exits non-zero when ngspice reports an error, a raw file is short, garbled or missing, a fit or search fails, the logic does not calibrate, the RTL differs from the reference, or the best alignment has more than a quarter of the bits wrong.

## Flag and phase-walk bench

The walk bench (`python3 -m snorx.benches.walk`) judges the edge flags, the phase mux, the dividers and the demultiplexed bit stream as the lane wires them. It places the `lane` subcircuit of `spice/lane.sp` in one transient with the TIA model (50 ohm a side) on the pads and no channel. The bench phases, rst_n, output loads, supply ramp, power-up with `uic`, integration method, breakpoint-free TIA source and 3 ps maximum step are those of the lane bench. The data are PRBS7 (seed 0x63) at 200 mVppd with 35 ps edges, and the DAC is at code 32.

The walk has nine segments of 1.376 ns from 3.0 ns, with phases 0, 7, 0, 1, 2, 3, 4, 5, 6. It selects every phase and crosses the wrap between phases 7 and 0 early, first backward and then forward, so the demultiplexed stream holds both crossings. Each segment opens with one word (8 UI) in which the previous and the new phase are both selected, and then holds the new phase alone for 0.6 ns. At the start of each segment the bits move one step (12.1 ps) with the phase, later for a move up and earlier for a move down, so the data edges fall between samplers j+4 and j+5 while phase j is selected. A route with a move of more than one step is refused. flag_clr gives one 8 UI pulse 0.1 ns into every segment. The first segment waits until 3.0 ns because the bank's clocks grow slowly after power-up (design notes, "Clock buffers that start late").

Each sampler's decision is the sign of QkP - QkN 0.6 UI after each rising edge of its own clock at the bank's pins. Flag k must be set when samples k and k+1 of one UI (sample 7 with sample 0 of the next UI) differ with sample k taken between 0.4 ns after flag_clr rises and 0.25 ns before the read. It must be clear when they differ nowhere from 0.1 ns before the rise to the read, and it is not judged otherwise. The flags are read at F0 to F7 against VDD/2, 50 ps before each segment ends.

DOP - DON is read at every crossing of the first divider's output, from 0.1 ns after the overlap to the end of the segment, and compared with the bit on the pads one latency earlier. The latency is found once for the walk, as the middle of the widest run of delays (quarter steps up to 4 UI) with the fewest errors. In the same windows, the circular mean phase of the DOP - DON crossings and of the rising COP - CON crossings is taken from bench phase j. A wrong data or clock input moves it by whole steps, and a phase more than half a step from the first segment's is a fault. This is the check that catches two neighbouring mux inputs swapped, which give no bit error at the eye centre. From the first segment to one UI before the end, every pulse of COP - CON and of the three divider outputs must last 40 to 150 % of its nominal half-period and reach 100 mV, and each half-period of a divider output must hold exactly one rising crossing of its input.

Because the phase mux passes clock j+4 with data j, the demultiplexer, its dividers and the word clock follow the selected phase. A move across the wrap shifts the demultiplexer's clock by one step like any other move, and the stream must stay whole across it. The outputs D0P - D0N to D7P - D7N of `demux8` (nets dm0p to dm7n of the lane) are read by their sign at every fall of CKOP - CKON from 3.0 ns to the end of the run. Output k holds the k-th bit of each word, and the words are joined in order. The offset into the sent PRBS7 with the fewest errors over the whole stream is found once. From it, a path of offsets within 4 bits, one for each received bit, explains the stream with the fewest errors, each move of the path by a bit counting as three errors. Every move is a slip (a bit dropped or repeated), and every bit that differs from the sent bit along the path is an error. A slip within a few bits of the stream's end may be counted as errors instead. The stream holds both crossings and every later move but the last (5 to 6), because the word that would hold that move is read after the run ends.

| figure | meaning |
|---|---|
| `flag_mismatches`, `flag_checks` | flags that disagree with the samples, and flags judged (at most 72) |
| `mux_errors`, `mux_bits` | mux bits that differ from the sent bits, and bits compared |
| `mux_phase_faults`, `mux_phase_checks` | mux data and clock phases off the first segment's, and phases compared (18) |
| `mux_latency_ps` | the latency found |
| `clock_faults`, `clock_pulses`, `clock_toggles` | faulty pulses and divider half-periods, pulses checked, half-periods checked |
| `stream_errors`, `stream_slips`, `stream_bits` | demultiplexed bits that differ from the sent PRBS7, bits dropped or repeated, and bits compared |
| `gear_integration` | 1 where gear integration was used |

The script exits non-zero when ngspice reports an error, the run ends early, a vector is missing or holds NaN, a segment holds no capture or no mux edge, a flag pair has no sample between a clear and its read, the word clock does not fall, the received stream is longer than the sent one, or the stream does not hold a crossing of the wrap in each direction from before its move to the release of the old phase. Two miswirings were planted by hand in copies at typ while the bench was brought up (ngspice by hand on the schematic bank with its estimated wire loads, design history), on an earlier form of its stimulus (0.7 ns segments of settled phase, data seed 0x70): flag 3 taking its B input from sampler 5 gave two flag mismatches, and mux data inputs 1 and 2 swapped gave two phase faults and no bit error. They were not repeated on the final stimulus and are not sign-off faults, because each would rerun a 7 to 10 CPU-minute bench at three corners.


## Replay through the logic

After it decodes D0 to D7, the lane bench replays the received bits through the logic's own word path. The eight streams, one bit for each fall of CKO, are formed into data64 loads and data128 words by `snorx.measure.bit_order`, the table that the shift-and-load bench, the model and the RTL also follow. Bit n of data64 is the n-th bit received, and the second load of a word is placed above the first. The words then run through the RTL on Icarus (`snorx.benches.rtl.run`) with the PRBS7 checker, which is the reset setting and is read back from CONTROL before the first word. The checker's errors for each word are read from bits 23:16 of the ERRORS register, which take them at the clk_word edge that loads the next word.

The shift-and-load's start state decides at which of the 16 cycles of a word a boundary falls, and that state is free. The replay tries all 16 and judges every boundary that puts a whole word and the 7 bits before it inside the 144 payload bits. Wherever the payload starts, one or two boundaries qualify. Each qualifying boundary is replayed from the first decoded cycle, with one word of zero cycles placed ahead of it, so that the word before the judged one can be formed. Zeros are the reset value of the word registers and read no PRBS7 error, so every error in that word comes from the received preamble and strong packet. A zero word between two boundaries clears the checker's history.

| figure | meaning |
|---|---|
| `replay_phases` | boundaries, of 16, that hold a judged word |
| `replay_words` | words judged over those boundaries |
| `replay_errors` | checker errors in the judged words |
| `replay_locked` | 1 when at least one word is judged and no judged word reads an error |
| `replay_errors_before` | checker errors in the word before the first judged word of each boundary, which holds the 1010 preamble and must read errors |

The bench exits non-zero when Icarus is missing or writes no output, when the RTL's data128 differs from the word it was given, when the checker comes out of reset set to PRBS31, and when no boundary holds a judged word. The run folder's `replay/replay.txt` lists every replayed word with its boundary, its first bit counted from the start of the payload, and its errors. `python3 -m snorx.benches.replay RUN --payload-bits N` repeats the replay on a finished run's `received.txt`.
