# Receiver logic

The receiver logic (top module `snorx_logic`, one module a file in `rtl/`) forms the 128-bit words and closes the receiver's phase and offset loops. It runs on clk_word at 80.57 MHz (12.412 ns), one word of 128 UI a cycle. At each rising edge it reads the eight edge flags, takes the word, decides whether a burst is on the line, walks phase_sel toward the phase four steps from the centre of the flagged edges, trims the limiting amplifier's offset through dac_code while the line is idle, and counts PRBS7 or PRBS31 errors. The registers take the rising edge, except for the first half of the word, which takes the falling edge. `snorx/model/logic.py` holds a bit-exact Python reference (class `Logic`), whose `step()` is one rising edge.

A step is the spacing of the eight clock phases, 45 degrees or 12.12 ps. Flag k is set by a data edge between samplers k and k + 1 and stands for position k + 1/2 on the phase circle. Phase j passes sampler j's data through the phase mux, clocked by buffer j + 4 (Block interfaces, "Blocks"). Phase arithmetic is modulo 8 throughout. In what follows, a word's flags are the synchronised flags that the logic acts on at one rising edge, and the word's ones are the number of ones in the data128 that stands before that edge.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk_word | in | 1 | word clock from the shift-and-load |
| rst_n | in | 1 | asynchronous reset, active low, which also holds the demultiplexer's dividers |
| data64 | in | 64 | loads from the shift-and-load, two a word, changing a quarter period after each clk_word edge |
| flag | in | 8 | sticky edge flags, flag k for an edge between samplers k and k + 1 |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 32 | register write data |
| reg_we | in | 1 | register write, taken at the rising edge |
| reg_rdata | out | 32 | contents of the register at reg_addr, combinational |
| data128 | out | 128 | received word, bit n the n-th bit received, registered at the rising edge |
| phase_sel | out | 8 | S0 to S7 of the phase mux, one-hot, or two-hot while the phase walks |
| dac_code | out | 6 | C5 to C0 of the offset DAC, code 32 for zero offset |
| ready | out | 1 | offset calibration done |
| cal_fail | out | 1 | calibration ended at code 0 or 63 |
| search_timeout | out | 1 | the last edge search timed out |
| in_burst | out | 1 | a burst is declared |
| locked | out | 1 | the edge search is in LOCKED |

flag_clr is not a port of the logic. The shift-and-load makes it from its counter.

## Flags and word

The flag synchroniser (`flag_sync`) is two flops on the rising edge. The flags are read into its first flop at the clk_word rise, and flag_clr rises four CKO cycles (32 UI) later for one CKO cycle (Block interfaces, "Counter, clk_word and flag_clr"). A flag set by an edge sampled between the read and the clear is cleared unread, and so is one set inside the blind window of the flag after flag_clr rises. Each read therefore holds the edges of the last 96 UI of the word less that window, and the model counts the span from the read to the end of the blind window as blind. Flags read at edge n reach the burst detector and the edge search after edge n + 1 and act at edge n + 2. The flag inputs have no setup check, because a flag can be set at any time. Their hold check takes the clear no earlier than three CKO cycles after the rise (Logic flow, "Constraints").

Word assembly (`word_assembly`) takes the first load of a word at the falling edge of clk_word and registers data128 = {second load, first load} at the rising edge. Bit 8s + k of a load is demux lane k in cycle s of the load, and bit n of data128 is the n-th bit received. The number of ones in data128 (0 to 128) feeds the burst detector and the offset calibration.

## Burst detector

The burst detector (`burst_detect`) declares in_burst from each word's flags and ones. A word is centred when at least one flag is set and one is clear and its flags alone have a pick, made by the phase pick below. Flags 0x18, 0x1b and 0xef are centred, while 0x11 (two opposite flags, with no centre), 0x00 and 0xff are not. The edges of one burst can spread over seven phases, because 36 ps of dual-Dirac jitter puts each edge at two positions three steps apart and the trimmed offset splits a weak burst's rising and falling edges by up to two steps more.

The run counts centred words in a row whose pick lies within one step of the pick of the first word of the run. A word whose data are one-sided (below) counts only when its flags also form a cluster, set flags within five adjacent phases with at most one clear flag between the first and the last (0x18 and 0x1b are clusters, 0x11 and 0xef are not), because idle noise leaves the data at one level and scatters flags that would otherwise build runs. A counted word farther away starts a new run of one, a word that does not count clears the run, and the run stops counting at 7. A word is quiet when it has no flag, all eight flags, or one-sided data (ones at most 16 or at least 112), because an idle line's data sit at one level even when offset noise sets a few flags. The quiet count counts quiet words in a row and stops at 15.

