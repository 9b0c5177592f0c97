# Design review: findings and the tests or runs that answer them

## First review of the plan (R1 to R11)

The findings are those of the design review of the plan (its table, R1 to R11). Each row names the
test or run of this project that answers it and what it showed; figures name their run and come
from the schematic unless the row says otherwise.

| id | finding | test or run | result |
|---|---|---|---|
| R1 | a self-biased inverter RFA loses its current at the slow corners | `make rfa_block` (benches/rfa_block.sp, every corner): RFA current, gain input to SP/SN loaded by the core, Rin, S11 | RFA current 8.32 mA tt, 7.58 ss_hot, 7.20 ss_cold, 9.15 ff_cold (-13.5 % / +10 %, within 20 %); with Rf 580 ohm and the extracted core side as load (commit ae62e47, `signoff sim ... rfa_block` at each corner): gain input to SP/SN at 100 / 400 MHz 20.0/19.6 dB tt, 19.3/18.8 ss_hot, 20.4/19.9 ss_cold, 20.7/20.3 ff_cold (at least 19 dB typical and 17 dB every corner); Rin a side 48.7 to 49.8 ohm tt, 58.0 to 59.9 ss_hot, 51.2 to 52.8 ss_cold, 41.1 to 41.7 ff_cold, within the 50 ohm +/- 20 % budget; S11 -20 to -46 dB. With Rf 500 ohm (the first landing) Rin at ff_cold was 37 to 38 ohm |
| R2 | windows that change inside the half period they gate | `make pgen_timing` (benches/pgen_timing.sp, 400 MHz, every corner): window margins, Lk rise delay and high time, edge time at the switch gate, falling-edge order, odd/even skew, non-overlap; a missing edge fails | met at every corner (400 MHz, final design): window margin 104 ps tt, 85 ss_hot, 75 ss_cold, 70 ff_cold (at least 60); edge at the switch gate 20, 28, 26, 16 ps (at most 40); odd/even skew 0.016, 0.005, 0.002, 0.010 ps (at most 0.5); non-overlap 18, 30, 25, 12 ps; phase_order 1 everywhere; pgen + ctl power 4.1 mW at typical (budget 5). A missing edge makes a measure fail and the run void |
| R3 | two counters come out of reset misaligned | `make pgen_reset` (benches/pgen_reset.sp, every corner): RSTB released at eight points of the master period; reset_fails counts releases whose phases are out of order or missing | reset_fails = 0 at every corner: eight releases spread over one master period, the first phase after RUN is L2 every time and the eight phases follow in order (tt and ss_cold run with the load switches at VCM 0.3 V, before VCM moved; ss_hot and ff_cold at 0.155 V). A swapped pair of lines in a copy gave in_order = 0 |
| R4 | the CPU budget against the tone bins and the IIR droop | docs/runs.md (the timed whole-circuit run, Cb/Cu, Nw, bins); tests/test_measure_mixer.py (droop lowers HR, never raises it); tests/test_model_lptv.py (droop in the LPTV model) | a 50 ns whole-circuit run at typical, 400 MHz, took 165 CPU s at reltol 1e-3 (8.2 s a carrier period; 13.2 s at 1e-4); a whole mixer run takes 16 to 25 CPU minutes, so twenty take about 45 minutes on 8 cores, over the 30 aimed at (signoff/pending, ci_time); Cb/Cu = 200, Nw = 96, wanted on bin 3 at 0.6 of the IIR corner; the droop tests pass |
| R5 | the image-rejection sign of the weight table | tests/test_measure_mixer.py: synthetic I/Q built from the weight table in both sideband orders and with a reversed phase order; the mixer bench prints phase_order | passes: fc + d gives a large positive ir_db, fc - d a large negative one, a reversed order flips it |
| R6 | reading outputs at the clock rate folds 2fc and 4fc products onto the residue bins | tests/test_measure_mixer.py and tests/test_measure_spectrum.py: a 2fc + d3 product 36 dB below the wanted moves HR3 by less than 0.1 dB; outputs are read on 64 points a carrier period | passes |
| R7 | kT/C noise dominates the noise figure | the model bench (`signoff sim signoff/apus.toml model`, model.noise): the DSB NF at 400 MHz and its contributions by source, an estimate from .noise and kT/C; tests/test_model_noise.py (kT/C per node against 4kT/(sum C fc) and a share-by-share simulation, limit cases of the folding) | model at typical, 400 MHz, extracted core side (run build/signoff/lead-model2-tt, the same in the CI run): NF 9.54 dB (row: at most 12; budget 10). At one differential output, nV/sqrt(Hz): the source 5.39 (the reference), the RF amplifier 4.24, noise folded from 8m +/- 1 4.70, kT/C of both history nodes 6.29, both output buffers 12.35. The buffers, not kT/C, lead: without them the estimate would be 5.7 dB, without kT/C 8.8 dB. The planted fault on the buffer (tests/faults/obuf_follower_width.patch) reads 14.44 dB |
| R8 | the HR budgets stack to almost no margin; extraction parasitics unbudgeted | the core side's own row, core_ratio (signoff/apus_core.toml: each cell's effective C_B/C_S, extracted side alone, every corner); the HR rows on the extracted core | the trim re-sized from the extraction (1.7 to 1.31 um); worst cell error against 12.29/5 0.146 to 0.228 % over the corners (limit 0.38 %, the 0.3 fF budget); HR at least 38.96 dB at every corner and band edge with the drawn core (CI run of commit ae62e47); see L4 |
| R9 | sign-off can't see the sequencer to phase-generator interface | R2's bench at every corner; the mixer prints phase_order and phase_skew_ps at every corner and both band edges | R2's bench at every corner as above; the mixer prints phase_order = 1 and phase_skew_ps at every corner and both band edges (docs/runs.md). RUN is latched inside the phase generator while CK is high, so the first window edge keeps 71 to 106 ps of margin wherever RUN arrives |
| R10 | the planted model fault was not short | the model bench runs block benches only (model.blocks: the RF amplifier's .ac and .noise loaded by the core, a phase-generator transient, a core transient, the core-ratio deck, the buffer's .ac and .noise; no whole-circuit run); the agreement bench holds the whole-circuit transient | the model bench takes 1.5 to 2 CPU minutes a corner; the fault obuf_follower_width (fails spec:nf_dsb) reruns only the model bench at typical: NF 14.44 dB against 9.54 dB (run build/signoff/flt in a patched copy) The whole-circuit comparison is now the mixer's own runs: the mixer's post runs the model's block benches at the run's corner (40 to 45 CPU s; model.agreement), and the agreement bench went (the design review, N6). |
| R11 | the offset budget divided injection by Cb/Cs | offset rows over the mismatch run (offset_i, offset_q, 8 samples at typical) | met: over the 8 fixed-seed samples at typical, 400 MHz, the differential offset sigma is 1.79 mV on I and 1.02 mV on Q (row: at most 4 mV; the architecture's 2 mV budget a output is met), the largest single offset 3.23 mV (CI run of commit ae62e47, core side extracted); 2.2 / 1.4 mV in the CI run of commit dcd0ead (schematic) |

## Second review of the plan (cases 1 to 4)

Cases found by reading the plan and the specification; each was checked with the shortest run that
shows it.

| case | what it says | what was done | state |
|---|---|---|---|
| 1 | the noise figure counts folding only from 7fc and 9fc, so its row can pass on a failing circuit | model/noise.py sums the source's and the RF amplifier's noise (.noise of SP - SN, RF amplifier loaded by the core) from every n fc +/- d up to the end of the 1 MHz to 100 GHz grid through the tracking pole and the core's conversion at each n, adds a tail estimate for the 8m +/- 1 bands beyond it, and prints a bound for the rest; tests/test_model_noise.py holds the limit cases (a source below 2 fc: NF 0 dB; below 7.5 fc: 3.01 dB; a white source through a 50 ps pole: the closed form) | built: at typical, 400 MHz the noise folded from 8m +/- 1 is 4.70 nV/sqrt(Hz) at one output against the source's 5.39 (model, extracted core side, CI run of commit 84514a0); NF 9.54 dB |
| 2 | harmonic rejection depends on the master clock's duty cycle, which has no limit and is ideal in every bench | the phase generator's bench takes a duty parameter: at typical, 400 MHz, duty 0.51 gives -6.27 ps of odd/even skew and 0.49 gives +6.24 ps, as the case says; the receiver has no duty correction. Holding 0.5 ps needs 0.08 % of duty, which a correction loop could only reach with an offset near 1 mV | answered by the design review's L2: the datasheet states the duty (50 % +/- 0.3 %) and pin-skew (+/-1.5 ps) limits at which HR holds 35 dB, from mixer runs at the limits in both directions (review table L2 below) |
| 3 | the phase-margin bench can miss the RFA's common-mode loop | benches/rfa_loop.sp breaks the loop of the full differential amplifier with the floating-centre source in both modes (Middlebrook's double injection) and prints pm_dm_deg, pm_cm_deg and pm_deg, the lower; the project row rfa_stability_cm keeps the common-mode margin | at every corner the common-mode loop is the one that crosses unity (about 1.2 to 1.5 GHz, low-frequency loop gain about 22 dB) with 80.8 to 81.2 deg of margin; the differential loop gain peaks below unity except at ff_cold (146.6 deg). The rows rfa_stability and rfa_stability_cm are met; the planted fault rfa_wireload_unit takes pm_deg to 42.6 to 46.1 deg (fixed, met) |
| 4 | the start-up bench measures the VCM reference, not the core common mode | benches/startup.sp runs the whole circuit from a supply ramp with every capacitor discharged and the phases running; measure.settle takes settle_ns from the slowest of VCM, SP, SN, the RFA outputs and the four history nodes | fixed: settle_ns 520 ns tt, 580 ss_hot, 570 ss_cold, 470 ff_cold (at most 1000; CI run of commit dcd0ead, schematic); VCM's source resistance is about 0.6 kohm. The first tt run, before VCM moved to 0.155 V, took 690 ns, the history nodes the slowest |

