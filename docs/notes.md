# Design notes

Each entry is a failure met while bringing the lane up, with its cause and its fix. Figures come from schematic runs at typ unless a corner is named. Block-level figures come from the block testbenches used during bring-up, which are not kept in the repository, so they are design history rather than results. Results are in the README, each with the run that made it.

## Transient results that move with the time step

A CML pair driven hard enough to saturate gave an output edge whose time moved by about 27 ps for every picosecond of maximum time step (143 ps at 2 ps, 124 ps at 0.25 ps, typ). The same pair with lighter loads, out of saturation, moved by less than 0.01 ps. The kit's npn13G2 is VBIC, and its stored charge in saturation is integrated poorly by ngspice. Every HBT is therefore kept out of saturation (base-collector forward bias of 0.3 V at most) at the largest input, and every block is checked at two time steps when its timing matters.

## Transient that fails at its first step

With npn13G2 in the circuit, a transient whose print step is below about 2 ps stops at the initial time point with "Timestep too small", at any maximum step. Every bench uses a print step of 5 ps and sets the resolution with the maximum step instead (`tran 5p STOP 0 1p`).

## Lane run dominated by the channel ladder

The first channel ladder modelled 80 mm of trace in 352 sections with five skin and five dielectric branches each, about 8,000 lines a side. The behavioural lane then took 240 s of CPU for its first 4.5 ns, against 30 s with a lumped stand-in for the channel. The channel is now 25 mm of package and board trace with a larger skin coefficient, still 3 dB down at 5.16 GHz, in 83 sections with four branches of each kind (1,600 lines a side). Its pulse stays within 5 % of the peak of the FFT of S21 and its AC response within 0.5 dB to 10 GHz, as the channel tests require.

## Channel model that was not causal

With R = Rdc + Rs·sqrt(f) and G = ω·C·tanδ taken as real, and L and C constant, the line is not causal, and the FFT pulse grew a precursor of about 100 ps that no ladder can follow (10 % of peak apart). The skin term now carries an equal internal reactance, Rs·sqrt(f)·(1 + j), and C falls slowly with frequency, C·(f/5 GHz)^-ν with ν = (2/π)·atan(tanδ), so that G(f) keeps its form. The pulse error then fell to under 3 %.

## Conditional device lost in the sign-off netlist

The first limiting-amplifier stage chose between an rsil top resistor and a wire with `.if (rtop > 0)`. The sign-off command copies a cell's elements out of such a block, so both were placed, and the zero-length rsil stopped the run. Every stage now has its rsil top resistor, the third one 2 ohm.

## Follower-fed limiting stages over the Vce limit

A differential pair fed from emitter followers, with its collector load at VCC, sees a Vce of about 2·Vbe + 0.1 V, 1.75 to 1.9 V, against the npn13G2 limit of 1.6 V. The three stages are therefore coupled collector to base, and an rsil top resistor sets each stage's high level so that the next pair's base-collector forward bias stays at 0.29 V or less at 600 mVppd.

## Limiting stage gain and DAC range

At Nx = 2 a stage gave 4.6 dB, because the kit's emitter resistance (28.5/Nx ohm) and its high-injection knee (2.25 mA per Nx) took most of the gain. Nx of 8 to 10 at lower current density with higher loads gives 10 to 11 dB a stage. The same higher transconductance cut the first DAC's range to ±31 mV, so its unit current was raised from 0.25 to 0.3 of a tail unit.

## NMOS tails under high emitter nodes

The LA's emitter nodes reach 1.7 V at the fast corner with overdrive. An rppd of 90 to 140 ohm sits between each pair and its NMOS tail, so no drain exceeds 0.88 V.

## Clock buffer tail

The clock buffer's emitter node sits near 1.45 V, too high for an NMOS tail, and input followers would push Vce over 1.6 V. The buffer uses an rppd tail directly under its pair, so its VDD port is unused.

## Sampler faster than its clock-to-Q window

With a 3.5 mA slave the sampler's clock-to-Q was 8 ps, under the 15 ps floor. The slave was cut to 0.7 mA and the master to 1.5 mA, which gives 21.6 to 23.4 ps and saves power.

