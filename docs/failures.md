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

## The whole circuit's operating point fell back to a transient one (mixer, typical, 400 MHz)
- Seen: the first whole-circuit mixer run logged "gmin stepping failed ... source stepping
  failed ... Transient op started"; the history nodes started near 0.18 V despite their .ic.
- Cause: the held plates of the sampling capacitors and the history nodes have no DC path (only
  capacitors and switches that are off): with all sixteen cells of a side on four shared nodes
  the Newton iteration finds no solution. One cell alone converges; the full core does not.
- Fix: the mixer fixture gives every plate and history node an initial condition near its
  operating point; the block benches add a 10 Gohm rshunt. The logs are clean since.

## HR at ss_cold, 100 MHz, 33/31 dB (mixer, VCM 0.3 V)
- Seen: mixer at ss_cold, 100 MHz: hr3 32.6 dB, hr5 30.8 dB, against 40/39 dB at typical.
- Cause: with the three bench tones the sampling node swings about +/-0.2 V a side; with VCM at
  0.3 V a switch whose source rises to 0.5 V keeps about 0.1 V of overdrive at 1.08 V and -40 C.
  What remains at VCM 0.155 V is the RF amplifier's third-order distortion of the three tones at
  1.08 V: its product f5 - f3 - fw falls on the 5th residue's bin (runs in docs/runs.md).
- Fix: VCM 0.155 V (apus_bias RV). hr5 at ss_cold, 100 MHz, is now 35.1 dB, met with 0.1 dB to
  spare; the RF amplifier's linearity at 1.08 V is the next step.

## RFA gain 18 dB at typical in the first cut (rfa_block)
- Cause: with Rin near 50 ohm the gain is set by Rf (about Rf/Rin - 1); Rf of about 490 ohm.
- Fix: Rf about 580 ohm and a wider NMOS to keep the match (19.7 dB at 400 MHz, typical).

## RFA current -23 % at ss_cold (rfa_block)
- Cause: the PMOS at l = 0.13 um mirrored poorly as its drain moved, and the NMOS mirror at
  l = 0.5 um drifted as VBP moved.
- Fix: PMOS at l = 0.18 um and the NMOS mirror at l = 2 um: -13.5 % / +10 % over the corners.

## Rin 36 to 63 ohm over the corners (rfa_block)
- Cause: Rf's resistor corner and the temperature dependence of gm stacked.
- Fix: NMOS widened to 180 um: 41 to 60 ohm.

## Start-up of 0.6 to 0.7 us at ss_cold in the RFA's own run
- Cause: Rb x Cc (20 kohm x 3.8 pF, about 78 ns) made the PMOS gate, VBP and VCM settle slowly.
- Fix: Rb about 5 kohm.

## The loop bench could not find apus_rfa_half (rfa_loop)
- Cause: signoff supplies the cells that a deck names; the half circuit is not a listed cell.
- Fix: the bench includes spice/apus_rfa.spice, which holds apus_rfa_half.

## The start-up measure refused a run without an operating point (startup)
- Seen: measure.settle: "window [0, 1e-08] s is not inside the data [6.25e-12, 1.5e-06] s".
- Cause: a run with uic writes its first point one step after 0.
- Fix: the period means start at the first whole period inside the data (a test covers it).

## RUN was late at the slow corner (seq_flow)
- Seen: -0.26 ns setup slack on RUN in the first flow run.
- Cause: a two-level clock tree for two flops (0.28 ns), an output buffer (0.12 ns), and RUN's
  pin on the far edge of the die (about 115 um away).
- Fix: the three pins together on the west edge (flow/io.tcl), DONT_BUFFER_PORTS = 1, and
  flow/post_cts.tcl removes the tree's buffers before the stock timing repair: +0.111 ns.

## The RTL lint hid the planted logic fault (seq_rtl)
- Cause: Verilator with -Wall stopped on an unused signal, a tool error, instead of letting the
  bench count failures.
- Fix: -Wno-fatal; warnings are counted and printed, and the benches' figures judge.

## Icarus would not take a literal seed in $urandom (seq_rtl)
- Fix: a seed variable with the bench's own pick function.

## Phase rise path far slower than the fall path (pgen_timing)
- Seen: 135 ps of non-overlap and 177 ps of tracking time at typical.
- Cause: the NAND stack and weak inverter PMOS on the rising path.
- Fix: a one-stage clock receiver and rebalanced driver stages.

## Windows driven by the decode, not the latch, at ss_hot (pgen_timing)
- Seen: window margin -33 ps and the phase order lost at ss_hot.
- Cause: with 1 um logic, divider + decode + latch took longer than half a master period.
- Fix: 2 to 3 um logic, and the latch's own inverter drives the phase gate.

## 0.71 ps odd/even skew at ss_hot (pgen_timing)
- Cause: the even windows' edges came late from the decode while the odd ones came from the latch,
  so the phase gates' inputs finished their transitions differently on even and odd phases.
- Fix: both sides latch-driven; skew 0.005 ps.

