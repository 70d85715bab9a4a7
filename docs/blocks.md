# Block interfaces

Every block of the data path is one subcircuit in `spice/`, named as its file. Ports list the signals first, then NBIAS where the block has CML tails, and the supplies last, in the order `VCC VDD VSS`. A differential pair of ports is written `XP XN`, and the positive side is high for a logic one.

## Supplies and device limits

| supply | nominal | range | use |
|---|---|---|---|
| VCC | 2.5 V | 2.375 to 2.625 V | CML data path and clock path |
| VDD | 1.2 V | 1.14 to 1.26 V | bias, offset DAC, level shifters, CMOS logic |
| VSS | 0 V | | common ground and substrate |

Every npn13G2 keeps Vce at or below 1.6 V at every corner. Every sg13_lv device keeps each terminal pair within 1.32 V, so an NMOS tail never sits directly under a node that can rise above 1.3 V, also while NBIAS is still low after power-up: the LA's and the clock buffers' tails sit under an npn13G2 cascode, and the followers of the dividers and demultiplexer have rppd loads. An npn13G2 never saturates in normal operation (base-collector forward bias at most 0.3 V), because the kit's VBIC model gives a transient result that depends on the time step once the collector charge of saturation is involved.

One bias block, `cml_bias`, sets the unit current for the whole lane. It puts VCC/3 across an rppd through an npn13G2 follower whose Vbe a 1.5 Vbe multiplier in the reference divider cancels, and mirrors the follower's current into a replica and an NMOS source follower that drives NBIAS. NBIAS is the gate of a diode-connected sg13_lv_nmos of 2 um by 0.5 um carrying the unit current, 100 uA at typ, and every CML tail in the lane is an sg13_lv_nmos of length 0.5 um on NBIAS, 2 um wide per 100 uA. The product of the unit current and any rppd load then holds its value over process and temperature to within the spread given in the design notes. NBIAS settles within 5 % of its final value by 1 ns after the supplies ramp from zero. Where a tail sits under an emitter node that can rise above 1.3 V, an rppd drop or an npn13G2 cascode keeps the NMOS drain low.

## Signal levels

| class | high | low | notes |
|---|---|---|---|
| CML | VCC - 0.05 V or above | VCC - 0.30 V or below | each side swings 250 to 400 mV, driven from resistive loads to VCC; common mode about VCC - 0.2 V |
| CMOS | VDD | VSS | sg13_lv logic levels |
| TIA | | | common mode VCC - 0.4 V, 50 ohm a side, 35 ps 20 to 80 % edges |

A CML input must accept the whole CML class, and a CML output must stay inside it with its specified load. Blocks that need a lower level inside (the clock pair of a latch) shift it with their own emitter followers.

## Blocks

| subcircuit | ports | instances | load on the outputs in the lane |
|---|---|---|---|
| cml_bias | NBIAS VCC VDD VSS | 1 | every CML tail of the lane |
| rx_term | PADP PADN INP INN VCC VSS | 1 | first LA stage |
| la | INP INN OUTP OUTN C0 C1 C2 C3 C4 C5 NBIAS VCC VDD VSS | 1 | sampler data line, eight sampler inputs |
| clk_buf | INP INN OUTP OUTN NBIAS VCC VDD VSS | 8 | one sampler, one edge flag, one phase-mux clock input |
| sampler | DP DN CKP CKN QP QN NBIAS VCC VDD VSS | 8 | two edge flags and one phase-mux data input |
| sampler_bank | DP DN CK0P CK0N ... CK7P CK7N Q0P Q0N ... Q7P Q7N NBIAS VCC VDD VSS | 1 | as sampler |
| edge_flag | AP AN BP BN CKP CKN CLR FP FN NBIAS VCC VDD VSS | 8 | one level shifter |
| phase_mux | D0P D0N ... D7P D7N CK0P CK0N ... CK7P CK7N S0 ... S7 DOP DON COP CON NBIAS VCC VDD VSS | 1 | demux8 data and clock inputs |
| div2 | CKP CKN RSTN QP QN NBIAS VCC VDD VSS | 3 | next divider and one demux stage |
| demux2 | DP DN CKP CKN EP EN LP LN NBIAS VCC VDD VSS | 7 | next stage or a level shifter |
| demux8 | DP DN CKP CKN RSTN D0P D0N ... D7P D7N CKOP CKON NBIAS VCC VDD VSS | 1 | nine level shifters |
| level_shift | INP INN OUT NBIAS VCC VDD VSS | 17 | one CMOS input (the shift-and-load) |
| shift_stage | D CKA CKN LD LDB OUT Q VDD VSS | 64 | the next stage and 10 fF of logic input and wire on Q |
| shift_lane | D SPINEA SPINEN LD LDB Q0 ... Q7 VDD VSS | 8 | as shift_stage |
| shift_load | D0 ... D7 CKO RSTN Q0 ... Q63 CLK161 CLKW FCLR VDD VSS | 1 | the logic's data64, clk_word and the eight edge flags' CLR |

