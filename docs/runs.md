# Recorded runs and their CPU cost

Every figure here comes from the schematic (no block is drawn yet). CPU is the user time of one
ngspice process on one core of this 8-core machine; runs started together share the cores.
"The design of HH:MM" names the state of spice/ at that time of the recording day, where it
changed between runs.

## R4: the first measurement, before sizing the bins

The whole circuit (apus_top: 444 MOS, of which apus_pgen 292 and the kit-cell apus_ctl 72; 272
unit cap_cmim plus four history capacitors) at typical, 400 MHz, the mixer fixture
(benches/fixture_run.inc) with the window cut to 50 ns (20 carrier periods), run by hand from the
deck that `signoff sim` wrote:

| setting | time points | CPU | CPU per carrier period |
|---|---|---|---|
| method=gear reltol=1e-4 | 11,107 (555 a period) | 263 s | 13.2 s |
| method=gear reltol=1e-3 | 4,942 (247 a period) | 165 s | 8.2 s |

reltol=1e-3 was checked against 1e-4 on the core with ideal phases at typical, 400 MHz, whole
window: HR3/HR5 on I 39.79/39.84 against 39.79/39.83 dB, on Q 47.97/43.52 against 47.86/43.48 dB,
offsets within 0.04 mV; IR 52.2 against 53.8 dB (far above its 30 dB row). The project runs at
reltol=1e-3 (signoff/apus.toml, [spice]).

Chosen: Cu = 15.9 fF (3.2 x 3.2 um cap_cmim), Cb/Cu = 200 (Cb 3.17 pF), C_B trimmed +2.4 %
(model.lptv: HR 43.2 dB at the bench bins against 38.7 dB untrimmed), Nw = 96 carrier periods,
nset = 20 periods before the window (reset release at 1 period, RUN about 3 periods later, then
more than four IIR time constants of about 3 periods), bins: wanted 3, 3rd residue 1, 5th residue
2. The wanted sits at 3/96 = 0.031 fc, 0.6 of the IIR corner (0.052 fc), so droop lowers HR,
never raises it (tests/test_measure_mixer.py, tests/test_model_lptv.py).

Cost of one mixer run (116 carrier periods): 16.7 CPU minutes at typical, 100 MHz; 19.2 at
ss_cold, 100 MHz. Twenty such runs take about 330 CPU minutes, about 45 minutes on 8 cores:
more than the 30 minutes that the architecture aims at. Cb/Cu and Nw were not moved: at
Cb/Cu = 150 the LPTV model loses about 2 dB of HR for 20 % fewer periods, and the margin at
ss_cold is already small. The cost is in the phase generator and the sequencer (364 of the 444
MOS switch at 1.6 GHz or every carrier period); the core alone with ideal phases runs at 0.5 to
0.8 CPU s a period. CI time is listed in signoff/pending (ci_time).

## Whole-circuit runs

| run | design | corner, fc | hr3 / hr5 (dB) | ir (dB) | gain (dB) | offset I / Q (mV) | power (mW) | skew (ps) | CPU |
|---|---|---|---|---|---|---|---|---|---|
| mixer, reltol 1e-4 (operating point fell back to a transient one) | 17:00, VCM 0.3 V | tt, 400 MHz | 44.56 / 43.23 | 58.0 | 9.51 | -0.24 / -0.20 | 15.1 | -0.08 | about 28 min |
| mixer | 17:34, VCM 0.3 V | ss_cold, 100 MHz | 32.59 / 30.78 | 37.7 | 10.12 | -3.09 / 1.08 | 10.3 | -0.12 | 19.2 min |
| mixer | 17:34, VCM 0.3 V | tt, 100 MHz | 40.20 / 39.46 | 55.0 | 10.21 | -0.42 / 0.22 | 13.2 | -0.02 | 16.7 min |
| startup | 17:34, VCM 0.3 V | tt, 100 MHz | settle_ns 690 (history nodes; VCM 490, SP/SN 650, RFA outputs 180) | | | | | | 19.0 min |

## Exploration: RFA and core with ideal phases (not product benches)

Runs by hand of apus_bias, apus_rfa, two apus_core_side, apus_hist and four apus_obuf with the
eight phases from ideal pulse sources (25 ps edges), the mixer's three tones, to find where the
ss_cold miss came from; 1 to 1.5 CPU minutes each. HR3 / HR5 on I, then on Q:

