# Design notes

Each entry is a failure met while bringing up the lane, with its cause, its fix and the figures that showed it. Figures come from schematic runs at typ unless a corner is named. Where an entry names no bench, its figures come from hand decks. Hand decks are block testbenches and single runs made by hand during design. They are not kept in the repository, so their figures are design history rather than results. Results are in the datasheet and the README, each with the run that made it.

## Simulator

### Transient results that move with the time step

A CML pair driven hard enough to saturate gave an output edge whose time moved by about 27 ps for every picosecond of maximum time step (143 ps at 2 ps, 124 ps at 0.25 ps, typ). The same pair with lighter loads, out of saturation, moved by less than 0.01 ps. The kit's npn13G2 is VBIC, and its stored charge in saturation is integrated poorly by ngspice. Every HBT is therefore kept out of saturation (base-collector forward bias of 0.3 V at most) at the largest input, and every block is checked at two time steps when its timing matters.

### Transient that fails at its first step

With npn13G2 in the circuit, a transient whose print step is below about 2 ps stops at the initial time point with "Timestep too small", at any maximum step. Every bench uses a print step of 5 ps and sets the resolution with the maximum step instead (`tran 5p STOP 0 1p`).

### Breakpoints of the bench phases

Eight trapezoidal phases put sixteen breakpoints in every UI, and ngspice cut its time step at each one. The first 400 ps of the lane took 1,102 time points with trapezoidal phases and 414 with sine phases of the same frequency, amplitude and timing, so the bench phases are sines. With the KLU solver the trapezoidal version also stopped with "Timestep too small" at the first edge of phase 5, while the sine version runs under KLU, which is 1.4 times faster than the default solver on this lane.

### Node names that differ only in case

The sampler bank's internal clock net `ck0p` was the same net as its port `CK0P`, because ngspice node names are not case-sensitive. Internal nets are named `clk0p` and so on.

### Conditional device lost in the sign-off netlist

The first limiting-amplifier stage chose between an rsil top resistor and a wire with `.if (rtop > 0)`. The sign-off command copies a cell's elements out of such a block, so both were placed, and the zero-length rsil stopped the run. Every stage now has its rsil top resistor, the third one 2 ohm.

### Singular-matrix warnings inside a gmin stepping that completes

The blocks bench's steps deck printed "Warning: singular matrix" between the start and the completion of dynamic gmin stepping under KLU, and the run was then sound, but the warning failed it. A hand operating point of the same deck printed no warning, so the warning follows the path of the search. `snorx.benches.spice.trouble` now drops singular-matrix lines that lie inside a gmin or source stepping that completes. Any other trouble line, and a singular matrix outside such a stepping or in one that fails, still fails the run.

### Every DC analysis solves its operating point from scratch

The offset bench first swept the input once per code, 64 DC analyses of 301 points. ngspice starts each DC analysis from its junction initialisation whatever the last solution was, and at slow with mismatch that start needs about 1,000 Newton iterations of dynamic gmin stepping, so the run took over a minute at typ and far longer at slow. Node sets, `noopiter`, `itl1` and code bits stepped from B-sources inside one nested sweep did not help. The bench now nests the sweeps with the input inside and bit 0 outside, so each analysis covers two codes, over a 4 mV window that follows the null from pair to pair. A mismatch sample costs about 35 CPU s at slow.

### Singular-matrix warnings at the start of each operating point

The second 20-sample offset run at slow failed in 17 of 20 samples on singular-matrix warnings, 2 to 52 a sample, each from the first Newton attempt of a DC analysis before gmin stepping took over. `.option itl2=200` cleared one sample and `noopiter` halved the count. The offset decks now set `.option rshunt=1e10`, which removed all 52 warnings of the worst sample and moved the 64 input-referred offsets of another sample by at most 0.05 uV.

## Channel

### Lane run dominated by the channel ladder

The first channel ladder modelled 80 mm of trace in 352 sections with five skin and five dielectric branches each, about 8,000 lines a side. The behavioural lane then took 240 s of CPU for its first 4.5 ns, against 30 s with a lumped stand-in for the channel. The channel is now 25 mm of package and board trace with a larger skin coefficient, still 3 dB down at 5.16 GHz, in 83 sections with four branches of each kind (1,600 lines a side). Its pulse stays within 5 % of the peak of the FFT of S21 and its AC response within 0.5 dB to 10 GHz, as the channel tests require.

### Channel model that was not causal

With R = Rdc + Rs·sqrt(f) and G = ω·C·tanδ taken as real, and L and C constant, the line is not causal, and the FFT pulse grew a precursor of about 100 ps that no ladder can follow (10 % of peak apart). The skin term now carries an equal internal reactance, Rs·sqrt(f)·(1 + j), and C falls slowly with frequency, C·(f/5 GHz)^-ν with ν = (2/π)·atan(tanδ), so that G(f) keeps its form. The pulse error then fell to under 3 %.

## Front end

### Follower-fed limiting stages over the Vce limit

A differential pair fed from emitter followers, with its collector load at VCC, sees a Vce of about 2·Vbe + 0.1 V, 1.75 to 1.9 V, against the npn13G2 limit of 1.6 V. The three stages are therefore coupled collector to base, and an rsil top resistor sets each stage's high level so that the next pair's base-collector forward bias stays at 0.29 V or less at 600 mVppd.

### Limiting stage gain and DAC range

At Nx = 2 a stage gave 4.6 dB, because the kit's emitter resistance (28.5/Nx ohm) and its high-injection knee (2.25 mA per Nx) took most of the gain. Nx of 8 to 10 at lower current density with higher loads gives 10 to 11 dB a stage. The same higher transconductance cut the first DAC's range to ±31 mV, so its unit current was raised from 0.25 to 0.3 of a tail unit.

### NMOS tails under high emitter nodes

The LA's emitter nodes sit at 1.1 to 1.6 V in operation. An rppd of 93 to 140 ohm between each pair and its NMOS tail kept the drains under 0.88 V, but only while the tail carried current. Until NBIAS rises no current flows, and each emitter node follows its bases up to about a leakage Vbe under them, so the tails of the second and third stages stood at 1.77 V at fast during a 200 ps ramp of both supplies and at 2.15 V with VCC up alone (hand transient of the LA, bias and termination). Each tail now has an npn13G2 cascode between its rppd and its NMOS, with its base at 0.54 VCC from one divider in the LA. The divider's caps split the supply ramp at about its ratio, so the base needs no settling after power-up. With NBIAS low the NMOS drain rises only to a leakage Vbe under the cascode base (0.99 V at fast with VCC first), and the cascode takes the rest (Vce 1.42 V at most). In operation the drains sit at 0.37 to 0.50 V, against the bias replica's 0.68 V, and lost about 7 % of their current, so the tails now take 26, 26 and 39 units where 24, 24 and 36 did before. The rppd in each tail is 25 to 40 ohm and brings the emitter node down to about the cascode base (forward bias 0.24 V at most, stage 1 at slow_cold, hand DC runs of the LA alone, schematic).

### LA gain under the plan at slow (open)

The bias holds each stage's I·R flat over temperature, so each stage's small-signal gain, I·R/2VT less its degeneration, falls as 1/T. Slow and slow_cold differ only in temperature (100 and 0 °C) and gave 16.4 and 31.6 with the same tail current (blocks bench, c05975d). The earlier reading of this note, that the slow corner's lower unit current was the cause, was wrong: the unit current is lower at slow_cold too.

Three designs were tried by hand, each at the four corners, on the LA alone (termination, LA, DAC at code 32 and bias, 80 fF on each output, supplies DC). The figures are the mid-band gain at 1 GHz, the −3 dB bandwidth and the largest base-collector forward bias of the first, second and third pairs with 600 mVppd at the pads at fast, where it is largest (schematic):

| design | gain typ / slow / slow_cold / fast | bandwidth at slow, slow_cold (GHz) | largest forward bias (V), pairs 1, 2, 3 |
|---|---|---|---|
| as built (c05975d) | 36.8 / 16.6 / 32.2 / 62.7 | 10.2, 9.6 | 0.16, 0.22, 0.25 |
| stages 1 and 2 at Nx = 16 | 51.8 / 22.3 / – / – | 7.3, – | – |
| stages 1 and 2 loads 1.3 times higher | 61.1 / 28.3 / – / – | 8.0, – | – |
| stages 1 and 2 at 1.375 times the tail current, tops rebalanced | 54.4 / 25.0 / 46.6 / 92.8 | 9.9, 9.3 | 0.37, 0.24, 0.22 |
| stage 2 at 7.2 mA, stage 1 load 60 ohm | 68.8 / 32.0 / 59.5 / 116.1 | 8.4, 7.9 | 0.31, 0.45, 0.16 |
| stage 2 at 6 mA and 62 ohm, tops rebalanced | 60.3 / 27.9 / 52.7 / 101.3 | 8.2, 7.7 | 0.24, 0.32, 0.26 |
| cascoded tails, stage 1 at Nx = 12 (built) | 43.3 / 18.8 / 37.1 / 74.6 | 9.95, 9.4 | 0.14, 0.26, 0.25 |