## Sampling edge 40.2 ps at ss_hot and 5.4 mW at typical (pgen_timing)
- Cause: wide single-finger devices carry large drain junctions in the kit's model.
- Fix: fingered devices (ng) and split pre-drivers: 28 ps and 4.1 mW.

## A near-runt first window after RUN (pgen_timing)
- Seen: an FC polarity slip made RUN land near a latch's closing edge: 0.7 ps of margin on the
  first window edge at ss_cold; retiming FC with a latch still left 10 ps at ss_hot.
- Fix: RUN is latched inside the phase generator while CK is high: 71 to 106 ps of margin.

## Reset checks never evaluated (pgen_reset, the bench's own script)
- Cause: ngspice's `if` does not expand `{$i}`, so the per-release checks were skipped.
- Fix: each value is copied into a plain vector with `let` before its `if`; a planted swap of two
  lines in a copy then gave in_order = 0.

## VCM moved to 0.155 V on runs of the faulty tone plan (ideal-phase runs, ss_cold)
- Seen: the design review, L7: the move of the core's common mode from 0.3 V to 0.155 V rested on
  ideal-phase runs whose HR at 0.3 V included intermodulation products of the three tones on the
  residue bins (the first tone plan, the design review, L1).
- Cause: with the first plan the amplifier's and the switches' distortion read as a rejection
  loss, so the switches' headroom at 0.3 V looked like the only limit.
- Fix: the comparison again with the corrected plan (the recorded runs, "Ideal-phase runs: the
  core's common mode"; schematic): the ideal-phase runs keep HR at least 39.2 dB at every corner
  even at 0.3 V, but the whole circuit at ss_cold reads HR3 37.4 / 36.2 dB at 100 / 400 MHz
  there, so the ideal phases understate what VCM costs. apus_bias's RV is now 3.5 um (VCM 0.25 V):
  HR3 39.4 / 39.2 dB on the whole circuit at ss_cold.

## The spectrum plot marked the 5th residue on bin -1 (make mixer, the corrected tone plan)
- Cause: measure.plot_spectrum drew the markers at k3 and k5 as the run wrote them; with the 5th
  tone at 5 fc - 1 bin its residue sits on bin 1 of the real outputs.
- Fix: the markers sit on |k|, as measure.mixer reads the residues (a test covers it).

## magic stopped with signal 11 in `signoff extract` when HOME was unset (make mixer, clean clone)
- Seen: `env -u HOME make mixer` in a fresh clone: "magic exited with -11" at the extraction; with
  HOME set the same command ran through.
- Cause: Magic's start-up with no HOME (a tool trap, not the design).
- Fix: none in the project: .ci/run gives an empty or missing HOME a scratch folder before any
  tool runs; a shell always has one.

## The model's HR3 2 to 4 dB below the transistors: plates summed from the netlist (agreement, tt)
- Seen: the first agreement run at typical, 100 MHz (`signoff sim signoff/apus.toml agreement
  --corner tt --at fc=100e6`, extracted core side): the model read HR3 42.52 dB against the
  transistors' 44.39 dB (1.87 dB); at the mixer's tones the model read 38.5 dB at typical, against
  39.0 to 41.8 dB in the CI run of commit c974ec6.
- Cause: the model summed each plate's capacitance from the netlist (cap_cmim at the corner plus
  the plate net's extracted capacitors), which gives C_B/C_S = 2.404 at typical. That sum has no
  charge of the switches' junctions and channels, which the 12:5 fingers do not scale exactly with
  the units: the charge that a plate actually delivers to a held history node gives 2.453
  (benches/core_ratio.sp, against the trimmed target 12.29/5 = 2.458). Near the trim, HR3 moves
  about 2 dB for each 1 % of ratio (model.lptv).
- Fix: the model's c_plate is each plate's effective capacitance from the core-ratio deck, which
  the model runs itself (model.blocks.plates_effective); the netlist's sum stays beside it as
  c_plate_netlist. The same run then read 44.18 dB against 44.39 dB (0.21 dB).

## The model's HR3 on Q 1.7 dB low at ss_cold, 400 MHz: edges read at vdd/2 (agreement, ss_cold)
- Seen: the agreement bench at every corner and both band edges (extracted core side): the error
  was 0.04 to 1.12 dB everywhere but at ss_cold, 400 MHz: model 46.30 dB, transistors 47.99 dB
  (1.69 dB), both on Q (I read 53.2 dB in the model, 57.9 dB in the transistors).
- Cause: the model took each phase's sampling instant as its falling edge at vdd/2. A switch stops
  tracking where its gate passes its source (VCM) plus its threshold: 0.76 V at ss_cold against
  vdd/2 = 0.54 V. The eight edges differ a little in slope (L0 and L7 most), so the level moves
  the skew pattern: read at 0.72 V in place of 0.54 V the extremes shrink from -0.75 / -1.15 ps to
  -0.53 / -0.79 ps, and the model's Q rises from 46.30 to 46.94 dB.
- Fix: benches/model_pgen.sp finds the turn-off level of a C_B sampling switch at the corner (a DC
  sweep: the gate voltage at which it passes 1 % of its full current, source at VCM) and reads
  the edges there.

## The model's HR3 4.2 to 4.8 dB high on other tones at ss_cold, 400 MHz (open)
- Seen (whole circuit, extracted core side, ss_cold, 400 MHz; `signoff sim` runs recorded in the
  recorded runs, "The model off its bench's tones"): on the agreement bench's tones the model reads
  HR3 46.99 dB against the transistors' 47.99 dB (Q). On two other two-tone plans with 48-period
  windows it does not agree:
  - the 3rd at 3 fc + 2/96 fc: transistors 38.72 dB, model 43.56 dB;
  - the 3rd at 3 fc - 6/96 fc: transistors 41.44 dB, model 45.66 dB.
  The model moves 1.3 to 3.4 dB between the plans (the IIR's droop at the residue's bin); the
  transistors move up to 9 dB. Against the mixer's three-tone runs (the CI run of commit 84514a0)
  the model reads HR5 1.7 to 3.1 dB high at every corner and HR3 up to 4.3 dB high at ss_hot and
  ss_cold, 400 MHz.
- Ruled out so far:
  - The 5th tone: the two-tone run on the mixer's wanted and 3rd tones (38.72 dB) reads as the
    mixer does (39.29 dB).
  - Only part of it is distortion: the mixer at -40 dBm reads 40.72 dB at ss_cold, 400 MHz
    (39.29 dB at -30 dBm), and HR5 at typical, 100 MHz is unchanged at -40 dBm (38.90 against
    38.97 dB), so that part of the gap is linear.
  - A second-order product through an even harmonic of the phases: these are present at about
    -49 dBc (2 fw through the 2nd harmonic), and f3 - fw falls on the mixer's 3rd residue bin
    through the 2nd harmonic. But the plan with the 3rd at 3 fc - 6/96 fc has no second-order
    product on its residue bin through any harmonic, and it still disagrees by 4.2 dB.
- Seen, not yet tied to it: at ss_cold the outputs still settle at the window's start (the
  differential per-period mean decays with about 3.7 periods and is near 0.5 mV at period 20),
  against residues of 0.5 to 0.65 mV. The model takes the steady state.