Outside a burst, in_burst rises on a counted word that brings the run to hold_words (4 at reset) or more, unless the word's data are one-sided. Inside a burst, it falls on the word that brings the quiet count to quiet_words (8 at reset). The edge search and the calibration see the new in_burst at the same edge at which the register takes it.

A data sampler that sits on the edges of a weak burst reads the offset rather than the data, and its words are one-sided although the line is busy. Such a word still starts a burst when the run has reached 7, its flags are three to five adjacent flags with no clear flag among them, and its pick lies within one step of data_phase + 4. data_phase is the selected phase, or the lower phase of the pair while the phase walks.

The detector also keeps the flags of the three words before the present one. The window counts each flag over these four words (0 to 4 a flag), and the window pick is the phase pick of these counts.

## Phase pick

Given a count n_k for each flag, c is the circular centroid of the flag positions k + 1/2 weighted by n_k, the angle of the sum of n_k exp(i pi (k + 1/2)/4) in steps. The pick (`phase_pick`) is round(c + 4) modulo 8 with halves rounded up. There is no pick when the sum is zero (flags 1 and 5 alone, or all eight). Flags 3 and 4 pick phase 0, flags 7 and 0 pick phase 4, and a single flag k picks k + 5, because its centre lies exactly halfway between two phases.

No angle is computed. For each flag direction j the sign of a + b/sqrt(2) tells whether the sum lies on or anticlockwise of it, with a = n(j+2) - n(j+6) and b = n(j+1) + n(j+3) - n(j+5) - n(j+7). The test is exact in integers because sqrt(2) is irrational. When a and b differ in sign it compares 2a^2 with b^2. The pick is m + 4 for the one m at which the sum lies on or anticlockwise of direction m - 1 and strictly clockwise of direction m.

The restart rule asks whether the centroid of the window implies a phase c + 4 one step or more from the held phase t (`centre_away`). It is answered by the same kind of exact test against the directions of sampler positions t - 5 and t - 3. Their sine sums reduce to p + q(1 + sqrt(2)) with integer p and q, tested as (p + q) + 2q/sqrt(2). The centre agrees with t only when it lies strictly between those two positions.

## Edge search

The edge search (`edge_search`) holds the state, the target phase and the walk position. Its transitions at each edge are listed below. The first matching row of a state takes effect, and the last row then acts on the outcome of the others. A burst start is an edge at which in_burst rises, and a burst end one at which it falls. Arming refers to the late look.

| state | condition | next state | action |
|---|---|---|---|
| IDLE | burst start, the window has a pick | WALK | target = window pick, clear search_timeout, arm |
| IDLE | burst start, no window pick | SEARCH | clear the word count and search_timeout, arm |
| SEARCH | burst end | IDLE | |
| SEARCH | fourth or later SEARCH word, the window has a pick | WALK | target = window pick |
| SEARCH | the word count reaches timeout_words | HOLD | set search_timeout |
| WALK | phase_sel holds the walk target alone | LOCKED, or IDLE after a burst end | |
| LOCKED, HOLD | burst end | IDLE | |
| LOCKED, HOLD | no flag in the word | unchanged | keep the restart and agreement marks |
| LOCKED, HOLD | no window pick, or the word is not centred | unchanged | clear both marks |
| LOCKED, HOLD | centre away from target, restart mark set | SEARCH | clear the word count and search_timeout, arm |
| LOCKED, HOLD | centre away from target | unchanged | set the restart mark |
| HOLD | centre agrees with target, agreement mark set | LOCKED | clear search_timeout, arm |
| HOLD | centre agrees with target | HOLD | set the agreement mark |
| LOCKED | centre agrees with target | LOCKED | |
| LOCKED, left in LOCKED by the rows above | a late look picks one step from target | WALK | target = late pick |

Any row that neither keeps nor sets a mark clears it. The SEARCH word count starts from one at the first word after entry and stops at 63. A pick after a restart therefore waits for four words, and the window then holds only words taken in SEARCH. A timeout_words below 4 times out before any pick. search_timeout stays set from the time-out until the next burst start, restart or agreement.

