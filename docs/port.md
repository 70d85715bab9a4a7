# Port from the published design

snorx follows the over-sampling clock recovery of J. Nakagawa et al., "10.3Gb/s burst-mode 3R receiver incorporating full AGC optical receiver and 82.5GS/s sampling CDR for 10G-EPON systems" (Mitsubishi Electric). Eight 10.3125 GHz clocks 45 degrees apart sample every bit eight times (82.5 GS/s), the rising and falling data edges are detected, and the clock phase closest to the centre of the eye is selected ("82.5GS/s over-sampling CDR" section). The published receiver was built on a 0.13 um SiGe BiCMOS process. snorx is built on IHP SG13G2, whose npn13G2 is of the same class.

## Changes and reasons

| published design | snorx | reason |
|---|---|---|
| data selector and burst-to-serial conversion on an external FPGA board | 8:1 CML phase mux on chip, CML 1:8 demultiplexer, CMOS shift-and-load and RTL | an IP block must deliver parallel words to the line terminal's logic, and an FPGA cannot receive 8 x 10.3125 Gb/s sampler outputs on one chip |
| the selector reads all eight sampled streams | eight sticky edge flags (XOR of adjacent samples, sampled 85 ps after the first) are read once a word | the logic runs at 80.57 MHz, so only a summary of where the edges fell can cross into it |
| on-chip PLL and multi-phase clock generator | eight bench phases through 50 ohm a side, one CML buffer each | the PLL is a separate IP; the receiver is specified from its phase inputs |
| limiting amplifier with automatic threshold control in the optical receiver | three-stage DC-coupled limiting amplifier with a 6-bit offset DAC, trimmed in idle by the logic | the TIA model carries the gain control; a trimmed offset stands in for threshold control until single-ended TIA outputs are supported |
| 800 ns preamble ("Burst-mode AGC optical receiver" section) | acquisition within 400 ns of preamble start | the phase is chosen from flags summed over a few words, which leaves half the published preamble as margin |
| PRBS31 payload | PRBS7 on transistors, PRBS7 or PRBS31 in the logic's checker | a transistor lane can carry only about a hundred bits in a reasonable run; longer payloads run on the model |

The sampler jitter of the published receiver, less than 18 ps peak to peak ("82.5GS/s over-sampling CDR" section), is the deterministic jitter that the model assumes.
