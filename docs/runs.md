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

## Ideal-phase runs: the core's common mode

The design review, L7. Ideal-phase runs: the schematic of apus_bias, apus_rfa, two apus_core_side,
apus_hist and four apus_obuf (the RF amplifier and the core as transistors) with the eight phases
from ideal pulse sources, 25 ps edges through 50 ohm, 12.5 % each (benches/core_ideal.sp), the
mixer's source, tones, pin loads and window, and the mixer's figures (measure.mixer). The tone
plan is the corrected one: the wanted at fc + 4 bins, the 3rd-harmonic tone at 3 fc + 2, the 5th
at 5 fc - 1, Nw = 96. VCM is set by the length of apus_bias's RV (rppd, 1 um wide) and measured in
each run (window mean). hr3 / hr5 are the worse of I and Q; "room" is VDD - VCM - abs(Vgs,p) of
the output followers (window means; the architecture's buffer headroom budget asks at least
0.15 V at ss_cold); "product" is the largest in-band intermodulation product (imd_max_dbc, not a
row); CPU is ngspice's transient time, one run a core, three runs at a time.

Design of 00:12 (spice/ at 00:12: apus_core_side with the C_B trim at 1.31 x 1.31 um, transfer
fingers 8.04 / 3.35 um and no estimated wire loads; RV swept), `make vcm_sweep`, that is for each
corner C: `signoff sim signoff/apus.toml core_ideal --corner C --samples 0 -j 3 --at
fc=100e6,400e6 --at rv_l=2.05u,2.7u,3.5u,4.3u --out build/signoff/vcm_sweep_C`:

| corner | fc (MHz) | RV (um) | VCM (V) | hr3 / hr5 (dB) | ir (dB) | gain (dB) | room (V) | product (dBc) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 100 | 2.05 | 0.158 | 39.87 / 39.60 | 75.2 | 8.73 | 0.527 | -54.4 | 1.7 |
| tt | 400 | 2.05 | 0.158 | 41.91 / 43.62 | 82.9 | 8.43 | 0.527 | -55.7 | 1.6 |
| ss_hot | 100 | 2.05 | 0.159 | 39.97 / 39.98 | 82.2 | 8.59 | 0.393 | -46.5 | 1.7 |
| ss_hot | 400 | 2.05 | 0.159 | 42.31 / 43.90 | 85.9 | 8.20 | 0.393 | -48.8 | 1.4 |
| ss_cold | 100 | 2.05 | 0.157 | 40.12 / 40.00 | 78.4 | 9.12 | 0.351 | -43.5 | 1.4 |
| ss_cold | 400 | 2.05 | 0.156 | 42.32 / 43.82 | 97.0 | 8.75 | 0.351 | -45.6 | 1.1 |
| ff_cold | 100 | 2.05 | 0.158 | 40.06 / 39.86 | 78.2 | 8.59 | 0.665 | -56.3 | 1.4 |
| ff_cold | 400 | 2.05 | 0.158 | 41.79 / 43.04 | 85.5 | 8.38 | 0.665 | -57.3 | 1.2 |
| tt | 100 | 2.7 | 0.200 | 39.79 / 39.63 | 75.3 | 8.73 | 0.486 | -54.2 | 1.7 |
| tt | 400 | 2.7 | 0.200 | 41.88 / 43.40 | 82.0 | 8.42 | 0.486 | -54.0 | 1.6 |
| ss_hot | 100 | 2.7 | 0.203 | 40.13 / 39.95 | 83.9 | 8.53 | 0.352 | -45.9 | 1.7 |
| ss_hot | 400 | 2.7 | 0.202 | 42.38 / 43.71 | 85.0 | 8.12 | 0.352 | -46.2 | 1.3 |
| ss_cold | 100 | 2.7 | 0.199 | 40.20 / 40.01 | 87.2 | 9.08 | 0.311 | -42.3 | 1.2 |
| ss_cold | 400 | 2.7 | 0.197 | 42.30 / 43.52 | 80.8 | 8.67 | 0.312 | -42.6 | 1.1 |
| ff_cold | 100 | 2.7 | 0.199 | 39.97 / 39.86 | 75.4 | 8.60 | 0.625 | -57.1 | 1.5 |
| ff_cold | 400 | 2.7 | 0.199 | 41.64 / 43.12 | 82.0 | 8.39 | 0.626 | -57.0 | 1.2 |
| tt | 100 | 3.5 | 0.252 | 39.87 / 39.71 | 77.2 | 8.71 | 0.437 | -54.2 | 1.6 |
| tt | 400 | 3.5 | 0.250 | 41.84 / 43.48 | 104.1 | 8.41 | 0.438 | -51.8 | 1.7 |
| ss_hot | 100 | 3.5 | 0.256 | 40.17 / 39.85 | 79.7 | 8.43 | 0.302 | -43.9 | 1.7 |
| ss_hot | 400 | 3.5 | 0.254 | 42.17 / 43.24 | 76.2 | 7.96 | 0.304 | -42.3 | 1.3 |
| ss_cold | 100 | 3.5 | 0.249 | 40.09 / 39.91 | 83.5 | 8.99 | 0.264 | -39.3 | 1.5 |
| ss_cold | 400 | 3.5 | 0.247 | 41.79 / 42.50 | 70.1 | 8.48 | 0.265 | -38.3 | 1.2 |
| ff_cold | 100 | 3.5 | 0.249 | 39.83 / 39.79 | 74.1 | 8.61 | 0.577 | -59.1 | 1.5 |
| ff_cold | 400 | 3.5 | 0.248 | 41.57 / 43.03 | 82.6 | 8.40 | 0.578 | -57.2 | 1.3 |
| tt | 100 | 4.3 | 0.302 | 39.93 / 39.63 | 81.8 | 8.68 | 0.389 | -52.3 | 1.8 |
| tt | 400 | 4.3 | 0.300 | 41.78 / 43.38 | 87.9 | 8.37 | 0.391 | -49.6 | 1.4 |
| ss_hot | 100 | 4.3 | 0.307 | 39.97 / 39.67 | 77.7 | 8.24 | 0.255 | -40.5 | 1.5 |
| ss_hot | 400 | 4.3 | 0.304 | 41.61 / 41.56 | 65.9 | 7.65 | 0.257 | -37.8 | 1.3 |
| ss_cold | 100 | 4.3 | 0.298 | 39.16 / 39.72 | 72.0 | 8.79 | 0.218 | -34.8 | 1.2 |
| ss_cold | 400 | 4.3 | 0.295 | 40.67 / 40.07 | 58.2 | 8.09 | 0.220 | -33.8 | 1.2 |
| ff_cold | 100 | 4.3 | 0.298 | 40.06 / 39.71 | 81.4 | 8.62 | 0.530 | -62.8 | 1.6 |
| ff_cold | 400 | 4.3 | 0.297 | 41.57 / 42.97 | 98.3 | 8.41 | 0.531 | -57.9 | 1.3 |

Worst over the four corners and both band edges: RV 2.05 um (VCM 0.157 V) 39.87 / 39.60 dB; 2.7 um
(0.20 V) 39.79 / 39.63 dB; 3.5 um (0.25 V) 39.83 / 39.71 dB; 4.3 um (0.30 V) 39.16 / 39.63 dB. At
100 MHz HR sits near 40 dB at every corner and every VCM (the low-band-edge limit of the design
review, L5); VCM shows at the slow corners: at ss_cold 0.3 V costs 0.96 dB of HR3 at 100 MHz and
1.65 / 3.75 dB of HR3 / HR5 at 400 MHz against 0.157 V, lowers image rejection to 58 dB (far above
its 30 dB row) and lifts the largest in-band product from -44 to -34 dBc; at ss_hot, 400 MHz, it
costs 0.70 / 2.34 dB of HR3 / HR5 and 0.55 dB of gain. The buffer headroom holds at every VCM: 0.218 V at ss_cold with 0.3 V.

Whole-circuit checks at ss_cold (mixer bench, every block as transistors, schematic, the same
design of 00:12; `signoff sim signoff/apus.toml mixer --corner ss_cold --at fc=F --samples 0 -j 1`
with RV 4.3 um, and the same from a copy of the configuration whose apus_bias has RV 2.05 or
3.5 um, own --out folders; 15 to 20 CPU minutes each, wall time of runs two or three at a time):

| RV (um), VCM | fc (MHz) | hr3 / hr5 (dB) | ir (dB) | gain (dB) | product (dBc) | ideal-phase hr3 / hr5 (dB) | CPU (min) |
|---|---|---|---|---|---|---|---|
| 2.05, 0.157 V | 100 | 40.03 / 39.64 | 78.6 | 9.06 | -40.5 | 40.12 / 40.00 | 19.1 |
| 2.05, 0.157 V | 400 | 41.88 / 42.80 | 82.0 | 8.69 | -46.5 | 42.32 / 43.82 | 15.7 |
| 3.5, 0.25 V | 100 | 39.39 / 39.63 | 78.0 | 8.90 | -35.5 | 40.09 / 39.91 | 19.7 |
| 3.5, 0.25 V | 400 | 39.21 / 42.19 | 63.2 | 8.51 | -37.6 | 41.79 / 42.50 | 15.2 |
| 4.3, 0.30 V | 100 | 37.35 / 39.85 | 59.4 | 8.65 | -30.4 | 39.16 / 39.72 | 18.6 |
| 4.3, 0.30 V | 400 | 36.24 / 41.45 | 54.4 | 8.31 | -32.4 | 40.67 / 40.07 | 15.4 |

Start-up with RV 4.3 um (startup bench, whole circuit, ss_hot, 100 MHz, `signoff sim
signoff/apus.toml startup --corner ss_hot --samples 0 -j 1`): settle_ns 780 (history nodes; S
750, VCM 560), against 580 ns at 0.155 V (CI run of commit dcd0ead); 19.7 CPU minutes.

Reading: the ideal phases show only part of what VCM costs. On the whole circuit 0.3 V loses
2.7 dB of HR3 at 100 MHz and 5.6 dB at 400 MHz against 0.157 V and falls under the 38 dB aimed at
(still above the 35 dB row); 0.25 V keeps 39.2 dB. What the real phases add (their edges, their
shorter tracking time, the phase generator's supply) is not separated yet.

Chosen: RV = 3.5 um (about 0.97 kohm; VCM 0.247 to 0.256 V over the corners), the highest VCM
tried that keeps HR at least 3 dB above the 35 dB row on the whole circuit at ss_cold and on the
ideal-phase bench at every corner and band edge (39.83 / 39.71 dB worst). 0.25 V is 0.05 V under
the specification's 0.3 V: a departure for the datasheet. The whole circuit at ss_hot and the
start-up at 0.25 V were not run. apus_bias carries RV as the default of its parameter l_rv.

Earlier passes, superseded because apus_core_side changed under them (same commands, other
--out folders):

- Design of 23:45 (apus_core_side with estimated wire loads, 40 fF on S and 20 fF on each history
  node, C_B trim 1.7 x 1.7 um), ss_cold, the review's comparison: RV 2.05 / 2.7 / 3.5 / 4.3 um
  (VCM 0.157 / 0.199 / 0.249 / 0.298 V) read hr3 / hr5 41.88 / 41.34, 42.07 / 41.21, 41.96 / 41.20,
  41.13 / 40.85 dB at 100 MHz and 44.70 / 44.73, 44.55 / 44.33, 43.52 / 43.04, 41.71 / 40.31 dB at
  400 MHz (1.2 to 1.7 CPU min each).
- A first `make vcm_sweep` straddled two edits of the side's C_B trim (1.7 um at tt and ss_hot,
  1.44 um at ss_cold and ff_cold): 0.5 to 2.3 dB higher than the table, the same ranking; worst at
  4.3 um 39.78 dB (ss_cold, 100 MHz, C_B trim 1.44 um).

The schematic's HR now depends on the trim, which was re-sized from the extracted side (whose
wiring adds to C_B and C_S): without that wiring the schematic leaves C_B/C_S under its target,
so these runs are not the drawn core's figures.

## Ideal-phase runs: S-path resistance ramp

The design review, L3. Ideal-phase runs as above (schematic of the RF amplifier and core, ideal
phases, benches/core_ideal.sp), typical, 400 MHz, design of 00:12 with RV 4.3 um (VCM 0.300 V).
With rstep above 0 the deck replaces each apus_core_side by a bench stand-in with the same eight
apus_core_cell in which cell k reaches S through its own k x rstep ohms (benches/core_ideal_ramp.inc;
0.27 ps of sampling delay per ohm for a 17.3 Cu cell, the architecture, Budgets, S path), on both
sides alike. `make s_ramp`, that is `signoff sim signoff/apus.toml core_ideal --corner tt --samples
0 -j 3 --schematic --at fc=400e6 --at rstep=0,1,3 --out build/signoff/s_ramp`; the 0.001 and
0.143 ohm runs by the same command with --at rstep=0.001 and 0.143 and folders of their own.

