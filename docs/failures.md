# Design failures met, with cause and fix

Each entry: what failed, where it was seen (the run or test), its cause, and the fix.

## A per-period output model capped image rejection near 35 dB (model/measure tests)
- Seen: the first synthetic I/Q of the design-review R5 test held each carrier period's weighted sum
  of the eight samples and changed it once a period; ir_db read about 35 dB at d = 3/96 fc.
- Cause: the eight samples of a period are spread over the period; collapsing them onto one instant
  delays I and Q differently and leaks the image.
- Fix: the synthetic output follows each cell's latest sample, as the history node does; ir_db then
  exceeds 80 dB. Any model or measure that reduces the output to one value a period caps IR the same
  way.