A stage's gain is its swing over 2VT less its degeneration, so 30 dB from three stages at 100 °C needs swings of about 300 mV in every stage, or more in the first two while the data line keeps its swing. The level plan cannot hold them: from the TIA's common mode down to the data line each pair's base-collector forward bias must stay under 0.3 V, and the designs that reach 28 to 32 at slow put the second pair at 0.30 to 0.46 V at fast. Higher loads reach the gain only below the 8 GHz bandwidth of the plan. A PTAT share of the tails would add swing at 100 °C only. With the data line's swing held, it would have to raise stages 1 and 2 by 1.33 times each between 27 and 100 °C, where a PTAT current rises 1.24 times, and the second pair would still pass 0.3 V. It was not built. The LA gain stays under the plan at slow (la_gain in `signoff/pending`). 40 mVppd still reaches the samplers limited at slow (40 mVppd times 18.8 is 750 mVppd against the data line's 540 mVppd), and the eye-width row is met there.

### Eye after a strong packet's long run

The la_eye bench judges the eye-width row after a 600 mVppd packet of 16 PRBS7 bits and a run of 32 zeros, followed with no guard time by the 40 mVppd packet, 16 bits of 1010 and then PRBS7. The window opens at the first PRBS7 bit. A run of zeros closes the eye more than a run of ones of the same length (0.530 against 0.735 UI at slow after 48 bits, hand runs), because the weak PRBS7 opens with lone ones among zeros. Longer runs close it further. Eye width at slow over 20-bit windows of the weak packet, counted from its first bit, after runs of zeros (hand transients at a 2 ps maximum step, schematic, the LA as built at cb3194d, code 32):

| weak bits | no strong packet | 32 | 48 | 64 | 48, channel shorted |
|---|---|---|---|---|---|
| 16 to 35 | 0.897 | 0.641 | 0.530 | 0.426 | 0.895 |
| 36 to 55 | 0.909 | 0.722 | 0.643 | 0.573 | 0.908 |
| 56 to 75 | 0.943 | 0.820 | 0.768 | 0.725 | 0.937 |
| 76 to 95 | 0.932 | 0.835 | 0.795 | 0.760 | 0.953 |
| 96 to 115 | 0.943 | 0.865 | 0.865 | 0.844 | 0.967 |

With the channel shorted the eye keeps 0.895 UI after 48 zeros, so most of the closure comes from the channel's skin-effect tail rather than from the first stage's self-heating. An FFT of the channel's S21 shows its step response still 3.6 % short of its final value 16 bits after the step, 2.5 % after 32 and 2.0 % after 48, so 16 bits after the strong packet's last edge about 21 mV of it is still missing, against the weak packet's ±40 mV, both open-circuit at the TIA. The first stage's self-heating adds the rest. After 64 ones at slow, without the channel, the LA's output pulses were 0.915 and 1.084 UI at the weak preamble's start, 0.969 and 1.030 with self-heating switched off in the first pair alone, and 1.002 and 0.998 with it off in all three (hand transients, LA alone). The first pair is therefore Nx = 12 where it was 8 (thermal resistance 1,213 against 1,747 K/W), which gave 0.930 and 1.068 UI. Nx = 16 in the first pair stopped that transient at 6.2 ns with "Timestep too small" at the DAC's cascode and cost about 3 GHz of the LA's bandwidth with the second pair at Nx = 16 too (hand AC runs at typ and slow), so it was not taken. The bench's maximum step went from 2 to 3 ps for the longer stimulus, with the eye within 0.002 UI of the 1 and 2 ps runs at slow (la_eye deck by hand, schematic). With the bench's 32-bit run the eye reads 0.671 UI at slow and 0.680 at slow_cold (la_eye, `signoff sim`, first stage at Nx = 12). After 48 zeros it read 0.574 and 0.587 UI, under the row's 0.6 UI. A receiver that must hold 0.6 UI after runs of 48 bits or more needs low-frequency equalisation of the channel's tail, which is not built (pending row eye_after_long_run).

### Self-heating lowers the LA's low-frequency gain

The blocks bench's `.noise` run, 0.96 mV off balance at the pads, read a gain from the pads to the LA output of 31.8 at 1 MHz, 39.4 at 100 MHz, 40.1 at 316 MHz and 37.6 at 3.16 GHz, while the DC sweep's slope at the null is 52.8 (typ). The VBIC self-heating network follows below some tens of MHz, so the DC transfer is not the one that data sees, and referring the output noise through the 1 MHz gain would overstate the input noise by a quarter. The output noise is referred through the run's largest (mid-band) gain, which gives 131 uV rms at the LA input at typ. The offset and the LSB still come from the DC sweeps.

### LA stages that fit as one real pole

The three stages' step responses at typ (4, 40 and 600 mVppd at the pads, loaded as in the lane) fit the model's second-order stage best with the damping at its upper bound, that is as one real pole of 26.0, 28.4 and 27.2 GHz with no delay. The gains are 3.49, 3.29 and 3.81, v_sat 283, 261 and 312 mV, with 1.4 to 1.9 % rms of the swing left. The fitted input offsets (-1.8, -4.3 and -6.9 mV) come from the thermal state that the held input leaves at t = 0, so they are printed beside each stage and not passed to the model.

### Sampler bank with no DC operating point

The first return-loss deck loaded the LA with the sampler bank and its clock buffers, with the bench phases held at one instant. Its operating point failed after 80 s of gmin and source stepping, with NaN in the VBIC self-heating, because eight latches in hold with balanced data and 16 more CML latches give Newton no single solution. The return-loss and offset decks load the LA with nothing beyond its own third stage. The samplers' base current (a few uA on 38 ohm) moves the input-referred offset by microvolts and the pad impedance not at all. The la_eye bench, a transient from zero, carries the bank and its clock buffers.

### Null window lost at the end codes

The first 20-sample offset run at slow failed in 16 of 20 samples because the output kept one sign across the search window. Each pair's window was centred on the previous pair's null with a 16 mV margin, but the input-referred step grows toward the end codes (about 5 mV a code near 0 and 63 against 3.7 mV near 32), so code 63 fell more than 16 mV away. The margin is now 32 mV.

### DAC step larger than designed at slow

The offset DAC was designed for an LSB of about 1.3 mV and at least ±40 mV of range, and first gave 2.76 to 3.14 mV steps and about ±65 mV at slow. Its steps rose smoothly from the middle codes to both ends. A fit of A·atanh(x·u) + B·u to the offset against the code u matches every code within 0.075 mV rms at typ and 0.14 mV at slow, so the first stage's tanh at large imbalance caused it: the DAC's full scale was 0.8 of the first stage's tail. Unit mismatch at the major carries pulled the smallest step down to 1.41 mV in the slow samples but set none of the largest. Full scale is now half the tail, which holds the end steps to 1.29 times the middle ones, and the units are 1.52 um by 1 um, three times the area of a 0.5 um unit of the same current, which nearly halves the carry error. Offset bench, schematic (`signoff sim`, the slow corners with their 20 fixed-seed samples, typ and fast nominal):

| corner | range (±mV) | step, smallest and largest (mV) | codes not rising | raw (mV) | trimmed (mV) |
|---|---|---|---|---|---|
| slow | 44.6 to 46.6 | 0.967, 1.874 | 0 | 0.47 to 13.86 (sigma 6.64) | 1.335 at most |
| slow_cold | 36.4 to 38.2 | 0.763, 1.565 | 0 | 0.37 to 9.65 (sigma 4.86) | 1.066 at most |
| typ | 38.4 | 1.118, 1.475 | 0 | 0.052 | 0.052 |
| fast | 34.8 | 1.008, 1.351 | 0 | 0.042 | 0.042 |

The range and the step scale with absolute temperature, as unit and tail come from the same NBIAS, and so do the offsets that the DAC cancels (a pair's offset sigma goes as n·VT + Ic·re). ±40 mV is therefore set at 100 °C and ±29 mV (±40 mV scaled by 273/373) at the 0 °C corners, and the range is six times the raw sigma or more at both slow corners. Three unit sizes were tried before the last one: 0.86 um by 0.5 um gave ±44.3 mV and a largest step of 1.997 mV in one sample (too little margin at the carries), 0.8 um by 0.5 um gave ±40.8 mV, and with the first stage at Nx = 12 the range of the first fell to ±40.2 mV.

At code 0 no unit current flowed in the sn cascode, so sn floated to 1.48 V at fast and the steering switches stood over 1.32 V. One unit now bleeds sn and another sp, which keeps code 32 at zero and holds sn a Vbe under the cascode base (1.21 V at fast). Two 50 kohm rhigh bleeds do the same while NBIAS is low.

### Offset bench that nulls every code in one sweep

The offset bench restarted an operating point at nearly every code, about 0.4 s each, which set its time. It now sweeps the code in one DC analysis, with the code bits ramped between codes so that each point starts from the last, once at zero input and once with a high-gain loop that drives the input to the output's null. It fails when the loop leaves more than 1 mV at the LA output. Against the old window search it agrees within 13 uV on nominal and mismatch samples, with the same trimmed codes, and it costs 226 to 273 CPU s for 20 samples at the slow corners against 466 before (same machine load). It also judges every sg13_lv device of the LA, the DAC and the bias for its largest terminal pair, and every npn13G2 for its Vce, at each code at zero input and at the null: the largest were 1.264 V (the bias replica's drain to bulk) and 1.308 V (the DAC cascode at code 0, slow_cold).

### Trimmed offset bounded by one LSB (open)

In sample 18 at slow the raw offset at code 32 is +0.009 mV, the first trial reads high and clears bit 5, so the search can reach at most code 31, whose residual is -2.26 mV (one step of 2.27 mV). The successive approximation truncates, so the trimmed offset is bounded by one LSB and not by half of one. With the largest step at slow, 1.87 mV, this meets the 5 mV limit with room. A final comparison between the last code and the one above it would halve the bound, and is not built.

## Bias

### Bandgap that sat at a low-current point

The first cml_bias was a fractional (Banba) bandgap with an error amplifier on its two branch nodes. Its DC operating point settled with both diodes nearly off (branch node 0.52 V at typ), where both branches are plain resistors and the amplifier sees no error. An amplifier tail from two branch currents plus a 100 uA rppd floor and a start-up device that pulls the core's PMOS gate down moved it to the intended point at typ, slow, slow_cold and fast (hand DC runs). The amplifier's loads sat near 0.55 V against branch drains at 0.7 to 0.8 V, which left 1 to 5 mV between the branch nodes, 2 to 10 % of the 54 mV ΔVbe. Longer devices made the core's gate node 7 pF and too slow for power-up. The bandgap was later replaced by the loop-free reference below.

### NBIAS must settle within a nanosecond of power-up

Every tail in the lane hangs on NBIAS, about 2,000 unit devices or some 20 pF of gate, and the lane's strong packet arrives 1 ns after the supplies start. A 100 uA diode cannot charge that node in time, and a slow loop driving a large PMOS gate took 10 ns and rang (hand transient, 2,000 unit loads). Sixty unit diodes fed from a 2 mA PMOS diode, with a 30 mA boost until a sense device tripped near 0.5 V, reached 73 to 110 uA a unit by 1 ns but still carried the bandgap's ring.

### Bias ring replaced by a loop-free reference

The bandgap loop overshot at power-up and rang with a period of about 3 ns. With 2,000 unit loads at 0.8 V drain the unit current read 73 uA at 1 ns and 148 uA at 2 ns and settled at 107.5 uA only after 5 to 7 ns (hand transient, typ). The start-up device pulled the core's gate to 0.26 V, which drove the core to about four times its current, and the amplifier then slewed the gate back at well under 100 uA. Eight start-up and compensation changes either started late, kept an overshoot near 40 %, fell into a limit cycle or settled only after 7 ns, and none settled within 3 ns. The bias now has no loop. An npn13G2 follower puts VCC/3 across a 500 ohm emitter rppd (a 1.5 Vbe multiplier in the divider cancels its Vbe), its collector current is mirrored from VCC through a PMOS cascode into a replica of forty unit diodes under an NMOS follower, and an NMOS source follower copies the replica's gate onto NBIAS. Unit current in uA from a hand transient with 2,000 unit loads, supplies ramped from zero in 200 ps, uic:

| corner | 0.5 ns | 1 ns | 2 ns | 5 ns | peak | final | last outside ±5 % |
|---|---|---|---|---|---|---|---|
| typ | 57.2 | 104.5 | 100.4 | 101.0 | 106.3 | 101.0 | 0.89 ns |
| slow | 20.2 | 89.1 | 87.3 | 88.1 | 89.7 | 88.3 | 0.85 ns |
| slow_cold | 28.1 | 88.0 | 84.7 | 85.4 | 88.2 | 85.5 | 0.73 ns |
| fast | 99.5 | 118.8 | 115.5 | 115.9 | 126.1 | 115.9 | 0.89 ns |

With 1,000 and 2,500 unit loads the current is within 5 % by 0.94 ns at every corner. Twelve other loop-free variants were tried. They failed on a slow-slewing PMOS gate, a mirror or cascode in triode, a comparator boost that tripped too early or too late, a replica gate over 1.32 V at slow_cold, an overshoot of 30 % or more, or settling after 1.4 ns at slow.

### Unit current times rppd over corners

With the bandgap, the unit current times a 2 um by 1.44 um rppd moved -7.5 % to +6.8 % over the corners (hand DC runs). With the loop-free reference it first moved -11.6 % to +11.1 %, because the reference follows VCC (±5 %) and the mirror chain's drain voltages add as much again. The cascode gate was moved from VDD to 0.8 VDD, and the divider top, the multiplier's lower arm and the emitter resistor are built from short contact-heavy rppd units whose corner spread differs from that of the long ones. Against a latch load (2 um by 0.97 um) the product now moves -6.0 % at slow, -8.6 % at slow_cold and +6.1 % at fast. The slow_cold figure is outside ±7 % and is not fixed. Note that the compensation relies on the kit's corner model of the rppd contact resistance.

### Operating limits of the bias block

Settled, at every corner, the largest sg13_lv terminal pair is 1.263 V (slow_cold), every npn13G2 Vce lies between 0.70 and 1.22 V and the largest base-collector forward bias is 0.087 V (hand transients to 6 ns). During the supply ramp the PMOS cascode sees up to 1.53 V from drain to source for 80 to 100 ps at every corner, before the replica gate has risen. This is over the 1.32 V limit and is not fixed. The power-up bench now judges it with the rest of the lane ("Power-up with either supply first"). The block draws about 23 mW at typ against about 10 mW for the bandgap.

## Clocks and latches

### Clock buffer tail

The clock buffer's emitter node sits at 1.13 to 1.68 V over the corners and the clock's peaks, too high for an NMOS drain, and input followers would push Vce over 1.6 V. The first buffer therefore had an rppd tail under its pair, so its current and the clock swing followed the bench phases' common mode and VCC. The buffer now has an npn13G2 cascode (Nx = 3) over a 7.4 mA NBIAS tail, with its base at 0.58 VCC from an rppd divider held by a 150 fF cap_cmim. The swing bench (`python3 -m snorx.benches.swing`, loop-free bias) reads a clock swing at sampler 0's clock pins of 500 mVppd at typ, 345 at slow, 371 at slow_cold and 583 at fast.

### Sampler faster than its clock-to-Q window

With a 3.5 mA slave the sampler's clock-to-Q was 8 ps, under the 15 ps floor. The slave was cut to 0.7 mA and the master to 1.5 mA, which gives 21.6 to 23.4 ps and saves power.

### Latch swing and forward bias over corners (open)

With each block mirroring its tails from its own rppd on VDD, latch swings moved -20 % to +18 % over the corners, while the window between the CML class's 250 mV floor and the 0.3 V base-collector limit is only about ±9 % wide. demux2 reached 0.40 V of forward bias at fast and div2 0.35 V, and the swing fell to 225 mV at slow and 210 mV at slow_cold. Every CML tail now hangs on NBIAS from spice/cml_bias.sp at 2 um by 0.5 um per 100 uA. Three attempts are recorded and none meets both limits. With the shared bandgap bias the settled forward bias (window 8 to 10.5 ns) was 0.355 V at typ and 0.395 V at fast, and the cells differed by up to 18 % at one corner because each had its own load. With the loads re-sized for about 278 mV at typ the swings lay within 2 % of each other at a corner and moved -11 % to +9 % over the corners, with 0.362 V at typ, 0.409 V at fast and 244.9 mV at slow_cold (edge flag excluded). With the loop-free bias the swing bench (window 3 to 5.5 ns) reads:

| corner | smallest swing (mV) | smallest without the edge flag (mV) | largest swing (mV) | largest forward bias (V) |
|---|---|---|---|---|
| typ | 181.8 (edge flag FP) | 256.3 (sampler 0 slave) | 266.1 (divider 3 master) | 0.338 (sampler 0 master data pair) |
| slow | 152.5 (edge flag FP) | 210.3 (phase mux) | 244.2 (divider 3 master) | 0.286 |
| slow_cold | 163.1 (edge flag FP) | 226.2 (divider 1 slave) | 240.2 (divider 3 master) | 0.293 |
| fast | 198.0 (edge flag FP) | 277.6 (sampler 0 slave) | 285.4 (phase mux) | 0.382 (sampler 0 master data pair) |

The sampler master's data pair takes the data line's high level on its base while its collector sits at the master's low level, so its forward bias is the master's common drop plus its swing less 15 mV. Moving common drop between master and slave gains about 10 mV at most, and the master hold pair stays above 0.3 V. While the excess of forward bias over the swing is 50 to 80 mV, a 250 mV floor at every corner and 0.3 V at typ cannot both be met. The edge flag's loads are sized for 200 mV to hold its own forward bias, so its output is under the floor at every corner. Unmet: the forward bias is 0.338 V at typ and 0.382 V at fast, and the smallest swing is under 250 mV at slow and slow_cold. The rows latch_swing_min, latch_swing_max and latch_vbc_max stand in signoff/pending with these figures.

### Forward bias in excess of the swing at a clock toggle

At a clock crossing both outputs of a demux2 latch dip together by 70 to 90 mV and then overshoot VCC by up to 30 mV (swing bench deck, typ, demux stage 1 early master). The clock pair's collectors swing 220 mV and their common emitter dips with the crossing, so each toggle draws charge from the loads and returns it. The settled excess of forward bias over the swing is about 60 mV at typ and 70 mV at fast, and a 1 ps maximum step gives the same peaks as 2 ps (0.384 against 0.386 V). A 50 uA bleed on both collector nodes of every demux2 clock pair raised the swing from 264 to 284 mV and the forward bias from 0.386 to 0.408 V, so the excess stayed at about 0.12 V and the bleed was not kept. Not fixed.

### Level shifter too slow

The first level shifter had a 120 uA tail and two inverters and took 172 to 221 ps at typ, because an sg13_lv fanout-of-four delay in this kit is about 64 ps. It now has a 0.7 mA tail and one output inverter, with crossed pair inputs for polarity, and a 75 fF cap_cmim across the upper divider resistor so that edges reach the pair's gates at nearly full swing. Its PMOS mirror was doubled to 16 um because the 8 um diode dropped 0.75 V at VDD = 1.14 V and left the pair in triode at the slow corner. Delay is now 69 to 88 ps at typ and at most 118 ps at slow.

### Long flag wires

With the samplers in natural order along the data line, the wires from sampler 0 to flag 7 and from buffer 7 to flag 0 were about 300 um, and sampler 0's clock-to-Q grew to 27 to 34 ps. The bank places the samplers in the order 0 7 1 6 2 5 3 4 from the left end, so every sampler is within 80 um of both ring neighbours.

## Edge flag

### Every edge flag sets when flag_clr falls at the slow corner

In the lane at slow (ss, wcs, VCC 2.375 V, VDD 1.14 V, 100 °C), all eight flags read cleared while flag_clr was high and all eight read set within 0.5 ns after it fell, so the lane had no edge centre and stopped. The sticky stage steered its tail with a three-input emitter-coupled OR of the master output mp, the flag output FP and a reference from a VCC divider. At slow the cleared FP spanned 2.151 to 2.231 V and mp's no-edge level reached 2.286 V against a reference of 2.211 to 2.226 V, so one flag with equal inputs set 0.25 ns after flag_clr fell. The flag now decides differentially throughout. The held master output passes to an edge pulse only while the flag's clock is high, and the pulse drives an edge pair that steers the sticky stage's tail through a cascode into FN on an edge and into the cross-coupled hold pair otherwise. The one-flag bench (`python3 -m snorx.benches.flag`) gives no false set, missed set, lost hold or failed clear at typ, slow, slow_cold and fast, and the smallest distance of a decision node from its threshold is 88.8, 61.7, 71.6 and 109.9 mV. A lane run at slow with this flag is not recorded here.

### Edge flag that lost or gained its state

In the first flag, when CLR fell, the clear switch's NMOS drain floated up to 1.68 V and the held state collapsed, which a 150 uA rppd bleed and a clear switch driven one inverter later held. A cleared flag then drifted toward set, because the sticky stage's threshold reference was kicked by about 70 mV each clock, which a 216 fF cap_cmim and Nx = 2 devices stopped. Both fixes went with the single-ended stage. In the differential flag the clear switch's drain floated again and is held by a trickle from NBIAS (see the bleed entry below), and the switch drives are NANDs that overlap at both ends of the clear pulse.

### Flags blind for the whole of flag_clr

The clear steered the flag's tail to a clear branch for as long as CLR was high, so every edge sampled during the 776 ps of flag_clr was lost, 8 of every 128 UI. The flag is now set-dominant. Only the rising edge of CLR makes a clear pulse (three inverters and a NAND), and the clear branch is a second edge pair whose edge side still sets the flag, so an edge sampled after the pulse survives the rest of flag_clr. The one-flag bench measures the blind window, from the rise of flag_clr to the sample time after which every edge leaves the flag set, as 212 ps at typ, 309 ps at slow, 333 ps at slow_cold and 139 ps at fast. Near the end of the pulse the outcome is not monotonic, because the edge pulse ends while both switches share the tail, so the window runs to the last lost edge. The blocks bench measures the window at its corner and passes it to the model as t_blind.

### Edges between the read and the clear counted by the model

The flags are read by the synchroniser at the clk_word rise, and flag_clr rises four CKO cycles (3.10 ns, 32 UI) later, so an edge sampled in between sets a flag that the clear removes before the next read. The model blinded only the measured window after flag_clr, because the delay t_flag_clr was never set, and the cocotb harness cleared the flags at cycle 0, so both counted about a quarter of every word that the circuit loses. The model's flags now set nothing from the read to flag_clr plus the measured window, with the delay taken as the shift-and-load is designed (its own bench measures 4.04 to 4.05 cycles at every corner), which gives a blind span of 3,242 to 3,436 ps over the corners (clean-clone CI run on d02420b). The harness clears at cycle 4 and sets a word's flags after the clear, and `CornerParams.nominal()` carries the same span with a 200 ps window.

### Clear pulse too weak to clear

In the first pulse generator the pulse inverter drove the switch NAND, the NOR and a delay inverter together, and the pulse reached only 0.68 V for about 100 ps at typ. The flag stayed set through every flag_clr (one failed clear and 36 false sets in the first typ run). The NAND and the inverters were resized so that the pulse reaches the rail.

### Tail left open at the end of the clear pulse

The flag and clear switches were first driven by skewed inverters meant to overlap. The switches' sources sit near 0.4 V, so a switch conducts only above about 0.85 V of gate, and at the end of the pulse both were off for about 30 ps. The tail's drain fell to 0.1 V, and when the flag switch closed the surge brought the held clear state to 39 mV from its threshold (typ). The two drives are now NANDs that each wait for the other switch to be on before turning their own off, and the held state then stays 164 mV or more from the threshold through the same clear.

### Clear switch only half on at slow

At slow the three-stage pulse ends before the clear drive has fully risen, so the clear gate peaks at 0.86 V, the run gate falls only to 0.64 V and the tail's drain drops to 75 mV while both switches share the current. The flag is still cleared at every corner, and the held state stays 61.7 mV or more from its threshold at slow. Five delay stages kept the run switch off for 260 ps at slow, but the blind window grew past 470 ps and a delay-stage output reached 1.355 V at fast, so three stages were kept.

### Bleed on the clear pair acted as a standing clear

A 120 uA bleed on the clear pair's emitters flowed through the pair into FP whenever the flag was not being cleared. It enlarged the cleared swing, and the hold pair and the clear cascode reached 0.35 V of forward bias at typ and 0.395 V at fast. Without it the clear switch's drain floated up to 1.5 to 1.8 V, 1.79 V from its gate at fast. A 50 uA trickle from NBIAS now holds that node near 1.0 V at a cost of about 12 mV on FP.

### Flag latch swings over the forward-bias limit

On the shared bias the flag's master swung 316 mV at typ and 352 mV at fast, and its data pair reached 0.38 V of forward bias at fast. The XOR, master and edge-pulse loads were cut to about 240 mV of swing and the flag's loads to 200 mV, and the largest forward bias in the flag is now 0.291 V at fast.

### CMOS nodes kicked beyond the supplies

The switch drives kicked each other through their gate capacitance, and the stack node of the run NAND, whose inputs both rest low, drifted to -0.2 V. At fast (VDD 1.26 V) a terminal pair reached 1.45 V against the 1.32 V limit, and each fix moved the worst pair to the next node. Slower pull-ups in the two drives, a weak keeper on the stack node, cap_cmim of 20 fF on the run gate and 10 fF on the clear gate, and resized delay stages bring the worst pair to 1.319 V at fast (one-flag deck by hand with the sign-off models).

### Edge sampled at the end of the clear pulse set weakly

The one-flag bench first sampled its edge inside flag_clr 3.5 UI after the rise, which at slow is the end of the clear pulse itself. The flag set, but one UI later it stood only 53 mV from its threshold. The case now samples 5.5 UI after the rise, and the blind-window sweep covers the end of the pulse.

### Blind-window sweep that read uncleared trials as surviving edges

With the switch-gate capacitors added, the clear drive rose more slowly, and flag_clr stayed low only about 100 ps between sweep trials. At slow_cold the delay chain had not re-armed the pulse NAND by the next rise, so no clear pulse was made after the first trial and every later edge read as surviving (a false window of 6 ps at slow_cold and 30 ps at typ). The sweep now leaves flag_clr low about 390 ps between trials, and it fails unless the flag reads cleared at some time inside every trial's pulse.

### One-flag operating point under KLU

With `.option klu` the one-flag deck's operating point stopped in a singular matrix at the level shifter and recovered only through gmin stepping, which the bench treats as a failure. The deck uses the default solver.

## Crossed corners

Each block's shortest bench was run once outside CI at corners that cross the locked ones (`make crossed`, configuration `benches/crossed.toml`, schematic): slow_cold, fast devices and passives hot at low supplies (ff, bcs, 100 °C, VCC 2.375 V, VDD 1.14 V), slow transistors with fast passives (ss, hbt wcs, res and cap bcs, 27 °C, nominal supplies) and the reverse (ff, hbt bcs, res and cap wcs).

| bench | slow_cold | fast, hot, low supply | slow transistors, fast passives | fast transistors, slow passives |
|---|---|---|---|---|
| rl, smallest return loss (dB) | 12.00 | 13.74 | 13.30 | 12.10 |
| flag, false, missed, lost and failed checks | 0 | 0 | 0 | 0 |
| flag, smallest margin (mV) | 71.6 | 97.8 | 99.4 | 107.9 |
| flag, blind window (ps) | 333 | 164 | 321 | 127 |
| offset, nominal devices, trimmed (mV) and code | 0.11, 32 | 0.12, 32 | 0.12, 32 | 0.09, 32 |
| offset, DAC range (mV) and largest step (mV) | ±49.1, 2.01 | ±69.8, 3.23 | ±56.3, 2.30 | ±56.0, 2.56 |
| swing, smallest and largest latch swing (mV) | 163, 240 | 161, 247 | 161, 241 | 200, 292 |
| swing, largest base-collector forward bias (V) | 0.293 | 0.315 | 0.294 | 0.382 |

The return loss, the edge flag and the calibration work at every crossing. The latch window fails there as it fails at the locked corners (see "Latch swing and forward bias over corners"): the edge flag's output stays under 250 mV everywhere, and the forward bias passes 0.3 V with fast transistors, most with slow passives (0.382 V), where the latch swings are also the largest (292 mV). The cause of that larger swing was not traced. No block failed in a way that the locked corners do not already show, so no crossed corner is kept as a row; the latch rows stay open in `signoff/pending`.

## Sampler bank

The bank is drawn by `layout/sampler_bank.py` from the kit's PCells and its fixed npn13G2 cell. The first six entries below are DRC and LVS failures of the first drawings, found by the sign-off run's checks on the built GDS. The last two come from the phase-step and walk benches.

### Substrate implant gap between HBT cells

The npn13G2 cells of `sg13g2_pr.gds` placed at a 7.0 um pitch leave 0.30 um between their pSD rings, under the 0.31 um of rule pSD.b. The pSD is drawn across the gap between neighbouring transistors of a row.

### Via pads under the minimum metal area

A one-via pad of 0.3 by 0.3 um inside a via stack has 0.09 um2 of Metal2 or Metal3, under the 0.144 um2 of rules M2.d and M3.d. Inner pads are grown upright to 0.16 um2.

### Wide Metal5 rails

Metal5 wider than 30 um must be slotted (Slt.c.M5). The VCC and VSS rails are 29.5 um wide, which carries the bank's 26 mA at the 1 mA/um that the script assumes for every metal. That density is the script's assumption and has not been checked against the kit's process specification.

### Substrate tie without its implant at the ends of the bank

A substrate tie whose Activ ran to the sampler's edge had no pSD around it at the two ends of the bank (pSD.c1). The Activ stops 0.15 um inside each cell edge, which leaves 0.3 um between abutted samplers, above the 0.21 um of Act.b.

### Tail NMOS fingers that could not take a via

The nmos PCell draws each finger's gate as its own poly stripe, and its 0.16 um source and drain stripes are too narrow for Via1. The gates are joined by a poly bar contacted beside the device, and the stripes are joined on Metal1. The extracted tail is six 5 um devices in parallel, which LVS merges into the schematic's 30 um.

### Fixed HBT cell with an uncontacted substrate ring

In the fixed npn13G2 cell the emitter is on Metal2, the collector and base on Metal1, and the substrate ring carries no contacts, so the transistor's fourth terminal floated in LVS. A contacted ptap strip under each VSS bar ties the substrate, and LVS then finds every transistor's substrate on VSS.

### Search that stopped on a half-regenerated sample

The phase-step bench's first search (`signoff sim signoff/snorx.toml phase_step --corner slow_cold`, bank extracted) failed when a probe edge fell inside sampler 6's metastable window: Q had regenerated to 42 mV at the read time, under the 50 mV that a decision required. The sign of a partly regenerated Q still tells which side the edge fell on, so the search now takes the sign of any Q above 1 mV, and asks instead that every sampler give a decision of at least 50 mV each way somewhere in its search, which a dead or stuck sampler can't.

### Clock buffers that start late

After the supplies ramp from zero, the clock buffers reach their swing slowly. The figures below come from development runs of the phase-step bench at slow and of the walk bench at typ and slow (`signoff sim`, schematic bank without wire loads), with the walk's own reads of the raw files. Each buffer's cascode base (vcas) charges its 150 fF cap_cmim through the 50 uA divider, about 13 kohm, and is still rising at 5 ns (1.09 V at 3 ns and 1.23 V at 5.5 ns at typ). At slow the clock at the bank's pins was 13 mVppd until 1.5 ns, 140 mVppd at 2.5 ns and 237 mVppd at 3 ns, and its crossing still moved by 0.6 ps between 2.3 and 5 ns. The clocks have 80 % of their swing at 3 ns at typ and 70 % at slow, and 90 % only at 3.5 and 4.1 ns. In the first walk run, whose checks started at 1.8 ns, flag 2 read set at slow while its samples never differed. The phase-step bench now waits 3 ns before its first probe and refuses any clock edge that does not follow the one before by one UI within 0.5 ps, and the walk bench starts its checks at 3.0 ns. The lane's flag_clr and weak preamble fall near 3 ns, so the lane reads its slow-corner flags with about 70 % of the clock swing, which may be why its transistor flags ({3, 4, 5}) differ from the model's ({3, 4}) at slow; that was not checked. The 144 bits that the lane row judges begin 4.1 ns after power-up. In the product the clock path runs continuously, so the late start matters only at power-up, and the cascode base's time constant is left as drawn (open). The phase-step benches have since started from an operating point, which settles the cascode bias before the first probe (see "CPU cuts that keep every figure").

## Shift-and-load

The figures in this section come from development runs of the shift-and-load bench (`python3 -m snorx.benches.shift_load` on hand-made corner headers, and `signoff sim signoff/snorx.toml shift_load`).

### Bench cost from source breakpoints

With the inputs written as PWL voltage sources, every corner of every edge was a breakpoint, and the main transient cost 214 CPU s at typ. The same waveforms from behavioural sources with pwl() carry no breakpoints, so the time step follows the circuit, and the main run fell to about a third of that.

### Clocked stacks pumped past the rails

In C2MOS stages and in NAND and NOR gates with a clock input, the node inside the series stack floats, and the clock edges pumped it to 1.46 V and -0.24 V. Pass-gate latches fed by two clock phases matched within about 12 ps, and pass-gate state decodes, replaced them, which brought the largest terminal voltage to 1.29 V at typ.

### Load latch that wrote the old word back

A load pass gate with a weak keeper, opened by a strobe that ran past the slave's transparent half, wrote the old word back into the floating stage outputs. It was replaced by a latch whose strobe only ever passes a driven stage output.

### Sampling late in the eye

The clock tree from CKO to the stages takes about 280 ps against a half cycle of 388 ps, so an early lane failed hold. Five inverters (about 210 ps) in each lane's data path bring the sampling instant back to the fall of CKO.

### Setup search that contradicted itself

A capture inside the setup window leaves a non-regenerating latch at its switching point, and the stages after it then made either bit. The probes now judge the first flop's own output, and they sit two cycles apart so that each starts from a settled flop.

### Decode too slow at ss

The clock-word decode node first settled in 500 ps at slow, which gave 64 errors, and it was buffered. Later, decode pass gates cut to 0.2 um gave 31 errors and a 450 ps flag_clr at slow, and at slow_cold no whole flag_clr pulse. They are now 0.6 to 1 um and the control flops' pass gates 0.4 um.

### Terminal voltage over the rule at fast

The first netlist gave 1.352 V across one device's terminals at fast against the 1.32 V rule (bench shift_load, fast). A hand run of the same deck at a 5 ps maximum step gave 1.354 V, and with gear integration 1.350 V, so the excursions were the circuit's and not integration ringing. Nearly every node went 30 to 90 mV past a rail, for four reasons. A closing pass gate left its channel charge on the held node, which moved the stages' and the control flops' held nodes by 60 to 80 mV. The wide inverters of the data delay drove small ones and overshot by 50 to 70 mV. The decode nodes winx, fcd and tog were left floating or weakly held for an inverter's delay at one edge and were kicked 70 to 90 mV. The release of the 0.3 um reset devices left the control slaves 47 mV above VDD until the first clock. Each held node now carries a dummy pair gated by the opposite clock, the data delay is three inverters with gate loads, winx and fcd pass their node from one driver to the next with no gap, tog carries 10 fF, and the reset devices are 0.15 um. The bench then gave 1.311 V at fast and 1.265 V at typ, and a hand run at a 5 ps maximum step 1.314 V at fast, which leaves about 6 mV.

### Fixes that were tried and dropped

These were measured on one lane driven by ideal spines at fast (hand runs), except the decode capacitors, which were measured in the bench at slow. Static latches with a clocked keeper held the stored nodes within 20 to 30 mV, but the keeper's lightly loaded output overshot by 70 mV. An unclocked weak keeper (L = 0.5 um) left 49 mV. Dummies of NMOS alone drove the high-held nodes 91 mV above VDD. Slower lane clock buffers cut the kick only from 65 to 59 mV. In the data delay, long-channel inverters (L = 0.35 um) overshot by 185 mV, and inverters loaded with MIM capacitors held the overshoot to 30 mV but added 21 ps of delay at slow, which would have cost setup margin. 10 fF on winx and fcd made fcd rise about 290 ps late at slow, the flag_clr flop missed it, and the bench found no whole flag_clr pulse.

### Dummies that slowed the first flop

With the dummies and 0.2 um master pass gates, the first flop's required setup for rising data at slow grew from 146.8 to 169.0 ps, and the slow setup margin fell from 182.7 to 165.6 ps. The master pass gate is now 0.4 um and the delay's gate loads 2.25 um, which leaves every corner's smaller margin at or above its earlier value.

### Bench cost over its minute

The block grew from 993 to 1,402 transistors with the dummies, and the bench took 83, 82, 84 and 115 CPU s at typ, slow, slow_cold and fast, one run after another, against 67 to 80 s before. The same fast netlist took 80 s in another run, so the figure moves by up to 40 % on the shared machine. Building the circuit takes about 2.2 s a run, so one deck for the four runs with alter and reset would save about 7 s, and it was not done (open, with the bench budgets).

## Lane

### Power-up with either supply first

The power-up bench (`python3 -m snorx.benches.power_up`) starts the whole lane from zero four ways: VCC first with VDD 3 ns later, VDD first with VCC 3 ns later, both in 200 ps, and both over 6 ns. It judges every sg13_lv device by its largest terminal pair, and every npn13G2 by its collector-emitter voltage and its reverse base-emitter voltage, over the whole run. Its first runs (`signoff sim` at the four corners during the design, schematic blocks with the bank extracted) found, beside the LA tails above:

| block | devices | stress (V) | cause | fix |
|---|---|---|---|---|
| demux2, div2 | clock and reset followers' NMOS sinks | 1.70 to 2.16 drain to source, standing while only VCC is up | the follower emitter sits a Vbe under VCC with no sink current | rppd loads to VSS, 0.45 mA at typ |
| div2 | xqrk, the reset cascode | Vce 1.61 to 1.71 standing in reset, 1.8 to 2.1 at 0.2 ns | rst_y sits at VCC in reset, over a base at 0.6 VCC whose divider lags the ramp | base at 0.7 VCC, divider caps split at that ratio |
| offset_dac | xqp, xqn | Vce 2.04 to 2.30 at 0.2 ns | the cascode base's 55 fF to VSS lags the ramp | a 175 fF cap from the base to VCC |
| offset_dac | xmbn and the sn steering switches | 1.40 to 1.56 with VCC first | with NBIAS low no unit holds sn down | 50 kohm rhigh bleeds on sn and sp |
| clk_buf | xqc, the cascode | Vce 1.61 to 1.92 for 1 to 2 ns | vcas charges 150 fF through about 13 kohm | a 207 fF cap from vcas to VCC |
| phase_mux | cascodes | Vce 1.60 to 1.78 at each supply edge | the 50 uA divider lags the ramp | divider caps split at its ratio |
| cml_bias | xpc, xpo, xmf, xmo | 1.38 to 1.79 at the supply edges, xpo 1.38 standing at fast with VCC alone | the mirror and replica settle after the ramp | not fixed |
| level_shift | xm3, xm4 | gate to bulk 1.32 to 1.44 at each supply edge | the follower-fed gates move with VCC before the tail settles | not fixed |
| edge_flag | output inverters | 1.336 at fast, VDD first, at the VCC edge | kick through the level shifter | not fixed |

With these fixes the clean-clone CI run on 84f2fa8 read, over the four sequences, a largest sg13_lv terminal pair of 1.680, 1.799, 1.748 and 1.613 V at typ, slow, slow_cold and fast, all in the bias block at a supply edge, and a largest npn13G2 Vce of 1.615, 1.499, 1.601 and 1.662 V, all in the dividers' reset cascode when rst_n is released or VCC rises. No rating is passed once the supplies and rst_n have settled, but with VCC up alone the bias block's PMOS mirror stands at 1.38 V at fast, so VDD must come up no later than VCC. The reset cascode's emitter must sit between VCC − 1.6 V and 1.32 V in reset, a 0.3 V window at fast, and its base at 0.69 VCC puts the standing figures inside it (Vce 1.49 V and switch drain 1.14 V in reset at fast, slow ramp of the same run). When the switch turns on, the emitter falls before the level shift's current pulls the collector down, which leaves the 40 ps peaks. Reverse base-emitter voltage reached 0.458 V at most, against BVEBO of 1.0 V. The bench costs about 9 to 10 CPU minutes a corner (the slow ramp alone three of them), against a few planned.

### Lane operating point that does not converge

With every block on transistors, the lane's operating point failed in gmin stepping, source stepping and ngspice's transient fallback, also with node sets on the edge flags' clear inverters and looser tolerances. Eight samplers and eight sticky flags fed from a balanced idle input leave many balanced latches, and the self-heating nodes of the HBTs reported NaN during the iterations. The lane now powers up from zero with `uic`. VCC and VDD ramp up in 200 ps, every bench source sits on the supply node that it follows, so it ramps with it, and rst_n is released at 0.6 ns, well inside the 1 ns of idle.

### Block runs that started on a ringing bias

The blocks bench's first transient deck powered up from zero like the lane. With the bandgap bias NBIAS rang for about 7 ns (0.27 V at 0.2 ns, 0.80 V at 2.3 ns, 0.65 V at 4.1 ns), the LA outputs' common mode moved by up to 160 mV with it, and no stage fit came under 2.5 % rms (hand deck, 16 ns at 1 ps maximum step, typ). The steps deck was then started from its operating point with DC supplies. That point failed at the slow and fast corners (singular matrices in the bank's holding latches before and during gmin stepping, and at fast every stepping method failed; blocks bench, `signoff sim signoff/snorx.toml blocks`). With the loop-free bias settling within 1 ns the steps deck powers up from zero with `uic` like the lane and holds its input until its first step at 2 ns, and the blocks bench then runs at typ, slow and fast.

### No operating point with the LA balanced and the bank attached

With the LA's input at zero the sampler bank's holding latches sit balanced, and the operating point failed in every stepping method and then hung in ngspice's transient fallback, with KLU and with the default solver. The same deck without the bank converged at once. The steps deck holds its input at -40 mVppd (open circuit) until the first step, with node sets on every Q and on the LA output, and converges in dynamic gmin stepping under KLU. The `.noise` run is taken 2 mV off balance (open circuit) with the phases held low so that every master tracks.

### Lane transient aborted while the bias was still rising

The first lane run at typ on the logic's codes stopped at 2.558 ns with "Timestep too small" at the first LA stage's input pair, after singular-matrix warnings at the uic start. VCC current rose from 66 mA at 0.1 ns to 279 mA at 2.5 ns, and the LA output swing grew from 285 to 415 mV during the strong packet, so the CML tails were still rising when the packets arrived. Starting the lane from an operating point instead failed in gmin and source stepping with singular matrices in the edge flags. The loop-free bias settles within the lane's 1 ns of idle, and the typ and fast lanes on it ran through.

### Lane at two maximum steps

The lane on the logic's codes was run at typ with a 1 ps and a 2 ps maximum step (trapezoidal integration, the bias of the first lane on the logic's codes). The 152 decoded bits were identical, and the eye at the sampler input agreed within 0.04 ps in width and 0.09 % in height, inside the 1 ps and 2 % allowed. The 2 ps run cost more CPU, about 1,667 s against about 1,400 s for the transient, because it needed more iterations a time point, so the lane keeps 1 ps. The whole bench cost about 26 CPU minutes a corner against the 6 planned. With the drawn bank extracted in place of the schematic bank and its 0.2 to 0.5 ohm wire resistances, the lane at typ cost 723 CPU s; whether the removed femtosecond time constants of those wires caused the saving was not checked.

### Level shifter's self-heating node driven to NaN at slow

On the loop-free bias the lane at slow stopped at 2.558 ns and at slow_cold at 7.02 ns with "Timestep too small" at the input follower of flag 7's level shifter, after ngspice reported that the temperature limiting function received NaN (`signoff sim signoff/snorx.toml lane --corner slow,slow_cold`, trapezoidal integration, KLU). Nothing in the saved waveforms moved at that time. The same deck cut to 3.2 ns ran through with the default solver (257 CPU s) and with KLU and gear integration (191 CPU s), and failed again with KLU, trapezoidal integration and reltol 2e-3 (hand runs of the slow run's deck). With gear the whole lane then carried the weak packet with no error at slow and slow_cold, but at fast it had not finished after 43 CPU minutes, where the trapezoidal run takes about 22 (`signoff sim signoff/snorx.toml lane`). A rerun with gear after a failed trapezoidal run gave the weak packet with no error at slow and slow_cold in a clean-clone `make test` run, but sign-off voided those runs, because the bench's output carried the first run's ngspice error. The lane now chooses its integration from the corner's process: gear at the ss corners, trapezoidal elsewhere.