- Then: the two plans again with 40 periods before the window in place of 20 read HR3 41.71 and
  48.82 dB (the lower of I and Q) against 38.72 and 41.44 dB: the settling time alone moves the
  transistors' figure by up to 7 dB (10 dB on I), while the model does not move. At ss_cold,
  400 MHz the outputs carry a slow component besides the tones (the per-period mean swings by about
  +/-1 mV between periods 20 and 36), so the transistor figures there, the mixer's included, are
  not yet a steady-state HR, and the gap is not the model's alone.
- Fix: none yet; the row model_agreement is met on its bench's tones, and the gap and the
  settling are listed in signoff/pending (model_tones, hr_settling).

## C_S + C_D 4.4 % under C_B with seven share units (core_ratio, schematic, tt)
- Seen: the first equal-share schematic (C_D = 7 units, no trim) read cb 217.1 fF, cs 89.6 fF and
  cd 117.9 fF in every cell (`signoff sim signoff/apus_core.toml core_ratio --corner tt
  --schematic`): share totals (cs + cd)/cb - 1 = -4.41 %, against the 1 % of the row core_share.
- Cause: C_B's plate carries the diffusion of its 12 sampling fingers and C_S's of its 5; C_D has
  no sampling switch, only its reset and share switches, so 7 units fall short of C_B - C_S by
  about 9.6 fF.
- Fix: a trim on C_D (2.5u x 2.5u on the schematic, +0.13 %), re-sized from the extraction for
  the drawn side.

## The window's drift could not be read below about 30 uV by a fit inside the window (mixer, tt)
- Seen: measure.mixer's first drift figure fitted the window's per-period means with a line beside
  cosines and sines on the tone and product bins. On a settled run (core_ideal, ss_cold, 400 MHz,
  200 settling periods) it read 21 and 28 uV with standard errors of 32 to 40 uV, against a bar of
  3 to 11 uV (a tenth of residues at 53 to 62 dB): every window with equal shares was refused.
- Cause: a ramp has a component on every bin of the window; the fit pins its slope only through
  the bins it does not fit, and those carry products of 7 to 17 uV through the phases' other
  harmonics.
- Fix: the drift compares the per-period means one window apart (the last periods before the window
  against the window's last periods): every tone and product sits on a whole bin of fc/nw, so each
  cancels exactly in a steady state. The same run reads -0.2 +/- 0.8 uV on I and 0.3 +/- 0.9 uV on
  Q; the first equal-share mixer runs with 20 settling periods read 0.29 to 0.74 mV and are refused.

## Plates started at 0 V left a common-mode tail of 150 ns (core_ideal, ss_cold, 400 MHz)
- Seen: with 200 settling periods the history nodes fell from 0.22 V to 0.158 V in the first five
  periods and came back with a time constant of about 150 ns (59 periods); VCM fell from 0.248 to
  0.240 V. The differential outputs carried the tail at about 1e-3 of the wanted, the wanted's own
  amplitude still moving by 0.04 mV after 60 periods.
- Cause: the fixtures' 10 Gohm shunt leaves every plate (C_B, C_S, C_D) and DR near 0 V at the
  operating point; their first tracking phase draws about 1.5 pC a side from S, whose common mode
  recovers only through the RF amplifier's Rcm and VCM's resistor.
- Fix: every plate and DR start at the history nodes' level, 0.22 V (benches/plates_ic.inc, from
  benches/plates_ic.py). The history nodes then dip to 0.198 V only, VCM stays within 1 mV, and the
  drift over a 64-period window falls under 10 uV after about 56 periods at ss_cold, 400 MHz.

