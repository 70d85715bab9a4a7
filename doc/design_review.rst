Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is a failing case worked through the plan, with its fix and the test or run that covers it. Findings R1 to R11 come from the first review. Findings S1 to S6 come from a second reading of the plan and the specification, in which nothing was simulated. A finding whose part is not built yet keeps its rule in the part's description and stands in ``signoff/pending`` until that part and its test exist.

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
     - Now: the lane at typ carries the PRBS7 through the transistor tree. Later: the demux8, level-shifter and shift-and-load bench printing each stage's margin at slow_cold and fast.
   * - R2
     - The rule c + 4 over flag positions k picks half a step early, because flag k marks an edge at k + 1/2, and with 18 ps of jitter 0.4 to 3 % of bursts end more than one step off.
     - high
     - The centre is the circular centroid of k + 1/2, and the pick is round(c + 4) mod 8 with ties rounding up, in the Python reference and the RTL alike.
     - Now: ``tests/test_measure.py`` holds the rule to directed cases (flags 3 and 4 give phase 0, a single flag gives a tie that rounds up). Later: the cocotb cases and the 10,000-burst run.
   * - R3
     - A divider reset from a word-clock register stops the clock that would release it, and a phase select of all zeros selects no clock.
     - high
     - div_rst is the bench's rst_n through the level shifter, never a logic register. phase_sel resets to phase 0 and is never zero.
     - Now: the lane drives RSTN from the 1.2 V rst_n source straight into the dividers. Later: the cocotb case with the divider chain gated by div_rst.
   * - R4
     - Idle noise after trim sets a few random flags in most words, which the plan's first burst rule called a burst, so calibration aborts itself.
     - high
     - A burst is a contiguous cluster of flagged phases whose centre holds within one step for four words. Anything else is idle.
     - Later: model idle runs with the residual offset swept from 0 to 5 sigma, and the 10,000-burst run at the worst trimmed offset.
   * - R5
     - The kit's npn13G2 area mismatch gives a raw offset two to three times the plan's first estimate, which a 25 mV DAC cannot cover.
     - high
     - The first stage's pair and followers are large devices, and the DAC spans 40 mV or more with an LSB near 1.3 mV, its unit current mirrored from the first stage's tail.
     - Now: the first-cut front end in ``spice/``. Later: the offset bench with 20 fixed-seed samples and the cal_fail case.
   * - R6
     - A flag clear that lasts a whole word every word leaves the flags cleared all the time.
     - medium
     - flag_clr is one 1.289 GHz cycle after each rising clk_word edge, made in the shift-and-load.
     - Now: the lane bench prints the eight flags of the weak preamble from the transistor flags. Later: the cocotb read-then-clear case.
   * - R7
     - With a separate search window and a two-word walk step, acquisition takes most of the 200 ns stretch.
     - medium
     - The search reuses the detection words, and the phase walks one step a word through overlapping pairs.
     - Later: the cocotb sweep of preamble start and starting phase, and the lock-time histogram of the 10,000-burst run.
   * - R8
     - A weak burst with no guard time after a locked strong one still shows a cluster, so no search starts.
     - medium
     - In a burst, a centre that moves restarts the search (see S4 for the threshold).
     - Later: model and cocotb cases of a strong burst followed by a weak one at offsets of 1 to 7 steps.
   * - R9
     - A burst that starts during a calibration trial is hidden by the trial code.
     - medium
     - One full successive approximation after reset before ready, then idle tracking by one LSB, and a burst restores the good code.
     - Later: the cocotb case starting a burst at each trial and tracking step.
   * - R10
     - The tree's natural lane order 0, 4, 2, 6, 1, 5, 3, 7 lets each bench use its own order while data128 is scrambled.
     - medium
     - demux8 rewires its outputs so that D0 to D7 are in time order, and every bench and the RTL use that order.
     - Now: the lane bench decodes D0 to D7 in time order and aligns them with the sent PRBS7. Later: the level-shifter streams replayed through the shift-and-load model and the RTL.
   * - R11
     - The plan's run times left out the lane's repeated block runs, the faults and the drawn bank's checks.
     - medium
     - Lean block measurements, bursts that stop at 400 ns, and second-order stage recursions in the model.
     - Later: a make target that times each bench, and a model test on the cost per bit.
   * - S1
     - A clean burst with little jitter puts every edge between the same two samples, so exactly one flag is set and a rule that needs two or more flags calls it idle.
     - high
     - A cluster of one flagged phase, or one with a one-phase hole, is a burst.
     - Held for the plan. The lane's own phase pick already takes a single flag. Later: low-jitter bursts at every arrival phase in the logic bench and the acquisition run.
   * - S2
     - flag_clr, one cycle after clk_word rises, can clear the flags before synchroniser flops that are clocked late by the clock tree have sampled them.
     - high
     - flag_clr starts late enough after clk_word rises to clear the clock tree's insertion delay, and the flag inputs' hold is constrained at slow and fast.
     - Held for the plan. Later: the shift-and-load bench and the flow's hold constraint on the flag inputs.
   * - S3
     - A weak payload with wide edges flags six or more phases, reads as idle, and offset tracking then walks with the data.
     - high
     - Once a burst is detected, dac_code is frozen until several consecutive words show no flags or all flags.
     - Held for the plan. Later: a weak, wide-edged payload case in the logic bench.
   * - S4
     - A no-guard burst whose centre moved by one to two steps keeps the old phase, outside the one-step limit.
     - high
     - In a burst, the search restarts when the filtered centre implies a phase one step or more away.
     - Held for the plan. Later: no-guard bursts with random phase shifts in the 10,000-burst run.
   * - S5
     - No row judges the transistor edge flags, the phase walk or the unselected mux inputs, so a miswired flag or mux input passes every row.
     - medium
     - A transistor bench compares all eight flags with the samples across a clear and walks phase_sel through all eight phases and the wrap.
     - Held for the plan. Now: the lane picks its phase from its own transistor flags, so a dead flag set moves the pick. Later: the flag and phase-walk bench counted in lane.errors.
   * - S6
     - The rows on the extracted sampler bank have no source of an extracted netlist in a configuration of kind models, so they would run on the schematic.
     - high
     - The phase_step and lane benches build and extract the drawn bank in the same run and fail when it is missing.
     - Held for the plan. The rows stay in ``signoff/pending`` until the bank is drawn.