### Replay that found no whole word in the payload

The logic's PRBS7 checker takes the history of a word's first bits from the top of the previous data128 word, so a judged word needs its own 128 bits, the 7 bits before it, up to 7 more to reach a cycle boundary inside the payload, and the whole previous word in the stimulus. The 96-bit payload held no such word at any of the 16 word boundaries, and the lane decodes only 48 bits ahead of the payload. The payload was lengthened to 144 bits of the same PRBS7, so the lane compares the specification's 96 bits and the 48 that follow them, and the replay places one word of zero cycles (the word registers' reset value, which reads no checker error) ahead of the first decoded cycle. The typ lane bench then took 997 CPU seconds against 723 before (`signoff sim signoff/snorx.toml lane --corner typ`); its simulated time grew by 29 %, and the rest of the increase was not traced on the shared machine.

## Run time

The figures in this section come from hand runs of the lane decks that the clean-clone run on 6b4dcd3 wrote at each corner (the same codes and cells, schematic blocks with the bank extracted), with `rusage all` added, on the shared 8-core machine with six to eight runs at once, unless another run is named. A bit is one of the transient's 211 UI.

### Where the lane's CPU goes

At a 1 ps maximum step the lane transient at typ cost about 5 CPU s a bit, and nearly every time point sat at the maximum step. In ngspice's own account of a 6 ns cut of the typ deck at 2 ps, the lane has 14,832 circuit equations and needs 4.4 Newton iterations a time point, and 75 % of the analysis goes into loading the devices (755 npn13G2 with self-heating, 541 sg13_lv MOS and 479 rppd on the r3_cmc model), 13 % into factoring and 3 % into solving. The two 83-section channel ladders take 6 %: the same cut with a 1 mohm resistor in place of each line took 149 CPU s against 159. A rational macromodel of the channel can therefore save at most that share, and it was not built. The step and the iterations a time point set the cost.