## An initial condition on a net the netlist lacks voids the run (core_ideal, ss_cold)
- Seen: benches/plates_ic.inc first named both the schematic's plates (x0.b, hierarchical) and the
  extraction's (x0_b, the layout's labels). ngspice stopped with ".ic syntax error" on the names it
  lacked when the value was a {parameter}, and warned on them with a number; signoff counts that
  warning as a failed run.
- Cause: the schematic's plates were inner nets of apus_core_cell, the extraction's flat labels.
- Fix: the cell's plates are ports, and apus_core_side names them x{k}_b, x{k}_c, x{k}_d, the
  drawn side's labels: one name on both netlists (tests/test_benches_ic.py checks the names against
  the schematic).

## The model doubled one pin's buffer noise (model bench, tt, 400 MHz)
- Seen: the model's noise parts put both output buffers at 12.35 of 16.2 nV/sqrt(Hz) at one
  differential output, the largest part, and an estimate of about 11.7 dB with equal shares was
  expected from it.
- Cause: benches/model_obuf.sp took one pin's output noise and the model doubled its power as if
  the two pins of an output were independent; about 80 % of it is the bias network's (apus_bias
  MN0, MN1, MP1 reaching each buffer's current source through VBP), the same on both pins, which
  cancels at the differential output.
- Fix: the buffer bench simulates both buffers of one output on one apus_bias and reads the noise
  of their difference (4.95 nV/sqrt(Hz) with the old buffer, 3.66 with the new one). The follower
  is also three times wider (360 um, same current: 0.1 pF more on each history node). Model at
  typical, 400 MHz, schematic (`signoff sim signoff/apus.toml model --corner tt --samples 0
  --schematic`, run folder build/signoff/model_tt): NF 7.07 dB in mode EQ high.
  The planted buffer fault was re-made (the follower as one 5 um finger: NF 15.19 dB), since the
  old slip (12 um) no longer reached the 12 dB row with the corrected accounting.

## Every 400 MHz window refused after a start at one level (mixer, extracted side, all corners)
- Seen: with the plates and history nodes started at 0.22 V, then at VCM less an offset from one
  pre-run, the drift figure refused every 400 MHz window with 24 to 32 settling periods (0.11 to
  0.31 of the smaller residue); the history nodes' common mode dipped 30 mV as the phases started
  and came back over some 100 periods, and the pairs one window apart carried the wanted's own
  beat (its gain moving with the common mode).
- Cause: while RSTB is low the odd phase lines are high, so at the operating point S reaches the
  history nodes through the odd cells: S and the history nodes start at one level, whatever the
  initial conditions say; once the phases run, the switches' injection holds the history nodes
  10 to 40 mV under S, and the charge this moves leaves S off VCM until Rcm returns it (about
  150 ns at ss_cold). A single pre-run read the offset but not the level at which S stays at VCM.
- Fix: two pre-runs of 12 periods, started at VCM and 30 mV under it; S's common mode over each
  one's last period against VCM is linear in the start level, and the run starts where it meets
  VCM (0.2447 to 0.2488 V at tt and ss_cold). The history nodes then hold their level from period 8;
  what remains is the IIR's and the AC couplings' response to the tones' onset, which 48 periods
  and 200 ns of settling take under the bar (drift_frac 0.064 to 0.081 with 40 periods and
  160 ns).

## Mode EQ low at 27.7 dB of HR on the drawn side (mixer, tt, extracted)
- Seen: mode EQ low read HR3 / HR5 27.7 / 27.5 dB at typical, 100 MHz, and 29.4 / 31.9 dB at
  400 MHz, against 40.6 / 43.1 dB on the schematic with its earlier trims (tt, 400 MHz) and 36.8 /
  37.9 dB from the model on the same extraction.
- Cause, in part: the ratio is trimmed for equal shares (1 + sqrt 2, no C_B trim), where unequal
  shares want C_B about 2 % larger. Not the cause: the extraction's S-to-history couplings (removed
  from a copy: 27.7 / 27.5 dB) and C_D's couplings to C_B and C_S (removed: 29.6 / 29.4 dB). The
  rest is not found.