In normal operation a burst starts in IDLE with a pick, the walk carries phase_sel to it, and the search locks. Once LOCKED, a word without a flag comes from a run of identical bits and changes nothing. A restart needs the centre of the window one step or more from target in two centred words running, which may be separated by words without a flag. A flagged word that is not centred, with all eight flags set as in a payload with heavy jitter or with two opposite groups whose centroid has no direction, breaks the pair.

When SEARCH reaches timeout_words (16 at reset) without a pick, the search enters HOLD and keeps the phase it holds. HOLD leaves to LOCKED when the centre of the window agrees with target, that is when it lies less than one step from it, in two centred words running. The late look is then armed again. Two such words running with the centre away restart the search from HOLD as from LOCKED.

### Walk

The walk moves phase_sel one stage toward the walk target at each edge, whatever the state. The walk target is force_phase while force_phase_en is set, and target otherwise. The position counts half-steps from 0 to 15, an even position 2j selecting phase j alone and an odd one 2j + 1 selecting the pair j and j + 1. From a single phase the walk selects the pair toward the target, it then moves the pair one phase a word, and from the pair that holds the target it selects the target alone. Every two successive selections therefore share a phase. The walk goes the shorter way round, and upward when the target is four phases away. A move of d phases takes d + 1 words, and WALK leaves at the first edge at which phase_sel already holds the target alone.

### Late look

Once armed, the late look picks again from the flags of eight words, every eighth word for as long as the burst lasts. Each look takes the counts of the eight words before it (0 to 8 a flag), from the arming word for the first look and from the previous look's word for the others. Arming sets the counts to the arming word's flags, and each look word starts the next count in the same way. The late look is armed on a burst start, on a restart into SEARCH and on HOLD to LOCKED, and it is disarmed when in_burst falls. It keeps looking through the burst because a burst that follows another with no guard time starts no search, and a centre less than one step away starts no restart.

The late pick (`late_pick`) starts from the cluster's first flag a, the only position whose count is nonzero while the counts of its two predecessors are zero. It gives no pick when no position or more than one qualifies. The two clear predecessors hold every count within a to a + 5. With S0 the sum of n(a+j) and S1 the sum of j n(a+j) over j = 0 to 5, the pick is a + 5 + floor(S1/S0). The quotient (0 to 5) is the number of k from 1 to 5 with S1 >= k S0, and five compares replace a divider. This is round(c + 4) with halves rounded up for the linear centroid c = a + 1/2 + S1/S0 of the six positions. For counts within three adjacent positions it equals the phase pick, and over four to six positions the two can differ by one step (counts 2, 0, 1, 3 from position a give a + 6 here and a + 7 from the phase pick).

A look walks only when the search was LOCKED before the edge and the rules above keep it LOCKED, the late look has a pick, and that pick lies exactly one step from target. target then takes the late pick and the search enters WALK. A pick equal to target, two or more steps from it, or missing leaves the search as it stands, and the count still starts again.

## Offset calibration

The calibration (`offset_cal`) trims dac_code while the line is idle. A word reads high when its ones exceed 64. Each trial lasts nine words. dac_code carries the trial code for three words, and the decision is taken at the edge that ends the third from the data128 that stands then, which leaves two settle words after the code changes. The six guard words that follow carry good_code.

After reset the calibration is a six-bit successive approximation from code 32, bit 5 down to bit 0. When a trial reads high its bit is cleared, and the next lower bit is set for the next trial. good_code equals the trial code during the successive approximation, and dac_code changes only between trials. After the decision on bit 0 good_code holds the result, ready rises, and cal_fail is set if the result is 0 or 63. On an idle line ready rises 55 words after the logic leaves reset, one word to start and six trials. The successive approximation truncates, and its result is the highest code that reads low.

Once ready, and while track_en is set, the calibration tracks the offset by one LSB. Trials alternate between good_code + 1, after which good_code rises by one if the word still reads low, and good_code, after which it falls by one if the word reads high. good_code stops at 0 and 63, and tracking leaves cal_fail as it stands.

While in_burst is high, force_dac_en is set, or ready is high with track_en clear, the trial is abandoned and dac_code holds good_code, or force_dac while force_dac_en is set. The abandoned trial starts again from its first word once the line is idle. Writing CONTROL bit 1 sets good_code to 32, restarts the successive approximation from there and clears ready and cal_fail.

## PRBS checker

