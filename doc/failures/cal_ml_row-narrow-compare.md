# cal_ml_row: calibrated row 5.2% off at ss_cold

After the compare devices went from W 0.84 to 0.5, the calibrated matchline row of the
search path held more charge than 16 real cells when the line fell to 0.3 VDD: 5.16%
at ss_cold against the 5% limit (`signoff sim signoff/yamtac.toml cal_ml_row --corner
ss_cold`), and 4.0% before the change.

The search devices under the on stacks, whose drains are the mid nodes that follow the
matchline down, are now 0.86 of their 15 devices' width (`MID_TRIM` in
`scripts/gen_search_path.py`). The error is now 0.3% at tt and at most 3.6% over the
five corners.