- Also seen (ideal-phase runs, tt, 100 MHz, the recorded runs, "The agreement's missing
  mechanism"): the extracted side reads 27.7 / 27.6 dB with ideal phases too, the schematic side
  36.0 / 35.5 dB (the model: about 37 dB); the residues are a ratio error of about 3 % (C_S's share
  too large against C_B's). With C_D's coupling to C_S removed from a copy 31.4 / 31.1 dB; every
  coupling of C_D and X removed 29.6 / 29.4 dB. In mode EQ low C_D, X and DR float (X between 0.11
  and 0.25 V, C_D within 0.215 to 0.248 V at typical), so the couplings act on a floating node
  rather than one held by the share.
- Fix (found later, the design review's N4): C_D's couplings to C_S (3.1 fF) and C_B (3.0 fF)
  moved C_S's weight in this mode, where C_D floats; with C_D behind a VSS shield (0.30 and
  0.06 fF) core_ratio reads mode EQ low's ratio 0.35 to 0.41 % under 1 + sqrt 2 (about 6 % before),
  and the whole circuit 36.41 / 35.95 dB at typical, 100 MHz and 38.58 / 40.32 dB at 400 MHz (the
  recorded runs, "The drawn side's mechanisms"). No switched trim was needed.

## The model's HR3 5 dB under the transistors at typical, 100 MHz (agreement, extracted)
- Seen: the sign-off run of commit 9739f68, agreement at tt, 100 MHz: transistors HR3 / HR5 56.91 /
  46.81 dB, model 51.93 / 62.62 dB: hr3_err_db 4.98 against the locked row's 3 dB, and 3 of the
  row's 8 values outside it. At the other corners (same run, and runs agr_* of the recorded runs,
  "The agreement's missing mechanism"): ss_hot, 100 MHz 2.39 dB, tt and ss_cold, 400 MHz 1.54 and
  2.54 dB. The transistors' HR5 is 4 to 16 dB under the model's at every corner read.
- Where it is (ideal-phase runs, tt, 100 MHz, the recorded runs): the gap is in the drawn core
  side, not the phase generator or the RF amplifier. With ideal phases the extracted side still
  reads 57.1 / 47.7 dB (with an ideal 20 ohm source instead of the RF amplifier 56.8 / 47.0 dB);
  the schematic side reads 47.8 / 47.3 dB, which the model on the schematic reproduces within
  1.2 dB on every residue (its 1 % ratio error). The model's sensitivity to one plate is right:
  2 fF added to cell 2's C_B (or C_S) on the extracted side moved the transistors' residues by
  -52.6 dB (-53.0 dB), the model's by -53.1 dB (-53.2 dB), within 10 degrees. The transistors'
  residue pattern (HR5 10 dB under HR3, I5 and Q5 in phase) cannot be made from per-plate weight
  errors of any sensible size (a least-squares fit wants hundreds of fF): it is a share error that
  grows with frequency.
- Cause found: C_D's reset switch with the layout's coupling of C_B and C_S to C_D (about 3 fF
  each per cell). While a cell tracks, its C_D sits on DR through XRD (side P's C_D to side N's
  through two XRD in series); the current that the tracking plates drive through the coupling
  flows through those switches and leaves a differential level on C_D, about j w R C, which C_D
  holds at the sampling edge and shares onto C_S's node: a quadrature error of the S weights that
  grows with n. Shown on the extracted side with ideal phases: XRD four times wider (28 fingers)
  read HR3 / HR5 57.6 / 57.0 dB against 57.1 / 47.7 dB. The schematic has no such coupling.
- Attempts on the model (the three recorded): (1) the agreement on the mixer's plan with C_D and
  mode in the model (the design review, M3): tt, 100 MHz 4.98 dB. (2) The per-cell sampling
  offsets read from the plates of an ideal-phase run (up to 2.5 ps) added to the model's skew:
  the model's HR5 moved only to 56 to 62 dB (the same offsets appear on the schematic side, so they
  are not the drawn side's), and a tracking memory term up to 3 % moved nothing. (3) C_D's level
  while its cell tracks, measured in model_rfa's .ac (0.33 % of v(SP) - v(SN) at 500 MHz, 84
  degrees), held by C_D at the sampling edge in model.sharing: hr3_err_db 0.70 at tt, 100 MHz,
  1.37 at tt, 400 MHz, 1.91 at ss_hot, 100 MHz, but 9.99 at ss_cold, 400 MHz (2.54 without it),
  and HR5 still 7 to 16 dB over the transistors: the on-state .ac value is about a third of what
  the plates hold in the transient (0.86 % at 500 MHz, plate runs of the recorded runs), whose
  turn-off the .ac does not see. Not kept on the 7 x 0.67 um switch.
- Fix: in the circuit, and the model given the mechanism. XRD 9.1 um (7 x 1.3 um, 1.9 times the
  width, in its old footprint), the C_D trim re-sized (1.15u x 1.15u): C_D's .ac level halves
  (0.17 % at 500 MHz), the transistors' HR at 400 MHz rises by 2.4 to 5.2 dB, and at tt, 400 MHz
  the model without the mechanism now reads 6.1 dB under the transistors (its C_S tracking lag,
  0.9 ps, is no longer offset by C_D's lead). With attempt (3) kept on the new switch (model_rfa's
  rd, model.sharing.d_level): hr3_err_db 0.49 / 1.89 at tt, 0.36 / 2.94 at ss_hot, 2.95 / 2.62
  at ss_cold and 0.14 / 0.04 at ff_cold, 100 / 400 MHz: the row met at every corner and band edge,
  with little margin at the slow corners (without the level: 2.81 / 6.12, 3.03 / 0.62, 0.75 / 0.27,
  2.47 / 5.49). HR5 is still 0 to 11 dB over the transistors' (the .ac level is the on-state one;
  the transient holds more). Figures in the recorded runs, "The reset switch widened".