The LA code C5 to C0 and the phase selects S0 to S7 are CMOS. Code 32 (C5 high, the rest low) is zero offset. The phase selects are active high and one-hot, or two-hot for one word while the phase walks.

Sampler k captures the data line at the rising edge of its clock (CKP rising through CKN) and holds it on QP QN until the next rising edge. Edge flag k takes A from sampler k and B from sampler k+1 (flag 7 takes B from sampler 0), and its clock from buffer k+7 mod 8, so it samples the XOR 85 ps after sample k. A sampled XOR of one sets the flag (FP high). The rising edge of CLR makes a short internal clear pulse, and an edge sampled after that pulse sets the flag again, so the flag is set-dominant and blind only for the window that the flag bench measures. CLR is the 1.2 V flag_clr, one 1.289 GHz cycle long.

The phase mux passes sampler j's output to DOP DON and clock buffer j+4 mod 8 to COP CON when Sj is high. It holds the eight clock inputs in natural order and does the j+4 wiring inside.

The dividers divide 10.3125 GHz by two three times, to 5.156, 2.578 and 1.289 GHz. RSTN is the 1.2 V rst_n, active low, and holds every divider in one fixed state while low. Dividers two and three toggle on the falling edge of their input clock. A demux2 stage captures D on both edges of its clock, puts the bit captured on the rising edge on E (early) and the one captured on the falling edge on L (late), and retimes L so that both outputs change together after the rising edge. demux8 holds the 1 + 2 + 4 tree with its three dividers and rewires the tree's lane order 0, 4, 2, 6, 1, 5, 3, 7 so that D0 to D7 are in time order, D0 the earliest bit. CKOP CKON is the 1.289 GHz clock, whose falling edge lies in the middle of the D0 to D7 data eye.

## Wire loads

Until a block is drawn, its wires are the kit's cparasitic and Rparasitic, at 0.2 fF and 0.1 ohm per um of an estimated length. The sign-off command does not take the Rparasitic subcircuit inside a listed cell, so wire resistance is written as the element that Rparasitic holds (`r={ohms*res_rpara} tc1=3.53m`), which simulates the same at every corner.

## Drawn sampler bank

The sampler bank is the one drawn block. `layout/sampler_bank.py` draws it with KLayout's Python module from the kit's nmos and rppd PCells and its fixed npn13G2 cell, and `make` writes `build/gds/sampler.gds` and `build/gds/sampler_bank.gds` (never committed). Its schematic holds the eight samplers with no wire loads, and every bench that holds the bank simulates the netlist that the sign-off run extracts from the GDS, with capacitance only.

The sizes and capacitances below come from the layout and its extraction in the sign-off run of `signoff/sampler_bank.toml` (checks lvs and pex, in the clean-clone runs named in the README and the datasheet).