### Lane step and the two-step check

| corner | integration | maximum step | TIA source | time points | iterations | CPU s | CPU s a bit | flags against 1 ps | eye width, height against 1 ps |
|---|---|---:|---|---:|---:|---:|---:|---|---|
| typ | trapezoidal | 2 ps | PWL | 10,883 | 50,826 | 589 | 2.8 | same | -0.04 ps, -0.07 % |
| typ | trapezoidal | 3 ps | PWL | 7,510 | 38,759 | 460 | 2.2 | same | -0.07 ps, -0.20 % |
| typ | trapezoidal | 4 ps | PWL | 5,912 | 32,668 | 387 | 1.8 | same | -0.11 ps, -0.41 % |
| typ | trapezoidal | 3 ps | B source, the bench's own run | 6,893 | | 432 | 2.0 | same | -0.09 ps, -0.26 % |
| slow | gear | 2 ps | B source | 10,262 | 40,657 | 466 | 2.2 | same | -0.04 ps, -0.33 % |
| slow | gear | 3 ps | B source | 6,867 | 30,189 | 336 | 1.6 | same | -0.09 ps, -0.86 % |
| slow | gear | 4 ps | B source | 5,174 | 24,736 | 327 | 1.5 | flag 3 clear | -0.08 ps, -1.02 % |
| slow_cold | gear | 2 ps | B source | 10,262 | 55,368 | 597 | 2.8 | flag 3 clear | -0.08 ps, -0.21 % |
| slow_cold | gear | 3 ps | B source | 6,867 | 39,449 | 423 | 2.0 | flag 3 clear | -0.15 ps, -0.43 % |
| slow_cold | gear | 4 ps | B source | 5,173 | 31,848 | 408 | 1.9 | flag 3 clear | -0.13 ps, -0.51 % |
| fast | trapezoidal | 2 ps | B source | 10,276 | 57,306 | 605 | 2.9 | same | -0.04 ps, -0.02 % |
| fast | trapezoidal | 4 ps | B source | 5,211 | 34,063 | 442 | 2.1 | same | -0.19 ps, -0.34 % |

Every run decoded the 144 payload bits with no error, and every eye stays within 0.2 ps and 1.1 % of the 1 ps run's, inside the 1 ps and 2 % allowed. At slow_cold the preamble's edges fall within about a picosecond of sampling instant 4, so flag 3 set at 1 ps and read clear at every coarser step; at slow it read clear only at 4 ps. At 4.5, 5, 6 and 8 ps (typ, trapezoidal and gear) the transient stopped between 0.68 and 4.3 ns with "Timestep too small" at the input follower of flag 7's level shifter, the device of "Level shifter's self-heating node driven to NaN at slow".

In most of these runs the raw stream of D0 to D7 moved by one to four UI against the 1 ps run, with no bit error; at 2 ps it was the same at typ and at fast. The divider chain leaves reset on whichever edge of the mux clock its release meets, and the release is slow beside a UI, so numerical noise picks the edge. The word boundary moves with it, and with the boundary the replayed word count and the checker's errors before the payload (2 and 70 at typ at 1 ps, 1 and 35 at 3 and 4 ps), which their rows bound only from below; the replayed words read no error in every run.

Three changes were tried for a CPU second a bit, each on the typ cut at 4 ps where not stated:

1. A coarser step, with the table above. The cost falls more slowly than the step, because the iterations a time point rise from 4.7 at 2 ps to 5.5 at 4 ps, and the step cannot pass 4 ps.
2. No breakpoints in the TIA source. Each of its 200 or so transitions set two breakpoints, after each of which ngspice restarts the step from a tenth. A B source's `pwl(time, ...)` sets none, and the cut took 1,597 time points against 1,808 and 106 CPU s against 111.
3. Solver and integration options. Gear took 114 CPU s, reltol 2e-3 113, abstol 1e-9 with vntol 1e-5 115, device bypass 119, against 106 with the B source alone. Each left about five iterations a time point.

The lane and the walk now run at a 3 ps maximum step with the B source, the best cost that keeps the decoded bits, the eye and the flags of the 1 ps run at every corner but slow_cold's flag 3. The lane transient costs 1.4 to 2.1 CPU s a bit (1.66 at typ and 1.41 at slow in the after run of make bench-times, 2.05 at typ beside six other runs), short of one, so bench_budgets stays open with that figure.

### Two bank builds at once

With both bank faults in the sampler bank's configuration, sign-off built the two patched copies' GDS at the same time, and one build stopped in the kit's pycell library with "No such file or directory: '/tmp/bondpad_code_pre.py'" (clean-clone CI run on f353872, fault bank_clocks_swapped, so the run failed). The library preprocesses each pcell module into a fixed file name in the temporary folder and removes it after loading, so two builds remove each other's files. The layout script now gives the library a temporary folder of its own for each build. Three builds started together then finished, and each gave the same bank, cell by cell and layer by layer, as a build alone.

### Bench run times before and after

`make bench-times` ran every bench of `signoff/snorx.toml` once at typ and once at slow, one run at a time in each of two streams side by side (typ and slow), on 77787f4 (before, the 1 ps lane and walk, with four to eight hand runs of the lane beside it for most of its time) and on 984a5bd (after, with nothing else running but pytest and one short bank run). The figures are user plus system CPU of the whole `signoff sim` with its children, and the ngspice runs come from each bench's cpu_times.tsv. The before run's lane lines come from a second run of that bench, because the first was stopped by hand. flow and logic have no corners and ran once in each stream. signoff sim exits 1 for the blocks bench because the latch rows, which are on the pending list, are missed.

| bench | CPU s before, typ | after, typ | before, slow | after, slow | wall s after, typ / slow | largest ngspice runs after, typ (CPU s) |
|---|---:|---:|---:|---:|---|---|
| lane | 1060 | 526 | 1003 | 498 | 450 / 404 | lane 350, steps 72, flag/flag_coarse 44 |
| blocks | 259 | 196 | 281 | 222 | 139 / 155 | steps 43, swing/swing 40, flag/flag_coarse 27 |
| rl | 2 | 1 | 2 | 1 | 1 / 1 | none |
| offset | 168 | 134 | 324 | 283 | 134 / 283 | offset 126 (20 runs) |
| la_eye | 72 | 69 | 78 | 74 | 69 / 74 | la_eye 63, trial33 1, trial48 1 |
| flag | 84 | 76 | 79 | 87 | 76 / 87 | flag 35, flag_coarse 30, flag_fine 10 |
| phase_step | 192 | 194 | 218 | 157 | 194 / 157 | phase_step0 49, phase_step1 29, phase_step2 26 |
| walk | 762 | 258 | 665 | 226 | 258 / 225 | walk 254 |
| shift_load | 115 | 109 | 108 | 99 | 109 / 98 | shift_load 55, shift_load_probe2 18, shift_load_probe1 18 |
| flow | 810 | 739 | 805 | 761 | 420 / 432 | none |
| logic | 28 | 27 | 24 | 29 | 27 / 29 | none |
| all | 3551 | 2328 | 3586 | 2437 | | |

The lane and walk transients fell by the step (lane 956 to 350 CPU s at typ and 884 to 298 at slow, 4.5 to 1.7 and 4.2 to 1.4 CPU s a bit). Benches that did not change ran 5 to 25 % faster in the after run (blocks 259 to 196 CPU s at typ), which is the load of the before run's neighbours, so CPU time on this machine depends by that much on what runs beside it. The whole lane bench costs 8.8 CPU minutes at typ and 8.3 at slow against about 8.

### CI on the faster benches

The clean-clone CI run on c05975d (`.ci/run` with an empty HOME, 8 cores) returned 0 in 1,498 s, with 9,323 CPU s in all, so a 2-core machine would need about 78 minutes. The receiver's spec benches took 1,188 s, its two faults 34 s, and the bank's configuration with its two faults about 4.5 minutes. Sign-off queues the runs in the order of their rows, the locked rows first, so the lanes start at once and the walk last, 13 minutes into the spec run. Every bench finished within a third of its time-out (lane 823 s at the most against 60 minutes, flow 530 s against 30).

Against the clean-clone run on 6b4dcd3, only lane and walk rows moved, and every other of the 311 figures was equal, as the package move and the bank fault's new bench require. Eye-height agreement went from 1.52, 4.92, 2.08 and 0.90 % to 1.26, 5.83, 1.66 and 0.77 % (typ, slow, slow_cold, fast), eye-width agreement from 1.10, 0.87, 0.93 and 1.29 % to 1.20, 0.98, 1.09 and 1.44 %, and the lane carried its 144 bits with no error at every corner. The replayed words and the checker's errors before the payload moved with the word boundary (typ 2 and 70 to 1 and 35, fast 54 to 52 and slow_cold 46 to 50 errors), and the walk's clock pulses and toggles moved by one (466 and 216 at typ, 468 and 218 at slow, against 467 and 217).

### Walk at a coarser step

The walk bench at typ (`signoff sim signoff/snorx.toml walk --corner typ`) met every row at 1, 2, 3 and 4 ps. At 3 and 4 ps it counted 466 clock pulses and 216 toggles in its window against 467 and 217 at 1 and 2 ps, and its mux latency read 81.8 ps at 2, 3 and 4 ps against 78.8 ps at 1 ps, one quarter-step of its search (3.0 ps). It cost 759, 376, 330 and 269 CPU s.

### Walk across the wrap both ways

The phase mux passes clock j+4 with data j, so the demultiplexer, its dividers and the word clock follow the selected phase. The walk used to run 0, 1, ..., 7, 0, which crosses the wrap once and forward, and it did not read the demultiplexed stream. It now runs 0, 7, 0, 1, ..., 6 in the same nine segments and the same 15.38 ns transient, and it reads D0 to D7 at each fall of CKO (lane manual, "Flag and phase-walk bench"). A route of nine single steps that selects every phase and crosses the wrap both ways has its two crossings either in segments 2 and 3 or in the last two. In the typ run below a word is read about 0.84 ns after its last bit left the pads, and the last read before the run ends holds bits up to 13.79 ns, so a crossing in the last segment (14.0 ns) would not reach the stream. The early crossings leave only the last move (5 to 6) outside it.

Runs with `signoff sim signoff/snorx.toml walk`, one at a time on this machine, with the change on 5265424 and, for the CPU, the unchanged 5265424 at typ:

