# Design review: findings and the tests or runs that answer them

## First review of the plan (R1 to R11)

The findings are those of the design review of the plan (its table, R1 to R11). Each row names the
test or run of this project that answers it and what it showed; figures name their run and come
from the schematic unless the row says otherwise.

| id | finding | test or run | result |
|---|---|---|---|
| R1 | a self-biased inverter RFA loses its current at the slow corners | `make rfa_block` (benches/rfa_block.sp, every corner): RFA current, gain input to SP/SN loaded by the core, Rin, S11 | R1_RESULT |
| R2 | windows that change inside the half period they gate | `make pgen_timing` (benches/pgen_timing.sp, 400 MHz, every corner): window margins, Lk rise delay and high time, edge time at the switch gate, falling-edge order, odd/even skew, non-overlap; a missing edge fails | R2_RESULT |
| R3 | two counters come out of reset misaligned | `make pgen_reset` (benches/pgen_reset.sp, every corner): RSTB released at eight points of the master period; reset_fails counts releases whose phases are out of order or missing | R3_RESULT |
| R4 | the CPU budget against the tone bins and the IIR droop | docs/runs.md (the timed whole-circuit run, Cb/Cu, Nw, bins); tests/test_measure_mixer.py (droop lowers HR, never raises it); tests/test_model_lptv.py (droop in the LPTV model) | R4_RESULT |
| R5 | the image-rejection sign of the weight table | tests/test_measure_mixer.py: synthetic I/Q built from the weight table in both sideband orders and with a reversed phase order; the mixer bench prints phase_order | passes: fc + d gives a large positive ir_db, fc - d a large negative one, a reversed order flips it |
| R6 | reading outputs at the clock rate folds 2fc and 4fc products onto the residue bins | tests/test_measure_mixer.py and tests/test_measure_spectrum.py: a 2fc + d3 product 36 dB below the wanted moves HR3 by less than 0.1 dB; outputs are read on 64 points a carrier period | passes |
| R7 | kT/C noise dominates the noise figure | the model's noise contributions by source | pending: the noise model is not built (signoff/pending, model) |
| R8 | the HR budgets stack to almost no margin; extraction parasitics unbudgeted | the core's effective ratio on the schematic and after extraction | pending: the core is not drawn (signoff/pending, core_layout); the schematic's C_B trim of +2.4 % comes from the LPTV model (model.lptv) |
| R9 | sign-off can't see the sequencer to phase-generator interface | R2's bench at every corner; the mixer prints phase_order and phase_skew_ps at every corner and both band edges | R9_RESULT |
| R10 | the planted model fault was not short | the model bench runs block benches only | pending: the model bench is not built (signoff/pending, model, fault_model) |
| R11 | the offset budget divided injection by Cb/Cs | offset rows over the mismatch run (offset_i, offset_q, 8 samples at typical) | R11_RESULT |

## Second review of the plan (cases 1 to 4)

Cases found by reading the plan and the specification; each was checked with the shortest run that
shows it.

| case | what it says | what was done | state |
|---|---|---|---|
| 1 | the noise figure counts folding only from 7fc and 9fc, so its row can pass on a failing circuit | the rule is written into the model's part in signoff/pending: sum source and RFA noise over every harmonic 8m +/- 1 through the pole ahead of the sampler, until the rest is negligible, and budget that noise bandwidth | not built yet (the model) |
| 2 | harmonic rejection depends on the master clock's duty cycle, which has no limit and is ideal in every bench | CASE2_RESULT | CASE2_STATE |
| 3 | the phase-margin bench can miss the RFA's common-mode loop | benches/rfa_loop.sp breaks the loop of the full differential amplifier with the floating-centre source in both modes (Middlebrook's double injection) and prints pm_dm_deg, pm_cm_deg and pm_deg, the lower; the project row rfa_stability_cm keeps the common-mode margin | CASE3_RESULT |
| 4 | the start-up bench measures the VCM reference, not the core common mode | benches/startup.sp runs the whole circuit from a supply ramp with every capacitor discharged and the phases running; measure.settle takes settle_ns from the slowest of VCM, SP, SN, the RFA outputs and the four history nodes | CASE4_RESULT |