| item | as drawn |
|---|---|
| size | 275 um by 70.1 um, eight 34 um sampler slots and a 3 um feed gap |
| order from the left end | samplers 0 7 1 6 2 5 3 4, so that each sampler is within two slots of both ring neighbours |
| data line | DP and DN side by side on Metal3 along the row, fed at the middle through the gap from Metal4 pins on the top edge (68.2 and 69.8 fF extracted) |
| clocks | CKkP and CKkN on Metal4 pins on the bottom edge under sampler k, each running straight up to its follower's base; all sixteen wires have one shape (1.46 to 1.48 fF extracted) |
| outputs | QkP and QkN on Metal4 pins on the top edge |
| rails | VCC and VSS on Metal5, 29.5 um wide each, for 26 mA at an assumed 1 mA/um; NBIAS and VDD on Metal3 through the row |
| extracted wiring | 1,254 fF in the bank, 157 fF in one sampler |

The two wires of one clock pair are 8.5 um apart, so they do not run side by side. VDD is a port of the bank with no device on it, kept so that the bank's ports stay those of the other CML blocks.


## Phase-step benches

Two benches find each sampler's sampling instant on the extracted bank from the data edge at which its decision changes. The `bank` bench of the bank's own configuration drives the bank with eight ideal 10.3125 GHz sine phases 45 degrees apart, 500 mVppd through 50 ohm a side. The `phase_step` bench of the receiver's configuration drives it through the eight clock buffers from the bench phases, with each buffer output loaded by 100 um of wire and the inputs of an edge flag and the phase mux. In both, the data line comes from 40 ohm a side (the last LA stage's load) with 30 ps edges, and each Q output carries 100 um of wire and the inputs of two edge flags and the phase mux (19 fF a side).

One transient answers for all eight samplers. Each run starts from an operating point with DC supplies, for which a series source holds every sine phase at its middle and lets it go within 5 ps. The bias and the clock buffers' cascode bias are then settled from the first cycle, and every pair of a clock buffer starts balanced, so that no HBT's self-heating (about 5 ns to settle) is left lopsided by a clock that sat high at the operating point. The first probe slot follows 0.1 ns after the release, and the transient runs at a 2 ps maximum step. Sampler k's probe is a rising data pulse half a UI wide in a slot of its own, and its decision is its Q read 0.75 UI after its clock's rising crossing at the bank's pins in the aimed cycle. The slots are 2 UI and one step apart, so every probe sees the same data before it. The first run places three probes over ±3.1 ps of the expected instant, a sampler outside them is sought in steps of 12 ps, and each later run bisects every sampler's bracket until all are 0.2 ps wide (five runs at every corner so far). The instant is the middle of the bracket, so each instant is known to ±0.1 ps and each step to ±0.2 ps.

The steps are taken in ring order, each from sampler k's instant to sampler k+1's modulo one clock period, so the step from sampler 7 to sampler 0 crosses the period. The benches print `step_min_ps`, `step_max_ps`, `step_error_ps` (the largest distance of a step from 12.12 ps) and the eight instants. A bench fails when a run fails, a clock edge does not follow the one before by one UI within 0.5 ps, a Q reads under 1 mV, a sampler never decides by 50 mV each way, the decisions change more than once across the probes, no bracket is found within 40 ps, or the search needs more than 12 runs. With `--drawn`, which the configurations pass, the benches (and the lane and blocks benches) also fail when the netlist holds the schematic bank.

## Shift-and-load

`shift_load` turns the eight level-shifted demux lanes into 64-bit loads for the logic. It is sg13_lv CMOS on VDD: eight 8-bit shift registers that capture on the falling edge of CKO, 64 load latches, a divide-by-eight Johnson counter, and clk_word and flag_clr made from the counter's state. The spines, the lane clocks, the load strobe and the wire from each lane's input delay to its first stage carry cparasitic wire estimates.