| case | ss_cold 100 MHz | ss_cold 400 MHz | other |
|---|---|---|---|
| VCM 0.3 V | 33.0/30.9, 44.8/38.6 | 45.7/34.3, 40.6/38.3 | tt 100 MHz: 40.2/39.5, 45.0/47.0 |
| VCM 0.2 V | 37.5/34.9, 55.3/50.0 | 42.6/40.7, 45.7/44.3 | |
| VCM 0.155 V | 38.4/35.3, 49.7/50.3 | 43.5/42.1, 46.1/45.6 | tt 100 MHz: 41.0/40.3; ff_cold 400 MHz: 44.0/44.9 |
| VCM 0.155 V, sampling switches 1.5 x wider | 38.7/35.4, 47.3/50.4 | | |
| VCM 0.155 V, RFA replaced by a linear gain of the same size behind 90 ohm | 40.8/41.6, 43.3/42.6 | | |
| VCM 0.155 V, the three tones 6 dB lower | 41.4/40.8, 44.1/45.1 | | |

Reading: at ss_cold the switches lose their overdrive at the top of the swing with VCM at 0.3 V;
at VCM 0.155 V what is left at 100 MHz is the RF amplifier's third-order distortion of the three
tones (its product f5 - f3 - fw falls on the 5th residue's bin, and 2 fw - f3 on bin 5), which
the linear stand-in and the 6 dB lower tones both remove.

## CI run of commit dcd0ead (the final design of this landing), on a clean clone

`bash .ci/run` in a fresh clone with an empty HOME: 116 tests passed; `signoff run
signoff/apus.toml` ended in SIGNOFF OPEN (exit 0): spec 18 of 20 items passed, the two that
failed are on the pending list (nf_dsb, model_agreement: no model bench yet), faults 2 of 2
caught. The spec group took 2744 s of wall time (eight simulations at a time on 8 cores); the
whole CI about 50 minutes. Every figure is from the schematic.

Mixer, one run a corner and band edge (16 to 20 CPU minutes each):

| corner | fc (MHz) | HR3 (dB) | HR5 (dB) | image rejection (dB) | gain (dB) | offset I / Q (mV) | supply power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 100 | 41.05 | 39.92 | 59.4 | 9.41 | -0.27 / 0.24 | 13.3 |
| tt | 400 | 43.55 | 43.45 | 62.6 | 9.11 | -0.21 / 0.00 | 16.4 |
| ss_hot | 100 | 39.50 | 37.18 | 50.7 | 9.23 | -0.65 / 0.44 | 10.8 |
| ss_hot | 400 | 45.02 | 42.72 | 58.3 | 8.81 | -0.21 / -0.15 | 13.2 |
| ss_cold | 100 | 38.81 | 36.35 | 48.4 | 9.76 | -0.86 / 0.56 | 10.3 |
| ss_cold | 400 | 44.35 | 41.63 | 55.9 | 9.38 | -0.31 / -0.21 | 12.7 |
| ff_cold | 100 | 41.35 | 41.00 | 65.1 | 9.28 | -0.13 / 0.15 | 16.2 |
| ff_cold | 400 | 42.50 | 41.84 | 71.9 | 9.08 | -0.13 / 0.05 | 20.2 |

Mixer, mismatch run (8 fixed-seed samples, typical, 400 MHz; 17 to 20 CPU minutes each): HR
(lower of 3rd and 5th, I and Q) 43.0, 39.5, 39.5, 34.7, 41.1, 36.3, 41.0, 37.6 dB; offset I
1.18, 1.69, -0.48, 3.04, 0.20, -4.29, -1.50, 0.15 mV (sigma 2.2 mV); offset Q -0.76, 1.64,
-1.28, -2.99, -0.31, -0.01, 0.60, -1.06 mV (sigma 1.4 mV); odd/even skew -1.69 to +1.69 ps.

Start-up (whole circuit, 1.5 us at 100 MHz, about 20 CPU minutes each): settle_ns 520 tt, 580
ss_hot, 570 ss_cold, 470 ff_cold.

In-band IIP3 (stretch row, typical, 400 MHz, tones at -20 dBm): -2.8 dBm (products 34.3 dB
below the tones).

RF amplifier loop (rfa_loop, `signoff sim` at each corner, the same design): pm_deg 80.8 tt,
81.1 ss_hot, 81.2 ss_cold, 81.0 ff_cold, the common-mode loop; with the planted fault
rfa_wireload_unit 44.1, 46.1, 43.7, 42.6 deg.

Sequencer: seq_rtl failures 0, unknowns 0 (16,640 checks); seq_flow setup slack 0.111 ns, hold
slack 0.121 ns, violations 0 (about 90 CPU s on 2 cores).