| figure | typ | slow | typ, unchanged code |
|---|---|---|---|
| flag_mismatches, flag_checks | 0, 70 | 0, 70 | 0, 72 |
| mux_errors, mux_bits | 0, 45 | 0, 46 | 0, 45 |
| mux_phase_faults, mux_phase_checks | 0, 18 | 0, 18 | 0, 18 |
| mux_latency_ps | 78.8 | 84.8 | 78.8 |
| clock_faults, clock_pulses, clock_toggles | 0, 467, 216 | 0, 468, 217 | 0, 466, 216 |
| stream_errors, stream_slips, stream_bits | 0, 0, 120 | 0, 0, 120 | |
| bench CPU (s) | 441.9 | 382.2 | 433.5 |

The transient keeps its 5,374 points at typ and 5,376 at slow. Its CPU is 2 % over the unchanged code's in the same conditions, and 5.6 % over the clean-clone CI run on 5265424 (418.6 and 361.9 CPU s), within this machine's spread from run to run. The two flag checks fewer come from the new data pattern in segments 6 and 7 (phases 3 and 4), where flags 6 and 7 see their pair differ only in the margins around the clear or before the read, which the rule leaves unjudged. In the typ run the smallest demultiplexer output at a read was 230 mV, and the stream's bits left the pads from 2.19 to 13.79 ns.

### Fault on the shortest bench that catches it

The planted swap of two bank clocks ran the blocks bench and its 10,000-burst model run at four corners (about 260 CPU s each, two ngspice runs at a time) to fail acquisition_every_phase. The drawn bank's own bench, which drives the extracted bank alone with ideal phases for 1.2 ns, sees the swap in its phase steps: with the patch applied to a copy, the bank bench at typ read instants of 51.4 ps for sampler 2 and 39.2 ps for sampler 3, a largest step of 84.8 ps (modulo the UI) and a step error of 72.6 ps against the row's 4 ps (`signoff sim signoff/sampler_bank.toml bank --corner typ`). The fault now stands in the sampler bank's configuration and must fail bank_phase_step.

### Benches under load

A clean-clone CI run on 658b89d took 50 min 20 s on a quiet 8-core machine and 18,810 CPU s. The table below gives each bench at typ with every bench of the receiver's configuration running at once (`signoff sim -j 8 signoff/snorx.toml lane blocks offset la_eye flag phase_step walk shift_load power_up --corner typ`, code of 658b89d, table by `python3 -m snorx.docgen.bench_times --run`). Its CPU times are about twice those of the quiet 984a5bd table above: a one-flag deck cut to 4 ns cost 17.4 to 18.3 CPU s alone and 18.6 to 19.6 s with seven copies beside it, so most of the difference is the machine, not the load.

| bench at typ | runs | CPU s | longest wall s | ngspice CPU s | largest ngspice runs (CPU s) |
|---|---:|---:|---:|---:|---|
| lane | 1 | 1,078 | 966 | 1,057 | lane 745, steps 131, flag_coarse 71, small 67, flag_fine 25, thermal 18 |
| blocks | 1 | 594 | 452 | 424 | steps 132, swing 110, flag_coarse 71, small 69 |
| power_up | 1 | 574 | 622 | 572 | slow 216, vcc_first 148, vdd_first 135, together 73 |
| walk | 1 | 537 | 577 | 536 | walk 536 |
| phase_step | 1 | 485 | 526 | 485 | first run 106, six more at 62 to 64 |
| offset | 21 | 238 | 14 | 208 | 20 samples at about 10 |
| shift_load | 1 | 209 | 246 | 208 | main run 118, three probes at 30 |
| flag | 1 | 183 | 218 | 183 | flag 87, flag_coarse 69, flag_fine 26 |
| la_eye | 1 | 172 | 217 | 170 | la_eye 165 |

At fast the small-signal deck alone cost 348 CPU s in the blocks bench (`signoff sim signoff/snorx.toml blocks --corner fast`, same load), and the blocks bench 873 CPU s. The flow bench took 1,641 CPU s on its two cores (`python3 -m snorx.benches.flow`, run beside the others).

### CPU cuts that keep every figure

Each cut below was measured against runs of the unchanged decks at the corners named, and none changes a row, a corner, a sample count, a stimulus or a limit.

The one-flag decks ran at a 1 ps maximum step from V sources, whose every corner is a breakpoint. They now take the sampler outputs and flag_clr from B sources with `pwl(time, ...)`, which set none, and run the blind-window sweeps at 4 ps and the functional deck at 3 ps. At typ, slow, slow_cold and fast (hand runs of the flag bench's decks on each corner's netlist) every coarse and fine sweep kept its pattern of lost and surviving edges, so `blind_ps` and the model's `t_blind` are unchanged (212.1, 309.1, 333.3 and 139.4 ps), and the four counts stayed 0. The functional deck's margin moved by +0.9, +0.1, +0.4 and +3.8 mV (89.7, 61.8, 72.0 and 113.8 mV, `signoff sim` of the flag bench at the four corners). At fast the margin is the peak of narrow clock feedthrough on the edge pulse, which a coarser step clips: V sources at 3 ps moved it 6.1 mV and B sources at 4 ps 6.9 mV, so the functional deck stays at 3 ps. At 4.5 ps every deck stopped on a too small time step at typ. KLU was tried and not taken: the fine sweep at typ started the flag in its other state, whose self-heating moved the blind window one fine step (224.2 ps), and at slow it met a singular matrix outside any stepping. A flag bench run now costs about 48 CPU s a corner against 183, and the sweeps inside the blocks and lane benches about 31 against 96.

A B source's `pwl(time, ...)` carries its last slope on past its last corner, where a V source holds its last level. The flag bench's new sources, and the TIA source of the lane, walk and power-up benches, now repeat their last level a microsecond later. In the lane this moved the TIA input only in the last 68 ps of the run, where it had been ramping on at the last edge's slope, 2.1 ns after the judged payload, and the flag figures above are the same with and without the held level.