## Review of the first landing (L1 to L8)

The findings are those of the design review's third table (the review of the first landing). Each
row names the test or run of this project that answers it and what it showed. "CI run" is the
sign-off run of commit ae62e47 on a clean clone (docs/runs.md, "Sign-off run of commit ae62e47"),
with the drawn core side extracted (capacitance only) in every whole-circuit run.

| id | finding | test or run | result |
|---|---|---|---|
| L1 | the mixer's tone plan put intermodulation products on the residue bins | measure.tones enumerates a plan's products up to the 7th order that come down through the mixer's fundamental; tests/test_measure_tones.py reports the old plan (fc + 3, 3fc + 1, 5fc + 2 bins) and checks the new one and the mixer bench's own plan; measure.mixer prints imd_max_dbc and imd_bin, the largest in-band product; the mixer at every corner with the new plan (fc + 4, 3fc + 2, 5fc - 1 bins) | old plan: 8 collisions (f5 - f3 - fw on bin 2, 2f3 - f5 on DC, 3f3 - 2f5 on bin 1, and a 7th-order one on bin 3); new plan and the bench's: none. New plan at typical, 400 MHz (schematic, commit 44f2bbd): HR3/HR5 44.03/44.37 dB, image rejection 70.6 dB, gain 8.34 dB, largest product -52.9 dBc on bin 5, against 43.55/43.45 dB with the old plan (CI run of commit dcd0ead). Every corner with the new plan and the drawn core (CI run): HR3 39.27 to 41.81 dB, HR5 38.96 to 40.94 dB, image rejection 48.2 to 53.7 dB, largest in-band product -33.7 dBc (ss_cold, 100 MHz) to -56.6 dBc. Revisited with the new plan: VCM (L7) and the RF amplifier's feedback resistor, back to 580 ohm: Rin 41.1 to 59.2 ohm a side over the corners, within the 50 ohm +/- 20 % budget (rfa_block at each corner), for 0.1 to 0.3 dB of HR at the slow corners (ideal-phase runs); rfa_loop 82.8 to 83.5 deg. Noted: the eight phases pass their 7th harmonic, through which 2 f5 - f3 (7 fc - 4 bins) comes down on the wanted's bin; measure.tones lists such products apart (a third-order product at 7 fc, through the tracking pole) |
| L2 | HR depends on the master clock's duty and CKP/CKN skew | `make clock_limits`: the mixer at typical, 400 MHz, with a duty error and a CKN lag in both directions (benches/fixture_run.inc, duty and tskew) | on the circuit of commit ae62e47 (drawn core, extracted): duty 50.3 % and 49.7 % give HR 38.71 and 37.44 dB (odd/even skew -1.95 / +1.72 ps), CKN 1.5 ps late and early 38.49 and 37.22 dB (-1.80 / +1.63 ps); stated in the datasheet (Clock) as the requirement, each alone: duty 50 % +/- 0.3 %, pin skew within +/-1.5 ps. On the schematic of commit 44f2bbd, 49.5 % (34.56 dB) and CKN 3 ps early (33.72 dB) missed the row; one direction of skew is weaker, since the skew adds to the core's own residue with a sign. Both limits at once are not run |
| L3 | capacitance-only extraction cannot see the S-net and plate resistance | layout/apus_core_side.py draws S as a balanced H tree and prints each cell's S-path and plate-path resistance from its geometry (the kit's typical sheet and via resistances; tests/test_layout_resistance.py); `make s_ramp` of commit 337291e: an ideal-phase core run at typical, 400 MHz, with a deliberate ramp of resistance along the cells (the target was removed when the ideal-phase bench was made to run the extracted side) | S path 15.9 ohm to every cell, spread 0.000 ohm (budget 1 ohm); plate paths 17.3 ohm (C_B) and 43.1 ohm (C_S), the same R x C. Ramp (schematic, ideal phases, VCM 0.30 V): no ramp 41.78/43.39 dB; 1 ohm of spread 41.79/43.53 dB (image rejection 77 dB); 7 ohm 40.93/43.23 dB; 21 ohm (3 ohm a cell, about 5.7 ps) 37.79/42.25 dB and image rejection 54 dB: the ramp feeds the 3rd residue, and 1 ohm is enough |
| L4 | plate wiring and switch diffusion unscaled between C_B and C_S | the core side's own row (signoff/apus_core.toml, core_ratio: each cell's effective C_B and C_S from the charge it delivers per volt, two S levels, extracted side alone, every corner); the trim unit re-sized from it | extracted, typical: C_B 233.3 to 234.1 fF, C_S 95.0 to 95.3 fF, ratio 2.4555 to 2.4598 against 12.29/5 = 2.458 (unscaled difference within +/-0.24 fF); ratio_err_max_pct 0.103 tt, 0.214 ss_hot, 0.194 ss_cold, 0.238 ff_cold (limit 0.38 %, the 0.3 fF budget over 5 Cu); trim 1.7 um -> 1.31 um. The plate wiring of C_S has 2.49 times C_B's resistance so that both plates see the same R x C. A planted fault (one C_S unit of every cell wired to C_B) fails LVS |
| L5 | the model-agreement row at 400 MHz alone cannot fail | the locked row at both band edges of every corner; the agreement bench (model.agreement: benches/agreement.sp, the whole circuit with the wanted at fc + fc/24 and the 3rd at 3 fc - fc/12, 44 carrier periods, against the model at the same tones and bins) | met at every corner and band edge (figures in docs/runs.md, "The model and its agreement"). What the model names at the low band edge: at the mixer's tones the core's own charge sharing (effective C_B/C_S 2.453, history node 175 Cu) limits HR to about 40.7 dB at 100 MHz at every corner, a capacitor ratio that does not move with the corner; at 400 MHz the RF path's response at 3 fc and 5 fc against fc (the RF amplifier and the tracking pole) adds about 2.1 dB of HR3 (model at typical, the measured path against a flat one; 0.2 dB at 100 MHz). Two mechanisms were missing at first and were added: the switches' charge on the plates (effective plate capacitance) and the sampling instant at the switch's turn-off level (docs/failures.md). Open: on two other two-tone plans at ss_cold, 400 MHz the model reads HR3 4.2 and 4.8 dB above the transistors, and against the mixer's three-tone runs it reads HR5 1.7 to 3.1 dB high (signoff/pending, model_tones); at ss_cold, 400 MHz the transistors' own HR moves by up to 7 dB with the settling time before the window, and the mixer with 40 periods in place of 20 reads HR3 42.50 dB, 1.05 dB from the model (signoff/pending, hr_settling) The agreement is read on the mixer's own runs since commit 9e193ac (the row's figure mixer.model_hr3_err_db; N6). |
| L6 | figures and texts that no longer match the design | read | README's diagram, apus_obuf's comment and the datasheet now say VCM 0.25 V, as built; the datasheet's transfer section takes its gain from the table's run; every figure names its run |
| L7 | the core's common mode moved to 0.155 V on runs of the faulty tone plan | `make vcm_sweep` (ideal-phase runs of the RF amplifier and core, every corner and band edge, VCM 0.157, 0.20, 0.25, 0.30 V) and whole-circuit mixer runs at ss_cold | ideal phases: HR at least 39.2 dB everywhere even at 0.30 V. Whole circuit at ss_cold, schematic: HR3 37.4/36.2 dB at 100/400 MHz at 0.30 V, 39.4/39.2 dB at 0.25 V, 40.0/41.9 dB at 0.157 V. With the drawn core and Rf 580 ohm at ss_cold, 400 MHz: HR3 34.4 dB at 0.30 V (the row missed) and 38.1 dB at 0.25 V. Chosen: VCM 0.25 V (RV 3.5 um), the highest that keeps 3 dB at ss_cold; stated in the datasheet as a departure from the specification's 0.3 V |
| L8 | the README's main command failed on a fresh machine | tests/test_readme_commands.py dry-runs the README's commands (`make -n`), with FC=f77 in the environment too, and checks the arguments: --corner tt, --samples 0, --at fc=400e6, one --out folder that the plot reads, the core side extracted first; `make mixer` once from a clean clone | the test passes (it fails on the old Makefile: FC took make's f77); `make mixer` from a clean clone of commit 1f002fe (with HOME set; with HOME unset Magic stopped at the extraction, docs/failures.md): HR3/HR5 41.81/40.94 dB, image rejection 53.0 dB, gain 8.78 dB, 16.7 mW, and the spectrum PNG in build/ |

## Review of the model landing (M1 to M7)

The findings are those of the design review's fourth table (the review of the model landing). Each
row names the test or run of this project that answers it and what it showed; "CI run" is the
sign-off run of commit 9739f68 on a clean clone (docs/runs.md, "Sign-off run of commit 9739f68";
its mixer runs at every corner and band edge, read again with the measure of commit 2c517e3, which
prints the drift where 9739f68's refused the window), with the drawn core side extracted
(capacitance only) in every whole-circuit run. M5 and M6 (the model's mismatch population, the
clock's duty and skew correction) are not built yet.

| id | finding | test or run | result |
|---|---|---|---|
| M1 | the core's time-varying charge sharing holds HR near 40 dB at 100 MHz whatever the trim | equal shares: a share capacitor C_D per cell (7 units and a trim), reset while the cell tracks through DR (side P's and side N's C_D of a cell shorted: no load on VCM), shared with C_S onto C_S's history node (spice/apus_core_side.spice); mode pin EQ; the core's own rows core_ratio (C_B/C_S against 1 + sqrt 2) and core_share ((C_S + C_D)/C_B - 1, at most 1 %), extracted side alone, every corner (signoff/apus_core.toml); the planted fault layout_cd_share_on_hb (C_D's share switch on C_B's history node), caught by core_share; HR on the extracted core at every corner and band edge (the CI run) | built; the core's rows met at every corner (core_ratio 0.079 to 0.198 %, core_share 0.213 to 0.453 %; the fault reads 55.9 to 56.4 %). Mode EQ high, extracted, the CI run: HR3 / HR5 56.86 / 47.28 dB at tt, 100 MHz, 48.12 / 43.56 at tt, 400 MHz; worst 41.27 / 40.15 dB at ss_cold and ss_hot, 400 MHz, and HR5 44.2 to 48.3 dB at 100 MHz at every corner, against 38.96 to 41.81 dB for the first core (CI run of commit 84514a0). The aim of 45 dB at every corner and band edge is not reached at 400 MHz (HR5 40.2 to 43.6 dB) nor for HR5 at ss_hot and ss_cold, 100 MHz (44.2, 44.9 dB). Schematic core at tt: 54.8 / 55.4 dB at 100 MHz. Mode EQ low, extracted: 27.7 / 27.5 dB at tt, 100 MHz (row missed, pending), gain 7.7 dB |
| M2 | the 400 MHz HR figures were not a steady state | the settling found at each run (benches/fixture_run.inc): the start level of the history nodes, plates and DR from two short pre-runs, then at least 48 periods and 200 ns; measure.mixer's drift figure (the per-period means one window apart, every coherent tone cancelling) refuses a window whose drift exceeds a tenth of the smaller residue (tests/test_measure_mixer.py: a known drift in both orders, just under and just over the bar, a decay, noise); `make settling` (twice the settling) against the sign-off's runs | the start level and settling built; the drift is printed and judged by the row mixer_drift (at most 0.1): met at tt and ff_cold, both band edges, and at 100 MHz at every corner (0.006 to 0.071), missed at ss_cold and ss_hot, 400 MHz (0.165, 0.200; pending). The measure's tests pass. `make settling` (twice the settling) is not run for the final fixture (pending, settling_2n) Since commit 9e193ac (the RF amplifier's common-mode loop, N6): no pre-run; the start 20 mV under VCM; 125 ns or 40 periods of settling; drift_frac 0.004 to 0.099 in every window of that CI run, the row mixer_drift met at every corner and band edge. `make settling` (twice the settling: 250 ns or 80 periods) against that run: HR3 and HR5 within 0.07 dB and IR within 0.21 dB at every corner and band edge (the bar: 0.5 dB). |
| M3 | the agreement bench sat where model and transistors agree, and checked HR3 only | benches/agreement.sp on the mixer's plan (wanted fc + 4, 3rd 3 fc + 2, 5th 5 fc - 1 bins of fc/56, three tones), read with measure.mixer (its drift printed; no row judges the agreement's drift yet); model.agreement prints hr5_err_db beside hr3_err_db (the row stays on HR3); every corner and band edge in the CI run | built. On the equal-share core the row was missed at tt, 100 MHz (4.98 dB, the CI run of commit 9739f68): the drawn side's coupling of C_B and C_S to C_D, through C_D's reset switches, leaves a quadrature level on C_D that the model lacked (Design failures met, "The model's HR3 5 dB under the transistors"); with XRD widened and that level in the model (model_rfa's rd), hr3_err_db 0.04 to 2.95 dB at every corner and band edge (tt 0.49 / 1.89, ss_hot 0.36 / 2.94, ss_cold 2.95 / 2.62, ff_cold 0.14 / 0.04 at 100 / 400 MHz: the recorded runs, "The reset switch widened"), HR5 still 0 to 11 dB over the transistors'. Before that: at ss_cold, 400 MHz with the final settling (run agree3_ssc400): transistors HR3 / HR5 41.00 / 40.64 dB, model 43.54 / 44.24 dB, hr3_err_db 2.54, hr5_err_db 3.60, drift_frac 0.080; at ss_hot, 400 MHz with 160 ns (run agree_ssh400): 41.25 / 40.76 against 43.27 / 43.70 dB, hr3_err_db 2.02, hr5_err_db 2.94 (the row: at most 3 dB on HR3). The other corners and band edges are in the sign-off run, which had not finished when these docs were written. The model reads 2 to 3.6 dB above the transistors at the slow corners at 400 MHz Since commit 9e193ac the agreement is read on the mixer's own runs (the mixer's plan, nw = 64; model_hr3_err_db and model_hr5_err_db printed by the mixer's post; N6): on converged, steady windows it reads 0.01 to 2.72 dB at six corners and band edges and 4.10 / 3.43 dB at ss_cold, 100 MHz / ss_hot, 400 MHz (pending, model_agreement). |
| M4 | the history tracks coupled HIN to HQP, image rejection 48 dB extracted | layout/apus_core_side.py: I+, I-, a VSS shield, the Q pair swapped between the array's halves; layout/iq_coupling.py prints C(I+,Q+) + C(I-,Q-) - C(I+,Q-) - C(I-,Q+) from the extraction on every `make extract` (tests/test_layout_iq_coupling.py); image rejection on the extracted core at every corner (the CI run) | the history tracks' differential term is 0.0002 fF (it was about -12.9 fF); image rejection 57.1 to 59.0 dB at 100 MHz and at tt and ff_cold, 400 MHz, 45.4 and 45.8 dB at ss_hot and ss_cold, 400 MHz, against 48.2 dB before and the aim of 65 dB: the coupling that sets it now is not found (removing C_D's couplings to C_B and C_S from a copy left 58.8 dB at tt, 100 MHz; pending, iq_coupling_extracted) |
| M5 | the model's mismatch population misses the transistors' spread | not built yet (the next step: skew and injection sigmas from mismatch runs of the blocks) | not built yet |
| M6 | the clock requirement is beyond what a clock tree delivers | not built yet (the next step: the duty and skew correction loop) | not built yet |
| M7 | CPU is device evaluation; CI close to 60 minutes | the window cut to 64 periods (the wanted at 0.0625 fc, under the equal-share IIR's corner), the start-up run cut to 1.2 us; docs/runs.md records the CI's wall time and CPU per group | not met: the pre-runs and the longer settling cost more than the shorter window saves; the CI run of commit 9739f68 took about 90 minutes, that of commit f589fee 108 minutes (pending, ci_time) Since commit 9e193ac: 34 to 37 minutes and 203 to 216 CPU minutes on 8 cores (the CI runs of commits 0e9518c and 9e193ac; N6). |

## Review of the equal-share landing (N1 to N7)

The findings are those of the design review's sixth table (the review of the equal-share
landing). Each row names the test or run of this project that answers it and what it showed; "CI
run" is the sign-off run of commit 9e193ac on a clean clone (docs/runs.md, "CI run of commit
9e193ac"), with the drawn core side extracted (capacitance only) in every whole-circuit run. N7 (the
RF amplifier's linearity at the slow corners) is not built yet.

| id | finding | test or run | result |
|---|---|---|---|
| N1 | the I and Q history nodes carry unequal wiring capacitance; image rejection near 59 dB, 45 dB at the slow corners at 400 MHz | layout.node_balance (each history node's differential-mode wiring capacitance and the top-level imbalance from the extraction, printed by `make extract`; its tests); the row hist_balance on the extracted side alone (signoff/apus_core.toml, at most 1 fF); image rejection of the whole circuit at every corner and band edge | built. The drawn side's history joins: every riser between VSS risers, every track between a VSS shield and its pair, the I and Q pairs' order swapped between the halves (Design failures met, "The history nodes' loads 11.7 fF apart"): I 180.73 fF, Q 180.07 fF at the top level, imbalance 0.66 fF (10.74 fF as drawn before); the I-to-Q cross term 0.0002 fF. Image rejection: 71.05 dB (ff_cold) to 78.50 dB (ss_cold) at 400 MHz in the CI run of commit 26f8ea1 (45.70 to 58.76 dB before); 70.67 to 77.56 dB at 100 MHz (work runs n16_*) |
| N2 | the phase-line bus gives every cell a fixed sampling-edge offset | benches/model_pgen.sp as a sign-off bench: the phase generator driving both extracted sides, each line's sampling edge against the ideal spacing (edge_off_k_ps, edge_off_max_ps); the row edge_offset (at most 0.5 ps, the architecture's systematic-skew budget; aim 0.2 ps) at every corner, 400 MHz; the planted fault layout_phase_shield_gap (a shield left out between L4 and L3) | built. Every phase track between VSS shield tracks and every riser between VSS risers, shields at both ends; a load trim on each line's riser (Design failures met, "The shielded phase lines fell in the order of their loads"): every line 103.8 to 104.1 fF; the largest offset 0.0121 to 0.0202 ps at the four corners in the CI run of commit 26f8ea1 (the design review's pattern: up to 1.57 ps at ss_hot). The planted fault read 0.84 ps at tt and 1.18 ps at ss_hot in the work (caught). The model reads the same edges (model.blocks.pgen from this deck) |
| N3 | HR at 400 MHz rests on C_D's reset level cancelling C_S's tracking lag | C_D shielded (a VSS TopMetal1 line between C_B's and C_D's columns, C_S's column between C_B's); benches/core_track.sp: each plate's tracking time constant from the extracted side, with the row core_track (at most 1 %) at every corner; HR at every corner and band edge; the model's term for C_D's level (model.sharing.d_level, model_rfa's rd) removed with the mechanism | built. C_D couples 0.30 fF to C_S and 0.06 fF to C_B (3.12 and 3.01 fF before); C_S's plate tracks within 0.11 to 0.14 % of C_B's at the four corners (14.8 ps at tt, 28.5 ps at ss_hot, 30.0 ps at ss_cold, 9.2 ps at ff_cold; 5.3 to 6.1 % slower before), so the sampling switches stay 12:5 unit fingers. HR3 / HR5: 50.08 / 54.94 dB (ss_cold, 100 MHz) to 56.96 / 58.68 dB (ff_cold, 400 MHz), worst HR3 50.08 dB, in the CI run of commit 26f8ea1 (43.70 dB worst before); the model's HR3 4.55 to 16.09 dB over the transistors (pending, model_agreement). Removing the model's C_D term moved its HR3 / HR5 at tt by -0.12 / +0.21 dB (runs dmodel_before, dmodel_after: the residual 0.3 fF coupling's level, 2e-4 at 1.26 GHz) |
| N4 | in mode EQ low C_D's couplings move C_S's weight by about 7.7 % | the same shield; core_ratio prints the effective ratio in mode EQ low beside mode EQ high (ratio_lo_K, ratio_lo_mean_err_pct, ratio_lo_err_max_pct); the mode EQ low rows eqlow_hr and eqlow_gain at typical, both band edges | built. core_ratio, extracted side: mode EQ low's mean ratio -0.35 to -0.41 % from 1 + sqrt 2 at the four corners (about -6 % before); mode EQ high's 0.23 to 0.32 % worst cell, share totals 0.25 to 0.94 %. Mode EQ low: HR 35.95 dB (100 MHz) and 38.58 dB (400 MHz) at tt in the CI run of commit 26f8ea1 (rows met); 35.52 to 40.33 dB at ss_hot, ss_cold and ff_cold (work runs n16_*_eq0) |
| N5 | the whole-circuit figures are not converged at reltol 1e-3, and the drift comes with the drawn side | `make convergence` (the ideal-phase core on the extracted side at ss_hot and tt, 400 MHz, and ss_hot, 100 MHz: gear and trap, reltol 1e-3 to 1e-6, step 1/64 to 1/512, against a reltol 1e-6, step 1/512 reference, each reference checked by a second); the whole circuit at ss_hot and tt, 400 MHz, and ss_hot, 100 MHz, against a trap, reltol 1e-5, step 1/256 reference (docs/runs.md, "The simulator setting on the whole circuit"); the drift row mixer_drift | built in part. The configuration's setting before (gear, reltol 1e-3, step 1/64) is not converged: on the whole circuit HR5 1.45 dB and IR 0.92 dB under the reference at ss_hot, 400 MHz; trap, reltol 1e-3 HR3 1.91 dB over it at tt, 400 MHz. The sign-off now runs trap, reltol 3e-4, step 1/128 (signoff/apus.toml; the fixture's nstep): within 0.10 / 0.14 / 0.08 dB (HR3 / HR5 / IR) at ss_hot, 400 MHz and 0.10 / 0.13 / 0.07 dB at ss_hot, 100 MHz, 0.48 / 0.30 / 0.14 dB over at tt, 400 MHz; reltol 1e-4 is within 0.02 and 0.23 dB at both but costs about 1.4 times the CPU, which the 240 CPU minutes do not hold (pending, convergence). On the ideal-phase core no setting tried was within 0.3 dB at all three points (docs/runs.md, Convergence). The drift: with the common-mode loop and 40 or 50 settling periods every window of the CI run reads drift_frac 0.004 to 0.099 (the row mixer_drift met at every corner and band edge; it read 0.17 at ss_hot, 400 MHz before); the drawn side's slow common-mode rise at ss_hot on the ideal-phase bench (235 to 239 mV over 128 periods, before the loop) is settled by the loop, its cause not found |
| N6 | the sign-off costs about three times what CI can carry | the model's agreement read on the mixer's own runs (the mixer's post, model.agreement; the agreement bench and its eight runs gone); a common-mode loop in the RF amplifier (apus_rfa_cm: tau_cm 15 to 24 ns at 400 MHz, 38 to 45 ns at 100 MHz, against 106 to 154 ns; bench cm_settle with rows cm_stability, cm_tau_400, cm_tau_100), so no pre-run: the settling 125 ns or 40 periods; the start-up run 700 ns; `/usr/bin/time -v bash .ci/run` on a clean clone | built. The CI run of commit 0e9518c: 34 min 4 s of wall time and 203.4 CPU minutes on 8 cores (that of commit 9e193ac, the same figures: 36 min 44 s and 216.0; the must, 240 and 40, met; the aim, 180 and 25, not reached), against 107 min 37 s for commit f589fee; 23 whole-circuit runs against 31, each nominal mixer run 8.7 to 11.0 CPU minutes with its model step (15 to 25 before); the spec group 1860 s against 5793 s (docs/runs.md, CI run of commit 9e193ac). The model's agreement on the mixer runs: model_hr3_err_db 0.01 to 2.72 dB at six corners and band edges, 4.10 dB at ss_cold, 100 MHz and 3.43 dB at ss_hot, 400 MHz (pending, model_agreement); model_hr5_err_db 3.05 to 11.90 dB |
| N7 | the blockers' products with the wanted land in the channel at -33 to -41 dBc at the slow corners | not built yet (the RF amplifier's linearity) | not built yet; the largest in-band product in the CI run: -33.20 dBc at ss_cold, 100 MHz, -37.76 at ss_cold, 400 MHz, -37.89 and -41.74 at ss_hot (100, 400 MHz), -48.72 to -56.68 at tt and ff_cold |
