# Blocks at the crossings of the ranges

The locked corners pair slow devices with low supply and cold, and fast devices with
high supply and heat. The specification's ranges also allow the crossings, so each
block's shortest bench was run once at four more corners, outside CI, with
`make crossings` (`signoff sim signoff/crossings/crossings.toml pulse powerup search
sense_offset weak_code --samples 0`, schematic). The corners are defined in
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
| pulse_monotonic | at least 1 ps | 47.5 ps | 33.5 ps | 40.0 ps | 37.3 ps |
| pulse_history | at most 100% | 16.3% | 20.4% | 23.0% | 31.0% |
| pulse_idle_energy | at most 1 pJ | 0.80 pJ | 0.68 pJ | 0.86 pJ | 0.64 pJ |
| code 0 / code 10 width | | 169 / 828 ps | 114 / 598 ps | 146 / 708 ps | 110 / 664 ps |
| powerup_width | at most 100% | 75.4% | 83.8% | 6.1% | 37.3% |
| search_time | at most 3.0 ns | 1.04 ns | 1.02 ns | 0.79 ns | 1.60 ns |
| match_hold | at least 0 mV | 799 mV | 658 mV | 773 mV | 656 mV |
| search flags, sequence | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| search_strobe_margin | at least 1.3 | 2.19 | 1.95 | 1.96 | 2.32 |
| sense offset (no mismatch) | | -0.01 mV | -0.06 mV | 0.01 mV | -0.06 mV |
| cell critical width, unshifted / 4-sigma | | 117 / 161 ps | 107 / 145 ps | 93 / 119 ps | 146 / 217 ps |
| weak_cell_code (stretch) | at least 0 | -1 | 0 | -1 | 1 |

## What missed

pulse_gen misses its band at the two supply crossings. Its widths follow the supply: at
ss, 0 C and 1.98 V code 10 is 828 ps (15% long) and the code that leaves the band most
is at 111% of it, while at ff, 85 C and 1.62 V code 10 is 598 ps (17% short) and the
worst code is at 104%. The locked corners pair the supply with the process so that the
two effects cancel, which is why every locked corner is met. The pulse generator's
detector trips at a fixed distance below VDD, so the ramp's swing, and with it the
width, grows with the supply. A detector threshold tied to a reference that does not
follow VDD would fix it. This stands in `signoff/pending` as an open item.

The weak-cell stretch rows miss at two crossings, as at sf_cold: where the supply is high
for the process, code 0 is long and the 4-sigma cell writes within it.

Everything else holds at all four crossings.