| port | direction | function |
|---|---|---|
| D0 to D7 | in | demux lanes from their level shifters. D_k carries the k-th bit of each 8-bit group and changes near the rising edge of CKO |
| CKO | in | 1.289 GHz clock from its level shifter, low while RSTN is low (demux8 holds it there) |
| RSTN | in | rst_n through its level shifter, active low |
| Q0 to Q63 | out | data64, bit n the n-th bit received |
| CLK161 | out | 161.13 MHz, rising at each load |
| CLKW | out | clk_word, 80.57 MHz, toggling at each fall of CLK161 |
| FCLR | out | flag_clr, one CKO cycle high in each clk_word period |
| VDD, VSS | supply | 1.2 V and ground |

The block is written in three cells, 1,402 transistors and one MIM capacitor in all.

| cell | file | contents | transistors |
|---|---|---|---|
| `shift_stage` | `spice/shift_stage.sp` | one flop that captures on the falling edge of CKO, its load latch and output inverter | 18 |
| `shift_lane` | `spice/shift_lane.sp` | the lane's two clock buffers and wire loads, its data delay, and eight stages in shift order | 14, and 8 stages |
| `shift_load` | `spice/shift_load.sp` | the clock splitter and spines, eight lanes, the counter, the load strobe, clk_word, flag_clr and the output buffers | 138, and 8 lanes |

Lane k is instance `xlane<k>`, its stage s is `xs<s>`, and the lane's port Q<s> carries that stage's output. The top connects lane k's Q<s> to Q(8s + k).

### Clocks

CKO drives a single inverter, as the lane's level-shifter load does. Two matched paths split it into an in-phase spine and an inverted one, an inverter pair on one side and a pass gate and an inverter on the other, and each lane buffers both spines into its own clocks, cka in phase with CKO and ckn inverted. The two lane clocks cross within about 14 ps of each other, so the pass-gate latches neither race nor float while one clock has switched and the other has not. The lane clocks lag CKO by about 285 ps at typ. Each lane's data passes three inverters (about 215 ps at typ) before the first stage, and the stage decides 65 to 80 ps before its clock crosses, so the lanes are sampled close to the falling edge of CKO and a lane may sit up to 150 ps early or late against CKO. The first two inverters of the delay drive gate loads with no output of their own, because a wide inverter driving a small one overshoots the rails.

### Shift registers and load

A stage is a master-slave pair of pass-gate latches, each a pass gate into an inverter. The master is open while CKO is high and the slave while it is low, so every stage captures at the falling edge of CKO. Lane k's bit enters stage 7 and moves down one stage each cycle. After the eighth capture of a window, stage s holds the bit of cycle s and drives Q(8s + k) through its load latch, which is the order of `snorx/measure/bit_order.py`. The input delay has an odd number of inverters, so the stages hold the complement of D and the load latch's output inverter restores it.

A load latch is a pass gate into the output inverter. The load strobe (ld and ldb) is high while CKO is low in counter state 0000, which is the half cycle after the eighth capture of a window, and closes at the rising CKO edge on which CLK161 rises. data64 therefore changes during the half cycle before CLK161 rises and then holds for eight cycles.

