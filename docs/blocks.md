# Block interfaces

Every block of the data path is one subcircuit in `spice/`, named as its file. Ports list the signals first, then NBIAS where the block has CML tails, and the supplies last, in the order `VCC VDD VSS`. A differential pair of ports is written `XP XN`, and the positive side is high for a logic one.

## Supplies and device limits

| supply | nominal | range | use |
|---|---|---|---|
| VCC | 2.5 V | 2.375 to 2.625 V | CML data path and clock path |
| VDD | 1.2 V | 1.14 to 1.26 V | bias, offset DAC, level shifters, CMOS logic |
| VSS | 0 V | | common ground and substrate |

Every npn13G2 keeps Vce at or below 1.6 V at every corner. Every sg13_lv device keeps each terminal pair within 1.32 V, so an NMOS tail never sits directly under a node that can rise above 1.3 V. An npn13G2 never saturates in normal operation (base-collector forward bias at most 0.3 V), because the kit's VBIC model gives a transient result that depends on the time step once the collector charge of saturation is involved.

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

The LA code C5 to C0 and the phase selects S0 to S7 are CMOS. Code 32 (C5 high, the rest low) is zero offset. The phase selects are active high and one-hot, or two-hot for one word while the phase walks.

Sampler k captures the data line at the rising edge of its clock (CKP rising through CKN) and holds it on QP QN until the next rising edge. Edge flag k takes A from sampler k and B from sampler k+1 (flag 7 takes B from sampler 0), and its clock from buffer k+7 mod 8, so it samples the XOR 85 ps after sample k. A sampled XOR of one sets the flag (FP high). The rising edge of CLR makes a short internal clear pulse, and an edge sampled after that pulse sets the flag again, so the flag is set-dominant and blind only for the window that the flag bench measures. CLR is the 1.2 V flag_clr, one 1.289 GHz cycle long.

The phase mux passes sampler j's output to DOP DON and clock buffer j+4 mod 8 to COP CON when Sj is high. It holds the eight clock inputs in natural order and does the j+4 wiring inside.

The dividers divide 10.3125 GHz by two three times, to 5.156, 2.578 and 1.289 GHz. RSTN is the 1.2 V rst_n, active low, and holds every divider in one fixed state while low. Dividers two and three toggle on the falling edge of their input clock. A demux2 stage captures D on both edges of its clock, puts the bit captured on the rising edge on E (early) and the one captured on the falling edge on L (late), and retimes L so that both outputs change together after the rising edge. demux8 holds the 1 + 2 + 4 tree with its three dividers and rewires the tree's lane order 0, 4, 2, 6, 1, 5, 3, 7 so that D0 to D7 are in time order, D0 the earliest bit. CKOP CKON is the 1.289 GHz clock, whose falling edge lies in the middle of the D0 to D7 data eye.

## Wire loads

Until a block is drawn, its wires are the kit's cparasitic and Rparasitic, at 0.2 fF and 0.1 ohm per um of an estimated length. The sign-off command does not take the Rparasitic subcircuit inside a listed cell, so wire resistance is written as the element that Rparasitic holds (`r={ohms*res_rpara} tc1=3.53m`), which simulates the same at every corner.

## Drawn sampler bank

The sampler bank is the one drawn block. `layout/sampler_bank.py` draws it with KLayout's Python module from the kit's nmos and rppd PCells and its fixed npn13G2 cell, and `make` writes `build/gds/sampler.gds` and `build/gds/sampler_bank.gds` (never committed). Its schematic holds the eight samplers with no wire loads, and every bench that holds the bank simulates the netlist that the sign-off run extracts from the GDS, with capacitance only.

The sizes and capacitances below come from the layout and its extraction in the sign-off run of `signoff/sampler_bank.toml` (checks lvs and pex, clean-clone run of the README).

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

One transient answers for all eight samplers. Sampler k's probe is a rising data pulse half a UI wide in a slot of its own, and its decision is its Q read 0.75 UI after its clock's rising crossing at the bank's pins in the aimed cycle. The slots are 2 UI and one step apart, so every probe sees the same data before it. The first run places three probes over ±12 ps of the expected instant, and each later run bisects every sampler's bracket until all are 0.2 ps wide (seven runs at every corner so far). The instant is the middle of the bracket, so each instant is known to ±0.1 ps and each step to ±0.2 ps.

The steps are taken in ring order, each from sampler k's instant to sampler k+1's modulo one clock period, so the step from sampler 7 to sampler 0 crosses the period. The benches print `step_min_ps`, `step_max_ps`, `step_error_ps` (the largest distance of a step from 12.12 ps) and the eight instants. A bench fails when a run fails, a clock edge does not follow the one before by one UI within 0.5 ps, a Q reads under 1 mV, a sampler never decides by 50 mV each way, the decisions change more than once across the probes, no bracket is found within 40 ps, or the search needs more than 12 runs. With `--drawn`, which the configurations pass, the benches (and the lane and blocks benches) also fail when the netlist holds the schematic bank.