The checker (`prbs_check`) is self-synchronising and needs no seed. Each bit of data128 is compared with the bits 6 and 7 before it for PRBS7 (x^7 + x^6 + 1) or 28 and 31 before it for PRBS31 (x^31 + x^28 + 1), the 31 bits before the word coming from the top of the previous word. A single bit error gives three mismatches. word_errors holds the mismatches of one word (0 to 128) and error_count their sum, stopping at 65535. Both are registered, and the errors of a word are read after the edge that takes the next word. Writing CONTROL bit 2 clears error_count, and the word checked at that edge adds nothing to it. The checker runs in and out of bursts.

## Reset

rst_n resets the registers asynchronously and also holds the dividers, which keeps clk_word low while rst_n is low. After rst_n rises, clk_word first rises five CKO cycles later. The two-flop reset synchroniser (`reset_sync`) releases the rest of the logic at the second rising edge. The registers keep their reset values through that edge and first change at the falling edge after it. The first data128 is taken at the third rising edge and holds the second 128 bits received after reset. At reset phase_sel is 0x01 (phase 0), dac_code and good_code are 32, the search is in IDLE with target 0, the status outputs are low, and data128 and the error counts are zero.

## Registers

A write takes effect at the rising edge at which reg_we is high, and it writes all fields of the register. reg_rdata follows reg_addr combinationally. Bits not listed read as zero, addresses 6 to 15 read as zero, and writes to read-only registers are ignored.

| address | register | bits | field | access | reset |
|---|---|---|---|---|---|
| 0 | CONTROL | 0 | prbs31 (1 for PRBS31, 0 for PRBS7) | read-write | 0 |
| 0 | CONTROL | 1 | recalibrate, acts at the write | write, reads 0 | 0 |
| 0 | CONTROL | 2 | clear error_count, acts at the write | write, reads 0 | 0 |
| 0 | CONTROL | 3 | track_en | read-write | 1 |
| 1 | STATUS | 0 | ready | read | 0 |
| 1 | STATUS | 1 | cal_fail | read | 0 |
| 1 | STATUS | 2 | search_timeout | read | 0 |
| 1 | STATUS | 3 | in_burst | read | 0 |
| 1 | STATUS | 4 | locked | read | 0 |
| 2 | CODES | 5:0 | dac_code | read | 32 |
| 2 | CODES | 13:8 | good_code | read | 32 |
| 2 | CODES | 18:16 | target | read | 0 |
| 2 | CODES | 31:24 | phase_sel | read | 0x01 |
| 3 | ERRORS | 15:0 | error_count | read | 0 |
| 3 | ERRORS | 23:16 | word_errors | read | 0 |
| 4 | THRESHOLDS | 2:0 | hold_words | read-write | 4 |
| 4 | THRESHOLDS | 7:4 | quiet_words | read-write | 8 |
| 4 | THRESHOLDS | 13:8 | timeout_words | read-write | 16 |
| 5 | OVERRIDE | 0 | force_phase_en | read-write | 0 |
| 5 | OVERRIDE | 6:4 | force_phase | read-write | 0 |
| 5 | OVERRIDE | 8 | force_dac_en | read-write | 0 |
| 5 | OVERRIDE | 21:16 | force_dac | read-write | 32 |

A write to CONTROL that recalibrates or clears the errors must carry the wanted prbs31 and track_en as well.

## Verification

The reference's `step(flags, ones, data)` is one rising edge, given the flags standing at the edge, the ones of the word taken at it and the word itself (without a word the checker holds). `write(address, value)` before a step is a write at that edge, and `read(address)` after it gives reg_rdata. The model's closed loops use the same class.

`tests/model/test_logic.py` tests the rules of the reference (the picks, ties and wrap-around, the centre test, the late pick, the search's sequences, the calibration and the checker) and runs the RTL on Icarus word for word against it through `snorx.benches.rtl`, comparing the outputs and reg_rdata word by word. The cocotb bench in `tests/logic/` drives `snorx_logic` at the CKO cycles of the divider chain, compares each word with the reference and closes the phase and offset loops around the model's word link. It covers calibration, bursts, time-out and agreement, the late look, the walk, the checker, the registers, reset with the divider chain and the flags' read before the clear. `python3 -m snorx.benches.logic_bench [FOLDER]` runs it and prints the number of failing cases, the number of cases and the unknown output bits after reset, which the sign-off rows logic_bench, logic_cases and logic_reset judge. The planted fault logic_pick_ties_down, which rounds the pick's ties down, must fail logic_bench. Synthesis, place and route and timing of the logic are described in "Logic flow".
