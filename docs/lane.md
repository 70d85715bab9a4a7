# Lane bench

The lane bench (`python3 -m snorx.corner lane`, run by `signoff` as bench `lane`) carries a burst sequence from the TIA model through the channel and the pads to the level-shifter outputs in ngspice, with every block on transistors, and compares the received bits with those sent. It writes its decks into the run folder that `signoff` gives it, from `$SIGNOFF_HEADER` (models, temperature, `vdd` and `vcc`), `$SIGNOFF_NETLIST` (the listed blocks) and the levels above them (`spice/la.sp`, `spice/demux8.sp`, `spice/lane.sp`).

## Stimulus

| item | value |
|---|---|
| TIA model | 50 ohm a side, common mode VCC - 0.4 V, linear edges of 58.3 ps (35 ps from 20 to 80 %) |
| amplitude | stated across the matched 100 ohm load, so the open-circuit swing is twice the figure |
| channel | `snorx.channel` ladder on each side, 3 dB down at 5.16 GHz |
| sequence | 1 ns idle, 16 bits of 600 mVppd PRBS7 (seed 0x35), then with no guard time 16 bits of 1010 and 96 bits of PRBS7 (x^7 + x^6 + 1 from the all-ones state) at 40 mVppd, followed by 24 more PRBS7 bits that cover the demultiplexer's latency |
| weak packet phase | its bit boundaries lie 0.37 UI after those of the strong packet |
| bench phases | eight 10.3125 GHz sines 45 degrees apart, common mode VCC - 0.3 V, 0.2 V amplitude a side open circuit, through 50 ohm a side |
| rst_n | low until 0.6 ns, then a 50 ps edge to VDD through 100 ohm |
| flag_clr | high until two UI after the weak packet reaches the LA, then low |
| offset code | 32 |
| loads | each level-shifter output drives an sg13_lv inverter (1 um and 2 um) on a separate supply |

The lane starts from zero volts with `uic`. VCC and VDD ramp up in 200 ps, and every bench source is referred to the supply that it follows.

## Runs and figures

The first run stops once the weak preamble has passed the edge flags. The flags are read from the level shifters at that time, and the phase is picked as round(c + 4) mod 8, where c is the circular centroid of k + 1/2 over the set flags k (ties round up). The second run carries the whole sequence with that phase selected. D0 to D7 are sampled at the falling edges of CKO and concatenated in time order, the 96 payload bits are aligned once with the sent PRBS7 at the offset with the fewest errors, and the errors at that offset are counted.

| figure | meaning |
|---|---|
| `flag0` to `flag7` | edge flags after the weak preamble |
| `edge_centre`, `phase_sel` | the flagged edges' centre (in phase steps) and the phase picked |
| `offset_code` | the offset DAC code used |
| `sampler_eye_width_ui`, `sampler_eye_height_mv` | eye of the LA output at the sampler bank's feed over the payload, from the zero crossings folded on one UI |
| `bits`, `errors` | payload bits compared and bit errors |
| `power_w` | mean power drawn from VCC and VDD over the payload |

The script exits non-zero when ngspice reports an error, the raw file is short or garbled, no flag is set, or the best alignment has more than a quarter of the bits wrong.
