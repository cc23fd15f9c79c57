# Blocks at the crossings of the ranges

The locked corners pair slow devices with low supply and cold, and fast devices with
high supply and heat. The specification's ranges also allow the crossings, so each
block's shortest bench was run once at four more corners, outside CI, with
`signoff sim signoff/crossings/crossings.toml pulse powerup search sense_offset
weak_code --samples 0` on commit afef66e (the targets of `make crossings`; tcam_cell
drawn, the other blocks schematic). The corners are defined in
signoff/crossings/crossings.toml beside the locked ones.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | 0 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high |
| ss_cold_rc_low | ss | 1.62 V | 0 C | low |

## Results

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ff_hot_rc_high | ss_cold_rc_low |
|---|---|---|---|---|---|
| pulse_accuracy | at most 100% | **111%** | **103.7%** | 52.3% | 61.3% |
| pulse_monotonic | at least 1 ps | 48.0 ps | 33.5 ps | 40.0 ps | 37.2 ps |
| pulse_history | at most 100% | 16.0% | 19.9% | 22.8% | 31.2% |
| pulse_idle_energy | at most 1 pJ | 0.80 pJ | 0.68 pJ | 0.86 pJ | 0.64 pJ |
| code 0 / code 10 width | | 169 / 828 ps | 113 / 599 ps | 146 / 709 ps | 109 / 664 ps |
| powerup_width | at most 100% | 75.4% | 83.8% | 6.0% | 37.3% |
| search_time | at most 3.0 ns | 1.13 ns | 1.13 ns | 0.85 ns | 1.78 ns |
| match_hold | at least 0 mV | 803 mV | 661 mV | 807 mV | 652 mV |
| search flags, sequence | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| search_strobe_margin | at least 1.3 | 2.00 | 1.77 | 1.82 | 2.10 |
| sense offset (no mismatch) | | -0.01 mV | -0.06 mV | 0.01 mV | -0.06 mV |
| cell critical width, unshifted / 4-sigma | | 123 / 166 ps | 114 / 155 ps | 100 / 130 ps | 157 / 227 ps |
| weak_cell_code (stretch) | at least 0 | -1 | 0 | -1 | 1 |

## What missed

pulse_gen misses its band at the two supply crossings. Its widths follow the supply: at
ss, 0 C and 1.98 V code 10 is 828 ps (15% long) and the code that leaves the band most
is at 111% of it, while at ff, 85 C and 1.62 V code 10 is 599 ps (17% short) and the
worst code is at 103.7%. The locked corners pair the supply with the process so that the
two effects cancel, which is why every locked corner is met. The pulse generator's
detector trips at a fixed distance below VDD, so the ramp's swing, and with it the
width, grows with the supply. A detector threshold tied to a reference that does not
follow VDD would fix it. Both cases are locked rows of `signoff/yamtac.toml`
(pulse_accuracy_ss_high_supply and pulse_accuracy_ff_low_supply), which stand in
`signoff/pending`.

The weak-cell stretch rows miss at two crossings, as at ff_hot: where the devices are
fast for the supply, code 0 is long and the 4-sigma cell writes within it.

Everything else holds at all four crossings.