| S path | spread across the cells | hr3 / hr5 (dB) | ir (dB) | gain (dB) | CPU (min) |
|---|---|---|---|---|---|
| apus_core_side (rstep 0) | none | 41.78 / 43.39 | 87.9 | 8.37 | 1.5 |
| stand-in, 0.001 ohm a cell | 0.007 ohm | 41.78 / 43.38 | 87.5 | 8.37 | 1.2 |
| stand-in, 0.143 ohm a cell | 1 ohm, about 0.27 ps (the budget) | 41.79 / 43.53 | 77.0 | 8.37 | 1.3 |
| stand-in, 1 ohm a cell | 7 ohm, about 1.9 ps | 40.93 / 43.23 | 63.1 | 8.39 | 1.5 |
| stand-in, 3 ohm a cell | 21 ohm, about 5.7 ps | 37.79 / 42.25 | 54.2 | 8.41 | 1.5 |

Reading: the stand-in at 0.001 ohm a cell reads as the product's side, so the ramp alone moves the
figures. A ramp of 3 ohm a cell costs 4.0 dB of HR3 and 1.1 dB of HR5 and takes HR3 under the
38 dB aimed at, at typical; it is the 3rd residue, not the 5th, that the ramp feeds here (the
review's estimate with ideal weights, HR5 near 36.7 dB, named the 5th). A spread of 1 ohm, the
budget, leaves HR within 0.15 dB and image rejection at 77 dB: the 1 ohm budget is enough here;
7 ohm of spread already costs 0.85 dB of HR3 and 25 dB of image rejection.

## The corrected tone plan (the design review, L1)

The mixer's tones moved from (fc + 3, 3 fc + 1, 5 fc + 2 bins) to (fc + 4, 3 fc + 2, 5 fc - 1
bins), Nw = 96 (benches/mixer.sp); `python3 -m measure.tones 3 1 2` lists the old plan's eight
collisions, `python3 -m measure.tones 4 2 -1` none. The same whole circuit under both plans:

| plan | run | design | corner, fc | hr3 / hr5 (dB) | ir (dB) | gain (dB) | largest product (dBc) | CPU |
|---|---|---|---|---|---|---|---|---|
| old | CI run of commit dcd0ead | dcd0ead, VCM 0.155 V, Rf 500 ohm, schematic | tt, 400 MHz | 43.55 / 43.45 | 62.6 | 9.11 | not printed | 16 to 20 min |
| new | `signoff sim signoff/apus.toml mixer --corner tt --samples 0 -j 1 --at fc=400e6` | commit 44f2bbd (the same circuit), schematic | tt, 400 MHz | 44.03 / 44.37 | 70.6 | 8.34 | -52.9 (bin 5) | 16.2 min |

Every corner under the new plan, with the drawn core: "Sign-off run of commit ae62e47" below.

## The drawn core in the whole circuit: VCM and the feedback resistor

Whole-circuit mixer runs (`signoff sim signoff/apus.toml mixer --corner C --samples 0 -j 1 --at
fc=F`) on a copy of the design of 01:00 with the core side's layout key (extracted, capacitance
only, Magic's finger-by-finger netlist), Rf 580 ohm, and RV as named; several runs shared the
cores, so the CPU figures (from the process table while running) are high:

| RV, VCM | corner, fc | hr3 / hr5 (dB) | ir (dB) | gain (dB) | largest product (dBc) | CPU |
|---|---|---|---|---|---|---|
| 4.3 um, 0.30 V | tt, 400 MHz | 41.53 / 41.10 | 51.7 | 8.74 | -45.3 | 28 to 40 min |
| 4.3 um, 0.30 V | ss_cold, 100 MHz | 37.81 / 39.95 | 49.3 | 9.08 | -28.8 | 28 to 40 min |
| 4.3 um, 0.30 V | ss_cold, 400 MHz | 34.35 / 38.25 | 44.3 | 8.46 | -30.1 | 28 to 40 min |
| 3.5 um, 0.25 V | ss_cold, 100 MHz | 39.25 / 39.49 | 52.9 | 9.36 | -33.6 | 28 to 40 min |
| 3.5 um, 0.25 V | ss_cold, 400 MHz | 38.07 / 39.93 | 47.9 | 8.74 | -35.1 | 28 to 40 min |

VCM 0.30 V misses the HR rows at ss_cold, 400 MHz, with the real phases; 0.25 V keeps 3 dB. The
RF amplifier's feedback resistor at 580 ohm (rfa_block at each corner, the same copy): Rin 48.7 /
49.4 ohm tt, 58.0 / 59.2 ss_hot, 51.2 / 52.3 ss_cold, 41.1 / 41.4 ff_cold at 100 / 400 MHz (500
ohm: 37.3 to 53.8 ohm); gain input to SP/SN 18.9 to 20.8 dB; rfa_loop pm_deg 82.8 tt, 83.4 ss_hot,
83.5 ss_cold, 82.8 ff_cold; with the planted fault rfa_wireload_unit 44.4, 46.5, 44.1, 42.9 deg
(caught). The ideal-phase runs with Rf 580 ohm at VCM 0.30 V read HR at least 39.0 dB over the
corners and band edges (39.2 dB with 500 ohm).

## The extracted side's fingers, merged

Magic extracts the kit's multi-finger MOS finger by finger: 272 devices a side where the
schematic has 32. The ideal-phase core bench at typical, 400 MHz (RF amplifier and core, the core
side extracted, VCM 0.30 V, Rf 580 ohm):

| netlist | reltol | CPU | hr3 / hr5 (dB) | ir (dB) | gain (dB) |
|---|---|---|---|---|---|
| schematic | 1e-3 | 68 s | 42.05 / 43.73 | 76.4 | 9.16 |
| Magic's, finger by finger | 1e-3 | 388 s | 42.34 / 42.36 | 54.2 | 8.78 |
| fingers merged (layout/merge_fingers.py) | 1e-3 | 62 s | 42.48 / 41.92 | 53.3 | 8.79 |
| Magic's, finger by finger | 1e-4 | not timed | 43.22 / 41.90 | 54.3 | 8.77 |
| fingers merged | 1e-4 | not timed | 42.99 / 41.75 | 53.8 | 8.78 |

The merged netlist reads as Magic's within 0.23 / 0.15 dB of HR and 0.6 dB of image rejection at
reltol 1e-4, less than reltol 1e-3 moves either (0.5 dB of HR3); a whole-circuit run with Magic's
netlist took about 30 CPU minutes against 16 on the schematic, so the sign-off simulates the
merged one (`make extract`). Extraction itself costs image rejection (76 to 54 dB at this corner):
the history tracks couple I to Q by 13 to 14 fF (the layout's own report).

## The master clock's requirement (the design review, L2)

The mixer at typical, 400 MHz, with a duty error of CKP/CKN (duty: CKP's high time over the
master period; CKN its complement) or a lag of CKN behind CKP (tskew), one run each, `make -j4
clock_limits` (CLOCK_CASES as named); the phase generator turns either into odd/even sampling skew
(the mixer's phase_skew_ps):

| design | case | odd/even skew (ps) | hr3 / hr5 (dB) | holds 35 dB |
|---|---|---|---|---|
| commit 44f2bbd (schematic, VCM 0.155 V, Rf 500 ohm) | none | -0.03 | 44.03 / 44.37 | yes |
| same | duty 0.505 | -3.16 | 36.38 / 36.84 | yes |
| same | duty 0.495 | +3.11 | 39.76 / 34.56 | no |
| same | CKN late by 3 ps | -3.32 | 35.66 / 35.90 | yes |
| same | CKN early by 3 ps | +3.28 | 38.27 / 33.72 | no |
| schematic of 00:10 (the core side's trim at 1.31 um without its extracted wiring: C_B/C_S under its target) | duty 0.504 | -2.54 | 36.43 / 40.03 | yes |
| same | duty 0.496 | +2.47 | 42.96 / 35.19 | yes |
| same | CKN late by 2 ps | -2.04 | 38.17 / 43.86 | yes |
| same | CKN early by 2 ps | +2.01 | 41.81 / 36.62 | yes |
| commit 1f002fe (the circuit of ae62e47: drawn core side extracted, VCM 0.25 V, Rf 580 ohm) | none (`make mixer` from a clean clone) | -0.10 | 41.82 / 40.94 | yes |
| same | duty 0.503 | -1.95 | 38.71 / 39.03 | yes |
| same | duty 0.497 | +1.72 | 41.10 / 37.44 | yes |
| same | CKN late by 1.5 ps | -1.80 | 38.49 / 38.74 | yes |
| same | CKN early by 1.5 ps | +1.63 | 40.29 / 37.22 | yes |

About 18 to 30 CPU minutes a run (four at a time beside other runs). A duty error moves the odd
phases by 6.5 ps per percent at 400 MHz and a pin skew by about 1.2 ps per ps; the skew adds to the
core's own residue with a sign, so one direction is weaker than the other. The datasheet states the
requirement from the last design's runs: duty 50 +/- 0.3 % and CKP/CKN skew within +/-1.5 ps, each
alone (at least 37.2 dB there); both at their limits together are not covered by a run.

## Sign-off run of commit ae62e47 (the drawn core side extracted), on a clean clone

`bash .ci/run` in a fresh clone with HOME unset (CI=true), with five other whole-circuit runs
sharing the machine for its first half hour: 161 tests passed; `make extract` (the layout script,
Magic's extraction, 272 fingers merged into 32 devices); `signoff run signoff/apus_core.toml`:
SIGNOFF PASS (DRC 16 s, LVS 2 s, spec 82 s, the layout fault 5 s); `signoff run
signoff/apus.toml`: SIGNOFF OPEN, exit 0, spec 18 of 20 items passed (the two that failed, nf_dsb
and model_agreement, are on the pending list: no model bench yet), faults 2 of 2 caught. The spec
group took 3549 s of wall time; the whole CI 61 min 15 s of wall time and 332 CPU minutes (user).
No ../shared beside this clone, so the lock check was not applicable here. Every whole-circuit
figure has the core side's extracted netlist (capacitance only, fingers merged; signoff's run
folder netlists/apus_core_side.spice, "extracted by the project") and the other blocks as
schematics.

Mixer, one run a corner and band edge: the table of the datasheet (Main figures). Worst: HR3 39.27
dB (ss_cold, 100 MHz), HR5 38.96 dB (ff_cold, 100 MHz), image rejection 48.2 dB (ss_cold, 400 MHz),
gain 8.06 dB (ss_hot, 400 MHz), power 16.72 mW at typical, 400 MHz (20.5 mW at ff_cold).

Mixer, mismatch run (8 fixed-seed samples, typical, 400 MHz): HR (lower of 3rd and 5th, I and Q)
40.92, 40.37, 37.39, 35.92, 40.57, 35.14, 39.41, 36.64 dB; offset I 3.23, 0.54, 0.07, 1.20, 1.97,
-1.32, -2.36, -0.36 mV (sigma 1.79 mV); offset Q -0.62, 0.39, -0.15, 1.66, -0.43, 2.19, -0.18,
0.06 mV (sigma 1.02 mV); image rejection 50.3 to 67.9 dB; odd/even skew -1.74 to +1.69 ps.

Start-up: settle_ns 650 tt, 730 ss_hot, 720 ss_cold, 580 ff_cold. In-band IIP3 (stretch):
-5.48 dBm. rfa_loop pm_deg 81.8 to 82.4 deg; with the planted fault rfa_wireload_unit caught.
Sequencer: seq_rtl failures 0, unknowns 0; seq_flow setup slack 0.111 ns, hold slack 0.121 ns,
violations 0.

CPU: a whole-circuit mixer run with the merged extraction costs about the schematic's (16.2 CPU
minutes at typical, 400 MHz, `make mixer` alone on a clean clone); 21 whole-circuit runs in the
sign-off. The CI's 61 minutes (the aim is 30, the bound 60) include the five extra runs on the
machine; listed in signoff/pending (ci_time).

## CI run of commit c974ec6 (the final commit of this landing), on a clean clone

The same `bash .ci/run` in a fresh clone with the shared folder beside it and HOME unset, nothing
else on the machine: 162 tests passed; apus_core SIGNOFF PASS (lock, DRC 14 s, LVS, pex, spec 77 s,
the layout fault); apus SIGNOFF OPEN, exit 0: lock 2 of 2, spec 18 of 20 (nf_dsb and
model_agreement, pending), faults 2 of 2. The spec group took 2874 s; the whole CI 49 min 53 s of
wall time and 325 CPU minutes (user). Every figure equals the run of commit ae62e47 above (the
circuit did not change; docs, the spectrum plot's markers and the extract target's PNG did).

## The model and its agreement (model bench and agreement bench, extracted core side)

`signoff sim signoff/apus.toml model --corner C --samples 0` and `signoff sim signoff/apus.toml
agreement --corner C --samples 0 --at fc=100e6,400e6` at every corner, the core side extracted,
the other blocks schematics; while the model was being built (run folders build/signoff/lead-*).

- The model's block benches take 52 to 71 CPU s a corner (model.blocks; the phase transient about
  50 s of it); the model bench runs once for each row that reads it (nf_dsb at 400 MHz and
  hr_population_mean), so twice a corner. An agreement run (44 carrier periods of the whole circuit
  and the block benches) took 7.1 CPU minutes at typical, 400 MHz, and 8.5 at 100 MHz, alone.
- The noise check of the RF amplifier's .noise (model_rfa): this ngspice uses its sparse solver by
  default, `.options sparse` gives the same figures to the last digit, and `.options klu` refuses
  .noise outright; the 100 ohm source's share (a run with the two source resistors noiseless,
  subtracted) equals 4kT 100 |H|^2 within 4e-7 from 1 MHz to 40 GHz.