The latches and the shift stages store their bits on the inverter gates without feedback. A closing pass gate leaves part of its channel charge on the held node, so each held node (m, s and the load latch's node in a stage, and the master and slave of every control flop) carries a dummy pair, an nmos and a pmos with source and drain on the node, gated by the opposite clock and about half as wide as the pass gate. The dummy's channel forms as the pass gate's vanishes and takes the charge back. The master's pass gate is 0.4 um, twice the slave's, so that the dummies leave the first flop's window where it was.

### Counter, clk_word and flag_clr

Four flops clocked on the rising edge of CKO run the Johnson sequence 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001, and CLK161 is the first of them. clk_word toggles on the edge that leaves state 1111, which is the edge on which CLK161 falls, four cycles after a load. flag_clr is a flop that rises on the edge that leaves state 0000 while clk_word is high, four CKO cycles after clk_word rises, and falls one cycle later.

The state decodes are pass gates with a pull-down or pull-up rather than NAND and NOR gates, because the clock edges pump the floating node inside a series stack past the rails. Every edge of a decode hands its node from one driver to the next with no gap, since a node left floating at ground for an inverter's delay is kicked far below it. The state-0000 decode winx passes j0b while j3 is low and is pulled down while j3 is high, so j3 alone switches from one to the other. flag_clr's input passes clk_word while winx is high and has a second pull-down on j0, which takes the node as the state leaves 0000, before the pass gate lets go. The state-1111 decode tog carries 10 fF, which holds the kick of j0b's edge to about 35 mV at fast.

RSTN low holds each control flop's slave node high, so the counter rests in state 0000 and clk_word and flag_clr are low. The reset relies on CKO being low, since a high CKO would open the slave against the reset device. The reset device is of the smallest width, so its release kicks the slave little. The word boundary follows from the release:

| rising CKO edge after RSTN rises | event |
|---|---|
| 1 | a load of no data closes, CLK161 rises |
| 5 | clk_word rises |
| 9 | the load of the bits captured at the first eight falling edges closes, flag_clr rises |
| 10 | flag_clr falls |
| 13 | clk_word falls, and the logic takes that load as the lower half of its first word |
| 17 | the next load closes |
| 21 | clk_word rises, and the logic's reset synchroniser releases it; the first data128 that the logic takes, at the next rise (edge 37), holds bits 128 to 255 after reset |

### Shift-and-load bench

The `shift_load` bench (`python3 -m snorx.benches.shift_load`) drives the block alone as the lane would. Each input comes from a B source's PWL with 50 ps 10 to 90 % edges, through 550 ohm (the on-resistance of the level shifter's output inverter at typ) into 20 fF of wire. A B source is used because its pwl() sets no breakpoints, where the same corners on a V source cut the time step a dozen times a cycle and triple the run's cost. Lane k's bits change after each rising edge of CKO by the lane's skew, -150, 107, -64, 21, 150, -107, 64 and -21 ps for lanes 0 to 7. Each Q carries 8 fF, CLK161 and CLKW 10 fF each, and FCLR 40 fF (eight flag inputs and 300 um).

The main run releases RSTN at 0.5 ns, starts CKO with a rising edge at 0.8 ns and sends PRBS7 (x^7 + x^6 + 1 from all ones) from the first cycle, bit n on lane n mod 8 in cycle n div 8. The four loads that follow (256 bits) are read halfway between each load's closing and the next, and compared with the bits sent in the project's order. The transient has a 20 ps maximum step.

Setup and hold are taken at the first flop's pins: its data is the lane's delayed input (`xdut.xlane<k>.data`, after the three inverters) and its clock is the lane's cka (`xdut.xlane<k>.cka`), each at VDD/2. The flop's own requirement is found at the corner on the same netlist. A probe run places one probe in every lane at each of four edges two cycles apart, setup with D rising and with D falling, and hold with D rising and with D falling, the eight lanes at eight offsets. A probe passes when the flop's output (`xdut.xlane<k>.out7`) is within 20 % of the right rail a quarter cycle after the capture, because a capture inside the flop's window leaves the output between the rails and the next stages would turn that into either bit. The first run spans 400 ps, and each of two more runs places eight probes inside the bracket that the runs before left, so the last bracket is under 1 ps wide. A requirement is the middle of the offsets measured for the last failing and the first passing probe. Near the boundary a probe can fail a picosecond above one that passes, because a lane clock's delay moves a little with the data in the other lanes, and a zone of disagreement up to 3 ps wide is taken whole into the bracket. A wider one fails the bench.

In the main run every capture of every lane has a setup side, the last data crossing before the middle of the flop's window, and a hold side, the first crossing after it. The setup margin is the time from that crossing to the capture less the required setup for the crossing's direction, and the hold margin is the time from the capture to the next crossing less the required hold. A margin of zero puts a data edge at the edge of the window in which the flop still decides cleanly. The bench prints the worst of each over the 32 captures of all eight lanes.