## Wider reset switches moved the share totals by 3 to 5 % (core_ratio, extracted side, 4 corners)
- Seen: XRD at 18 um (12 x 1.5 um) read core_share 3.0 to 5.5 % with the 1.8u trim; with no trim,
  10.5 um read 0.31 to 1.06 %, 9.8 um -1.21 to +0.27 %, 9.1 um -1.34 to -0.00 % (ff_cold lowest,
  ss_cold highest).
- Cause: core_ratio reads C_D as the charge it brings per volt of its reset level (DR); half of the
  reset switch's channel charge lands on C_D as it opens, and that charge moves with DR's level, so
  it reads as capacitance, in proportion to XRD's width and with the corner's overdrive (1.3 %
  between ff_cold and ss_cold at 9.1 um against 0.24 % at 4.69 um).
- Fix: 9.1 um with a 1.15u x 1.15u C_D trim (the kit's smallest MIM area is 1.30 um2, MIM.f;
  1.14u failed it): core_share -0.46 to +0.92 %, core_ratio 0.10 to 0.14 % at the four corners.
  The row's margin is small at ss_cold (0.92 % against 1 %).

## The ideal-phase bench cannot run the extracted side (core_ideal, tt, 100 MHz)
- Seen: `signoff sim signoff/apus.toml core_ideal` with the extracted side stopped with "unknown
  subckt ... apus_core_cell": the deck's `.if (rstep == 0)` inside its subcircuit does not choose
  the product's side, and the ramp sides of benches/core_ideal_ramp.inc (built of apus_core_cell,
  which only the schematic has) were taken.
- Cause: ngspice's .if does not select instances inside a .subckt as the deck expected; with the
  schematic the wrong branch ran unnoticed (rstep = 0 gives the same cells).
- Fix: the deck instantiates apus_core_side alone, with no branch: the ramp sides and their
  target went (the S-path ramp runs of the design review, L3, were made by `make s_ramp` of commit
  337291e). Without --schematic the bench now simulates the extracted side. No row uses the bench.

## The core's common mode returned with 106 to 154 ns (cm_settle, extracted side, every corner)
- Seen: cm_settle at 400 MHz, history nodes and plates started 30 mV over VCM: tau_cm 128.5 ns at
  tt, 154.2 / 154.3 ns at ss_hot / ss_cold, 106.3 ns at ff_cold. Every whole-circuit run paid for
  it with two 12-period pre-runs and 48 to 80 settling periods, and the start-up bench with 1.2 us.
- Cause: the common mode of S and of the history nodes (about 37 pF with the AC coupling and the
  plates) charges only through Rcm/2 (2.5 kohm) and VCM's resistor (0.97 kohm). Lowering Rcm to
  reach about 20 ns would need about 0.8 kohm against the amplifier's 90 ohm output resistance:
  about 0.9 dB of gain at 400 MHz.
- Fix: a common-mode loop in the RF amplifier (apus_rfa_cm): a PMOS pair holds S's sensed common
  mode at VCM by driving the centre of the two Rcm; the differential load stays 10 kohm. tau_cm
  15.2 to 23.9 ns over the corners, loop margin 63.6 to 70.9 deg. Its first cut (equal pair
  halves) held S 6 to 9 mV over VCM (the mirror's drains 0.1 to 0.16 V apart) and cost 0.2 to
  0.4 dB of HR at the slow corners (core_ideal); M2 one twelfth narrower takes the offset to 0.2
  to 4 mV.

## The common-mode fit refused every run at 100 MHz (cm_settle, ss_hot and ss_cold)
- Seen: `signoff sim signoff/apus.toml cm_settle --corner C --samples 0 --at fc=100e6 --at
  tfit=40n` (runs build/signoff/lead_cm100_ss_hot and lead_cm100_ss_cold): "window [3.9e-07,
  4e-07] s is not inside the data [0, 4e-07] s"; at 400 MHz the same code had passed.
- Cause: measure.settle.period_means took each period's end as its start plus 1/fc; 39/fc + 1/fc
  is 4.0000000000000003e-07 in floating point, one rounding past a run that ends on 40 whole
  periods of 10 ns.
- Fix: each period's ends are j/fc and (j + 1)/fc (tests/test_measure_settle.py: a 40-period run
  at 100 MHz with a known exponential). The same runs read again: tau_cm 44.9 ns at ss_hot and
  42.4 ns at ss_cold, the history nodes' common mode through the switches at a quarter of the
  400 MHz rate.

## The mixer's post found no corner header (the model's agreement on the mixer runs)
- Seen: the mixer bench's post, which runs the model's block benches at the run's corner, was
  given $SIGNOFF_HEADER, but no file was there in the mixer's run folders (signoff writes it for a
  command bench only).