The small-signal deck at the ff process failed direct iteration and both gmin steppings at every operating point of its DC sweeps, noise and AC runs, and found each by source stepping. At the ff process only, it now skips to source stepping (`option noopiter gminsteps=0`): 63 against 348 CPU s at fast, with every sweep, noise and AC vector within 2e-7 of the old one relative to its largest value, and the nominal offset, LSB, gains and noise equal to nine or more figures (hand runs of the fast blocks run's deck). The lane and blocks benches both run this deck.

The phase-step and bank searches powered up from zero in every one of their seven runs and waited 3 ns (phase_step, for the clock buffers' cascode bias) or 1.2 ns (bank) before the first probe. Each run now starts from an operating point with DC supplies, with a series source that holds every sine phase at its middle and lets go within 5 ps, and its first probe follows 0.1 ns later. A plain operating point with the sines at their t = 0 values spread the steps by 2.06 ps at typ, because a clock-buffer pair left switched at the operating point keeps its two HBTs 22 K apart, and npn13G2 self-heating takes about 5 ns to settle; held at their middle both sit at 14.9 K. No corner converges by direct iteration (the self-heating limiter meets NaN in the first Newton step), and under KLU a singular matrix was then reported before the stepping at slow and fast, so the decks skip direct iteration (`noopiter`) and converge in dynamic gmin stepping in 0.2 to 1.4 s. The first run's three probes now span ±3.1 ps around a prior moved to where the instants lie, so five runs reach the 0.2 ps brackets where seven did. Hand and `signoff sim` runs at every corner of both benches:

| bench, corner | runs, CPU s before | after | instants moved | step min / max / error after |
|---|---|---|---|---|
| phase_step typ | 7, 485 | 5, 179 | -0.40 ps | 12.121 / 12.121 / 0 |
| phase_step slow | 7, 440 | 5, 175 | -0.54 to -0.72 ps | 12.121 / 12.121 / 0 (error 0.19 before) |
| phase_step slow_cold | 7, 542 | 5, 189 | -0.38 ps | 12.121 / 12.121 / 0 |
| phase_step fast | 7, 552 | 5, 200 | -0.24 ps | 12.121 / 12.121 / 0 |
| bank typ | 7, 234 | 5, 129 | -0.47 ps | 12.121 / 12.121 / 0 |
| bank slow | 7, 227 | 5, 138 | -0.61 ps | 12.121 / 12.121 / 0 |
| bank slow_cold | 7, 237 | 5, 126 | -0.45 ps | 12.121 / 12.121 / 0 |
| bank fast | 7, 255 | 5, 136 | -0.30 to -0.68 ps | 11.927 / 12.315 / 0.194 (0.188 before) |

Every step stays within 0.2 ps, one bracket, of the old one. The instants moved because the old runs judged clocks that were still settling: at the first probe the worst clock at the bank's pins was 21 % (slow) and 7.8 % (slow_cold) away from its settled swing, and now within 0.2 % at every corner. One run with a 15 ns settle put the settled instant at slow_cold between the two answers (0.1 to 0.3 ps after the new one, 0.15 to 0.33 ps before the old one). The planted clock swap still fails bank_phase_step with a step error of 72.6 ps at every corner, in 181 to 219 CPU s against about 260. A probe that lands within femtoseconds of a sampling instant leaves Q under the 1 mV that a decision needs and stops the bench; with priors on round values the bank at slow met one (1.0 and 0.8 mV), so the priors sit 0.05 ps off them and every corner now reads at least 45 mV. With the clock swap the search reads down to 1.7 mV at slow (3.9 mV before).

The power-up cases ran 2 ns past the later of their last supply edge and the release of rst_n. From the runs of the unchanged bench at typ, slow_cold and fast, every figure of every case was reached within 0.6 ns of that event (the latest, npn Vce at slow_cold in vdd_first, between 0.2 and 0.6 ns), so each case now ends 1 ns after it, 17.95 ns of lane in all against 20.6. Single devices still move after that, the level shifters' followers and the demultiplexer's emitter followers by up to 0.44 V as the divider chain starts, all far under their ratings; the ratings of the settled states are not this bench's to judge.

The model's word loop (10,000 bursts and their sweeps in the blocks bench) cost 173 to 175 CPU s a corner and now 126, with every figure equal bit for bit (acquisition dictionary and payload errors on the typ parameters rebuilt from a blocks run's raw files, and the RTL's reference held to the old one over about 390,000 words). Points of a 1010 preamble that repeat the point two bits earlier are copied instead of summed, a whole-block scan for the signal's end became a backward search, the floor and rounding of each bit's grid point truncate without libm, the burst under way is found by bisection, and the logic's reference takes its walks and selects from tables. numba's compiled code is no longer cached on disk, so each bench pays about 6.5 s of compilation.

The swing deck now runs at a 3 ps maximum step (was 2 ps), with every latch swing, forward bias and clock swing within 3.3 mV of the 2 ps figures at all four corners and 30 % less CPU; at 4 ps the typ clock swing moved 6.3 mV. The la_eye deck runs at 4 ps (was 3 ps): its eye width moved 0.015 ps at slow and 0.002 ps at slow_cold, and the height 0.9 and 0.8 mV, for 6 to 10 % less CPU (hand runs of both decks on each corner's netlist).

The flow bench cost 1,486 to 1,641 CPU s, 1,266 of them in detailed routing, whose first iteration met 1,688 violations, most of them Metal2 shorts and spacing between neighbouring cells' pin access. Global routing now leaves Metal2 to pin access (layer adjustment 0.9 on Metal2, so vertical routes go to Metal4), detailed routing keeps Metal2 one-way, global placement is wirelength-driven (`GPL_TIMING_DRIVEN = 0`, about 50 against 9 CPU s, with repair after global routing still closing setup), the metrics reports that the bench never reads are skipped, and idle OpenMP threads sleep instead of spinning (`OMP_WAIT_POLICY = PASSIVE`, a quarter less placement CPU with an identical database). Detailed routing then starts from 853 markers, most of them the router's own rechecks, and takes about 480 CPU s, and the bench 731 to 835 CPU s (development runs of `python3 -m snorx.benches.flow` on this configuration, two cores, loaded machine). Setup slack falls from 1.097 to 0.649 ns and the logic grows from 6,798 to 7,150 cells; hold slack is 0.094 ns and no violation is left. Two runs of one configuration gave identical databases after global routing, detailed routing and fill. Not taken: utilisation 30, 35 or 45 % (no faster, and at 45 % an antenna re-route of 200 to 300 CPU s), Metal4 as the top routing layer, every routing layer one-way (1,390 violations at the first iteration), skipping repair after global routing (setup -0.380 ns), and reusing global routing's pin access in the first detailed pass, which saved about 40 CPU s but crashed OpenROAD whenever antenna repair inserted diodes unless the `detailed_route` command was wrapped.

### CI after the cuts

The clean-clone CI run on 8127b76 (`.ci/run` with an empty HOME, 8 cores, nothing else running) returned 0 in 1,994 s (33 min 14 s) with 12,758 CPU s in all (user and system time of `.ci/run` and its children), against 3,020 s and 18,810 CPU s for the run on 658b89d: 32 % less CPU and 34 % less wall time, short of the 11,000 CPU s and 30 minutes asked for (pending row bench_budgets). The table is the one that `make test` now prints at its end (`make run-times`); the flow's 729 CPU s come from its own figure, because the flow bench runs outside the benches' shared runner.

| part | bench | runs | CPU s | longest wall s | ngspice CPU s | against 658b89d (ngspice CPU s) |
|---|---|---:|---:|---:|---:|---|
| spec | lane | 4 | 3,636 | 993 | 3,576 | 4,347 |
| spec | power_up | 4 | 1,762 | 499 | 1,756 | 2,460 |
| spec | blocks | 4 | 1,757 | 385 | 1,218 | 2,217 |
| spec | walk | 3 | 1,399 | 537 | 1,395 | 1,621 |
| spec | shift_load | 4 | 631 | 222 | 629 | 801 |
| spec | offset | 42 | 466 | 28 | 420 | 361 |
| spec | phase_step | 3 | 442 | 169 | 441 | 1,488 |
| spec | la_eye | 2 | 226 | 122 | 224 | 274 |
| spec | flag | 4 | 189 | 51 | 187 | 800 |
| spec | flow | 1 | 729 | | | 1,392 in detailed routing alone |
| sampler bank, spec | bank | 4 | 542 | 148 | 540 | 881 |
| sampler bank, fault bank_clocks_swapped | bank | 4 | 722 | 194 | 720 | 729 |

Every figure of the run equals the 84f2fa8 run's but these (typ, slow, slow_cold, fast): eye_width 0.6708 UI at slow (0.6709), phase_step_min and phase_step_max 12.12 ps at slow (11.93 and 12.31), bank_phase_step 0.194 ps at fast (0.188), flag_margin 89.7, 61.8, 72.0 and 113.8 mV (88.8, 61.7, 71.5, 109.9), latch_swing_min, latch_swing_max and latch_vbc_max within 0.6 mV, clock_swing 549.8, 455.8, 491.1 and 601.3 mV (548.3, 454.9, 490.0, 598.0), and the flow's setup and hold slack, 0.649 and 0.094 ns (1.097 and 0.097), from its new placement. The lane's bits, power, eyes and agreement, the acquisition figures (99.90 % at slow_cold), the offsets, the power-up figures and the walk's counts are unchanged.

Sign-off queues its runs in the order of their rows, the locked rows first, so the lanes and the return-loss runs start at once and the power-up and walk runs, on project rows, only after the locked benches: the walk started 964 to 1,000 s into the 1,538 s spec run and finished it. The sampler bank's configuration, run first, took about 4.5 minutes with its fault on fewer jobs than cores.

### Cuts that did not hold

Three larger maximum steps for the whole-lane transients (hand runs of the lane, walk and power-up decks, trapezoidal at typ and fast, gear at the ss corners):

| bench, corner | step | CPU s against 3 ps | figures against 3 ps |
|---|---|---|---|
| lane typ | 3.5 ps | 737 against 800 | flag 5 reads set at 3.46 ns, where 2 and 3 ps agree that it is clear |
| lane typ | 4 ps | 674 against 800 | flag 5 set, as at 3.5 ps |
| lane slow | 4 ps | 561 against 684 | same bits, eye within 0.07 ps and 0.41 % |
| walk typ, fast | 4 ps | 475 against 558, 485 against 586 | every count equal |
| walk slow | 3.5 and 4 ps | 447 and 360 against 470 | 71 flag checks against 72; 466 pulses and 216 toggles against 467 and 217 at 4 ps |
| power_up typ | 3.5 ps | 435 against 473 | Vce within 3.5 mV |
| power_up typ | 4 ps | | vcc_first stops at 3.566 ns; Vce 10.1 and 13.3 mV lower in together and slow |

At 4.5 ps and above the lane stops with "Timestep too small". The device named in that message is not the cause: ngspice names the first npn13G2 of its device list, which is the last one parsed, and with the level shifters' lines reordered or self-heating switched off in a copy of the kit's library it named other devices. With ngspice's debug output the first fault is a singular KLU refactorisation, after which the failed Newton iterate holds NaN and every retry from it fails. The bank's master latch regenerates with a time constant of 2.39 ps (0.2 ps step), and a trapezoidal step beyond about twice that meets a Jacobian that passes through zero while a latch resolves, which fits the 4 to 4.5 ps edge but was not proved. The default solver, gmin 1e-10, itl4 40, xmu 0.3, gear, and trtol 2 and 3 all stopped at 6 ps, and trtol 1 ran through at more cost than 3 ps. The cost also falls more slowly than the step, because the Newton iterations a time point rise (5.44, 5.84 and 6.06 at 3, 3.5 and 4 ps in the typ lane). The three benches stay at 3 ps.

The walk was tried from an operating point, as the phase-step benches now start, with every bench phase held at its middle, the pads held at the level of the bit under way, rst_n released at 0.1 ns and the whole stimulus 25 UI earlier. With KLU and `rshunt=1e12` the operating point converged in dynamic gmin stepping at typ and slow (440 and 397 CPU s against 502 and 471), but at fast every stepping method and the transient fallback failed with singular matrices in the clock buffers, the phase mux and the first divider, and at slow the walk judged 70 flag checks against 72. It was not taken; the fast operating point is the review's W8.

### Searches and the lane's steps deck at 2 ps

The phase-step and bank searches and the lane bench's own steps deck still ran at a 1 ps maximum step. At 2 ps every instant of the phase-step bench and of the bank lands in the 0.2 ps bracket that 1 ps gives, but one: at fast the bank's sampler 1 lands one bracket later (25.912 against 25.718 ps), with the same step error of 0.194 ps. The figures below come from `signoff sim` runs of both benches with `--max-step 2e-12` on a clean copy of f07504f, four to six runs at once, against the clean-clone CI run on 8127b76. The smallest decision that a search read stays well over the 1 mV that it needs.

| bench, corner | instants against 1 ps | smallest decision, mV (1 ps) | CPU s (1 ps, in CI) |
|---|---|---|---|
| bank typ | equal | 172.8 (167.5) | 65 (131) |
| bank slow | equal | 40.1 (45.3) | 57 (131) |
| bank slow_cold | equal | 70.2 (55.4) | 73 (134) |
| bank fast | sampler 1 one bracket later | 220.6 (229.5) | 81 (146) |
| phase_step slow | equal | 12.4 (49.7) | 95 (125) |
| phase_step slow_cold | equal | 165.0 (155.7) | 115 (166) |
| phase_step fast | equal | 250.6 (243.7) | 110 (151) |

With the planted clock swap the bank bench at slow still fails bank_phase_step, with a step error of 72.582 ps in eight runs and a smallest decision of 2.9 mV (72.582 ps, 1.7 mV and 175 CPU s at 1 ps), in 108 CPU s. Both benches now run at 2 ps.

The lane bench measures its own blocks for the logic's codes and the model's eye, and its steps deck sets the stage fits and sampling instants. The same deck at 2 ps on each corner's cells from the 8127b76 run, with the other decks' raw files of that run, gives the codes of 1 ps at every corner and moves the model's eye by at most 0.0002 UI and 0.23 mV:

| corner | phase, DAC code | model eye width, UI (1 ps) | model eye height, mV (1 ps) | steps deck CPU s at 2 ps (1 ps, in CI) |
|---|---|---|---|---|
| typ | 0, 32 | 0.9217 (0.9218) | 539.79 (539.89) | 74 (117) |
| slow | 1, 32 | 0.9195 (0.9196) | 352.73 (352.96) | 61 (107) |
| slow_cold | 1, 32 | 0.9183 (0.9185) | 475.60 (475.69) | 81 (135) |
| fast | 0, 32 | 0.9232 (0.9233) | 625.24 (625.37) | 85 (130) |

The lane bench's steps deck now runs at 2 ps and the blocks bench's stays at 1 ps. The lane bench at typ on the change (`signoff sim signoff/snorx.toml lane --corner typ`) received the same bit stream as the 8127b76 run and printed the same flags, power and replay figures, with the model's eye as in the table and the agreement at 0.32 and 2.64 % (0.33 and 2.62). Its steps deck took 71 CPU s against 121 s for the blocks bench's 1 ps deck, which ran beside it.

The small-signal deck's five operating points each failed direct iteration before gmin stepping found them. Its three DC sweeps now skip direct iteration (`option noopiter=1` before each sweep, `option noopiter=0` before the noise run), and every vector of the deck is equal bit for bit to the old one's, in 48.6 against 56.7 CPU s (hand runs of the typ blocks deck from the 8127b76 run, side by side). Skipping it in the noise and AC runs as well saved 8 s more but moved their vectors by up to 9e-7 of their largest value, so those keep it. The blocks bench at typ on the change printed every figure of the 8127b76 run unchanged.

Three more cuts were tried and not taken. With KLU the small-signal deck's first sweep found no operating point by any stepping or by the transient fallback (hand run at typ). A coarse sweep at 8 mV followed by a 0.5 mV sweep over the bracket alone took 13 against 15 s, because each sweep's operating point costs about 5 s of gmin stepping. Skipping direct iteration in the offset deck moved its vectors by up to 4e-11 V, with side-by-side runs of three samples at slow between 1.5 s faster and 0.7 s slower, so it stays as it was. In the model, the LA's three stages in one loop over the points (one recursion for each stage in the same pass) gave the same figures bit for bit but cost 105 against 71 ns a point with the thermal term, and was dropped.

### Blocks bench's steps deck at 2 ps

The blocks bench's steps deck now runs at a 2 ps maximum step, as the lane bench's own has since the cuts above. The two decks of the clean-clone CI run on 5265424 hold the same netlists (schematic blocks with the drawn bank extracted), so their fits were compared directly: at typ, slow, slow_cold and fast every sampling instant lies within 0.033 ps of the 1 ps deck's, every stage gain within 0.1 %, every v_sat within 0.06 mV, every fit's rms error within 0.02 points and every fn within 3 % (2 % in the effective pole, since every fit stands at zeta = 20). The lane bench's deck cost 71 CPU s at typ against 108 for the blocks bench's.

### CI on two cores

The clean-clone CI run on 0758185 restricted to two cores (`taskset -c 0,1` on `.ci/run`, so that `nproc` and every job count give 2, empty HOME, the machine's six other cores idle but for short hand runs and one pytest run in its first 25 minutes) returned 0 in 6,245 s (1 h 44 min 5 s) with 11,892 CPU s in all, 190 % of two cores. pytest passed 527 tests, the sampler bank's configuration signed off (SIGNOFF PASS, spec 187 s, faults 428 s), and the receiver's stayed open on the same four pending rows as before (spec 5,536 s, faults 42 s). The configurations then ran one after the other. The table is the one that `make test` printed at its end, with each bench's time-out beside it; the flow's wall time is that of its run folder.

| part | bench | runs | CPU s | longest wall s | ngspice CPU s | time-out, minutes |
|---|---|---:|---:|---:|---:|---:|
| spec | lane | 4 | 3,466 | 974 | 3,411 | 60 |
| spec | power_up | 4 | 1,736 | 497 | 1,731 | 30 |
| spec | blocks | 4 | 1,727 | 447 | 1,226 | 30 |
| spec | walk | 3 | 1,322 | 482 | 1,319 | 30 |
| spec | shift_load | 4 | 716 | 188 | 713 | 15 |
| spec | offset | 42 | 514 | 18 | 461 | 10 |
| spec | phase_step | 3 | 257 | 92 | 256 | 20 |
| spec | la_eye | 2 | 244 | 132 | 242 | 20 |
| spec | flag | 4 | 190 | 51 | 189 | 20 |
| spec | flow | 1 | 736 | 702 | | 45 |
| sampler bank, spec | bank | 4 | 331 | 97 | 329 | 10 |
| sampler bank, fault bank_clocks_swapped | bank | 4 | 421 | 133 | 419 | 10 |

Every bench's longest run took under a third of its time-out, the nearest being the lane (974 s against 60 minutes) and the walk (482 s against 30). The 104 minutes miss the 100 asked for, by the CPU itself: at two CPU seconds a second the run needs at least 5,946 s.

Against the 8127b76 run every figure in both configurations' values tables is equal but the lane's agreement rows, which follow the lane's own steps deck at 2 ps: eye_height_agreement 2.64, 2.61, 2.85 and 1.21 % (2.62, 2.68, 2.83 and 1.18) and eye_width_agreement 0.32, 0.64, 0.33 and 0.37 % (0.33, 0.65, 0.34 and 0.38) at typ, slow, slow_cold and fast. The phase-step rows and bank_phase_step read as before at 2 ps.

The clean-clone CI run on 323d68e (the same code and these notes) on all 8 cores returned 0 in 1,939 s (32 min 19 s) with 12,470 CPU s, and every figure equal to the two-core run's. The same benches cost more CPU there than on two cores (lane 3,758 against 3,466 CPU s, walk 1,451 against 1,322, phase_step 337 against 257) and less in the 06bc979 run below, so this machine's CPU figures for one code move by about 10 % from run to run. The spec run's critical path was one lane (1,031 s) and then one walk (577 s), which started only when the lanes ended; the power-up runs had taken the first free cores. Sign-off took 1,618 s for the receiver's spec items after about 250 s for the sampler bank's configuration.

`make test` now signs off both configurations at once, each on as many jobs as there are cores, and the walk's rows stand first of the project's rows. The clean-clone CI run on 06bc979 on 8 cores, nothing else running, returned 0 in 1,543 s (25 min 43 s) with 11,250 CPU s, and every figure again equal to the two-core run's. The sampler bank's configuration ran inside the receiver's (its spec 196 s, its faults 195 s), the walks started 880 to 892 s into the receiver's spec run as the first lanes ended, and the last power-up run ended it at 1,448 s (1,451 s in all). The code is that of the 323d68e run but for the order, so the 1,220 CPU s between the two runs are not a cut. Its table:

| part | bench | runs | CPU s | longest wall s | ngspice CPU s |
|---|---|---:|---:|---:|---:|
| spec | lane | 4 | 3,334 | 996 | 3,279 |
| spec | power_up | 4 | 1,568 | 445 | 1,563 |
| spec | blocks | 4 | 1,500 | 343 | 1,023 |
| spec | walk | 3 | 1,327 | 513 | 1,323 |
| spec | shift_load | 4 | 624 | 196 | 621 |
| spec | offset | 42 | 481 | 32 | 437 |
| spec | phase_step | 3 | 290 | 149 | 289 |
| spec | la_eye | 2 | 231 | 177 | 229 |
| spec | flag | 4 | 190 | 51 | 188 |
| spec | flow | 1 | 637 | 436 | |
| sampler bank, spec | bank | 4 | 354 | 191 | 352 |
| sampler bank, fault bank_clocks_swapped | bank | 4 | 462 | 184 | 460 |

The 30 minutes on 8 cores are met. The 11,000 CPU s and the 100 minutes on two cores are not (pending row bench_budgets): the two-core run was not repeated on 06bc979, whose change of order cannot shorten a run that keeps both cores busy.

## Model

### OpenBLAS threads spin after scipy's expm

`scipy.signal.cont2discrete` calls `scipy.linalg.expm`, which wakes OpenBLAS worker threads that then spin. A 14 ms call cost 0.34 s of process CPU time, and a 400-word run read 12 us of CPU a bit against 5 us of wall time (nominal parameters). The stage discretisation takes its matrix exponential from a small scaling-and-squaring Taylor series in `snorx.model.expm`, within 4e-15 of `cont2discrete(method="foh")`. A bench that times the model should still export OPENBLAS_NUM_THREADS=1.

### Cost of a bit set by libm tanh and numba's division check

With `math.tanh` in the stage recursion the LA alone cost 75 ns a point, 3.6 us a bit at 16 points a UI and three stages, and loops holding a division did not vectorise because numba checks every division for zero by default. tanh now comes from the ninth Lambert convergent with the double-angle rule folded into one quotient (4e-15 from libm), the kernels use `error_model="numpy"`, and the limiter runs in its own loop over a slice. The link costs about 1.6 us a bit in a burst and 0.6 us in idle, and the 10,000-burst run with the logic reference about 2 us a bit (nominal parameters, shared 8-core machine).

### Burst added to the link mid-block was missed

The link fills its LA input 16 words ahead, so a burst scheduled after the block was filled entered only at the next refill, and acquisition read 135 ns mean instead of 87 ns. `WordLink.add` now adds the new burst's pulses into the filled block from the LA's progress on, and the NumPy reference test schedules a burst that starts inside a filled block.

### Bathtub that dipped at the crossings

The statistical eye moved the sampling phase for jitter by rolling the phase grid, so a phase jittered past the end of the UI read the same bit's main cursor again instead of the neighbouring bit's. At the crossings the ±9 ps dual-Dirac samples should read the neighbouring bit half the time, an error rate near 0.25, but the bathtub showed about 2e-7 there (typ parameters of the blocks bench, 40 mVppd). The conditional distributions are now kept for the main cursor and its two neighbours, and a phase that wraps takes the neighbour's column. The bathtub reaches 0.25 at both crossings, and the eye width at 1e-12 (0.547 UI on nominal parameters) is unchanged, because the open region lies about 0.2 UI from the edge. A test holds a single-cursor pulse with ±4 steps of dual-Dirac jitter to 0.25 at both ends of the grid.

### Pulse placed one step late on a grid point

In the link's bit adder a bit lying within 1/256 of a grid point after it rounded its table row up to 128, and the kernel then moved the first tap one point later instead of one earlier, so that bit's pulse landed two points (12.12 ps) late. At a small frequency offset whole stretches of a burst shifted, about 1,300 bits at 0.18 ppm, and one burst of the 10,000 ended 1.9 steps off. The first tap now moves one point earlier. The test's plain NumPy reference carried the same line and was mended with it, and a new test places a bit exactly on a grid point and 1e-6 of a point either side.

### Front end fixed at 50 ohm and 200 fF

`CornerParams` kept a 50 ohm termination and 200 fF a side at every corner, while the rppd termination moves by about 10 % either way with the sheet resistance. The blocks bench now runs an AC analysis of the termination with its pads and ESD, loaded by the LA, at the noise run's operating point. At typ it measures 49.8 ohm and 295 fF a side, and a pad-to-input factor of 0.960 (the 48 ohm rppd against the 2 ohm wire). The capacitance sits partly at the pad (about 210 fF) and partly at the LA input behind the wire (about 85 fF), so one pole a side misses the measured LA input by 4.4 % at 15.9 GHz, and the model takes the measured admittance and ratio as a table where the fit misses by more than 2 %. On the typ parameters the model's lane eye at zero offset moves from 538.5 mV and 0.931 UI with the fixed front end to 528.5 mV and 0.928 UI with the measured one (model only, no lane run). Over the corners of the clean-clone CI run on d02420b the termination reads 45.9 to 54.0 ohm and 279 to 314 fF a side, and the model's eye height agrees with the extracted lane's within 1.52, 4.92, 2.08 and 0.90 % at typ, slow, slow_cold and fast, against 0.33, 8.16, 0.93 and 0.18 % on the fixed front end (run on ee93fe8). The slow corner moved most, as the review expected. The others moved away from agreement by about 1 %, and the cause of the 4.9 % left at slow was not looked into.

### Words framed on the reference clock at a wrap

The link samples on the reference clock, and the closed loops took each word's data from the selected phase over the word's 128 UI. The phase mux passes clock j+4 with data j, so in the circuit the demultiplexer and the word clock follow the selected phase, and a move across the wrap shifts their clock by one step like any other move. The loops therefore took one bit twice at a move from phase 7 to 0 and skipped one at a move from 0 to 7, which the circuit does not, and the payload check, which indexed the sent bits by sampling time, saw neither. The loops now frame words as the demultiplexer does (`Frame` in `snorx.model.closed_loop`). A move from 7 to 0 drops the repeated sample, a move from 0 to 7 takes the skipped one from phase 7 in the last UI of the word before, and words are delivered 8 bits behind the samplers so that forward moves have bits in hand. On an idle line the lag returns to 8 bits. Payloads are judged on that stream: the self-synchronising PRBS31 check counts mismatches as the logic's checker does, and the stream's alignment to the sent bits, taken block by block within four bits of the last, counts each move as a slip.

A 1,000,000-bit PRBS31 payload at 40 mVppd with the worst trimmed offset, on the typ parameters of the 5265424 blocks run with the new logic, made 23 moves across the wrap at +5 ppm and 21 at -5 ppm. Framed on the reference clock (the old frame, as a test subclass), the check counted 377 and 331 mismatches and the alignment 23 and 21 slips, one at each wrap. Through the new frame both read 0 mismatches and 0 slips, with 1,000,000 bits compared in each. The moves across the wrap are more than the 5 that the old logic made, because the late look now walks between phases 7 and 0 when the centre sits near their middle. The cocotb bench drives its words from the link without the frame, which is exact while no move crosses the wrap; walk_across_phase_7_to_0 checks the walk and not the data across it.

### Word link cheaper

The margin scans below run about 20,000 bursts a corner on top of the 10,000 of the acquisition row, so the word link was made cheaper. The samplers read a whole UI before drawing its noise, the burst's jitter is looked up only when a burst starts or ends, the limiter's tanh takes the seventh Lambert convergent instead of the ninth (within 2.8e-13 of the exact value over ±25), and the first stage's thermal drive lags half a UI, so that the stage runs in parts of four points with each part's limiter vectorised and overlapping the next part's recursion. With the old tanh, the new code gave the old flags, data, decisions, jitter and noise bit for bit over 300 bursts at nominal parameters. A lag of one UI saved more, but the blocks bench's thermal fit then read a known offset of -2 mV with a 3 ns time constant as -1.94 mV, outside the test's 2 %, so half a UI was taken, at which the fit tests pass. One UI of lag moved the LA output by at most 2.1, 4.3 and 0.8 mV at typ, fast and slow after a 600 mVppd burst that ends in 1,000 ones; half a UI was not measured on its own. A 256-layer ziggurat for the normal draws saved about 6 us a word more, but it changes every draw, and with its draws the cocotb bench's idle case at 3 sigma read one idle word as a burst with the logic of 5265424 as with the new one, so the polar method stays. In `main_run` at typ (1,000 bursts, one process, machine shared), `run_la` now costs 103 against 133 us a word and the whole loop 212 against 221 us a word, the demultiplexer's frame included. Several sets of samplers can read one LA output (`WordLink.add_tap`), each with its own seed and jitter, which the jitter points of the margin scans share.

### Margin scans

Each point of the scans (lane manual, "Blocks bench") runs bursts of one schedule drawn before the run, and the jitter points share one LA run. The figures are model estimates on each corner's parameters measured on schematic blocks with the drawn bank extracted. The clean-clone CI run on 422c856 ran 2,000 bursts at every point and read, as share acquired and worst pick in steps:

| point | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| 18 ps pp DJ, the specification's point | 100.00 %, 0.98 | 99.95 %, 1.01 | 99.95 %, 1.00 | 100.00 %, 0.99 |
| 24 ps pp DJ | 99.95 %, 1.00 | 100.00 %, 0.91 | 100.00 %, 0.92 | 100.00 %, 0.93 |
| 27 ps pp DJ | 100.00 %, 0.90 | 100.00 %, 0.96 | 100.00 %, 0.91 | 100.00 %, 0.96 |
| 30 ps pp DJ | 100.00 %, 0.91 | 100.00 %, 1.00 | 100.00 %, 0.95 | 100.00 %, 0.95 |
| 36 ps pp DJ | 99.95 %, 1.26 | 100.00 %, 0.98 | 100.00 %, 0.95 | 100.00 %, 0.96 |
| 2 ps rms RJ | 100.00 %, 0.89 | 100.00 %, 0.89 | 100.00 %, 0.98 | 99.90 %, 3.95 |
| 3 ps rms RJ | 100.00 %, 0.86 | 99.95 %, 3.89 | 100.00 %, 0.84 | 99.85 %, 3.95 |
| ones 0.3 UI shorter | 95.20 %, 4.00 | 94.50 %, 4.00 | 94.30 %, 4.00 | 94.95 %, 3.99 |
| ones 0.2 UI shorter | 100.00 %, 0.93 | 100.00 %, 0.94 | 100.00 %, 0.88 | 100.00 %, 0.93 |
| ones 0.1 UI shorter | 99.95 %, 1.01 | 100.00 %, 0.95 | 100.00 %, 0.95 | 100.00 %, 0.96 |
| ones 0.1 UI longer | 98.80 %, 3.97 | 98.65 %, 4.00 | 98.70 %, 3.98 | 98.70 %, 4.00 |
| ones 0.2 UI longer | 84.15 %, 4.00 | 85.35 %, 4.00 | 85.00 %, 4.00 | 85.20 %, 4.00 |
| ones 0.3 UI longer | 45.95 %, 4.00 | 46.60 %, 4.00 | 45.30 %, 4.00 | 45.60 %, 4.00 |
| 20 mVppd | 10.25 %, 4.00 | 9.80 %, 4.00 | 10.55 %, 4.00 | 6.70 %, 4.00 |
| 1 Vppd | 99.20 %, 1.04 | 99.90 %, 1.02 | 99.25 %, 1.06 | 99.60 %, 1.03 |
| no trimmed offset | 100.00 %, 0.98 | 100.00 %, 0.95 | 99.95 %, 1.00 | 100.00 %, 0.96 |

The DJ scan holds the specification's 99.9 % to 36 ps pp with every pick within 1.26 steps at every corner (margin_dj27 and margin_worst_pick_dj). RJ does not bound the pick as well: at 3 ps rms one burst of 2,000 at slow ends 3.89 steps off, and at 2 and 3 ps rms one at fast 3.95 steps off, with 99.85 to 100 % acquired; these were not traced. Pulse-width distortion is the weak side, on both signs. In hand runs of `margin_run` (model) on the typ parameters of the 5265424 blocks run, 56 % of the words of the first 200 bursts of the +0.3 UI point lay in a declared burst, against 87 % at -0.3 UI and 17 % at 20 mVppd, so many of those bursts are never declared and their picks stay where the last burst left them. The distortion's mean, 0.15 of the peak-to-peak amplitude at 0.3 UI, adds to or takes from the 5 mV trimmed offset on a weak burst, which would leave the data sampler's words one-sided; this was not traced further, and no rule has yet been tried against it (pending margin_worst_pick). At 1 Vppd 2 to 16 bursts of 2,000 end just beyond one step (worst 1.06), and at 20 mVppd, half the specification's least amplitude, 7 to 11 % are acquired.

That run took 12,240 CPU s in all (`make test`, user and system time of `.ci/run`), over the 12,000 that `make test` may take; the blocks bench took 564 to 586 CPU s a corner against 380 to 430 in the run on 5265424, of which 208 to 239 in ngspice. The points that need an LA run of their own, whose rows are stretch rows, now run the first 1,000 bursts of the schedule, and the DJ and RJ points keep all 2,000. Amplitude and offset are scanned at their ends only (20 mVppd and 1 Vppd, 0 and 5 mV) for the same reason.

The clean-clone CI run on eda3915, with those points on 1,000 bursts and margin_worst_pick_dj in place of a gate over the DJ and RJ points, returned 0 in 1,467 s (24 min 27 s) with 10,863 CPU s in all on 8 cores, the blocks bench taking 1,742 CPU s over its four corners (806 in ngspice). The machine's CPU figures for one code move by about 10 % from run to run ("CI on two cores"), so the two runs' totals differ by more than the cut. Every row of the receiver's configuration passed but the five pending ones (power_up_mos_terminal, power_up_npn_vce, latch_swing_min, latch_vbc_max and margin_worst_pick), and the sampler bank's signed off. The DJ points' worst pick was 1.26, 1.01, 1.00 and 0.99 steps at typ, slow, slow_cold and fast, margin_dj27 read 100 % at every corner, the acquisition row 100, 99.93, 99.95 and 100 %, the payloads 0 mismatches and 0 slips with 10 to 13 moves across the wrap in payload_5ppm and 13 to 27 in the fewer of the two long payloads, and the walk's stream 0 errors and 0 slips in 120 bits at typ, slow and fast.

## Logic

### Idle noise read as a burst

With the residual offset at 2.5 to 3 sigma of the 0.5 mV input noise the samplers flip a few times a word, and each flip sets two adjacent flags, which the detector took as a cluster. Idle words at 3 sigma were declared a burst in 9,908 of 10,000 words, and since fewer than a quarter of the words were flag-free the quiet words that end a burst never came, so dac_code stayed frozen. A calibration from a raw offset 10 LSB above zero never reached ready (model with the logic reference, nominal parameters, seed 31). A word whose 128 data bits hold 16 or fewer ones, or 16 or fewer zeros, now counts as quiet, starts no burst and counts toward a burst's end. The same sweep then declares no burst word at any residual from 0 to 5 sigma, and every calibration completes.

### Pick ties on an edge tail

Counting a burst as acquired only when its data phase lies within one step (12.12 ps) of the eye centre, the 10,000-burst run read acquired_pct 99.82 against 99.9, with 18 bursts 1.007 to 1.05 steps off and acquire_p999_ns at 400 (nominal parameters, seed 1). The eye-centre truth agrees with the zero crossings of the link's own LA output within 0.24 ps from 40 to 600 mVppd. For a strong burst the outer flag's rate per word rises from 0.1 to 1 while the edge centre moves only 0.1 step, so a 4-word count reads such a tail as a full flag, the counts of three adjacent flags tie, ties-up picks the phase 0.9 step away, and the frequency offset carries it past one step by 400 ns. The fix is a second look. The 4-word window's counts seed a tally that adds each following word's flags up to 16 words, and once the walk is locked the tally's pick, taken once with the same exact arithmetic, re-targets the walk when it lies one step from the target. Replays of the seed-1 flags through the logic reference:

| rule | acquired_pct | mean error (steps) | worst error (steps) | acquire_p999_ns |
|---|---|---|---|---|
| 4-word window only | 99.82 | +0.255 | 1.051 | 400 |
| second look, 8 words | 99.90 | +0.238 | 1.051 | 400 |
| second look, 12 words | 99.95 | +0.231 | 1.051 | 259 |
| second look, 16 words | 99.96 | +0.225 | 1.027 | 268 |

A look repeated every 16 words while locked read 99.98 % but moved phase_sel 108 times against 33 on a 40 ps dual-Dirac payload, so it was not kept. The misses left are ties that stay full over 16 words and no-guard bursts within one step of a locked burst, for which no search starts.

### Weak burst on the data sampler read as idle

On the parameters the blocks bench measured at typ and slow_cold the 10,000-burst run missed bursts by almost four steps (worst 3.98 and 4.00 steps, 99.33 and 99.50 % acquired), and no-guard bursts at slow_cold read 87.5 %. A 41 mVppd burst whose edges arrive on the held data sampler is split by the 5 mV offset into rising and falling edges about 21 ps apart, wider than the 18 ps dual-Dirac spread, and the corners' measured input noise (133 and 130 uV rms) cannot break that up. The data sampler then reads the offset's sign through every bit, the word counts as quiet under the idle rule above, and no burst is declared while a four-flag cluster stands in every word. A one-sided word now still starts a burst when its flags form a cluster of three to five adjacent flags with no gap, the cluster's pick lies within one step of the phase opposite the data phase, and the cluster has held for seven words. Looser forms of the rule let noise start false bursts at 3 sigma of residual offset (198, 14 and 1 idle words), so they were not kept. With the rule the worst error falls to 1.13 steps at typ and 1.11 at slow_cold and every no-guard shift is acquired.

### Acquisition short of the row on the measured parameters

After the fixes above the model's 10,000-burst run reads 99.42 % at typ and 99.54 % at slow_cold on the measured parameters (99.93 % on nominal ones), against 99.9 %. Every remaining miss lies 1.00 to 1.13 steps from the eye centre, nearly all one phase above it with a positive frequency offset. In each, three adjacent flags are set in every word for the whole burst, so the 4-word pick and the 16-word second look both see exact ties and round up, about one step from the centre, and the 5 ppm drift carries the pick past 12.12 ps by 400 ns. The sticky flags saturate, so counting more words adds no information. Three recorded attempts (the second look, its three-bit form, the one-sided-burst rule) left the row unmet. The conclusion that the flags carry no more information was wrong, as the next entry shows.

### Early pick carried past one step by the drift

The misses of 1.00 to 1.07 steps on the bank-extracted parameters (99.80, 99.66, 99.73 and 99.86 % at typ, slow, slow_cold and fast in the clean-clone run on ee93fe8) came from picks made early and then held. Over a few words the flags saturate on the two or three phases that the jitter covers, which bounds any pick at about 0.87 step from the centre, and the 5 ppm offset adds up to 2 ps (0.165 step) by 400 ns. Over eight words the outer flags of such a cluster are set in fewer words than the inner ones, so an 8-word count still places the centre. The 16-word second look is replaced by a late look. At 8, 16 and 24 words after the search starts, the flag counts of the last eight words give a pick a + 5 + floor(S1/S0) from the cluster's first flag a, with S0 and S1 the sum of the counts and of j times the counts over the five positions from a, and a pick one step from the held phase walks there. A locked phase that restarts the search re-arms it. The RTL needs a 5-bit age counter, eight 4-bit counters, two small adders and four compares, and a generic Yosys synthesis of the whole logic (read_slang, synth, check) gives 6,031 cells with no latch, against 6,298 cells with the second look, and runs in about a third of the time. In the clean-clone CI run on d02420b the 10,000-burst run reads 99.97, 99.96, 99.95 and 99.98 % at typ, slow, slow_cold and fast (model on the parameters measured with the bank extracted), against 99.80, 99.66, 99.73 and 99.86 % before. The 99.9th percentile of the pick error is 0.974, 0.979, 0.988 and 0.955 steps, and 94.2 to 96.4 % of the bursts lie within 0.8 step and 98.5 to 99.4 % within 0.9 step. The worst picks are 1.013 and 1.019 steps at typ and slow_cold, and 2.43 and 2.63 steps at slow and fast, where one weak burst each is never declared (see the entry on clusters below).

### Restart on a payload with no centre

With the blind span above, the cocotb case weak_payload_frozen_dac (44 ps dual-Dirac jitter on the payload) lost its lock at word 28 of the burst and locked again only at word 33. Its flags read 0b0011x011, two groups of edges about half a UI apart whose circular centroid is nearly zero, so small differences between the groups moved the centre by a step and restarted the search. The late look had a similar hazard: a cluster wider than five positions lost its last count, and the centroid of the rest walked a correct phase one step away. A word whose flags do not form a cluster (at most five adjacent phases with at most one gap, the burst detector's rule) was first made to count toward no restart and to clear a pending one, and the late look gives no pick when a count stands past the five positions from a. The case then held its lock through the payload. The directed time-out sequence of the logic bench moves its centre for three words instead of two, because its restart had come from the third word, whose flags were opposite and formed no cluster.

The cluster rule proved too strict for restarts. In the model's 10,000-burst run on the parameters of the fast corner of the clean-clone CI run on b408f0a (replayed from that run's raw files through the blocks bench's own fits, outside sign-off), a weak burst that followed a locked one with no guard time flagged phases 1, 5 and 7 in nearly every word. Dual-Dirac jitter of 18 ps with 1 ps of random jitter puts each edge group at two narrow positions 1.5 steps apart, which can straddle a phase and leave two holes. The words were no cluster, no restart came, and the burst ended 1.51 steps off. A restart now needs flags within five adjacent phases with any holes, which still rejects the payload above (flags over six or seven phases). The replay at fast then reads 99.98 % against 99.97 %, and the cocotb bench passes its 44 cases.

### Weak burst whose flags never form a cluster (observed)

The same model replays at slow and fast, and the blocks bench in the clean-clone CI run on d02420b, show one burst at slow (2.43 steps) and one at fast (2.63 steps) that is never declared. Each is a weak burst from idle at about 40 mVppd with the 5 mV trimmed offset, whose flags read 0, 2, 4 or 2, 4, 6 in most words for the reason above. The detector's cluster rule allows one hole, so no run of four cluster words forms and the previous phase is held. Each is one of 10,000 bursts and the acquisition row is met at every corner with them. Allowing two holes in the detector would also let more idle noise start a run, and it was not tried here. The detector now takes every centred word, and the idle sweep still declares no burst ("Picks on the edge at heavy jitter").

### Second pick that did not synthesise

This entry concerns the second look, which the late look has since replaced. The second look's 16-word tally first fed a five-bit phase_pick. Its exact squared sign tests (2a² against b², operands of 7 and 8 bits) kept Yosys's ABC busy for over seven CPU minutes in the whole design, against 18 s without it, and narrowing the squares did not help. The tally is now cut to three bits (tally >> 2) into the same pick as the first look, in the RTL and the Python reference alike. Synthesis takes 47 CPU s with no latch, the cocotb bench passes its 39 cases and the ties-down fault still fails 21 of them. The model's 10,000-burst run on nominal parameters reads 99.93 %, against 99.96 % with the five-bit tally.

### Phase flicker on a wide-edged payload

The first restart rule compared the 4-word window's rounded pick with the held phase. A payload with 40 ps dual-Dirac jitter puts the edge centre on a rounding boundary (centre 3.0, pick 7 or 0), so the search restarted 4 times and walked twice between phases 7 and 0 in 56 words. A restart now needs the window's centroid to imply a phase one step or more from the held one, by an exact sign test against the directions of positions phase - 5 and phase - 3, in two words running. The same payload then stayed locked on phase 7 for all 60 words after the walk (logic reference on the model, nominal parameters, 3 ps RJ, seed 31).

### Wide-edged payload beyond 44 ps

With 50 ps of dual-Dirac payload jitter the two edge groups lie close to half a UI apart, the centroid loses its direction and the search can pick the opposite phase. The frozen-DAC case (weak_payload_frozen_dac) therefore uses 44 ps, where the eye is still open.

### Picks on the edge at heavy jitter

Past the specified 18 ps the pick fell off the eye. On the parameters of each corner rebuilt from the blocks run of the clean-clone CI run on 5265424 (hand runs of `main_run`, 2,000 bursts, seed 101, 5 mV trimmed offset held), the logic of 5265424 acquired 93.40 % of the bursts at 30 ps pp of dual-Dirac jitter and 78.30 % at 36 ps at typ, with worst picks of 4.00 steps. Traces of the misses showed four causes.

- A weak burst from idle whose flags spread over six or seven phases was never declared. Burst 104 at 30 ps (47.7 mVppd) flagged phases 5, 6, 7, 0, 1 and 2 in every word, which the detector's cluster rule (five adjacent phases, one hole) rejects, so the phase stayed where the last burst had left it. The same happens when 36 ps of jitter and the offset's split of rising and falling edges leave one flag of eight clear.
- A weak burst straight after a locked one never restarted the search. Burst 65 at 30 ps flagged phases 4, 6, 7, 0 and 1, wider than the five phases a restart took, and ended 1.88 steps off.
- A late look over counts six positions wide gave no pick, because a count at a + 5 made it give up.
- A strong burst straight after a locked one, with its centre less than one step from the held phase by the window's centroid, started neither a search nor a restart, and the late look had stopped after its third look in the burst before. Burst 152 (336 mVppd, flags 2, 3 and 5 from the dual-Dirac split) was held 1.42 steps off.

The rules now are these, in the RTL and the Python reference alike. A word is centred when some flag is set and some clear and its flags alone have a pick. A centred word counts toward the detector's run, except that a word whose data are one-sided counts only as a cluster of the old rule, and the restart and agreement rule takes centred words. The late pick sums six positions from the cluster's first flag, whose two clear predecessors bound the cluster. The late look goes on every eight words until in_burst falls. The one-sided start rule keeps its form with three to seven adjacent flags. Each rule has its unit test in `tests/model/test_logic.py` with the RTL held to the reference, and a cocotb case that fails on the logic of 5265424 and passes on the new one (held offset of 5 mV, 30 ps): wide_flags_start_a_burst, split_flags_restart_a_lock, late_look_over_six_positions and late_look_through_a_following_burst. The bench's other 44 cases pass unchanged, the payload case at 44 ps among them. A generic Yosys synthesis of the whole logic (read_slang, synth, check -assert) gives 6,137 cells with no problem found (6,031 in the entry above).

| corner, DJ pp | acquired, worst pick, 5265424 logic | acquired, worst pick, new logic |
|---|---|---|
| typ, 24 ps | | 100.00 %, 0.91 step |
| typ, 27 ps | 99.10 %, 1.47 step with the first two rules only | 100.00 %, 0.93 step |
| typ, 30 ps | 93.40 %, 4.00 steps | 100.00 %, 0.93 step |
| typ, 36 ps | 78.30 %, 4.00 steps | 100.00 %, 0.98 step |
| slow, 30 ps | | 100.00 %, 0.97 step |
| slow_cold, 36 ps | | 100.00 %, 0.96 step |
| fast, 36 ps | | 100.00 %, 0.97 step |

With centred words counted whatever the data, the Python reference declared a burst on idle noise in 4 of 30 runs of 1,000 words at 2.5, 3 and 3.5 sigma (nominal parameters, seeds 121 to 130), against 1 with the logic of 5265424, because idle noise leaves the data one-sided and scatters a few flags that now built runs. Holding one-sided words to the old cluster rule left that one run, which the old logic shares and which the draws of the link decide, and it kept 100 % at 36 ps at slow_cold and 99.95 % at typ (worst 1.00 step). Each rule carried its own part of the gain at typ: the first two alone gave 98.90 % at 36 ps, the six-position late pick 99.65 % and the looks through the burst 100 %. A detector span of six phases instead of seven left 99.85 % at 36 ps. Holding a look's walk until the centroid lay a quarter step past the middle between two phases cut the walks from 0.18 to 0.02 a burst but lost acquisition at 18 ps (99.55 against 99.80 % on the first 2,000 bursts of the row's seed at slow_cold), so a look still walks at the middle. The idle sweep declared no burst at 0 to 5 sigma with the new rules (10,000 words a level at typ, fast and slow_cold). The table's runs framed words on the reference clock and counted one-sided words as centred; on the final logic, link and frame the row's 10,000 bursts and seed at 18 ps read 99.98, 99.95, 99.96 and 100.00 % at typ, slow, slow_cold and fast (hand runs on the same parameters), against 100, 99.96, 99.90 and 99.97 % in the CI run on 5265424. With centred words only, the eight misses at slow_cold lay 1.00 to 1.06 steps off, all strong bursts at +2.5 to +4.7 ppm whose three flags are set in every word, so the pick ties and the drift carries it past one step (see "Early pick carried past one step by the drift").

### Time-out case that could not time out

The directed case switched from one flag to two opposite flags (1 and 5), which have no centroid, so no search restarted and no time-out followed. The case now moves the centre for three words first, whose last two windows restart the search, and then sends the opposite flags until the 16-word time-out. After the time-out it can go on with a preamble that agrees with the held phase, which two flagged words running now lock (timed_out_search_locks_on_agreement); before, the search stayed in HOLD with search_timeout set for the rest of the burst.

### Plain testbench left every register unknown

rst_n was declared with an initial value of 0, so no negedge reached the asynchronous resets and every register stayed x in Icarus. rst_n now starts unknown and is driven low at time 0.

### Simulator workarounds in the logic bench

Icarus 13 rejects output arguments of a function, so centre_away.sv computes its two sides with functions that return one value each. `cocotb_tools.runner` sets the simulator's PYTHONPATH to the caller's sys.path and ignores a PYTHONPATH in extra_env, so logic_bench.py puts the project and tests/logic on sys.path before it calls the runner.

## Logic's flow

The figures in this section come from development runs of the flow bench (`python3 -m snorx.benches.flow` and `signoff sim signoff/snorx.toml flow`), each with two cores.

### Detailed routing that took most of the flow's time

With the speed synthesis script (7,247 cells), 45 % utilisation and no cell padding, the detailed router's first iteration alone took 7.5 CPU minutes, and the run was stopped. With area synthesis (6,527 cells) at 60 % utilisation the design routed clean in 16.5 CPU minutes, after 96 CPU seconds of pin access in global routing and nearly as much again in detailed routing. Most violations of the first iterations were Metal2 shorts and spacing between neighbouring cells' pin access. With two free sites beside every cell in global and detailed placement at 40 % utilisation, pin access took 13 CPU seconds and detailed routing 8 CPU minutes. At 60 % with one site of padding the first iteration was slower than without padding. The whole flow bench takes 674 CPU seconds, still above the 10 CPU minutes planned (open, with the bench budgets).

### Layer adjustments that never reached the global router

The flow sources its global-routing Tcl once, in the floorplan step, and keeps the layer adjustments in the database. Adjustments given to a rerun of global routing alone were ignored, and the run reproduced the earlier routes exactly. They take effect only from the floorplan on.

### Reset port without an input delay

check_setup reported rst_n as an input without an input delay, because the reset had only a false path. The flow bench fails on any check_setup line, so the constraints give rst_n an input delay of 0 beside its false path.

## First-stage thermal offset

### Eye closed by a long run before the weak packet

Every npn13G2 carries the kit's VBIC self-heating network, with rth = 3260·(4/Nx)^0.9 K/W and cth = 1.6 pF·(Nx/4)^0.95, about 1.75 K/mW and 5.5 ns at Nx = 8. While the first LA stage is limited, one device of its pair carries the whole tail at about 1.2 V Vce and the other carries none, so a run of equal bits warms one device, lowers its Vbe and leaves an input-referred offset that favours the run's sign until the pair cools. The lane's 16-bit strong packet has runs of seven bits at most and cannot show it. After a 600 mVppd packet ending in 48 ones, the whole lane at slow still carried its 144 bits, but its sampler-input eye narrowed to 0.73 UI against 0.92 UI after the lane's own packet, and the model without a thermal term gave an eye 19.6 % wider, close to the 20 % that the agreement rows allow (hand run, in the last entry of this section).

### Thermal term in the model

The first stage carries an input-referred offset v_th with τ·dv_th/dt = A·s − v_th, where s is the pair's share of the tail, that is the first stage's limited output over its v_sat for the signal alone. The power imbalance between the two devices is I·Vce·s, with Vce that of a device carrying the whole tail, because the drop across the loads cancels between the two sides. A one-pole filter of s is therefore the first-order thermal state, and A (the offset with the whole tail on one side) and τ are fitted at each corner by the blocks bench. The term runs wherever the LA stages run in the time domain: in `la_response`, which gives the sampler-input waveform that the lane bench compares with the transistors, and in the word-rate link of the burst runs. The statistical eye is built from the pulse response, which carries no such state, and over its balanced patterns the term's mean would be zero.

The static offset is left out of s. The model holds the trimmed residual at the LA input, while the DAC's current flows in the first stage's loads and does not change which side of the pair conducts. A first form drove the state from the stage's output with the offset included. The 5 mV worst trimmed offset of the acquisition runs then added about 0.36 mV of thermal offset at idle at typ, and the 10,000-burst run read 99.90 % with a worst pick of 3.46 steps, against 99.97 % and 1.01 steps without the term (blocks bench at typ on that form). A mismatch of the pair itself, trimmed by the DAC, would add a term that the model leaves out, A times the pair's share at idle, about 0.5 mV for 7 mV of raw offset at typ.

In both paths the drive reached the state one step (UI/8) late, so that the link could keep the first stage's limiter off its recursion's critical path. It now lags half a UI ("Word link cheaper"), under 1 % of the time constant. `la_response` solves the loop as a fixed point, which converges because the loop gain A·G1/v_sat (0.073 at typ, 0.051 at slow) must stay under 0.5 by the parameter check, and it agrees with the link within 1e-12 V. The link holds its idle output only after two quiet words and once |v_th| is under 0.1 uV. A 1010 at 10 or 100 mV at the LA input, with or without 5 mV of static offset, leaves a mean under 0.1 % of A, and a 600 mVppd PRBS7 moves v_th by some percent of A about a mean under 2A/127. The link costs about 10 % more a bit with the term (about 2.2 against 2.0 us, nominal parameters with A = 5 mV, shared machine), and the 10,000-burst run 24 to 30 CPU s more (157 against 127 s at typ and 145 against 121 s at slow, for the same parameters in one process).

### Fit on the blocks bench

The blocks bench runs a deck of its own for the term: the termination, the LA with its DAC at code 32 and the bias, driven from the TIA model with 50 ohm a side and no channel. The sampler bank is left off, because it would cost most of the run and the first stage's heating does not see the third stage's load. The input is a 40 mVppd square wave of 0.8 ns period for 6 ns, 600 mVppd held for 25 ns, then the square wave again for 24 ns. On the last half of each plateau the offset is read from the first stage's input and output, with the output taken back through tanh on its held level and the gain taken against the two plateaus beside it. The plateaus from 2 ns on are fitted with a static offset plus A times the model's own one-pole response to the transistors' share (the output over its held level), with τ searched from 0.2 to 50 ns. The bench fails when the run stops short of its plateaus, when a value is not finite, when the first stage is not high at the end of the hold or reads a gain that is not above zero, when τ runs to a bound, when the residual exceeds 10 % of A, or when the 24 ns of reading hold fewer than three time constants. The plateaus read the same at a maximum step of 2, 5 and 10 ps (4.832, 4.832 and 4.831 mV, 5.463 ns, hand decks at slow), so the deck runs at 10 ps.

| corner | A (mV) | τ (ns) | static offset (mV) | residual (uV rms) | loop gain | deck CPU (s) |
|---|---:|---:|---:|---:|---:|---:|
| typ | 5.754 | 5.491 | -0.108 | 16.3 | 0.073 | 15.1 |
| slow | 4.832 | 5.463 | -0.150 | 11.6 | 0.051 | 16.1 |

These come from the blocks bench (`signoff sim signoff/snorx.toml blocks --corner typ` and `--corner slow`, schematic) on the LA of cb3194d, with `spice/` as committed. Every transistor figure of the bench was the same as before the deck was added. The model's rows moved as a change of seed moves them, which the second seed of each corner shows (model alone, on the same runs' parameters):

| corner | seed | thermal term | acquired (%) | worst pick (steps) | 99.9th percentile (steps) | acquire_p999_ns |
|---|---:|---|---:|---:|---:|---:|
| typ | 1 | without | 99.97 | 1.013 | 0.974 | 371.3 |
| typ | 1 | with | 99.94 | 1.018 | 0.983 | 382.8 |
| typ | 2 | without | 99.94 | 1.021 | 0.974 | 379.5 |
| typ | 2 | with | 99.95 | 1.015 | 0.968 | 366.0 |
| slow | 1 | without | 99.96 | 2.431 | 0.979 | 379.5 |
| slow | 1 | with | 99.97 | 2.431 | 0.975 | 381.4 |
| slow | 2 | without | 99.95 | 2.592 | 0.979 | 382.1 |
| slow | 2 | with | 100.00 | 0.995 | 0.974 | 371.3 |

Seed 1 is the bench's own. The phase sweep, the no-guard sweep and the idle sweep read 100 %, 100 % and no burst word in every run, and the bench's 20,000-bit payload had no error with the term or without it.

### Model against the lane after a long run

The lane bench's deck at slow (`signoff sim signoff/snorx.toml lane --corner slow`, which chose phase 1 and code 32) was run again by hand with its stimulus alone changed: the lane's 16-bit strong packet and 48 ones after it at 600 mVppd, then with no guard time the lane's 40 mVppd packet (16 bits of 1010 and the PRBS7 payload) at the same phase, 48 UI later than in the lane, with the flag clear moved by as much. It cost 794 CPU s. Both transistor runs hold the schematic blocks with the drawn bank extracted, as the lane bench does. The model ran the same stimulus at the same code on the parameters of the lane bench's own block runs, and both eyes are taken at the sampler input as the lane bench takes them, over the payload's window. The LA is that of cb3194d, with `spice/` as committed.

| stimulus | run | eye width (UI) | eye height (mV) | width against transistors (%) | height against transistors (%) |
|---|---|---:|---:|---:|---:|
| lane's packets | transistors, lane bench | 0.9187 | 319.36 | | |
| lane's packets | model with the term | 0.9238 | 337.78 | 0.55 | 5.77 |
| lane's packets | model without the term | 0.9277 | 337.99 | 0.98 | 5.83 |
| 48 ones before the weak packet | transistors, hand run | 0.7277 | 290.60 | | |
| 48 ones before the weak packet | model with the term | 0.7989 | 315.63 | 9.79 | 8.61 |
| 48 ones before the weak packet | model without the term | 0.8706 | 331.63 | 19.64 | 14.12 |

The transistors carried the 144 payload bits with no error. Over the first half of the payload window the eye is 0.728 UI on transistors, 0.799 UI with the term and 0.871 UI without, and over the second half 0.822, 0.869 and 0.897 UI. In the model the thermal offset stands at 2.8 mV as the weak packet starts, 2.4 mV as its payload starts and 0.7 mV at the middle of the payload. The term halves the model's width error after the long run and moves the lane bench's own agreement by under half a percentage point. The 9.8 % of width left was not traced. The second stage, which stays limited on the weak packet, heats in the same way and has no term in the model.
