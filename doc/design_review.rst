Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is a failing case worked through the plan, with its fix and the test or run that covers it. Findings R1 to R11 come from the first review. Findings S1 to S6 come from a second reading of the plan and the specification, in which nothing was simulated. Findings L1 to L5 come from the review of the first transistor lane, V1 to V16 from the review of the built receiver, and W1 to W8 from the review after the front-end repairs, in the sections below. A finding whose part is not built yet keeps its rule in the part's description and stands in ``signoff/pending`` until that part and its test exist.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Dividers two and three toggle on the edge that launches the previous stage's data, so stages two and three, and the CMOS boundary, sample within a few ps of a data change.
     - high
     - Each 1:2 stage retimes its late output, dividers two and three toggle on the falling edge, and the shift-and-load captures on the falling edge of the shifted clock.
     - Partly. The lane carries 144 PRBS7 bits through the transistor tree and the level shifters with no error at typ, slow, slow_cold and fast (bench lane). The shift-and-load bench feeds eight lanes skewed over 300 ps, captures on the falling shifted clock and prints the first stage's setup and hold margin at every corner, less the flop's own setup and hold found at the corner (rows shift_load_setup and shift_load_hold, at least 25 ps; 182 ps or more in the development runs). clk_word's edge falls about 3.05 ns from the load at every corner (figure clkw_from_load_ps). Not done: a margin printed for each 1:2 stage of the CML tree; the tree's stages are judged by the lane's bits and by the walk bench's clock checks only.
   * - R2
     - The rule c + 4 over flag positions k picks half a step early, because flag k marks an edge at k + 1/2, and with 18 ps of jitter 0.4 to 3 % of bursts end more than one step off.
     - high
     - The centre is the circular centroid of k + 1/2, and the pick is round(c + 4) mod 8 with ties rounding up, in the Python reference and the RTL alike.
     - The logic's pick (``rtl/phase_pick.sv`` and ``snorx/model/logic.py``) uses exact integer sign tests and equals ``snorx.measure.pick_phase`` over all 255 flag patterns in ``tests/model/test_logic.py``. The cocotb cases, the acquisition row and the blocks bench's pick-error figures hold it in use. A late look (V1) picks again from 8-word flag counts and moves the phase by one step when its pick disagrees.
   * - R3
     - A divider reset from a word-clock register stops the clock that would release it, and a phase select of all zeros selects no clock.
     - high
     - div_rst is the bench's rst_n through the level shifter, never a logic register. phase_sel resets to phase 0 and is never zero.
     - The cocotb case reset_with_divider_chain holds clk_word low while rst_n is low and gives its first rise five CKO cycles after rst_n rises, as the divider chain does, with reset at the start and in the middle of a word with clk_word high. It checks that the reset synchroniser releases the logic at the second rise with every output known. Every word of every case is checked for a phase_sel that is not zero.
   * - R4
     - Idle noise after trim sets a few random flags in most words, which the plan's first burst rule called a burst, so calibration aborts itself.
     - high
     - A burst is a contiguous cluster of flagged phases whose centre holds within one step for four words. Anything else is idle.
     - The logic counts a word whose data sits at one level as quiet, and such a word starts no burst. The blocks bench rows idle_no_burst and idle_calibration run 10,000 idle words at residual offsets of 0 to 5 sigma, and the cocotb case idle_noise_declares_no_burst runs the same rule in the RTL.
   * - R5
     - The kit's npn13G2 area mismatch gives a raw offset two to three times the plan's first estimate, which a 25 mV DAC cannot cover.
     - high
     - The first stage's pair and followers are large devices, and the DAC spans 40 mV or more with an LSB near 1.3 mV, its unit current mirrored from the first stage's tail.
     - The offset bench runs 20 fixed-seed mismatch samples at slow and slow_cold. With the DAC's full scale at half the first stage's tail (V11) the worst trimmed offset is 1.34 mV at slow and 1.07 mV at slow_cold (row offset_trimmed, met), the raw sigma 6.64 and 4.86 mV (row offset_raw_sigma), the DAC range ±44.6 to ±46.6 mV at slow and ±36.4 to ±38.2 mV at slow_cold, and its largest step 1.87 and 1.57 mV (rows dac_range, dac_range_cold and dac_step; offset bench runs of this design, before the clean-clone run). The cocotb cases calibration_fails_high_offset and calibration_fails_low_offset cover cal_fail.
   * - R6
     - A flag clear that lasts a whole word every word leaves the flags cleared all the time.
     - medium
     - flag_clr is one 1.289 GHz cycle after each rising clk_word edge, made in the shift-and-load.
     - The shift-and-load makes flag_clr from its counter, one CKO cycle high in each clk_word period (rows shift_load_flag_clr_width and shift_load_flag_clr_count at every corner), the cocotb case flags_read_before_clear checks the read-then-clear order with the clear at cycle 4 (flags standing at the rise are read, flags set before the clear are lost, flags set after it are read at the next rise), and the lane's flag_clr pulse is one 776 ps cycle.
   * - R7
     - With a separate search window and a two-word walk step, acquisition takes most of the 200 ns stretch.
     - medium
     - The search reuses the detection words, and the phase walks one step a word through overlapping pairs.
     - The cocotb case acquisition_sweep (worst 13 words) and the blocks bench figure acquire_p999_ns.
   * - R8
     - A weak burst with no guard time after a locked strong one still shows a cluster, so no search starts.
     - medium
     - In a burst, a centre that moves restarts the search (see S4 for the threshold).
     - The cocotb cases no_guard_shift_1 to no_guard_shift_7 and the blocks bench row acquisition_no_guard. The search restarts when the 4-word centroid implies a phase one step or more away in two words running.
   * - R9
     - A burst that starts during a calibration trial is hidden by the trial code.
     - medium
     - One full successive approximation after reset before ready, then idle tracking by one LSB, and a burst restores the good code.
     - The cocotb cases burst_at_sar_trial_0 to burst_at_sar_trial_5, burst_at_tracking_step_up and burst_at_tracking_step_down.
   * - R10
     - The tree's natural lane order 0, 4, 2, 6, 1, 5, 3, 7 lets each bench use its own order while data128 is scrambled.
     - medium
     - demux8 rewires its outputs so that D0 to D7 are in time order, and every bench and the RTL use that order.
     - Covered. ``snorx/measure/bit_order.py`` holds the one order, data64 bit 8 s + k from stage s of lane k and the second load above the first. At every corner the lane bench replays its level-shifter streams through that order and the RTL on Icarus, over every word boundary that puts a whole data128 word in the payload, and the PRBS7 checker must read no error in those words and errors in the word before, which holds the preamble (rows lane_replay_errors, lane_replay_words and lane_replay_errors_before). ``tests/benches/test_replay.py`` shows that two swapped lanes, the tree's natural order, swapped loads and a flipped bit all give checker errors. The shift-and-load bench decodes its 64 outputs in the same order, and the cocotb case prbs7_payload_through_model checks the RTL's order (swapping the two loads gives 181 errors).
   * - R11
     - The plan's run times left out the lane's repeated block runs, the faults and the drawn bank's checks.
     - medium
     - Lean block measurements, bursts that stop at 400 ns, and second-order stage recursions in the model.
     - Partly. The model's cost-per-bit test holds the cost of a bit under 2.5 us. ``make bench-times`` times every bench and each ngspice run inside it at typ and slow (design notes, "Bench run times before and after"). The lane and walk transients run at a 3 ps maximum step from a TIA source without breakpoints, so the lane bench costs 8.8 CPU minutes at typ and 8.3 at slow (17.7 and 16.7 at 1 ps) and the walk 4.3 and 3.8 (12.7 and 11.1), and the bank-clock fault runs the drawn bank alone. The clean-clone CI run on c05975d took 25 minutes on 8 cores and 9,323 CPU s, an estimated 78 minutes on 2 cores. The lane transient still costs 1.4 to 1.7 CPU s a bit against one, and the blocks, phase-step, shift-and-load, offset and flow benches stay over their budgets (``signoff/pending``, bench_budgets).
   * - S1
     - A clean burst with little jitter puts every edge between the same two samples, so exactly one flag is set and a rule that needs two or more flags calls it idle.
     - high
     - A cluster of one flagged phase, or one with a one-phase hole, is a burst.
     - The cocotb cases clean_burst_phase_0 to clean_burst_phase_7 and the blocks bench row acquisition_every_phase.
   * - S2
     - flag_clr, one cycle after clk_word rises, can clear the flags before synchroniser flops that are clocked late by the clock tree have sampled them.
     - high
     - flag_clr starts late enough after clk_word rises to clear the clock tree's insertion delay, and the flag inputs' hold is constrained at slow and fast.
     - Covered. The shift-and-load's flag_clr rises four CKO cycles after clk_word rises (row shift_load_flag_clr_delay, at least 3, at every corner). The logic's constraints give the flags a minimum input delay of three cycles less 0.2 ns of clk_word wire, so the hold check of the synchroniser's first stage subtracts the routed clock tree's insertion delay, and the flow bench prints that hold slack at slow and fast (figure flag_hold_slack_ns, within row flow_hold).
   * - S3
     - A weak payload with wide edges flags six or more phases, reads as idle, and offset tracking then walks with the data.
     - high
     - Once a burst is detected, dac_code is frozen until several consecutive words show no flags or all flags.
     - The cocotb case weak_payload_frozen_dac. dac_code is frozen from detection until quiet words end the burst.
   * - S4
     - A no-guard burst whose centre moved by one to two steps keeps the old phase, outside the one-step limit.
     - high
     - In a burst, the search restarts when the filtered centre implies a phase one step or more away.
     - The cocotb cases no_guard_shift_1 to no_guard_shift_7 and the blocks bench row acquisition_no_guard. The search restarts when the 4-word centroid implies a phase one step or more away in two words running.
   * - S5
     - No row judges the transistor edge flags, the phase walk or the unselected mux inputs, so a miswired flag or mux input passes every row.
     - medium
     - A transistor bench compares all eight flags with the samples across a clear and walks phase_sel through all eight phases and the wrap.
     - Covered. The walk bench places the lane's own wiring of flags, mux and dividers on the extracted bank at typ, slow and fast, compares all eight flags with the samples before each of nine clears (72 comparisons), walks phase_sel 0 to 7 and back to 0 by overlapping pairs, and counts mux bit errors, mux data and clock phases more than half a step off, and runt or lost divider clock edges (rows walk_flag_mismatches, walk_mux_errors, walk_mux_phase_faults and walk_clock_faults, with minimum counts). A flag input taken from the wrong sampler and two swapped mux inputs were each caught when planted by hand in copies at typ on an earlier stimulus; they are not sign-off faults.
   * - S6
     - The rows on the extracted sampler bank have no source of an extracted netlist in a configuration of kind models, so they would run on the schematic.
     - high
     - The phase_step and lane benches build and extract the drawn bank in the same run and fail when it is missing.
     - Covered. ``make`` builds the bank's GDS before the sign-off run, and the receiver's configuration gives the bank its layout with capacitance extraction, so every bench that holds the bank simulates the extracted netlist. The lane, blocks and phase_step benches run with ``--drawn`` and fail when the netlist holds the schematic bank (pytest cases in ``tests/benches/test_phase_step.py`` and ``tests/benches/test_lane.py``), and a missing GDS fails the sign-off run's extraction.

