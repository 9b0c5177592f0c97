# Design review: findings and the tests or runs that answer them

## First review of the plan (R1 to R11)

The findings are those of the design review of the plan (its table, R1 to R11). Each row names the
test or run of this project that answers it and what it showed; figures name their run and come
from the schematic unless the row says otherwise.

| id | finding | test or run | result |
|---|---|---|---|
| R1 | a self-biased inverter RFA loses its current at the slow corners | `make rfa_block` (benches/rfa_block.sp, every corner): RFA current, gain input to SP/SN loaded by the core, Rin, S11 | RFA current 8.32 mA tt, 7.58 ss_hot, 7.20 ss_cold, 9.15 ff_cold (-13.5 % / +10 %, within 20 %); gain input to SP/SN at 100 / 400 MHz 19.7/19.3 dB tt, 19.0/18.5 ss_hot, 20.0/19.6 ss_cold, 20.3/20.0 ff_cold (at least 19 dB typical and 17 dB every corner); Rin a side 44 to 45 ohm tt, 52 to 54 ss_hot, 46 to 48 ss_cold, 37 to 38 ff_cold, S11 -17 to -32 dB. Rin at ff_cold lies outside the 20 % budget (signoff/pending, rin_budget); S11 stays under -10 dB. Schematic, `signoff sim ... rfa_block --corner X`, the design of 18:45 |
| R2 | windows that change inside the half period they gate | `make pgen_timing` (benches/pgen_timing.sp, 400 MHz, every corner): window margins, Lk rise delay and high time, edge time at the switch gate, falling-edge order, odd/even skew, non-overlap; a missing edge fails | met at every corner (400 MHz, final design): window margin 104 ps tt, 85 ss_hot, 75 ss_cold, 70 ff_cold (at least 60); edge at the switch gate 20, 28, 26, 16 ps (at most 40); odd/even skew 0.016, 0.005, 0.002, 0.010 ps (at most 0.5); non-overlap 18, 30, 25, 12 ps; phase_order 1 everywhere; pgen + ctl power 4.1 mW at typical (budget 5). A missing edge makes a measure fail and the run void |
| R3 | two counters come out of reset misaligned | `make pgen_reset` (benches/pgen_reset.sp, every corner): RSTB released at eight points of the master period; reset_fails counts releases whose phases are out of order or missing | reset_fails = 0 at every corner: eight releases spread over one master period, the first phase after RUN is L2 every time and the eight phases follow in order (tt and ss_cold run with the load switches at VCM 0.3 V, before VCM moved; ss_hot and ff_cold at 0.155 V). A swapped pair of lines in a copy gave in_order = 0 |
| R4 | the CPU budget against the tone bins and the IIR droop | docs/runs.md (the timed whole-circuit run, Cb/Cu, Nw, bins); tests/test_measure_mixer.py (droop lowers HR, never raises it); tests/test_model_lptv.py (droop in the LPTV model) | a 50 ns whole-circuit run at typical, 400 MHz, took 165 CPU s at reltol 1e-3 (8.2 s a carrier period; 13.2 s at 1e-4); a whole mixer run takes 16 to 25 CPU minutes, so twenty take about 45 minutes on 8 cores, over the 30 aimed at (signoff/pending, ci_time); Cb/Cu = 200, Nw = 96, wanted on bin 3 at 0.6 of the IIR corner; the droop tests pass |
| R5 | the image-rejection sign of the weight table | tests/test_measure_mixer.py: synthetic I/Q built from the weight table in both sideband orders and with a reversed phase order; the mixer bench prints phase_order | passes: fc + d gives a large positive ir_db, fc - d a large negative one, a reversed order flips it |
| R6 | reading outputs at the clock rate folds 2fc and 4fc products onto the residue bins | tests/test_measure_mixer.py and tests/test_measure_spectrum.py: a 2fc + d3 product 36 dB below the wanted moves HR3 by less than 0.1 dB; outputs are read on 64 points a carrier period | passes |
| R7 | kT/C noise dominates the noise figure | the model's noise contributions by source | pending: the noise model is not built (signoff/pending, model) |
| R8 | the HR budgets stack to almost no margin; extraction parasitics unbudgeted | the core's effective ratio on the schematic and after extraction | pending: the core is not drawn (signoff/pending, core_layout); the schematic's C_B trim of +2.4 % comes from the LPTV model (model.lptv) |
| R9 | sign-off can't see the sequencer to phase-generator interface | R2's bench at every corner; the mixer prints phase_order and phase_skew_ps at every corner and both band edges | R2's bench at every corner as above; the mixer prints phase_order = 1 and phase_skew_ps at every corner and both band edges (docs/runs.md). RUN is latched inside the phase generator while CK is high, so the first window edge keeps 71 to 106 ps of margin wherever RUN arrives |
| R10 | the planted model fault was not short | the model bench runs block benches only | pending: the model bench is not built (signoff/pending, model, fault_model) |
| R11 | the offset budget divided injection by Cb/Cs | offset rows over the mismatch run (offset_i, offset_q, 8 samples at typical) | met: over the 8 fixed-seed samples at typical, 400 MHz, the differential offset sigma is 2.2 mV on I and 1.4 mV on Q (row: at most 4 mV), the largest single offset 4.3 mV; the architecture's 2 mV budget a output is missed on I (signoff/pending, offset_budget). CI run of commit dcd0ead, schematic |

## Second review of the plan (cases 1 to 4)

Cases found by reading the plan and the specification; each was checked with the shortest run that
shows it.

| case | what it says | what was done | state |
|---|---|---|---|
| 1 | the noise figure counts folding only from 7fc and 9fc, so its row can pass on a failing circuit | the rule is written into the model's part in signoff/pending: sum source and RFA noise over every harmonic 8m +/- 1 through the pole ahead of the sampler, until the rest is negligible, and budget that noise bandwidth | not built yet (the model) |
| 2 | harmonic rejection depends on the master clock's duty cycle, which has no limit and is ideal in every bench | the phase generator's bench takes a duty parameter: at typical, 400 MHz, duty 0.51 gives -6.27 ps of odd/even skew and 0.49 gives +6.24 ps, as the case says; the receiver has no duty correction. Holding 0.5 ps needs 0.08 % of duty, which a correction loop could only reach with an offset near 1 mV | still open, listed (signoff/pending, clock_duty) |
| 3 | the phase-margin bench can miss the RFA's common-mode loop | benches/rfa_loop.sp breaks the loop of the full differential amplifier with the floating-centre source in both modes (Middlebrook's double injection) and prints pm_dm_deg, pm_cm_deg and pm_deg, the lower; the project row rfa_stability_cm keeps the common-mode margin | at every corner the common-mode loop is the one that crosses unity (about 1.2 to 1.5 GHz, low-frequency loop gain about 22 dB) with 80.8 to 81.2 deg of margin; the differential loop gain peaks below unity except at ff_cold (146.6 deg). The rows rfa_stability and rfa_stability_cm are met; the planted fault rfa_wireload_unit takes pm_deg to 42.6 to 46.1 deg (fixed, met) |
| 4 | the start-up bench measures the VCM reference, not the core common mode | benches/startup.sp runs the whole circuit from a supply ramp with every capacitor discharged and the phases running; measure.settle takes settle_ns from the slowest of VCM, SP, SN, the RFA outputs and the four history nodes | fixed: settle_ns 520 ns tt, 580 ss_hot, 570 ss_cold, 470 ff_cold (at most 1000; CI run of commit dcd0ead, schematic); VCM's source resistance is about 0.6 kohm. The first tt run, before VCM moved to 0.155 V, took 690 ns, the history nodes the slowest |