- Cause: signoff's deck posts get the variable and not the file (signoff/pending, post_header).
- Fix: the post (model.agreement) takes the corner's lines from the run's own run.sp (everything
  before `.include cells.spice`, the `at` parameters left out) into model/header.spice, and fails
  unless they name the run's process, temperature and supply, and take the kit's mismatch
  sections exactly when SIGNOFF_SEED says a sample.

## The configuration's simulator setting does not converge the residues (core_ideal, extracted side)
- Seen: on the ideal-phase bench with the extracted side (64 settling periods, a 64-period window),
  gear at reltol 1e-3 with the largest step 1/64 of a carrier period read HR3 / HR5 / IR 0.79 /
  0.16 / 0.40 dB from a reference (reltol 1e-6, step 1/512) at ss_hot, 400 MHz, 0.43 / 0.05 / 0.59
  dB at tt and 2.59 / 2.17 / 0.43 dB at ss_hot, 100 MHz; the wanted moved by 0.6 % at most.
- Cause: the residues are 50 to 57 dB under the wanted, and the simulator's error on them is a few
  per cent to 30 % of the residue vector (a complex error, not a floor: the empty bins stay 85 to
  100 dB down). It does not fall steadily with the step: at tt gear read +0.54 dB of HR5 at both
  1/128 and 1/256, trap +0.54 at 1/128 and +0.22 at 1/64; reltol 1e-4 at 1/128 left IR 0.66 dB off.
- Fix: in part. The second references (trap, reltol 1e-6, step 1/512) agree with the first within
  0.04 dB at tt, 400 MHz and ss_hot, 100 MHz, so the spread is the settings'. On the whole circuit
  trap, reltol 3e-4, step 1/128 holds HR3 / HR5 / IR within 0.15 dB of trap, reltol 1e-5, step
  1/256 at ss_hot, 400 and 100 MHz, and reads 0.48 / 0.30 dB over it at tt, 400 MHz, where
  reltol 1e-4 (within 0.23 dB at both corners) costs about 1.4 times the CPU: the sign-off runs
  reltol 3e-4 (signoff/pending, convergence; the record of runs, "The simulator setting on the
  whole circuit").

## A planted layout fault's build failed in the kit's PCell library (CI, signoff/apus_core.toml)
- Seen: the CI run of commit 8b66058 on a clean clone: "the fault's build failed, which is no
  catch" for layout_cs_unit_on_cb, its build log ending in FileNotFoundError on
  /tmp/bondpad_code_pre.py inside sg13g2_pycell_lib; the same faults had been caught in the CI run
  of commit 9e193ac.
- Cause: the kit's PCell library, on import, writes each preprocessed module to tempfile's folder
  under a fixed name and removes it; signoff builds the two planted layout faults side by side, and
  one script removed the other's file (the known trap: IHP's PCells one at a time).
- Fix: layout/apus_core_side.py gives each run a temporary folder of its own before it imports the
  library (and removes it at exit); two runs at once then both draw, and the GDS is the same as
  before (klayout's LayoutDiff: identical).

## C_D's shield did not fit between the plate columns (DRC of the redrawn core side)
- Seen: the first redraw (C_B, C_S, C_B, a VSS TopMetal1 shield, then C_D's two columns, on the
  5 um column pitch with 3.3 um either side of the shield) failed TM1.b 144 times, then 64 times
  (`signoff run signoff/apus_core.toml --only drc,lvs`).
- Cause: a unit's TopMetal1 (the cmim PCell's) is 2.52 um wide, not the 1.64 um strap, so the shield
  with its two spaces needs 8.23 um between the C_B and C_D columns; the shield also came within
  1.64 um of the other half's units at the rows' seam and of the dummy ring's units; C_B's join bar
  left a 1.4 um notch above its columns' last units; the new TopVia2 landings had 0.37 um of
  enclosure (TV2.c, 0.5 um).
- Fix: columns at 1.9, 6.9, 11.9 um (C_B, C_S, C_B), the shield at 16.05 um, C_D at 20.2 and
  25.2 um, the block pitch 32.5 um (4 BP + 5 um stays a whole number of ring slots); the shield
  from 0.9 to 32.0 um, C_B's bar at 31.25 um; C_B's and C_S's TopVia2 on their last units, C_D's on
  a 1.9 um pad of its bar; the boundary shields stop short of the ring and tie to the sheet by
  TopVia1. DRC and LVS pass.

## The shielded phase lines fell in the order of their loads (phase generator on the extracted side)
- Seen: with every phase track and riser between VSS shields, the edge bench (model_pgen, 400 MHz)
  read L0 +0.40, L1 +0.26, L2 +0.21, L3 +0.01, L4 -0.09, L5 -0.08, L6 -0.22, L7 -0.49 ps at ss_hot
  (0.30 to -0.37 ps at tt): the coupled pattern of the design review's N2 was gone, a monotonic
  one in its place.