## Edge flag that lost or gained its state

When CLR fell, the clear switch's NMOS drain floated up to 1.68 V and the held state collapsed. A 150 uA rppd bleed holds that node, and the clear switch is driven one inverter later so the two switches overlap. A cleared flag then drifted toward set, because the threshold reference of the sticky stage was kicked by about 70 mV each clock. A 216 fF cap_cmim on the reference and Nx = 2 devices in that stage stop the drift.

## Node names that differ only in case

The sampler bank's internal clock net `ck0p` was the same net as its port `CK0P`, because ngspice node names are not case-sensitive. Internal nets are named `clk0p` and so on.

## Long flag wires

With the samplers in natural order along the data line, the wires from sampler 0 to flag 7 and from buffer 7 to flag 0 were about 300 um, and sampler 0's clock-to-Q grew to 27 to 34 ps. The bank places the samplers in the order 0 7 1 6 2 5 3 4 from the left end, so every sampler is within 80 um of both ring neighbours.

## Level shifter too slow

The first level shifter had a 120 uA tail and two inverters and took 172 to 221 ps at typ, because an sg13_lv fanout-of-four delay in this kit is about 64 ps. It now has a 0.7 mA tail and one output inverter, with crossed pair inputs for polarity, and a 75 fF cap_cmim across the upper divider resistor so that edges reach the pair's gates at nearly full swing. Its PMOS mirror was doubled to 16 um because the 8 um diode dropped 0.75 V at VDD = 1.14 V and left the pair in triode at the slow corner. Delay is now 69 to 88 ps at typ and at most 118 ps at slow.

## Swing of the divider and demux latches over corners (open)

Each block mirrors its tail current from an rppd into a diode-connected NMOS on VDD, so a latch swing moves by -20 % to +18 % across the corners. The window between the CML class's 250 mV floor and the 0.3 V base-collector limit is only about ±9 % wide. At the fast corner the demux2 latches reach 0.40 V of base-collector forward bias (about 0.32 V from the static swing and 40 to 70 mV of undershoot after each toggle) and div2 about 0.35 V. At slow and slow_cold the swing falls to 225 and 210 mV. The mux switches share one tail, the div2 reset devices are split in two to keep Vce under 1.6 V, and a shorter tail device cut the undershoot from 53 to 36 mV, but the spread needs a swing-regulated bias (a replica load that sets I·R), which is not built yet.

## Lane operating point that does not converge

With every block on transistors, the lane's operating point failed in gmin stepping, source stepping and ngspice's transient fallback, also with node sets on the edge flags' clear inverters and looser tolerances. Eight samplers and eight sticky flags fed from a balanced idle input leave many balanced latches, and the self-heating nodes of the HBTs reported NaN during the iterations. The lane now powers up from zero with `uic`. VCC and VDD ramp up in 200 ps, every bench source sits on the supply node that it follows, so it ramps with it, and rst_n is released at 0.6 ns, well inside the 1 ns of idle.

## Breakpoints of the bench phases

Eight trapezoidal phases put sixteen breakpoints in every UI, and ngspice cut its time step at each one. The first 400 ps of the lane took 1,102 time points with trapezoidal phases and 414 with sine phases of the same frequency, amplitude and timing, so the bench phases are sines. With the KLU solver the trapezoidal version also stopped with "Timestep too small" at the first edge of phase 5, while the sine version runs under KLU, which is 1.4 times faster than the default solver on this lane.

## Every edge flag sets when flag_clr falls at the slow corner (open)

In the lane at the slow corner (ss, wcs, VCC 2.375 V, VDD 1.14 V, 100 °C), all eight flags read cleared while flag_clr is high and all eight read set within 0.5 ns after it falls, before the weak preamble could have set more than two or three of them. The lane then has no edge centre to pick a phase from and stops. The simultaneous set points at the sticky stage's release from clear rather than at the data, which matches the clear-release hazards met at typ (the floating switch node and the kicked threshold reference). The flag has not been simulated on its own at this corner yet.
