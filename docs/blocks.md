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

Until a block is drawn, its wires are the kit's cparasitic and Rparasitic, at 0.2 fF and 0.1 ohm per um of an estimated length. The sign-off command does not take the Rparasitic subcircuit inside a listed cell, so wire resistance is written as the element that Rparasitic holds (`r={ohms*res_rpara} tc1=3.53m`), which simulates the same at every corner. The sampler bank is about 320 um long, and its data line is fed at the middle.