Review of the first lane
------------------------

The first transistor lane was reviewed as built. The reviewers read every netlist in ``spice/`` and the lane bench, looked at the typical lane's waveforms (the LA output eye, D0 to D7 and CKO), and ran one edge flag at typ and slow with A and B held equal, one clock buffer and flag_clr falling at 2.05 ns, under the corner headers of the sign-off run. A raw-file reader written apart from the project's decoded the typical lane again and found no error in 96 bits on the falling edges of CKO, with the nearest D transition 376 ps from a used edge.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The sticky stage of the edge flag compares single-ended nodes with a VCC divider. At slow the cleared FP lies between 2.151 and 2.231 V and the no-edge level of mp reaches 2.286 V, while the divider gives 2.211 to 2.226 V. With equal inputs the flag sets 0.25 ns after flag_clr falls, so every flag of the slow lane reads set and the lane gives no figure.
     - high
     - Set and hold are decided differentially, or against a replica of the same load and tail, with at least 50 mV between every decision node and its threshold at every corner.
     - ``spice/edge_flag.sp`` decides differentially throughout. The edge pulse is gated by the flag's clock into an edge pair under the sticky stage, and a cross-coupled pair holds the state. The one-flag bench ``flag`` (``python3 -m snorx.benches.flag``) runs at every corner under the rows flag_false_sets, flag_missed_sets, flag_hold_lost and flag_clear_failed (at most 0) and flag_margin (at least 50 mV). The lane on the logic's codes carries the weak packet with no error in 96 bits at slow, as at the other corners (bench ``lane``), and its transistor flags after the weak preamble are printed beside the model's.
   * - L2
     - Each block mirrors its tails from its own rppd on VDD. Latch swings move by -20 % to +18 % over the corners, demux2 reaches 0.40 V of base-collector forward bias at fast against 0.3 V, and div2 and demux2 swing only 210 to 225 mV at slow and slow_cold against 250 mV.
     - high
     - One bias block sets its current by a reference voltage across an rppd and mirrors it to every CML tail, so that the product of current and load holds over the corners.
     - Not met. ``spice/cml_bias.sp`` puts VCC/3 across an rppd through an npn13G2 follower whose Vbe a multiplier cancels, with no loop, and mirrors the current into a replica and an NMOS follower that drives NBIAS, which is within 5 % by 1 ns after power-up at every corner. Every CML tail takes 2 um by 0.5 um per 100 uA from NBIAS. The blocks bench prints latch_swing_min_mv, latch_swing_max_mv and vbc_max_v at every corner under the rows latch_swing_min (at least 250 mV), latch_swing_max (at most 320 mV) and latch_vbc_max (at most 0.3 V). After three recorded attempts (the shared bandgap bias, re-sized loads, the loop-free bias) the forward bias is 0.338 V at typ and 0.382 V at fast, and the smallest swing is under 250 mV at slow (210.3 mV, phase mux) and slow_cold (226.2 mV, first divider's slave). The edge flag's output, whose loads are sized for 200 mV, is under the floor at every corner. The rows stay in ``signoff/pending`` with these figures.
   * - L3
     - The clock buffer has an rppd tail under its pair, so its current, and with it the clock swing at the samplers, the flags and the mux, follows the bench phases' common mode and VCC.
     - medium
     - A current-source tail from the bias block.
     - Partly. ``clk_buf`` has an npn13G2 cascode over an NBIAS tail, and the blocks bench prints clock_swing_mv at every corner (row clock_swing, printed, no limit). Missing: the phase-step rows, which come with the drawn sampler bank.
   * - L4
     - The lane runs two transients at a 1 ps maximum step, about 15 CPU minutes a corner (7 CPU s a bit) against a budget of 3 to 5.
     - medium
     - One transient on the logic's codes. A coarser step is kept only if the bits and the eye agree with those at 1 ps.
     - Partly. The lane runs one transient on the logic's codes at a 3 ps maximum step, held to hand runs at 1, 2 and 4 ps at every corner: the 144 payload bits decode alike and the eye at the sampler input agrees within 0.2 ps and 1.1 %. Slow_cold's flag 3, whose preamble edges fall within about a picosecond of sampling instant 4, sets only at 1 ps (design notes, "Lane step and the two-step check"). The lane still exceeds its run-time budget (see R11).
   * - L5
     - Clear wins over set while flag_clr is high, for one 1.289 GHz cycle a word, so 8 of every 128 UI set no flag, and a model without that window is optimistic.
     - medium
     - A set-dominant flag, or the measured window in the model's flags and the logic's reference.
     - The flag is set-dominant. Only the rising edge of flag_clr makes a short clear pulse, and an edge sampled after it sets the flag. The flag bench measures the blind window (row flag_blind, printed), 139 to 333 ps over the corners against the whole 776 ps before, and the blocks bench passes the window it measures to the model as t_blind. The model's flags are blind from the read at the clk_word rise to flag_clr plus that window, because edges sampled before the clear are cleared unread (V3).

Review of the built receiver
----------------------------

The receiver as built was reviewed with every block on transistors, the bank drawn and extracted and the logic through its flow. The reviewers read every netlist, bench script and the RTL, ran single blocks by hand at the kit's corners, ran the logic bench with its fault applied and linted the RTL, and varied the logic's pick rule in a copy of the reference on the model's acquisition run. A finding whose fix is not built yet is marked open and listed in ``signoff/pending`` under review_open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The phase is picked early and held. The flags saturate over the two or three phases that the jitter covers, which bounds a pick at about 0.87 step before drift, and 2 ps of drift at 5 ppm carries such picks past one step by 400 ns. Every recorded miss of the acquisition row lies 1.00 to 1.07 steps off.
     - high
     - A late look replaces the 16-word second look. At 8, 16 and 24 words after the search starts, the 8-word flag counts pick a + 5 + floor(S1/S0) from the cluster's first flag a, and a pick one step from the held phase walks there. Every restart from a locked phase re-arms it. It gives no pick unless exactly one phase starts a cluster that ends within five positions. A restart counts only flagged words whose flags lie within five adjacent phases.
     - The acquisition row at every corner and the blocks bench's pick-error figures (rows pick_within_0p8, pick_within_0p9, pick_within_1p0, pick_error_p999 and pick_error_worst, printed). The 10,000-burst run reads 99.97, 99.96, 99.95 and 99.98 % at typ, slow, slow_cold and fast, with the 99.9th percentile of the pick error at 0.955 to 0.988 steps (model on the parameters measured with the bank extracted, clean-clone CI run on d02420b). ``rtl/late_pick.sv`` and ``late_pick`` in ``snorx/model/logic.py``, held equal word for word by ``tests/model/test_logic.py`` on Icarus and by every cocotb case. The cocotb cases late_look_after_tie_plus_5ppm, late_look_after_tie_minus_5ppm and restart_rearms_late_look.
   * - V2
     - After a time-out, a burst that agrees with the held phase is never reported locked. The time-out case ends in HOLD with target 0, and a preamble with flags 0x08 (pick 0) then leaves HOLD, locked 0 and search_timeout 1 for the rest of the burst, with no late look.
     - medium
     - In HOLD, two flagged words running whose window centre is not away from the held phase go to LOCKED, clear search_timeout and arm the late look.
     - The cocotb case timed_out_search_locks_on_agreement, and test_hold_locks_after_two_agreeing_words and the RTL comparison in ``tests/model/test_logic.py``.
   * - V3
     - Edges between the flag read and flag_clr are cleared unread, but the model and the logic bench counted them. The synchroniser samples at the clk_word rise and flag_clr rises 4.04 cycles (3.1 ns, 32 UI) later, the model blinded only the 139 to 333 ps after flag_clr, the cocotb harness cleared at cycle 0, and the constraints' comment said that a late set is taken one word later.
     - medium
     - The model's flags are blind from the read to flag_clr plus the measured window, with the clear four CKO cycles after the read as the shift-and-load is designed. The harness clears at cycle 4. The comment in the constraints and the wording of L5 are corrected.
     - The blocks bench prints flag_clr_delay_ui and blind_span_ps (row model_blind_span, printed, 3,242 to 3,436 ps over the corners in the clean-clone CI run on d02420b) and runs the acquisition rows on that span. The cocotb case flags_read_before_clear.
   * - V4
     - The model's front end was fixed at 50 ohm and 200 fF a side at every corner, while the rppd termination moves by about 10 % either way.
     - medium
     - The blocks bench runs an AC analysis of the termination with its pads and ESD, loaded by the LA, and gives the model the termination it measures at the corner, as r_term and c_pad or, where that fit misses by more than 2 %, as the measured admittance and ratio.
     - Rows front_termination, front_pad_capacitance, front_pad_to_input and front_fit_error (printed; 45.9 to 54.0 ohm, 279 to 314 fF and fit errors of 4.0 to 5.0 % over the corners, so the measured table is used), and the eye agreement rows of the lane bench, which take the same measurement: eye height within 1.52, 4.92, 2.08 and 0.90 % at typ, slow, slow_cold and fast (8.16 % at slow before), all in the clean-clone CI run on d02420b.
   * - V5
     - The latch and clock rows are tagged extracted but are measured on the schematic sampler of the swing deck.
     - medium
     - Put the extracted bank in the swing deck, or tag the rows schematic.
     - Open.
   * - V6
     - The clock buffers are still settling when the clocks are measured and when the slow lanes judge their first bits (445 mVppd settled at slow_cold against 371 read).
     - medium
     - A stiff cascode base or a start-up bypass, and a check that the clock is within 5 % of settled before the first judged bit.
     - Open.
   * - V7
     - The latch window is missed through the level plan: the sampler master's data pair reaches 0.382 V of forward bias at fast, and the edge flag's output swings 152.5 mV at slow because its hold pair's forward bias follows its swing.
     - medium
     - Set the data line's common mode against the master's low level, and couple the flag's hold pair through emitter followers.
     - Open. Rows latch_swing_min and latch_vbc_max stay in ``signoff/pending``.
   * - V8
     - At DAC code 0 the steering switches of the offset DAC stand over 1.32 V.
     - medium
     - A standing bleed on sn balanced on sp, or a floor in the logic.
     - One unit from NBIAS bleeds sn and another sp, so code 32 stays zero and sn sits a Vbe under the cascode base at code 0 (1.21 V at fast, was 1.48 V). Two 50 kohm rhigh bleeds hold sn and sp the same way while NBIAS is low. The offset bench checks every sg13_lv device of the LA, the DAC and the bias for its largest terminal pair, and every npn13G2 for its Vce, at every code at zero input and at the code's null: rows offset_terminal and offset_vce at the slow corners with 20 mismatch samples, offset_terminal_nominal and offset_vce_nominal at typ and fast.
   * - V9
     - The LA tails' NMOS drains stand over 1.32 V during power-up, until NBIAS rises.
     - medium
     - Hold the emitter nodes down until NBIAS is up, or cascode the tail, and state the supply order.
     - Each LA tail has an npn13G2 cascode from one 0.54 VCC divider whose caps split the supply ramp. The power-up bench (``snorx/benches/power_up.py``) starts the whole lane from zero with VCC first, VDD first, both in 200 ps and both over 6 ns, and prints the largest terminal pair of every sg13_lv device and the largest Vce and reverse Veb of every npn13G2 (rows power_up_mos_terminal, power_up_npn_vce and power_up_npn_veb at every corner). It found the same fault in the demultiplexer's and dividers' follower sinks, now rppd loads, and lagging cascode bases in the dividers, the clock buffers, the phase mux and the DAC, now with split caps. The datasheet states the supply order. Rows power_up_mos_terminal and power_up_npn_vce stay in ``signoff/pending``: the bias block's mirror and replica, the DAC's switches and code inverters, the level shifters and the dividers' reset cascode still pass their ratings for tens to a few hundred picoseconds at the supply edges, and with VCC up alone the bias mirror stands at 1.38 V at fast, so VDD must come up no later than VCC.
   * - V10
     - The LA gain falls as 1/T because the bias holds I times R flat.
     - medium
     - A PTAT share in the LA tails, or more gain at typ.
     - Open after three recorded attempts (higher loads, more tail current with the level plan rebalanced, larger pairs), which reach 28 to 32 at slow only with the second pair over 0.3 V of forward bias or the bandwidth under 8 GHz; a PTAT share was analysed and not built (design notes, "LA gain under the plan at slow"). Pending row la_gain gives the cause and the figures.
   * - V11
     - The offset DAC's step cannot reach 2 mV over its range, and its monotonicity check took the absolute difference.
     - medium
     - A PTAT unit with about ±45 mV of range, or 7 bits, and signed steps.
     - Full scale is half the first stage's tail (was 0.8), which holds the end steps to 1.3 times the middle ones, and the units are 1 um long for matching. Range and step scale with absolute temperature like the offsets that the DAC cancels. The offset bench prints signed steps and counts codes whose step is not positive. Rows dac_step (at most 2 mV, 20 samples at slow and slow_cold), dac_step_nominal (typ and fast), dac_range (at least ±40 mV at slow), dac_range_cold and dac_range_fast (±29 mV, ±40 mV scaled to 0 °C) and dac_monotonic.
   * - V12
     - A strong packet that ends in a long run leaves a thermal offset in the first LA stage, which narrows the eye after it.
     - medium
     - Lower the first stage's self-heating imbalance, a thermal term in the model, and a strong packet ending in a run in la_eye.
     - The first pair is Nx = 12 (thermal resistance 0.7 of Nx = 8). The la_eye bench sends a 600 mVppd packet ending in 32 zeros before the 40 mVppd preamble and PRBS7 with no guard time, and the eye_width row is judged from the first PRBS7 bit. The model's first stage carries a first-order thermal offset whose amplitude and time constant the blocks bench fits on transistors at each corner (rows thermal_offset and thermal_tau, printed); after 48 ones at slow it halves the model's eye-width error against the transistor lane, from 19.6 to 9.8 % (design notes, "Model against the lane after a long run"). Most of the closure after longer runs comes from the channel's tail, and runs of 48 zeros or more close the eye under 0.6 UI at slow (pending row eye_after_long_run).
   * - V13
     - The flag clear is shown only at an ideal 50 ps edge with a third of its load.
     - low
     - Load FCLR with eight CLR inputs and 60 fF and drive the one-flag bench with that edge.
     - Open.
   * - V14
     - Three count rows cannot fail: lane.bits, shift_load.bits and blocks.bursts print constants.
     - low
     - Count what was decoded, captured and judged.
     - Partly. blocks.bursts (row acquisition_bursts) counts the bursts that the run stepped to 400 ns and judged, and a burst that is not judged counts as not acquired. lane.bits and shift_load.bits are open.
   * - V15
     - reset_with_divider_chain had no divider model, and flags_read_before_clear compared with flags that the harness cleared itself.
     - low
     - Model the chain in the harness and restate what each case covers.
     - The harness holds clk_word low in reset, gives its first rise five CKO cycles after release and clears the flags at cycle 4. Each of the two cases states what it covers in its docstring (see R3 and R6).
   * - V16
     - Phase-step figures sit on the search's 0.19 ps grid, so a step can read exactly 0.
     - low
     - Print the bracket width beside each step.
     - Open.

Review after the front-end repairs
----------------------------------

The receiver after the late look, the speed work and the front-end repairs was reviewed with DC operating points of single blocks at the fast process and supply at 0 and 100 °C, a clean-clone CI run on a quiet 8-core machine, and runs of the model at every corner on block parameters measured afresh (other seeds of the acquisition run, more deterministic jitter, payloads with long runs, and a 1,000,000-bit payload at ±5 ppm checked as a bit stream). The lane and offset benches were also run once at ff, 2.625 V, 100 °C. A finding whose fix is not built yet is marked open and listed in ``signoff/pending`` under review_open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The model frames its words on the reference clock, while the circuit's demultiplexer, dividers and word clock follow the selected phase's clock, so at every wrap between phases 7 and 0 the model repeats or drops a bit that the circuit does not, and its payload check cannot see it.
     - medium
     - The model's word frame follows the selected clock, payloads are judged on the bit stream as the RTL's checker sees it, and the walk crosses the wrap both ways with the demultiplexed stream checked.
     - The closed loops frame words as the demultiplexer does (design notes, "Words framed on the reference clock at a wrap"), with unit tests of both moves across the wrap and a test in which the old frame slips at the wrap. payload_5ppm counts the self-synchronising PRBS31 check's mismatches over 16 payloads of 20,000 bits at +5 and -5 ppm from eight eye positions each, with payload_slips and payload_wraps beside it, and payload_long_errors, payload_long_slips, payload_long_bits and payload_long_wraps judge 1,000,000-bit payloads at +5 and -5 ppm at every corner. The walk bench runs 0, 7, 0, 1 to 6 and checks the demultiplexed stream against the PRBS7 sent (walk_stream_errors, walk_stream_slips, walk_stream_bits at typ, slow and fast; lane manual and design notes, "Walk across the wrap both ways").
   * - W2
     - The pick has no jitter margin and sometimes lands on the edge: acquisition falls to 79 to 80.5 % at 36 ps of deterministic jitter with picks 4 steps off, and single picks 2.6 to 3.5 steps off appear at the specified 18 ps.
     - high
     - A pick that is never more than two steps off, the specification's 99.9 % held at 1.5 and 2 times its jitter, and margin scans.
     - Partly. The detector counts every centred word whose data are not one-sided and the restart takes every centred word, the late pick sums six positions and the late look goes on through the burst (design notes, "Picks on the edge at heavy jitter"), each with a unit test held to the RTL and a cocotb case that fails on the old logic. Margin scans at every corner (design notes, "Margin scans"): margin_dj27 gates 99.9 % at 27 ps pp, margin_worst_pick_dj gates two steps over the DJ points (18 to 36 ps pp), and stretch rows print acquisition and worst pick against RJ (1 to 3 ps rms), pulse-width distortion (-0.3 to +0.3 UI), amplitude (20 mVppd and 1 Vppd) and trimmed offset (0 and 5 mV), with a plot (``docs/img/margin_scan.png``). margin_worst_pick over every point stays pending: with the TIA's ones 0.1 UI or more longer than its zeros or 0.3 UI shorter, at 20 mVppd, and in single bursts at 2 and 3 ps rms RJ, picks lie about 4 steps off.
   * - W3
     - With rst_n held low the dividers' reset switch stands at 1.291 V at fast and 1.394 V at ff, 2.625 V, 100 °C, and the DAC's sn reaches 1.302 V at code 0 there.
     - medium
     - A bleed of a few uA on rst_k, and a DC ratings bench over the static states at 0 and 100 °C.
     - Open.
   * - W4
     - A limiting LA stage puts 1.50 to 1.56 mA per um of width into its rppd load at fast, and the first stage at code 63 2.34 mA/um, against 1.2 mA/um.
     - medium
     - Wider loads at the same ohms, and current density in the ratings bench.
     - Open.
   * - W5
     - The LA's cascode-base caps split the supply ramp at 0.44 VCC, not at their divider's 0.54.
     - low
     - Caps sized to the divider.
     - Open.
   * - W6
     - The model's thermal term covers the first stage only, while about 44 % of the long-run distortion comes from stages 2 and 3, and no row compares model and transistors after a long run.
     - medium
     - A second thermal state fitted at the corner, and an agreement row after a strong packet that ends in a long run.
     - Open.
   * - W7
     - CI does not fit a 2-core machine: 50 min 20 s and 18,810 CPU s on 8 cores, so about 134 minutes on two.
     - high
     - At least 40 % less CPU with every row, corner and sample kept, -j from the core count, and the longest runs first.
     - Partly. Every bench run records its whole CPU and wall time, ``make test`` ends with a table of each bench's CPU over its corners and samples, ``make bench-load`` makes the same run and table on its own, sign-off takes as many jobs as ``nproc`` gives, both configurations are signed off at once and the walk is queued first of the project's rows. Cuts that keep every figure within its last value (design notes, "CPU cuts that keep every figure" and "Searches and the lane's steps deck at 2 ps"): the flag decks from breakpoint-free sources at 3 and 4 ps, the small-signal deck straight to source stepping at the ff process and its sweeps straight to gmin stepping elsewhere, the phase-step and bank searches from an operating point in five runs at 2 ps, the lane's own steps deck at 2 ps, the power-up cases 1 ns past their last event, the model's word loop, the swing and la_eye decks at 3 and 4 ps, and the flow's routing. The clean-clone CI run on 06bc979 took 1,543 s and 11,250 CPU s on 8 cores (was 3,020 s and 18,810 CPU s), and the one on 0758185 took 6,245 s and 11,892 CPU s on two cores (design notes, "CI on two cores"), with every row, corner, sample count and stimulus kept and every bench under a third of its time-out. The 30 minutes on 8 cores are met; the 11,000 CPU s and the 100 minutes on two cores are not (pending row bench_budgets).
   * - W8
     - The receiver's small-signal deck finds its operating point at the fast corner only by source stepping, and at ff, 2.625 V, 100 °C not at all.
     - medium
     - Give the node or block without a well-posed DC solution one.
     - Open. The small-signal deck now goes straight to source stepping at the ff process, which removes its cost (63 against 348 CPU s at fast) but not the cause. The walk bench could not start from an operating point at fast for the same reason (design notes, "Cuts that did not hold").