| figure | meaning |
|---|---|
| `errors`, `bits` | bits of the four loads that differ from those sent, and the bits compared |
| `setup_margin_ps`, `hold_margin_ps` | worst first-stage margins, as above |
| `setup_rise_ps`, `setup_fall_ps`, `hold_rise_ps`, `hold_fall_ps` | the first flop's required setup and hold for rising and falling data at the flop |
| `requirement_bracket_ps` | half-width of the widest final bracket |
| `flag_clr_delay_cycles` | least time from a clk_word rise to the next flag_clr rise, in CKO cycles, at the outputs |
| `flag_clr_width_ps` | the flag_clr pulse width farthest from one CKO cycle |
| `flag_clr_count_errors` | clk_word periods with other than one flag_clr pulse |
| `clkw_from_load_ps` | least time from a CLK161 rise to the next clk_word edge |
| `data64_setup_ps`, `data64_hold_ps` | least time from the last change of any Q to a clk_word edge, and from that edge to the next change |
| `terminal_max_v` | largest voltage between two terminals of one transistor at any level of the block, from the release of RSTN to the end of the main run |
| `power_w` | mean VDD power over the three load periods after the first, informative |

The terminal check expands the block from the netlist that signoff supplies, through every lane and stage instance, and saves every net that a transistor touches under its ngspice name (`xdut.xlane3.xs5.m`). It judges every sg13_lv transistor against the 1.32 V rule, which at fast (VDD = 1.26 V) leaves 60 mV past the rails.

The bench exits non-zero when the netlist lacks a cell that an instance names, an instance connects a different number of nets than its cell has ports, a transistor has other than four terminals, a run reports an ngspice error or lacks a vector, a lane clock does not fall once per capture, a probe run leaves no failing or no passing probe, the probes disagree over more than 3 ps, or a clk_word period holds no whole flag_clr pulse. It prints the largest terminal voltage's transistor and terminals, and the CPU seconds of its ngspice runs, on standard error.

The figures below come from `signoff sim signoff/snorx.toml shift_load --corner CORNER -j 1`, one run a corner on the schematic. The CPU time is that of the bench's four ngspice runs, as it reports it. It varies by up to 40 % between runs of the same deck on the shared machine, and each run spends about 2 s building the circuit before its transient.

| figure | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| errors, of bits compared | 0 of 256 | 0 of 256 | 0 of 256 | 0 of 256 |
| setup and hold margin (ps) | 223.8, 234.2 | 187.1, 262.5 | 191.0, 260.1 | 233.8, 230.6 |
| required setup, rising and falling data (ps) | 77.7, 66.4 | 128.4, 100.2 | 128.5, 99.8 | 51.3, 46.9 |
| required hold, rising and falling data (ps) | -72.2, -68.0 | -117.3, -108.5 | -117.5, -111.1 | -49.8, -44.9 |
| flag_clr after clk_word rises (CKO cycles), and its width (ps) | 4.046, 781.2 | 4.048, 780.6 | 4.041, 787.8 | 4.037, 773.8 |
| clk_word edge after the load (ps) | 3040.0 | 3026.2 | 3033.7 | 3054.7 |
| data64 setup and hold at clk_word's edges (ps) | 3347.4, 2763.4 | 3241.1, 2769.5 | 3231.1, 2767.2 | 3403.6, 2740.4 |
| largest terminal voltage (V) | 1.265 | 1.196 | 1.221 | 1.311 |
| VDD power (mW) | 2.44 | 2.19 | 2.17 | 2.74 |
| ngspice CPU time (s) | 83.0 | 82.3 | 84.0 | 114.6 |

At fast the largest terminal voltage is on the slave pass gates of the lanes, between the master inverter's output, which its input's edge drives about 50 mV past a rail, and the held slave node on the other side.