- First agreement runs (plates summed from the netlist): tt, 100 MHz, model 42.52 dB against the
  transistors' 44.39 dB (1.87 dB). With each plate's effective capacitance (docs/failures.md):

  | corner | fc | HR3 transistors (dB) | HR3 model (dB) | error (dB) | gain transistors / model (dB) |
  |---|---|---|---|---|---|
  | tt | 100 MHz | 44.39 | 44.18 | 0.21 | 9.23 / 9.75 |
  | tt | 400 MHz | 45.82 | 45.52 | 0.30 | 8.81 / 9.40 |
  | ss_hot | 100 MHz | 45.08 | 44.34 | 0.74 | 8.93 / 9.35 |
  | ss_hot | 400 MHz | 47.28 | 46.16 | 1.12 | 8.17 / 8.87 |
  | ss_cold | 100 MHz | 45.03 | 44.37 | 0.67 | 9.52 / 9.93 |
  | ss_cold | 400 MHz | 47.99 | 46.30 | 1.69 | 8.75 / 9.45 |
  | ff_cold | 100 MHz | 43.83 | 44.03 | 0.20 | 9.15 / 9.73 |
  | ff_cold | 400 MHz | 45.15 | 45.19 | 0.04 | 8.86 / 9.47 |

  The transistors' HR3 on I and Q differ at 400 MHz at the slow corners (ss_cold: I 57.9, Q 48.0
  dB), and so do the model's (I 53.2, Q 46.3 dB): the systematic skew of the end phases L0 and L7
  sets the split. With the edges read at the switch's turn-off level (docs/failures.md) the model
  reads Q 46.94 dB at ss_cold, 400 MHz (1.05 dB from the transistors); the same runs at every point
  are in the CI run below (their transistor halves did not change).