- Cause: line k's gate risers climb to track 7 - k, so the lines on the inner tracks carry less
  wire: L0 103.8 fF, L7 93.9 fF a side (the extraction's C elements), about 0.09 ps a femtofarad.
- Fix: each line's left riser goes on past its tracks between its shields by a load trim sized from
  the extraction (0.17 fF a micrometre; a first try at 0.10 fF a micrometre overshot L7 to
  110.5 fF): every line 103.8 to 104.1 fF, the largest offset 0.012 to 0.020 ps at the four corners.

## The history nodes' loads 11.7 fF apart after the joins were shielded (layout.node_balance)
- Seen: with each history riser between VSS risers and each track between a shield and its pair,
  node_balance read I 171.14 fF, Q 182.84 fF at the top level (hist_imbalance_ff 11.71).
- Cause: the Q tracks lay outside the I tracks on both halves, so every Q riser from a block was
  6 um longer and ran 6 um further beside the cell's gate riser (HQP to L0 and L3 5.30 fF, HIP to L1
  and L6 4.17 fF).
- Fix: the bottom half has the pairs the other way round (Q inner, I outer), so each node takes half
  its risers short and half long; the Q pair's order there keeps the I-to-Q cross term cancelled
  (iq_diff 0.0002 fF). Imbalance 0.66 fF.

## The ratio 4.2 % under 1 + sqrt 2 after the redraw (core_ratio, extracted side, tt)
- Seen: the redrawn block with the old trims read ratio_mean_err -4.23 %, share_err_max 2.65 %.
- Cause: C_S's column now faces C_B's, not C_D's, and that coupling counts in neither weight, while
  C_S's Metal4 load plate (sized when C_B's columns faced C_D's straps) still added about 5 fF; the
  C_D trim (1.15u) had been sized against C_D's 3 fF couplings, now to VSS.
- Fix: the C_D trim out (schematic and layout), C_S's plate shortened to 3.5 um: core_ratio 0.23 to
  0.32 % and core_share 0.25 to 0.94 % at tt, ss_hot, ss_cold and ff_cold. Cells 2, 3, 6 and 7
  read about 0.4 % under cells 0, 1, 4 and 5 at every corner, with the same C elements on every
  plate; the cause of that split is not found (the row holds it).

## The planted phase-shield fault escaped at typical (fault layout_phase_shield_gap, first version)
- Seen: the first version of the planted fault left out only the Metal3 shield track between L4's
  and L3's tracks: the edge row read 0.42 ps at tt and 0.49 ps at ss_cold (met), 0.59 ps at ss_hot.
- Cause: with one shield track out, both lines lost more capacitance to VSS than they gained in
  coupling to each other; half the effect of a real gap.
- Fix: the planted slip leaves out the shield between the two lines on the tracks and between the
  risers, as one missing shield would be drawn: 0.84 ps at tt, 1.18 ps at ss_hot.

## The model read the output as a staircase (model.sharing against an exact ideal-switch core)
- Seen: the model's HR3 at ss_hot, 400 MHz, 69.1 dB against the transistors' 51.9 dB. An exact
  periodic solution of the core with ideal switches (every capacitance of the extraction, matrix
  exponentials), which matched the ideal-switch ngspice runs within about 1 dB, read 61.5 / 59.8 dB
  with the extraction's couplings left out, where the model read 64.7 / 63.3 dB; with every
  switch ten times faster 72.6 / 79.2 against 74.8 / 84.5 dB.
- Cause: the model stepped each history node at its slot's start, while the buffers follow the
  node as it settles with the share's time constant; C_B's shares settle at another rate than
  C_S's with C_D, so each slot's step took its area at a different delay: a slot-dependent weight
  error of about 8 a fc (tau_B - tau_S+D). And C_S's and C_D's transfers were settled each against
  a fixed node, while both charge it at once.
- Fix: model.sharing solves each share as two coupled equations (the plate and C_D against the
  node, exactly) and reads the node's settling waveform within each slot: within 0.1 dB of the
  exact solution at both switch speeds; the model's HR3 at ss_hot, 400 MHz 66.5 dB. Its test holds
  three cases of the exact solution (the staircase is 3 to 5 dB off them).

## The transistors' HR sits about 14 dB under the model at the slow corners (open)
- Seen: HR3 50.1 to 52.0 dB at ss_hot and ss_cold, 54.7 to 57.0 dB at tt and ff_cold (mixer runs on
  the shielded side), where the corrected model reads 58 to 67 dB: the locked row model_agreement
  (3 dB) missed at every corner.
- Cause, in part: an ideal-switch core with the extraction's couplings reads 56 to 59 dB at
  ss_hot, where the model without them agrees with the exact solution; C_D's residual coupling
  to C_S (0.30 fF) through the reset switch, and C_D's path through XTD and XED, cost about 3.4
  and 6.6 dB there. In the transistors, linear (a quarter amplitude within 2 dB), inside the core,
  with the direction of a ratio about 0.5 % under 1 + sqrt 2; doubling the sampling transistors
  costs 2.1 dB. Moving the C_D-to-C_S couplings to VSS on a copy made it worse (50.74 against
  52.98 dB), so more than one mechanism is at work.
- Fix: none yet; signoff/pending (model_agreement) holds it.