- The model's gain is 0.4 to 0.7 dB above the transistors' at every point; no mechanism for it is
  in the model yet (candidates: the switched load on the RF amplifier, which its .ac sees only with
  one cell on; the history node's switch junctions). The row is on HR3.
- The model bench with the edges at the turn-off level (build/signoff/lead-model2-tt): NF 9.54 dB
  at typical, 400 MHz; mean HR over 200 draws, lowest from 100 to 400 MHz, 40.36 dB (stretch row:
  45); the model's lowest HR3 over the band at the mixer's tones 40.74 dB, HR5 41.02 dB, gain
  9.40 dB, image rejection 62.8 dB. The planted fault obuf_follower_width in a patched copy: NF
  14.44 dB.

## CI run of commit 84514a0 (the model, its agreement and fault), on a clean clone

`bash .ci/run` in a fresh clone of commit 84514a0 with the shared folder beside it and HOME unset,
nothing else on the machine: 282 tests passed; apus_core SIGNOFF PASS (DRC, LVS, pex, core_ratio,
the layout fault); apus SIGNOFF PASS, exit 0: lock 2 of 2, spec 20 of 20 (2920 s), faults 3 of 3
(94 s; obuf_follower_width caught by nf_dsb). The whole CI took 52 min 10 s of wall time and about
379 CPU minutes of user time (the machine's counters over the run). Its report, tables and logs,
without waveforms, are kept as build/signoff/apus-ci-84514a0 (not committed), from which
docs/datasheet.md, its PNGs and the README's results are generated (`make datasheet
RUN=build/signoff/apus-ci-84514a0`). Transistor figures equal the CI run of commit c974ec6 (the
circuit did not change). The model (extracted core side; model bench, every corner):

| corner | NF, 400 MHz (dB) | HR3 / HR5, lowest over the band (dB) | gain (dB) | image rejection (dB) | mean HR over 200 draws, lowest over the band (dB) |
|---|---|---|---|---|---|
| tt | 9.54 | 40.74 / 41.02 | 9.40 | 62.8 | 40.36 |
| ss_hot | 9.54 | 40.92 / 41.01 | 8.86 | 59.6 | 40.60 |
| ss_cold | 8.68 | 41.00 / 40.94 | 9.44 | 60.6 | 40.66 |
| ff_cold | 9.54 | 40.60 / 40.79 | 9.47 | 64.5 | 40.23 |

(nf_dsb is a row at typical only; the bench prints the figure at every corner.) The agreement bench
at every corner and band edge (the model's HR3 against the 44-period whole-circuit run, the same
two tones): error 0.15 / 0.10 dB at tt (100 / 400 MHz), 0.62 / 0.64 at ss_hot, 0.50 / 1.00 at
ss_cold, 0.21 / 0.08 at ff_cold; the transistors read 43.83 to 47.99 dB, the model 44.04 to 46.99
dB (docs/datasheet.md has the table). Against the mixer's three-tone runs of the same CI run the
model reads high: HR3 by 0.4 to 1.7 dB at 100 MHz and 0.5 to 4.3 dB at 400 MHz (most at ss_hot and
ss_cold), HR5 by 1.7 to 3.1 dB at every corner and band edge. Part of it is the three-tone
distortion, which the model does not have; the rest is open (the next section; signoff/pending,
model_tones).

## The model off its bench's tones (ss_cold, 400 MHz, and typical, 100 MHz)

After the CI run of commit 84514a0, the same netlists (core side extracted), one run each
(`signoff sim`, run folders build/signoff/lead-mix40-* and, in a copy with the agreement deck's
plan changed, build/signoff/ag48 and ag48b of that copy):

| run | HR3 I / Q (dB) | HR5 (dB) | model HR3 (dB) |
|---|---|---|---|
| mixer, ss_cold, 400 MHz, tones at -40 dBm (`--at ahalf=4.4721m`) | 40.72 (lower) | 40.55 | 43.55 (the mixer's tones) |
| mixer, tt, 100 MHz, tones at -40 dBm | 40.40 (lower) | 38.90 | 40.74 (the mixer's tones) |
| two tones, nw 48, wanted +2 bins, 3rd +1 bin (the mixer's frequencies), ss_cold, 400 MHz | 47.16 / 38.72 | - | 43.56 |
| two tones, nw 48, wanted +2 bins, 3rd -3 bins, ss_cold, 400 MHz | 43.84 / 41.44 | - | 45.66 |

The two two-tone plans again with 40 periods before the window (nset 40 in place of 20; run
folders build/signoff/ag48c and ag48d of copies of the project):

| run | HR3 I / Q (dB) | model HR3 (dB) |
|---|---|---|
| two tones, nw 48, wanted +2, 3rd +1 bin, nset 40, ss_cold, 400 MHz | 41.71 / 42.96 | 43.56 |
| two tones, nw 48, wanted +2, 3rd -3 bins, nset 40, ss_cold, 400 MHz | 53.98 / 48.82 | 45.66 |

The transistors' HR3 moves by up to 10 dB with the settling time alone (the model does not move), so
at ss_cold, 400 MHz these figures are limited by what the outputs still carry besides the tones:
the differential per-period mean, with the tones fitted out, swings by about +/-1 mV between
periods 20 and 36 and by +/-0.2 to 0.6 mV in the window, against residues of 0.5 to 0.65 mV.

The same points at -30 dBm in the CI run: mixer ss_cold 400 MHz HR3 39.29, HR5 39.98 dB; tt 100
MHz HR3 40.34, HR5 38.97 dB. Each two-tone run took about 12 CPU minutes. What they show is in
docs/failures.md ("The model's HR3 4.2 to 4.8 dB high on other tones").

The mixer itself with 40 periods before its window (`--at nset=40`, ss_cold; run folders
build/signoff/lead-mixn40-ssc400 and -ssc100; about 25 CPU minutes each):

| run | HR3 (dB) | HR5 (dB) | image rejection (dB) | gain (dB) | with nset 20 (CI run of commit 84514a0), HR3 / HR5 |
|---|---|---|---|---|---|
| ss_cold, 400 MHz, nset 40 | 42.50 | 41.19 | 49.1 | 8.57 | 39.29 / 39.98 |
| ss_cold, 100 MHz, nset 40 | 39.37 | 39.22 | 53.6 | 9.33 | 39.27 / 39.28 |

At 400 MHz 20 periods (50 ns) leave the outputs unsettled at ss_cold; at 100 MHz 20 periods are
200 ns and the figures do not move. The model at the mixer's tones reads HR3 43.55 dB at ss_cold,
400 MHz: 1.05 dB from the settled run. Listed in signoff/pending (hr_settling).

## CI run of commit ae4ab5f (the final commit of this landing), on a clean clone

The same `bash .ci/run` in a fresh clone with the shared folder beside it, HOME unset, nothing else
on the machine: 282 tests passed; apus_core SIGNOFF PASS; apus SIGNOFF PASS, exit 0: lock 2 of 2,
spec 20 of 20 (3377 s), faults 3 of 3 (77 s). 59 min 11 s of wall time and about 420 CPU minutes of
user time, against 52 min 10 s and 379 for commit 84514a0: the same circuit, and values.csv equal to
that run's in every row, so the spread is the machine's. Since commit 84514a0 the code changed only
in model.bench's call of the noise report, measure.hr3's order of checks and the datasheet
generator.

## The README's main command from a clean clone (commit 4440852)

`make mixer` in a fresh clone (HOME set, as typed): the layout, its extraction and merge, then the
whole circuit at typical, 400 MHz, one run folder and the spectrum PNG; exit 0 in 975 s of wall
time. Figures (schematic blocks, extracted core side): HR3 41.81 dB, HR5 40.94 dB, as in both CI
runs above. `make test` ran in both CI runs.

## The equal-share core: first runs (schematic, then the drawn side extracted)

Each run: `signoff sim signoff/apus.toml mixer --corner C --samples 0 --at fc=... [--at eq=...]
[--schematic] --out build/signoff/NAME` (one run folder a set, not kept), reltol 1e-3;
HR3 / HR5 are the lower of I and Q. CPU: 15 to 25 CPU minutes a whole-circuit run with eight to
ten runs sharing the 8 cores.

Schematic core (share capacitor C_D of 7 units and a 2.5u trim, C_B trim 1.31u), the fixture as it
was (20 settling periods, plates from 0 V), window 96 periods (run mix_sch_tt):

| corner, fc | HR3 / HR5 (dB) | image rejection (dB) | gain (dB) | drift |
|---|---|---|---|---|
| tt, 100 MHz | 54.81 / 55.40 | 83.5 | 7.23 | accepted by the first (in-window) drift fit |
| tt, 400 MHz | 63.89 / 55.14 | 79.1 | 6.87 | refused (0.16 mV over the window) |

Against the CI run of commit 84514a0 at tt: 38.97 / 39.98 dB at 100 MHz, 41.81 / 40.94 dB at
400 MHz. The drift refusals led to the settling work below (docs/failures.md).

Ideal phases, schematic core, ss_cold, 400 MHz, 200 settling periods (core_ideal): plates from
0 V, HR3 / HR5 63.45 / 58.89 dB, the history nodes' common mode dipping from 0.22 to 0.158 V and
back with about 150 ns; plates started at 0.22 V, 64.42 / 58.82 dB, drift over the window
-0.2 +/- 0.8 uV (I) and 0.3 +/- 0.9 uV (Q) by the comparison one window apart. With that start,
the drift over a 64-period window fell under 10 uV after about 56 settling periods.

The drawn side extracted (layout with C_D, C_S load plate, no C_B trim, C_D trim 1.8u; signoff
run signoff/apus_core.toml: core_ratio 0.079 to 0.198 %, core_share 0.213 to 0.453 %), window 64
periods, 32 or 24 settling periods after one or two pre-runs for the start level (runs mix3_ext_*
and mix4_ext_*; the drift refused every 400 MHz window and, with 24 periods, the 100 MHz ones too;
the figures below are read from the refused windows and are not sign-off figures):

| corner, fc | mode | HR3 / HR5 (dB) | image rejection (dB) | gain (dB) |
|---|---|---|---|---|
| tt, 100 MHz | EQ high | 56.88 / 47.26 | 58.9 | 5.98 |
| tt, 400 MHz | EQ high | 48.06 / 43.52 | 57.6 | 5.49 |
| ss_hot, 100 MHz | EQ high | 53.49 / 44.24 | 59.2 | 5.77 |
| ss_hot, 400 MHz | EQ high | 42.38 / 40.44 | 46.8 | 4.78 |
| ss_cold, 100 MHz | EQ high | 52.57 / 44.85 | 57.2 | 6.26 |
| ss_cold, 400 MHz | EQ high | 41.49 / 40.95 | 45.7 | 5.24 |
| ff_cold, 100 MHz | EQ high | 56.37 / 48.31 | 58.2 | 5.87 |
| ff_cold, 400 MHz | EQ high | 52.48 / 43.32 | 58.8 | 5.55 |
| tt, 100 MHz | EQ low | 27.71 / 27.50 | 57.7 | 7.74 |
| tt, 400 MHz | EQ low | 29.38 / 31.93 | 57.0 | 7.23 |

The model on the same extraction (model bench at tt, run build/signoff/model_tt_ext): lowest over the
band HR3 / HR5 46.56 / 48.32 dB, image rejection 70.1 dB in mode EQ high; 36.84 / 37.90 dB in mode
EQ low; NF 7.13 dB (EQ high), 6.35 dB (EQ low); population mean 46.09 dB.
Mode EQ low on the extraction with the four S-to-history couplings removed from a copy of the
netlist (run exp_noSH_tt_eq0): 27.70 / 27.49 dB at tt, 100 MHz, unchanged: those couplings are not
the cause.
With C_D's couplings to C_B and C_S (3.0 and 3.1 fF a cell) removed from a copy of the extraction
(run exp_noCD, tt, 100 MHz): mode EQ low 29.62 / 29.38 dB, mode EQ high 33.93 / 33.99 dB (against
56.86 / 47.27 dB with them: the trims were sized on the extraction with those couplings in),
image rejection 57.6 and 58.8 dB: not the cause of mode EQ low's gap or of the image rejection.

Settling of the final fixture (two 12-period pre-runs for the start level, then 40 periods at
100 MHz and 160 ns at 400 MHz; runs mix5_*, extracted side, mode EQ high): drift_frac 0.081 at
ss_cold, 400 MHz (HR3 / HR5 41.33 / 40.99 dB, image rejection 45.8 dB, gain 5.24 dB), 0.066 at
ss_hot, 400 MHz (41.78 / 39.86 dB, 45.4 dB, 4.74 dB), 0.064 at tt, 100 MHz (56.86 / 47.27 dB,
58.9 dB, 5.98 dB): accepted, close to the bar of 0.1, so the fixture settles 48 periods and
200 ns (benches/fixture_run.inc).

## Sign-off run of commit 9739f68 (the equal-share core, extracted), on a clean clone

`env -u HOME CI=true bash .ci/run` in a clean clone of commit 9739f68 (run folder
build/signoff/apus of that clone). Its first 35 minutes shared the machine with a second copy of
the same sign-off started by mistake in another folder (stopped at 15:16) and with three
whole-circuit runs of the agreement and mixer benches, so its wall time is not the landing's. The
run was stopped before the whole-circuit group finished, so it has no verdict: the figures below
are those of its runs that had finished.

- make test: 387 passed. apus_core: SIGNOFF PASS (DRC 0, LVS match, core_ratio and core_share at
  every corner, both planted layout faults caught).
- apus, mixer at every corner and band edge, mode EQ high (schematic blocks, the core side
  extracted). In 9739f68 the measure refused the windows at ss_cold and ss_hot, 400 MHz, for their
  drift; the figures are read again from the same runs with the measure of commit 2c517e3:

| corner, fc | HR3 / HR5 (dB) | image rejection (dB) | gain (dB) | power (mW) | drift_frac |
|---|---|---|---|---|---|
| tt, 100 MHz | 56.86 / 47.28 | 58.9 | 5.98 | 13.46 | 0.051 |
| tt, 400 MHz | 48.12 / 43.56 | 57.7 | 5.49 | 17.04 | 0.033 |
| ss_hot, 100 MHz | 53.47 / 44.23 | 59.0 | 5.76 | 10.96 | 0.071 |
| ss_hot, 400 MHz | 41.62 / 40.15 | 45.4 | 4.74 | 13.76 | 0.200 |
| ss_cold, 100 MHz | 52.60 / 44.89 | 57.1 | 6.26 | 10.43 | 0.018 |
| ss_cold, 400 MHz | 41.27 / 40.93 | 45.8 | 5.24 | 13.23 | 0.165 |
| ff_cold, 100 MHz | 56.33 / 48.30 | 58.2 | 5.87 | 16.36 | 0.006 |
| ff_cold, 400 MHz | 52.66 / 43.31 | 58.6 | 5.55 | 20.87 | 0.006 |

Against the CI run of commit 84514a0 (the first core; README's results of that landing): HR3
39.27 dB and HR5 38.96 dB at worst (both at 100 MHz), image rejection 48.18 dB and gain 8.06 dB at
worst. Offsets under 0.03 mV on every
nominal run. CPU: about 20 CPU minutes a 400 MHz mixer run (168 periods) with eight at a time.
- The mismatch run (8 fixed-seed samples, tt, 400 MHz, the same sign-off run): lowest HR 35.44 dB
  (sample 6; row at least 28 dB), image rejection 49.8 to 62.5 dB, offsets on I -0.49 to 3.23 mV
  and on Q -0.86 to 1.84 mV, drift_frac 0.005 to 0.030.
- Beside it, one run each with the final fixture: start-up at ss_hot (run startup_ssh): settle_ns
  760 (row at most 1000), the history nodes the slowest; agreement at ss_cold, 400 MHz (run
  agree3_ssc400): transistors HR3 / HR5 41.00 / 40.64 dB, model 43.54 / 44.24 dB, hr3_err_db 2.54
  (row at most 3), hr5_err_db 3.60, drift_frac 0.080.
- The start-up runs of the same sign-off: settle_ns 680 tt, 760 ss_hot, 750 ss_cold, 600 ff_cold
  (row at most 1000).
- The agreement runs of the same sign-off that had finished: tt, 100 MHz: transistors HR3 / HR5
  56.91 / 46.81 dB, model 51.93 / 62.62 dB, hr3_err_db 4.98 (the locked row, at most 3 dB:
  missed), hr5_err_db 15.81, drift_frac 0.051; ss_hot, 100 MHz: 53.04 / 43.83 against 50.65 /
  53.10 dB, hr3_err_db 2.39, hr5_err_db 9.28, drift_frac 0.078; tt, 400 MHz: hr3_err_db 1.54,
  drift_frac 0.011. With equal shares the residues at 100 MHz sit 47 to 57 dB down, where the
  model and the extracted transistors part; the cause is not found (docs/failures.md).
- Where the run was stopped, the sign-off was running the remaining agreement runs; the mode EQ
  low runs, the model bench and the faults had not run.

## The agreement's missing mechanism (typical, 100 MHz, ideal phases, the drawn side extracted)

The ideal-phase bench (benches/core_ideal.sp: apus_bias, apus_rfa, two core sides, apus_hist and
four apus_obuf with eight ideal pulse phases, the mixer's tones) at tt, 100 MHz, nw = 64 after
64 settling periods, from `signoff sim signoff/apus.toml core_ideal --corner tt --samples 0 --at
fc=100e6 --at eq=1 --at nw=64 --at nset=64`, its deck copied with the ramp subcircuit removed (the
bench cannot run the extracted side as it stands: Design failures met, "The ideal-phase bench cannot
run the extracted side") and variants of the extracted netlist edited in the copy. Figures from
measure.mixer; residues as the complex ratio of each residue to the wanted. About 2 CPU minutes a
run (110 s of transient), up to eight at a time.

| run | core side and change | hr3 / hr5 (dB) | ir (dB) |
|---|---|---|---|
| ci_eq1 | extracted, EQ high | 57.09 / 47.69 | 59.1 |
| ci_eq0 | extracted, EQ low | 27.74 / 27.57 | 57.7 |
| sch_eq1 | schematic, EQ high | 47.76 / 47.29 | 81.6 |
| sch_eq0 | schematic, EQ low | 36.05 / 35.53 | 79.4 |
| vH | extracted, ideal 20 ohm source for the RF amplifier | 56.84 / 47.01 | 59.0 |
| vJ | schematic, ideal source | 47.58 / 47.21 | 90.5 |
| vD | extracted, S-to-plate couplings removed | 58.38 / 47.87 | 58.9 |
| vE | extracted, history-to-plate couplings removed | 58.07 / 47.80 | 59.1 |
| vF | extracted, phase-line-to-plate couplings removed | 66.03 / 47.94 | 59.4 |
| vG | extracted, C_D-to-C_B and C_D-to-C_S couplings removed | 33.98 / 34.12 | 59.0 |
| vI | extracted, every coupling of the plates, C_D and X removed | 34.28 / 34.42 | 60.1 |
| vA | extracted, EQ low, C_D-to-C_S couplings removed | 31.36 / 31.14 | 57.7 |
| vB | extracted, EQ low, C_D-to-C_B and C_D-to-C_S removed | 29.65 / 29.45 | 57.6 |
| vC | extracted, EQ low, every coupling of C_D and X removed | 29.63 / 29.43 | 57.7 |
| vN | extracted, 2 fF added to cell 2's C_B (both sides) | 51.35 / 45.98 | |
| vO | extracted, 2 fF added to cell 2's C_S (both sides) | 48.85 / 44.63 | |
| vP | extracted, XRD 28 fingers (four times wider) | 57.61 / 57.04 | 60.2 |

vG and vI change the share totals that the trim was set on, so their figures are ratio errors. vN
and vO moved the residues by -52.6 / -53.0 dB, the model by -53.1 / -53.2 dB for the same change.
Plate runs (vK: ideal source, vL: the RF amplifier; each plate of side P saved, read 0.2 of a period
after its edge): C_B and C_S hold the model's B/S timing (C_S 0.9 ps later) and ratio; side P's
C_D holds 0.86 % of the tracked level at 5 fc against 0.33 % in model_rfa's .ac.

The model at the same corner from the sign-off run's block benches (the run folders' netlists),
against the transistors (agreement runs, nw = 56): tt, 100 MHz 56.91 / 46.81 dB against 51.93 /
62.62 dB as built, 56.21 / 57.73 dB with C_D's .ac level (not kept); tt, 400 MHz 47.81 / 42.85
against 46.26 / 47.92 (49.18 / 49.46); ss_hot, 100 MHz 53.04 / 43.83 against 50.65 / 53.10 (54.95 /
59.98); ss_cold, 400 MHz 41.00 / 40.64 against 43.54 / 44.24 (50.99 / 52.00). Agreement runs at
ff_cold, 100 MHz and ss_hot, 400 MHz (runs agr_ff_cold_100, agr_ss_hot_400, `signoff sim
signoff/apus.toml agreement --corner C --samples 0 --at fc=F`): transistors 55.97 / 47.91 dB and
41.02 / 40.43 dB, drift_frac 0.012 and 0.60.

## The reset switch widened (XRD 9.1 um, C_D trim 1.15u; the drawn side extracted)

`make extract`, then `signoff run signoff/apus_core.toml` (DRC, LVS, the core's rows at tt, ss_hot,
ss_cold and ff_cold, both planted layout faults caught): SIGNOFF PASS. core_ratio's largest cell
error 0.105 / 0.124 / 0.097 / 0.135 % and core_share's 0.49 / 0.85 / 0.92 / 0.46 % at tt / ss_hot /
ss_cold / ff_cold (limits 0.38 and 1 %); 7 minutes wall, 29 CPU minutes. The widths tried on the
way (share totals, same four corners): 18 um with the 1.8u trim 3.0 to 5.5 %; 10.5 um with no trim
up to 1.06 % (ff_cold); 9.8 um -1.21 to +0.27 %; 9.1 um -1.34 to 0.00 %; 9.1 um with a 1.14u trim
passed the rows and failed DRC (MIM.f, 1.2996 um2 against 1.30).

Whole circuit (`signoff sim signoff/apus.toml mixer --corner C --samples 0 --at fc=F --at eq=1` and
`... agreement ...`; the model's figures printed by the agreement bench are the model without C_D's
held level; the last column is the model with it, from the same run folders' block benches):

| run | corner, fc | hr3 / hr5 (dB) | before (CI run of commit 9739f68) | ir (dB) | drift_frac |
|---|---|---|---|---|---|
| mix_tt | tt, 100 MHz | 55.27 / 51.05 | 56.86 / 47.28 | 58.7 | 0.044 |
| mix_tt | tt, 400 MHz | 52.82 / 48.75 | 48.12 / 43.56 | 57.6 | 0.043 |
| mix_ssh | ss_hot, 400 MHz | 44.33 / 42.59 | 41.62 / 40.15 | 45.2 | 0.166 |

| run | corner, fc | transistors hr3 / hr5 | model as built | hr3_err | model with C_D's level | hr3_err |
|---|---|---|---|---|---|---|
| agr_tt | tt, 100 MHz | 54.88 / 50.55 | 52.07 / 62.16 | 2.81 | 54.38 / 66.09 | 0.49 |
| agr_tt | tt, 400 MHz | 52.53 / 48.62 | 46.42 / 47.87 | 6.12 | 50.64 / 55.30 | 1.89 |
| agr_ssc | ss_cold, 100 MHz | 49.91 / 51.02 | 50.66 / 53.62 | 0.75 | 52.86 / 59.96 | 2.95 |
| agr_ssc | ss_cold, 400 MHz | 43.83 / 43.31 | 43.57 / 44.22 | 0.27 | 46.45 / 48.04 | 2.62 |
| agr_ss_hot | ss_hot, 100 MHz | 53.56 / 49.37 | 50.53 / 53.32 | 3.03 | 53.21 / 60.92 | 0.36 |
| agr_ss_hot | ss_hot, 400 MHz | 43.99 / 42.35 | 43.37 / 43.74 | 0.62 | 46.94 / 48.41 | 2.94 |
| agr_ff_cold | ff_cold, 100 MHz | 54.41 / 50.85 | 51.94 / 66.34 | 2.47 | 54.27 / 57.46 | 0.14 |
| agr_ff_cold | ff_cold, 400 MHz | 53.09 / 47.00 | 47.60 / 51.52 | 5.49 | 53.13 / 53.03 | 0.04 |

At ss_hot and ff_cold the agreement bench's own model step stopped (its deck and model code changed
while the runs went); the transistors' figures are measure.mixer's on the runs' agreement.raw, the
model's from the same run folders' netlists with the block benches run again. drift_frac of the
agreement runs: 0.039 / 0.118 (tt), 0.144 / 0.050 (ss_cold), 0.065 / 0.412 (ss_hot), 0.024 /
0.049 (ff_cold), 100 / 400 MHz.

Power at tt, 400 MHz 17.07 mW (17.04 before). CPU: about 20 CPU minutes a whole-circuit run, six
at a time.

## CI run of commit f589fee on a clean clone (the reset switch widened)

`bash .ci/run` on a clean clone with an empty HOME: `make test` (390 passed), `make extract`,
`signoff run signoff/apus_core.toml` (SIGNOFF PASS: DRC, LVS, core_ratio 0.097 to 0.135 %,
core_share 0.46 to 0.92 %, both planted layout faults caught; about 8 minutes), then `signoff run
signoff/apus.toml`: SIGNOFF OPEN, 21 of 23 rows met, the two missed on the pending list (eqlow_hr,
mixer_drift); the three planted faults caught (140 s). No lock was compared in the clone (it has no
../shared). Wall time 107 min 37 s; the whole circuit's spec group 5793 s.

Mixer, mode EQ high, hr3 / hr5 (dB), ir (dB), gain (dB), drift_frac:

| corner | 100 MHz | 400 MHz |
|---|---|---|
| tt | 55.27 / 51.05, 58.7, 5.98, 0.04 | 52.82 / 48.75, 57.6, 5.49, 0.04 |
| ss_hot | 54.32 / 49.76, 59.1, 5.77, 0.18 | 44.33 / 42.59, 45.2, 4.67, 0.17 |
| ss_cold | 50.02 / 51.51, 56.9, 6.26, 0.09 | 44.02 / 43.79, 45.7, 5.17, 0.13 |
| ff_cold | 54.71 / 51.32, 58.5, 5.86, 0.06 | 53.19 / 47.44, 58.5, 5.54, 0.01 |

Before (CI run of commit 9739f68, XRD 4.69 um): tt 56.86 / 47.28 and 48.12 / 43.56, ss_hot 53.47 /
44.23 and 41.62 / 40.15, ss_cold 52.60 / 44.89 and 41.27 / 40.93, ff_cold 56.33 / 48.30 and 52.66 /
43.31 dB at 100 and 400 MHz. Mode EQ low at tt: 27.71 / 27.55 dB (100 MHz) and 29.40 / 32.08 dB
(400 MHz), gain 7.73 / 7.23 dB. Mismatch run (tt, 400 MHz, 8 samples): lowest HR 36.42 dB (sample 4),
offset sigma 1.07 / 0.87 mV. Power at tt, 400 MHz 17.07 mW. Start-up 600 to 760 ns. Model: NF 7.13 dB
at tt (6.50 to 7.31 dB over the corners), hr_pop_mean 46.56 to 50.58 dB (the stretch row, 45 dB,
met). Agreement hr3_err_db (dB): tt 0.49 / 1.89, ss_hot 0.36 / 2.94, ss_cold 2.95 / 2.62, ff_cold
0.14 / 0.04 at 100 / 400 MHz; the agreement's drift_frac 0.02 to 0.41.

## The common mode's time constant (cm_settle bench; RF amplifier's common-mode loop)

The cm_settle bench (benches/cm_settle.sp, measure.cm_settle): apus_bias, apus_rfa, both core
sides extracted (capacitance only) and apus_hist, ideal phases at 400 MHz, no tones; the history
nodes, plates and DR start 30 mV over VCM, and the carrier-period means of S's and the history
nodes' common mode are fitted from 20 ns to 400 ns with v_inf + A exp(-t/tau). tau_cm_ns is the
slower of the two. It also prints the loop gain of the RF amplifier's common-mode loop with every
switch open (cml_lowf_db, ugf_cml_hz, pm_cml_deg). Each run:
`signoff sim signoff/apus.toml cm_settle --corner C --samples 0 -j 1 --out build/signoff/<folder>`,
about 55 to 63 CPU s of transient.

| corner | before: tau_cm (ns) | after: tau_cm (ns) | after: loop gain, crossing, margin | after: S less VCM, history less VCM (mV) |
|---|---|---|---|---|
| tt | 128.5 | 18.9 | 23.6 dB, 17.7 MHz, 67.3 deg | +0.2, -18.9 |
| ss_hot | 154.2 | 23.9 | 23.5 dB, 14.4 MHz, 70.9 deg | +0.4, -13.9 |
| ss_cold | 154.3 | 19.8 | 24.2 dB, 16.1 MHz, 66.6 deg | +4.1, -10.3 |
| ff_cold | 106.3 | 15.2 | 23.5 dB, 21.8 MHz, 63.6 deg | +0.2, -24.9 |

Before: Rcm 5 kohm from each S to VCM (RV 0.97 kohm), folders build/signoff/cm_before_tt,
cm_before_ss_hot, cm_before_ss_cold, cm_before_ff_cold. After: the loop apus_rfa_cm (8-finger
tail, M1 24 / M2 22 fingers, mirror 80u/1u, Rs 20 kohm, Rcm 6.7 kohm), folders
build/signoff/cm_final (tt, ff_cold), cm_t4_ss_hot, cm_t4_ss_cold. All extracted. On the way
(same bench, extracted): equal pair halves, Rcm 5 kohm, 6-finger tail, 60u pair: 25.5 ns at tt
(cm_t1_tt); 120u pair: 20.5 ns at ss_cold with 6 fingers, 18.6 with 8 (cm_t2_*); mirror 80u/1u:
16.6 / 20.7 / 17.6 / 13.7 ns at tt / ss_hot / ss_cold / ff_cold (cm_after_*), but S held 6 to 9 mV
over VCM; M2 22 fingers and Rcm 6.7 kohm then (cm_t4_*): offset 0.2 to 4 mV, Rin and gain as
before, 2 to 3 ns slower. A 10-finger tail took ss_hot only to 23.2 ns (cm_t5_*).

The RF amplifier and the model, before (folders build/signoff/cm_before_rfa, cm_before_model) and
after (cm_final_rfa, cm_final_model), schematic blocks with the extracted core side's load:

| corner | gain 100 / 400 MHz (dB) | Rin 100 / 400 MHz (ohm) | rfa_loop pm_deg = pm_cm_deg | supply current (mA) |
|---|---|---|---|---|
| tt | 20.009 / 19.567, after 20.007 / 19.563 | 48.70 / 50.03, after 48.70 / 50.04 | 81.44, after 81.37 | 8.324, after 8.931 |
| ss_hot | 19.286 / 18.717, after 19.285 / 18.714 | 58.03 / 60.14, after 58.02 / 60.15 | 81.91, after 81.83 | 7.582, after 8.121 |
| ss_cold | 20.367 / 19.797, after 20.365 / 19.793 | 51.18 / 53.01, after 51.17 / 53.03 | 82.05, after 81.99 | 7.197, after 7.700 |
| ff_cold | 20.615 / 20.278, after 20.613 / 20.274 | 41.07 / 41.86, after 41.07 / 41.87 | 81.50, after 81.42 | 9.151, after 9.825 |

rfa_loop opens the amplifier's own loops with the halves' S resistors tied to VCM, so the new
loop is not in it (its margin is cm_settle's pm_cml_deg). Rin at ss_hot, 400 MHz was already 60.14
ohm, at the edge of 50 ohm + 20 %, before this change. The model at tt, 400 MHz: nf_dsb_db 7.1347
before, 7.1344 after; gain_model_db 6.2751 and 6.2724. Supply power: 0.61 mA more at typical,
0.73 mW: the mixer's 17.07 mW at tt, 400 MHz becomes about 17.8 mW (estimated from rfa_block; no
mixer run was made).

Ideal-phase core (core_ideal, schematic core side, `--schematic`, 400 MHz, its default nset = 20;
folders build/signoff/cm_before_ci and cm_final_ci, about 47 to 54 CPU s each). The measure of
the working tree refuses nset = 20 (the drift wants 24 periods), so both runs were read with the
committed measure.mixer with the drift's pair count relaxed to nset/3, alike before and after:

| corner | HR3 / HR5 (dB) | gain (dB) | largest in-band product (dBc) | drift_frac |
|---|---|---|---|---|
| ss_cold | 47.98 / 51.40, after 47.80 / 51.47 | 7.129, after 7.114 | -37.77, after -37.47 | 0.98, after 0.34 |
| ss_hot | 48.58 / 52.30, after 48.54 / 52.17 | 6.649, after 6.644 | -42.01, after -42.01 | 0.26, after 0.28 |

With equal pair halves (S 6 to 9 mV over VCM; folder cm_after_ci) the same runs read 47.61 / 51.34
and 48.41 / 52.06 dB. Not run: the bench at 100 MHz (there the IIR's own constant, about 2.1
periods or 21 ns, is near the loop's, and the slowest mode is expected somewhat above 25 ns), any
whole-circuit run (mixer, start-up, iip3) with the loop, and the extracted-side core_ideal.

## Convergence: the simulator setting (extracted core side, ideal phases)

The design review's N5: the cheapest setting at which HR3, HR5 and IR stay within 0.3 dB of a
tighter reference. Bench core_ideal (the RF amplifier, both core sides extracted, capacitance only,
eight ideal pulse phases, the mixer's tones), mode EQ high, 64 settling periods and a 64-period
window (nw = 64, nset = 64); the configuration's [spice] options (gear, reltol 1e-3) unless the row
says otherwise, set for the run by the deck's rtol, trap and nstep (the largest step, 1/nstep of a
carrier period). `make convergence`, that is for each of ss_hot, 400 MHz; tt, 400 MHz; ss_hot,
100 MHz (FOLDER = build/signoff/convergence_CORNER_FC):

    signoff sim signoff/apus.toml core_ideal --corner C --samples 0 -j 3 --at fc=F --at nw=64 \
        --at nset=64 --at trap=0,1 --at nstep=64,128,256 --out FOLDER
    signoff sim ... --at rtol=1e-4 --at nstep=128,256 --out FOLDER_r1e-4
    signoff sim ... --at rtol=1e-6 --at nstep=512 --out FOLDER_ref

run on a clone of commit 9583e75 with this bench and that commit's extracted netlist; the
folders named build/signoff/conv_ssh_* ran the same circuit (the same cells.spice) with single
--at settings. Deltas are against the reference of the same corner and carrier; "within" is all three
within 0.3 dB; CPU is the deck's rusage trantime, one run on a core with up to eight runs on the
machine; points are the accepted time points of the 128 periods (tran_points).

| setting | corner, fc | HR3 / HR5 / IR (dB) | delta to the reference (dB) | within | drift_frac | points | CPU s |
|---|---|---|---|---|---|---|---|
| reference: gear, reltol 1e-6, step 1/512 | ss_hot, 400 MHz | 51.74 / 48.91 / 57.87 | +0.00 / +0.00 / +0.00 | - | 0.080 | 161719 | 349 |
| gear, reltol 1e-3, step 1/64 | ss_hot, 400 MHz | 50.95 / 49.07 / 58.26 | -0.79 / +0.16 / +0.40 | no | 0.064 | 23907 | 48 |
| gear, reltol 1e-3, step 1/128 | ss_hot, 400 MHz | 51.71 / 49.02 / 58.06 | -0.03 / +0.11 / +0.19 | yes | 0.075 | 29698 | 57 |
| gear, reltol 1e-3, step 1/256 | ss_hot, 400 MHz | 51.79 / 49.02 / 57.95 | +0.05 / +0.11 / +0.08 | yes | 0.075 | 43013 | 83 |
| trap, reltol 1e-3, step 1/64 | ss_hot, 400 MHz | 51.47 / 49.13 / 57.82 | -0.27 / +0.22 / -0.04 | yes | 0.080 | 20486 | 41 |
| trap, reltol 1e-3, step 1/128 | ss_hot, 400 MHz | 51.72 / 48.86 / 58.07 | -0.02 / -0.05 / +0.20 | yes | 0.076 | 26628 | 51 |
| trap, reltol 1e-3, step 1/256 | ss_hot, 400 MHz | 51.80 / 48.79 / 58.06 | +0.06 / -0.12 / +0.20 | yes | 0.074 | 43013 | 84 |
| gear, reltol 1e-4, step 1/256 (folder conv_ssh_r1e-4n256) | ss_hot, 400 MHz | 51.71 / 48.93 / 57.89 | -0.03 / +0.02 / +0.02 | yes | 0.082 | 53222 | 109 |
| reference: gear, reltol 1e-6, step 1/512 | tt, 400 MHz | 57.07 / 50.71 / 59.60 | +0.00 / +0.00 / +0.00 | - | 0.003 | 168591 | 366 |
| gear, reltol 1e-3, step 1/64 | tt, 400 MHz | 56.64 / 50.66 / 59.01 | -0.43 / -0.05 / -0.59 | no | 0.058 | 24259 | 49 |
| gear, reltol 1e-3, step 1/128 | tt, 400 MHz | 57.41 / 51.25 / 59.30 | +0.34 / +0.55 / -0.30 | no | 0.003 | 29712 | 61 |
| gear, reltol 1e-3, step 1/256 | tt, 400 MHz | 57.30 / 51.25 / 59.65 | +0.23 / +0.54 / +0.05 | no | 0.003 | 43013 | 89 |
| trap, reltol 1e-3, step 1/64 | tt, 400 MHz | 57.22 / 50.93 / 59.52 | +0.15 / +0.22 / -0.09 | yes | 0.003 | 20486 | 40 |
| trap, reltol 1e-3, step 1/128 | tt, 400 MHz | 57.19 / 51.25 / 59.46 | +0.12 / +0.54 / -0.15 | no | 0.014 | 26800 | 54 |
| trap, reltol 1e-3, step 1/256 | tt, 400 MHz | 57.08 / 51.08 / 59.43 | +0.01 / +0.37 / -0.18 | no | 0.004 | 43013 | 85 |
| gear, reltol 1e-4, step 1/128 | tt, 400 MHz | 57.33 / 50.69 / 58.94 | +0.26 / -0.02 / -0.66 | no | 0.021 | 43776 | 97 |
| gear, reltol 1e-4, step 1/256 | tt, 400 MHz | 57.24 / 50.82 / 59.65 | +0.17 / +0.11 / +0.05 | yes | 0.001 | 54147 | 122 |
| reference: gear, reltol 1e-6, step 1/512 | ss_hot, 100 MHz | 55.49 / 52.50 / 60.03 | +0.00 / +0.00 / +0.00 | - | 0.009 | 193151 | 424 |
| gear, reltol 1e-3, step 1/64 | ss_hot, 100 MHz | 58.08 / 50.33 / 59.60 | +2.59 / -2.17 / -0.43 | no | 0.008 | 28641 | 58 |
| gear, reltol 1e-3, step 1/128 | ss_hot, 100 MHz | 55.97 / 52.53 / 59.85 | +0.47 / +0.03 / -0.19 | no | 0.010 | 34820 | 67 |
| gear, reltol 1e-3, step 1/256 | ss_hot, 100 MHz | 55.89 / 52.80 / 59.90 | +0.39 / +0.31 / -0.13 | no | 0.009 | 48444 | 93 |
| trap, reltol 1e-3, step 1/64 | ss_hot, 100 MHz | 55.76 / 51.78 / 59.89 | +0.27 / -0.72 / -0.14 | no | 0.007 | 24579 | 54 |
| trap, reltol 1e-3, step 1/128 | ss_hot, 100 MHz | 55.75 / 52.69 / 60.05 | +0.26 / +0.20 / +0.01 | yes | 0.009 | 30726 | 59 |
| trap, reltol 1e-3, step 1/256 | ss_hot, 100 MHz | 55.76 / 52.71 / 60.06 | +0.26 / +0.22 / +0.03 | yes | 0.009 | 45062 | 87 |
| gear, reltol 1e-4, step 1/128 | ss_hot, 100 MHz | 55.58 / 52.68 / 60.02 | +0.09 / +0.18 / -0.01 | yes | 0.009 | 49800 | 106 |
| gear, reltol 1e-4, step 1/256 | ss_hot, 100 MHz | 55.85 / 53.45 / 59.76 | +0.36 / +0.95 / -0.27 | no | 0.014 | 62843 | 134 |

A second reference at ss_hot, 400 MHz (reltol 1e-5, step 1/256; folder build/signoff/conv_ssh_ref
of the same circuit) read 51.72 / 48.93 / 57.89 dB, within 0.02 dB of the first; the references at
tt and at 100 MHz were not checked against a second one. Gear at reltol 3e-4 and 1e-4 with step
1/64 read HR3 1.38 dB below and 0.45 dB above the reference at ss_hot, 400 MHz (the step, not
reltol, limits there). The runs' deck settings take effect: the time points and the CPU move with
them (23907 points and 48 s at the configuration's setting, 161719 and 349 s at the reference).

What the table says: the configuration's setting is not converged (HR3 0.79 dB off at ss_hot, 400
MHz; 2.59 / 2.17 dB at 100 MHz). No setting tried is within 0.3 dB at all three: gear, reltol 1e-4,
step 1/256 is at ss_hot and tt, 400 MHz (0.03 and 0.17 dB) and misses HR5 at 100 MHz by 0.95 dB,
where the same reltol at step 1/128 is within 0.18 dB. The error does not fall steadily with the
step or reltol: on the residue vectors it is a few per cent to 30 % (complex, against the
reference), while the wanted moves by 0.6 % at most and the empty bins stay 85 to 100 dB down.
Not run: the whole circuit at any of these settings; a second reference at tt and 100 MHz; trap at
reltol 1e-4.

The drift at ss_hot, 400 MHz (drift_frac 0.06 to 0.08 at every setting, I about -10 uV and Q about
+9 uV over the window): the extracted side's history nodes' common mode rises from 235.0 to about
238.8 mV over the 128 periods (16-period means; +2.4 mV from the first 64 periods to the last 64),
and VCM recovers from a 1.3 mV dip over the same time, while the schematic side at the same corner
(--schematic, trap, step 1/64; folder build/signoff/conv_ssh_sch) holds 231.6 +/- 0.8 mV with a
pattern that repeats from one window to the next and VCM within 0.4 mV, drift_frac 0.003; the
extracted side at tt holds 232.5 +/- 0.5 mV (drift_frac 0.003). The slow mode is the drawn side's
at the hot corner, and it is a common-mode one that reaches the differential outputs; its cause is
not found.

## The whole circuit with the common-mode loop and no pre-runs (extracted core side)

The RF amplifier's common-mode loop (spice/apus_rfa.spice, apus_rfa_cm) and the fixture without
pre-runs (benches/fixture_run.inc: the history nodes, plates and DR start at VCM less 20 mV; then
the settling). Each run: `signoff sim signoff/apus.toml mixer --corner C --samples 0 -j 2 --at
fc=100e6,400e6 --at eq=1 --out build/signoff/lead_set1_C` (schematic blocks, the core side
extracted, capacitance only), trap, reltol 1e-3, step 1/128 of a carrier period, 24 settling
periods at 100 MHz and 50 (125 ns) at 400 MHz; up to twelve runs on the 8 cores. HR3 / HR5 the
lower of I and Q; the model's figures are the mixer post's (the model at the run's corner, tones
and bins):

| corner, fc | HR3 / HR5 (dB) | IR (dB) | gain (dB) | drift_frac | model HR3 / HR5 (dB) | model_hr3_err_db / model_hr5_err_db |
|---|---|---|---|---|---|---|
| tt, 100 MHz | 55.89 / 52.48 | 58.5 | 5.98 | 0.367 | 54.44 / 63.37 | 1.45 / 10.89 |
| tt, 400 MHz | 55.16 / 51.26 | 56.1 | 5.49 | 0.229 | 50.73 / 55.02 | 4.43 / 3.76 |
| ss_hot, 100 MHz | 54.32 / 51.22 | 58.6 | 5.76 | 0.413 | 53.39 / 61.15 | 0.93 / 9.93 |
| ss_hot, 400 MHz | 43.23 / 43.39 | 46.0 | 4.66 | 0.074 | 47.18 / 48.82 | 3.95 / 5.43 |
| ss_cold, 100 MHz | 49.14 / 51.97 | 56.5 | 6.24 | 0.315 | 53.40 / 59.12 | 4.26 / 7.15 |
| ss_cold, 400 MHz | 43.35 / 43.37 | 45.6 | 5.11 | 0.042 | 46.76 / 48.26 | 3.41 / 4.89 |
| ff_cold, 100 MHz | 56.60 / 53.24 | 57.3 | 5.87 | 0.377 | 54.92 / 58.20 | 1.68 / 4.95 |
| ff_cold, 400 MHz | 56.18 / 52.21 | 57.4 | 5.55 | 0.002 | 53.79 / 53.46 | 2.40 / 1.25 |

At 100 MHz the windows drift: the differential outputs start about 50 mV off (the wanted's onset)
and settle with the IIR's 2.1 periods, and with 24 settling periods the drift's pairs (the last 8
settling periods against the window's last 8) still held 20 to 100 uV (m[n + 64] - m[n] of the
per-period means, run lead_set1_tt, 100 MHz: 54 mV at period 0, 0.12 mV at 13, 21 uV at 16, 2 uV
at 21). The fixture's nsetmin went to 40 periods. The common mode of the history nodes settles
with tau_cm (cm_settle); its per-period means then carry a coherent tone on bin 1 (the blockers'
second-order product, the design review, N7), which cancels in the drift's pairs.

Earlier in the same work, with gear, reltol 1e-3, step 1/64 and the start 15 mV under VCM (run
build/signoff/lead_mx_ssh400, ss_hot, 400 MHz): HR3 / HR5 43.69 / 42.80 dB, IR 45.18 dB, gain
4.66 dB, drift_frac 0.062, model_hr3_err_db 3.54; the CI run of commit f589fee read 44.33 / 42.59
dB there with drift_frac 0.166 (its window drifting) and its agreement bench 2.94 dB.

### The simulator setting on the whole circuit (ss_hot and tt, 400 MHz)

`signoff sim signoff/apus.toml mixer --corner C --samples 0 -j 1 --at fc=400e6 --at eq=1 [--at
rtol=R] [--at nstep=N] --out build/signoff/lead_wc_CORNER400_NAME`, the fixture's rtol and nstep
(the configuration's trap, reltol 1e-3 and step 1/128 unless set); nset 50:

| run | setting | corner | HR3 / HR5 / IR (dB) | delta to the reference (dB) | time points | wall s (machine load) |
|---|---|---|---|---|---|---|
| lead_wc_ssh400_ref | trap, reltol 1e-5, step 1/256 | ss_hot | 43.80 / 44.25 / 46.10 | reference | 100315 | 1216 (8 to 12 runs) |
| lead_wc_ssh400_r4 | trap, reltol 1e-4, step 1/128 | ss_hot | 43.78 / 44.23 / 46.09 | -0.02 / -0.02 / -0.01 | 47239 | 618 (8 to 12 runs) |
| lead_wc_ssh400_r3 | trap, reltol 1e-3, step 1/128 | ss_hot | 43.23 / 43.39 / 45.97 | -0.57 / -0.86 / -0.13 | 22789 | 224 (6 runs) |
| lead_wc_ssh400_r34 | trap, reltol 3e-4, step 1/128 | ss_hot | 43.70 / 44.10 / 46.01 | -0.10 / -0.14 / -0.08 | 32606 | 440 (4 to 6 runs) |
| lead_wc_ssh400_r4n64 | trap, reltol 1e-4, step 1/64 | ss_hot | 43.79 / 44.24 / 46.09 | -0.01 / -0.01 / -0.01 | 47184 | 680 (4 to 6 runs) |
| lead_mx_ssh400 | gear, reltol 1e-3, step 1/64 (start 15 mV under VCM) | ss_hot | 43.69 / 42.80 / 45.18 | -0.11 / -1.45 / -0.92 | 29393 | about 330 (6 runs) |
| lead_wc_tt400_ref | trap, reltol 1e-5, step 1/256 | tt | 53.25 / 49.65 / 57.45 | reference | 116106 | about 1500 (4 to 6 runs) |
| lead_wc_tt400_r4 | trap, reltol 1e-4, step 1/128 | tt | 53.06 / 49.42 / 57.60 | -0.19 / -0.23 / +0.15 | 53567 | 686 (4 to 6 runs) |
| lead_wc_tt400_r34 | trap, reltol 3e-4, step 1/128 | tt | 53.73 / 49.95 / 57.59 | +0.48 / +0.30 / +0.14 | 37737 | 492 (4 to 6 runs) |
| lead_set1_tt | trap, reltol 1e-3, step 1/128 | tt | 55.16 / 51.26 / 56.1 | +1.91 / +1.61 / -1.35 | | |
| lead_wc_ssh100_ref | trap, reltol 1e-5, step 1/256, 40 settling periods | ss_hot, 100 MHz | 53.23 / 51.40 / 58.83 | reference | 123717 | 1424 CPU s |
| lead_wc_ssh100_r34 | trap, reltol 3e-4, step 1/128, 40 settling periods | ss_hot, 100 MHz | 53.33 / 51.53 / 58.76 | +0.10 / +0.13 / -0.07 | 43481 | 528 CPU s |

The sign-off takes trap, reltol 3e-4, step 1/128 (signoff/apus.toml; the fixture's nstep): the
cheapest setting tried that is within 0.15 dB at ss_hot, 400 and 100 MHz. At tt, 400 MHz it reads HR3 /
HR5 0.48 / 0.30 dB over the reference, where reltol 1e-4 is within 0.23 dB at both corners but
costs about 1.4 times the CPU (signoff/pending, convergence). Reltol 1e-3 with trap read HR3 1.9
dB over the reference at tt, 400 MHz and 0.57 dB under it at ss_hot; gear, reltol 1e-3, step 1/64,
the setting before, 0.1 to 1.45 dB off at ss_hot: the figures of the CI runs before this landing
carry errors of that size. The measure was checked against the time points: HR read on 64
or 512 points a period, or as the exact mean over each 1/64 of a period, agree within 0.01 dB on
every run above, so the differences are the simulation's.

MOS count per block (from spice/ and the kit's cell netlists; the whole circuit 473): apus_pgen
268, apus_ctl 72 (two sg13g2_dfrbp_1 and a tie cell), each apus_core_side 56 (112), apus_rfa 9
(4 in the inverters, 5 in the new common-mode loop), apus_bias 4, each apus_obuf 2 (8). The
phase generator and the sequencer are 340 of 473 and switch at every edge of the 4 fc master
clock; no leaner phase generator was tried. apus_bias's VBN resistor, which no block used, went.

## CI run of commit 9e193ac on a clean clone (the common-mode loop, no pre-runs, trap, reltol 3e-4)

`env -u HOME CI=true /usr/bin/time -v bash .ci/run` in a clean clone of commit 9e193ac (run
folders build/signoff/apus_core and build/signoff/apus of the clone), alone on the 8-core machine
but for two single-thread reference runs (lead_wc_tt400_ref until 02:45, lead_wc_ssh100_ref).
No lock was compared (no ../shared beside the clone). Wall 36 min 44 s; CPU 12,905 s user and
56 s system, 216.0 CPU minutes (the must: 240 CPU minutes and 40 minutes; the aim, 180 and 25,
is not reached). Per group (the end times CI prints; the CPU from the CI shell's reaped children
at 02:45:29, after the core side's sign-off, and the total):

| group | wall | CPU |
|---|---|---|
| installs, make test (421 passed), make extract | 38 s (02:38:31 to 02:39:09) | with the next row |
| signoff run signoff/apus_core.toml (SIGNOFF PASS) | 4 min 4 s | 16.8 CPU minutes with the row above |
| signoff run signoff/apus.toml: spec group | 1860 s | about 195 CPU minutes |
| signoff run signoff/apus.toml: faults (3 of 3 caught) | 56 s | about 4 CPU minutes |

Against the CI run of commit f589fee (107 min 37 s wall; spec group 5793 s; the core side's
sign-off about 8 minutes; its CPU was not recorded: about 31 whole-circuit runs of 15 to 25 CPU
minutes). The whole-circuit runs now: 8 mixer runs at every corner and band edge (each with the
model's agreement, 40 to 45 CPU s of block benches), 8 mismatch samples, 2 in mode EQ low, iip3
and 4 start-up runs: 23 against 31. Their transients took 8.7 to 11.0 CPU minutes a nominal mixer
run (523 to 658 s; 104 periods at 100 MHz, 114 at 400 MHz, eight runs on the 8 cores: about 5 CPU
s a carrier period), 7.3 to 7.5 a mismatch sample, 4.5 to 5.1 a start-up run (700 ns).

The run's verdict was SIGNOFF FAIL for one reason: the pending row mixer_drift, under which nothing
failed any more (every window's drift_frac 0.004 to 0.099), which the list must then drop. Every
other failure was on the pending list (model_agreement at ss_cold, 100 MHz 4.10 dB and ss_hot,
400 MHz 3.43 dB; eqlow_hr). The figures (mode EQ high; HR3 / HR5 the lower of I and Q):

| corner, fc | HR3 / HR5 (dB) | IR (dB) | gain (dB) | drift_frac | model HR3 / HR5 (dB) | model_hr3_err / model_hr5_err (dB) | largest in-band product (dBc) |
|---|---|---|---|---|---|---|---|
| tt, 100 MHz | 54.81 / 51.36 | 58.65 | 5.98 | 0.04 | 54.57 / 63.26 | 0.24 / 11.90 | -48.72 |
| tt, 400 MHz | 53.73 / 49.95 | 57.59 | 5.49 | 0.02 | 51.01 / 55.65 | 2.72 / 5.71 | -50.95 |
| ss_hot, 100 MHz | 53.33 / 51.53 | 58.76 | 5.77 | 0.02 | 53.35 / 60.98 | 0.01 / 9.45 | -37.89 |
| ss_hot, 400 MHz | 43.70 / 44.10 | 46.01 | 4.67 | 0.07 | 47.13 / 48.73 | 3.43 / 4.63 | -41.74 |
| ss_cold, 100 MHz | 49.24 / 51.20 | 56.98 | 6.25 | 0.09 | 53.34 / 59.23 | 4.10 / 8.03 | -33.20 |
| ss_cold, 400 MHz | 44.03 / 44.01 | 45.70 | 5.14 | 0.10 | 46.68 / 48.17 | 2.65 / 4.17 | -37.76 |
| ff_cold, 100 MHz | 54.30 / 51.26 | 57.84 | 5.86 | 0.03 | 54.92 / 58.20 | 0.62 / 6.94 | -54.74 |
| ff_cold, 400 MHz | 55.15 / 50.39 | 57.88 | 5.54 | 0.07 | 53.78 / 53.44 | 1.37 / 3.05 | -56.68 |

Against the CI run of commit f589fee (gear, reltol 1e-3, pre-runs, the old common mode), HR3 /
HR5: tt 55.27 / 51.05 and 52.82 / 48.75, ss_hot 54.32 / 49.76 and 44.33 / 42.59, ss_cold 50.02 /
51.51 and 44.02 / 43.79, ff_cold 54.71 / 51.32 and 53.19 / 47.44 dB at 100 and 400 MHz; image
rejection 45.2 to 59.1 dB. The worst HR is now 43.70 dB (ss_hot, 400 MHz) against 42.59.

Other rows: power 17.83 mW at tt, 400 MHz (17.07 before; the common-mode loop's 0.73 mW); the
mismatch run's lowest HR 36.63 dB (sample 6), offset sigma 1.33 / 1.19 mV (I / Q); mode EQ low at
tt 27.71 / 27.47 dB (100 MHz) and 29.47 / 32.01 dB (400 MHz), gain 7.73 / 7.24 dB; start-up 350
to 400 ns (760 ns before); cm_settle: tau_cm 15.3 to 24.0 ns at 400 MHz, 38.3 to 44.9 ns at
100 MHz, the loop's phase margin 63.6 to 70.9 deg; rfa_loop 81.4 to 82.0 deg; the model's NF
7.12 dB at tt, hr_pop_mean 46.47 to 50.80 dB; iip3 -5.34 dBm. The core side's own sign-off:
SIGNOFF PASS, DRC and LVS clean, core_ratio 0.097 to 0.135 % (at most 0.38), core_share 0.46 to
0.92 % (at most 1), both layout faults caught (unchanged: the side was not touched).

### Twice the settling (make settling), against the CI run of commit 9e193ac

`make settling` (`signoff sim signoff/apus.toml mixer --samples 0 -j 8 --at fc=100e6,400e6 --at
eq=1 --at tsettle=250n --at nsetmin=80 --out build/signoff/settling_2n`: 250 ns or 80 periods of
settling, the sign-off's 125 ns or 40 doubled) on commit 9e193ac's circuit and setting, eight runs
at once; HR3 / HR5 / IR (dB) and the change against the CI run's own window (the design review,
M2: within 0.5 dB):

| corner | 100 MHz | change | 400 MHz | change |
|---|---|---|---|---|
| tt | 54.78 / 51.38 / 58.69 | -0.03 / +0.02 / +0.04 | 53.72 / 49.97 / 57.69 | -0.01 / +0.02 / +0.10 |
| ss_hot | 53.32 / 51.53 / 58.84 | -0.01 / 0.00 / +0.08 | 43.74 / 44.10 / 46.07 | +0.04 / 0.00 / +0.06 |
| ss_cold | 49.27 / 51.15 / 56.88 | +0.03 / -0.05 / -0.10 | 43.99 / 43.98 / 45.91 | -0.04 / -0.03 / +0.21 |
| ff_cold | 54.37 / 51.21 / 57.73 | +0.07 / -0.05 / -0.11 | 55.18 / 50.43 / 57.85 | +0.03 / +0.04 / -0.03 |

Gain unchanged to 0.01 dB; drift_frac 0.003 to 0.12. The sign-off's settling is a steady state to
well within the 0.5 dB bar.

## CI run of commit 8b66058 on a clean clone (stopped at the core side's sign-off)

The same command on a clean clone of commit 8b66058 (the pending list after the run above):
`make test` 421 passed, then `signoff run signoff/apus_core.toml` ended in SIGNOFF FAIL after 4
min 57 s: the planted fault layout_cs_unit_on_cb's build stopped inside the kit's PCell library
(two layout builds side by side removed each other's temporary file; docs/failures.md), and .ci/run
stopped there. Commit 0e9518c gives each layout run its own temporary folder.

## CI run of commit 0e9518c on a clean clone (the landing's)

`env -u HOME CI=true /usr/bin/time -v bash .ci/run` in a clean clone of commit 0e9518c (run
folders build/signoff/apus_core and build/signoff/apus of the clone), alone on the 8-core machine.
Exit 0. `signoff run signoff/apus_core.toml`: SIGNOFF PASS. `signoff run signoff/apus.toml`:
SIGNOFF OPEN, spec 24 of 26 items met, the two missed (model_agreement at ss_cold, 100 MHz and
ss_hot, 400 MHz; eqlow_hr) on the pending list; the three planted faults caught. No lock was
compared (no ../shared beside the clone). spec/values.csv is equal, row for row, to that of the CI
run of commit 9e193ac above, so every figure there stands for this run too.

Wall 34 min 4 s; CPU 12,155 s user and 49 s system: 203.4 CPU minutes (the must, 240 and 40, met;
the aim, 180 and 25, not reached). Per group, from the end times and `times` that CI prints:

| group | wall | CPU (user + system) |
|---|---|---|
| installs and make test (421 passed) | 35 s | 1.1 CPU minutes |
| make extract | 3 s | 0.1 |
| signoff run signoff/apus_core.toml (SIGNOFF PASS) | 4 min 1 s | 15.6 |
| signoff run signoff/apus.toml (spec group 1714 s, faults 48 s) | 29 min 25 s | 186.6 |

Against the CI run of commit f589fee: 107 min 37 s of wall time, the spec group 5793 s, the core
side about 8 minutes (its CPU was not recorded). The budget left under the 240 CPU minutes is
about 37: the clock correction's two duty rows (two whole-circuit mixer runs, about 10 CPU
minutes each) fit in it.

## The README's main command from a clean clone (commit 967c400)

`make mixer` in a clean clone of commit 967c400 with an empty HOME given a scratch one: exit 0 in
about 11 minutes of wall time (the layout, the extraction, then one whole-circuit run at tt,
400 MHz, mode EQ high, alone on the machine): HR3 / HR5 53.73 / 49.95 dB, IR 57.59 dB, gain
5.49 dB, power 17.83 mW, drift_frac 0.021, model_hr3_err_db 2.72 (the CI run's figures); the
transient 430 CPU s, the post's model step 52 CPU s; build/mixer_spectrum_tt.png written.

## The drawn side's mechanisms (C_D shielded, the phase bus and the history joins evened)

The design review's N1 to N4, answered on the drawn side (commits a31d472 and 26f8ea1). Runs in
build/signoff/ of the working tree unless named otherwise; every whole-circuit and ideal-phase run
on the drawn side extracted (capacitance only), at the configuration's setting (trap, reltol 3e-4).

**The layout** (layout/apus_core_side.py). Each cell's block: C_B, C_S, C_B, a VSS TopMetal1
shield, then C_D's two columns (the block pitch 30 to 32.5 um; Design failures met, "C_D's shield
did not fit"). Every phase track between two VSS shield tracks and every phase riser between two
VSS risers, shields at both ends, and a load trim on each line's riser. Every history riser
between two VSS risers, every history track between a shield and its pair, the I and Q pairs'
order swapped between the halves. DRC and LVS pass (`signoff run signoff/apus_core.toml`:
SIGNOFF PASS, both planted layout faults caught; area 40,582 um2).

**The extraction** (`make extract`; layout.iq_coupling, layout.node_balance, and the C elements
by net):

| figure | before (commit 81e485e) | now |
|---|---|---|
| C_D to C_B, C_D to C_S (cell 0) | 3.01, 3.12 fF | 0.06, 0.30 fF |
| C_B to C_S (cell 0; counts in neither weight) | 0.31 fF | 3.33 fF |
| history nodes at the top level, I / Q | 151.32 / 162.06 fF | 180.73 / 180.07 fF |
| hist_imbalance_ff (row hist_balance, at most 1) | 10.74 | 0.66 |
| iq_diff_ff | 0.0002 | 0.0000 |
| phase line loads a side, L0 .. L7 | 75.0 to 83.5 fF, adjacent lines 22.5 fF apart | 103.8 to 104.1 fF, adjacent lines shielded |

**The core's own benches** (`signoff run signoff/apus_core.toml`, 4 corners; core_ratio about
140 CPU s a corner, core_track about 30):

| corner | ratio worst / mean (%) | share worst (%) | mode EQ low ratio worst / mean (%) | tau_b / tau_c cell 0 (ps) | tau_cs_cb worst (%) |
|---|---|---|---|---|---|
| tt | 0.278 / -0.063 | 0.360 | 0.398 / -0.387 | 14.82 / 14.80 | 0.123 |
| ss_hot | 0.304 / -0.120 | 0.246 | 0.419 / -0.413 | 28.48 / 28.45 | 0.107 |
| ss_cold | 0.319 / -0.130 | 0.312 | 0.423 / -0.415 | 30.04 / 30.01 | 0.112 |
| ff_cold | 0.234 / -0.016 | 0.943 | 0.358 / -0.352 | 9.23 / 9.22 | 0.141 |

Before (the unshielded side, the same benches): mode EQ low's ratio 5.5 to 6.4 % under, C_S's
plate 5.3 to 6.1 % slower than C_B's. Cells 2, 3, 6 and 7 read about 0.4 % under cells 0, 1, 4
and 5 in mode EQ high only (cause not found; Design failures met).

**The phase edges** (bench model_pgen, the phase generator on both extracted sides, 400 MHz;
about 33 CPU s a run): edge_off_max_ps 0.0163 (tt), 0.0195 (ss_hot), 0.0195 (ss_cold), 0.0121
(ff_cold), against 0.94 (tt) and 1.30 (ss_hot) before (runs edges_tt, edges_ss_hot of commit
81e485e); before the load trim, on the shielded bus, 0.37 (tt) and 0.49 ps (ss_hot). The planted
fault layout_phase_shield_gap read 0.66 to 1.18 ps at the four corners.

**The whole circuit** (mixer runs n16_CORNER_FC_eqEQ of the working tree of commit a31d472, the
model of commit 81e485e in their posts; HR3 / HR5 / IR in dB):

| corner | 100 MHz | 400 MHz | 400 MHz, CI run of commit 9e193ac |
|---|---|---|---|
| tt | 54.81 / 54.93 / 71.45 | 54.70 / 58.07 / 74.32 | 53.73 / 49.95 / 57.59 |
| ss_hot | 53.73 / 54.79 / 77.56 | 51.94 / 54.23 / 78.46 | 43.70 / 44.10 / 46.01 |
| ss_cold | 50.08 / 54.94 / 73.01 | 50.41 / 53.48 / 78.50 | 44.03 / 44.01 / 45.70 |
| ff_cold | 55.59 / 56.09 / 70.67 | 56.96 / 58.68 / 71.05 | 55.15 / 50.39 / 57.88 |

Mode EQ low at tt: 36.41 / 35.95 / 70.30 dB (100 MHz) and 38.58 / 40.32 / 71.59 dB (400 MHz),
gain 7.58 and 7.09 dB, against 27.71 / 27.47 and 29.47 / 32.01 dB in the CI run of commit 9e193ac.
Power at tt, 400 MHz 17.91 mW (21.96 mW at ff_cold, 400 MHz). The model's HR3 in those posts read
4.6 to 17.7 dB over the transistors (17.72 dB at ss_cold, 400 MHz).

**Where the transistors' residue lies** (ss_hot, 400 MHz). Bench core_ideal (ideal phases):
52.98 / 55.58 dB, half amplitude 54.44 / 56.70 dB, tt 57.05 / 58.29 dB; the schematic core
(ratio about 1 % under) 48.46 / 51.37 dB (ss_hot) and 49.75 / 52.18 dB (tt). Copies of that run
made outside the project's tree, each changing one thing (about 60 to 90 CPU s each): the tones
at a quarter amplitude 54.72 dB; reltol 1e-4, step 1/256, 52.79 dB; an ideal source in place of
the RF amplifier, through 90 ohm 54.24 dB and 0 ohm 53.26 dB; from that source at a quarter
amplitude (55.53 dB): the transfer and mode switches doubled 55.54 dB, the reset switch doubled
55.96 dB, the sampling switches doubled 53.57 dB, ideal sampling switches 57.56 dB, 10 ps and
50 ps phase edges 55.08 and 55.93 dB, every core switch ideal (2.4 kohm um / W) 58.95 dB, the
same with a tenth of that resistance 68.22 dB. On the full run, the couplings of C_D to C_S moved
to VSS 50.74 dB, of node X to S 53.42 dB, both 50.99 dB. So the residue is linear, inside the
core, not numerics, not the RF amplifier and not the phase edges; its direction is that of a
C_B/C_S ratio about 0.5 % under 1 + sqrt 2 while core_ratio reads the static ratio within
0.13 %, and something that grows with the sampling transistors' size costs about 2 dB.

**The model** (model.sharing). An exact periodic solution of the ideal-switch core (matrix
exponentials over every capacitance of the extraction, made outside the project's tree) matched
the ideal-switch ngspice runs within about 1 dB and showed two errors in the model: the output was
read as a staircase at the slots' ends (the buffers follow the node, which settles with each
share's own time constant), and C_S's and C_D's transfers were settled independently (they charge
the node together). With both corrected (the transfer as two coupled equations, read as the
node's settling waveform), the model agrees with the exact solution within 0.1 dB when the
couplings are left out (ideal switches at 2.4 kohm um / W: 61.6 / 59.7 against 61.5 / 59.8 dB;
a tenth of it: 72.6 / 79.0 against 72.6 / 79.2 dB), and the model's HR3 at ss_hot, 400 MHz on the
mixer's tones falls from 69.1 to 66.5 dB (block figures of run fmodel_ssh). With the extraction's
couplings the exact solution reads 56.3 / 54.5 dB against the model's 62.6 / 62.4 dB: C_D's
residual coupling to C_S driven through the reset switch (about 3.4 dB there) and C_D's path
through XTD and XED (about 6.6 dB) are what the model lacks. The term for C_D's tracked level
(model_rfa's rd) went with the shield: at tt it moved the model's HR3 / HR5 by -0.12 / +0.21 dB
(runs dmodel_before, dmodel_after), against the 3.4 dB that the exact solution gives its
residual part at ss_hot. The model's rows (model bench, runs fmodel_CORNER): nf_dsb_db 7.16 (tt),
6.52 (ss_cold), 7.34 (ff_cold); hr_pop_mean_db 55.97 to 56.60.

## CI run of commit 26f8ea1 on a clean clone (the drawn side's mechanisms)

`env -u HOME CI=true /usr/bin/time -v bash .ci/run` in a clean clone of commit 26f8ea1: exit 0.
`signoff run signoff/apus_core.toml`: SIGNOFF PASS (DRC, LVS, rows core_ratio, core_share,
core_track, hist_balance; both planted layout faults caught). `signoff run signoff/apus.toml`:
SIGNOFF OPEN, 26 of 27 rows met, model_agreement (4.55 to 16.09 dB) on the pending list; four
planted faults caught (layout_phase_shield_gap among them). HR3 / HR5 and IR as in the table of the
section above (the same figures); edge_offset 0.0121 to 0.0202 ps; mode EQ low 35.95 / 38.58 dB;
power 17.91 mW; the mismatch run's lowest HR 37.15 dB (aim 38 dB not reached).
Wall 40 min 36 s, CPU 14,299 s user and 59 s system: 239.3 CPU minutes, at the 240 CPU-minute
must and 36 s over its 40 minutes on 8 cores. Per group: installs and make test (439 passed)
1.3 CPU minutes; core side's sign-off 31.0 (15.6 before: core_ratio's mode EQ low runs,
core_track); the whole circuit about 207 (186.6 before: the model's core_ratio in every mixer
post now carries mode EQ low's two runs, the edge bench and its fault). Moving mode EQ low's
runs out of core_ratio into a bench of their own saves about 23 CPU minutes (tried in the working
tree, not in a CI run).

## CI run of commit d339407 on a clean clone (the datasheet's generator)

`env -u HOME CI=true /usr/bin/time -v bash .ci/run` in a clean clone of commit d339407 (the
commits since 26f8ea1 change documents, docs/datasheet.py and its tests only): exit 0. make test
445 passed. `signoff run signoff/apus_core.toml`: SIGNOFF PASS (both planted layout faults caught).
`signoff run signoff/apus.toml`: SIGNOFF OPEN, 26 of 27 rows met, model_agreement (4.55 to
16.09 dB) on the pending list; four planted faults caught. Every figure of the datasheet's tables
is the same as in the CI run of commit 26f8ea1 (HR, IR, gain, power, the mismatch run's eight
samples 37.15 to 47.50 dB, the model's rows); the datasheet and the README's results are
generated from this run (`make datasheet`), whose mismatch samples average 42.60 dB against the
model's 57.94 dB over its 200 draws at the same place (typical, 400 MHz, mode EQ high).
Wall 1 h 19 min 41 s, CPU 28,176 s user and 98 s system: 471.2 CPU minutes on 8 cores, against
the 240 CPU minutes and 40 minutes (pending, ci_time). Per group (bash's times): installs and make
test 2.0 CPU minutes (1.3 in the run of commit 26f8ea1), the core side's sign-off 51.8 (31.0),
the whole circuit 417.3 (about 207); each whole-circuit mixer run's transient 855 to 1186 s of CPU
(ngspice's transient analysis time in each run.log). The same work took 1.5 to 2 times the CPU on
this machine (8 cores of a 2.0 GHz Xeon under KVM).
