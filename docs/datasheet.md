# apus-sampler datasheet (schematic, with the core side drawn and extracted)

Zero-IF discrete-time harmonic-rejection downconverter, 100 to 400 MHz, IHP SG13G2, 1.2 V.
Every figure below comes from ngspice with the kit's models: the blocks as schematics (junction
areas, estimated wire loads) and the core side as drawn, extracted (capacitance only, its switch
fingers merged), unless a line says otherwise. Each names the run that made it (docs/runs.md lists
the runs and their CPU cost).

## Pins

| pin | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| RFP, RFN | input | RF from a 100 ohm differential source (50 ohm a side), DC-free (floating centre); Rin 41 to 60 ohm a side over the corners, S11 -20 to -46 dB (Blocks, below) |
| CKP, CKN | input | master clock at 4 fc (400 MHz to 1.6 GHz), differential, rail to rail; duty 50 % +/- 0.3 %, CKP/CKN skew within +/-1.5 ps (Clock, below) |
| IBIAS | input | 20 uA into the pin |
| RSTB | input | active-low reset; the phases start after RSTB rises (RUN two FC periods later) |
| IP, IN, QP, QN | output | I and Q, differential, each loaded by 1 pF; common mode about 0.76 V at typical, 0.81 V at ss_cold |

## Operating conditions

Supply 1.08 to 1.32 V; temperature -40 to 85 C; corners tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C),
ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C); carrier 100 to 400 MHz.

## Main figures (whole circuit, mixer bench)

The CI run of commit ae62e47 (`bash .ci/run` on a clean clone: `signoff run signoff/apus.toml`),
mixer bench, one run a corner and band edge; every block as transistors, the core side drawn and
extracted:

| corner | fc (MHz) | HR3 (dB) | HR5 (dB) | image rejection (dB) | gain (dB) | offset I / Q (mV) | supply power (mW) | largest in-band product (dBc) |
|---|---|---|---|---|---|---|---|---|
| tt | 100 | 40.34 | 38.97 | 53.6 | 9.20 | -0.01 / -0.00 | 13.3 | -48.6 |
| tt | 400 | 41.81 | 40.94 | 53.0 | 8.78 | -0.01 / 0.00 | 16.7 | -50.3 |
| ss_hot | 100 | 40.03 | 39.14 | 53.7 | 8.81 | -0.01 / -0.01 | 10.8 | -37.9 |
| ss_hot | 400 | 39.36 | 39.76 | 48.5 | 8.06 | 0.01 / -0.04 | 13.5 | -39.4 |
| ss_cold | 100 | 39.27 | 39.28 | 53.4 | 9.34 | -0.02 / -0.01 | 10.3 | -33.7 |
| ss_cold | 400 | 39.29 | 39.98 | 48.2 | 8.60 | 0.03 / -0.07 | 13.0 | -36.0 |
| ff_cold | 100 | 40.15 | 38.96 | 52.5 | 9.13 | -0.01 / 0.01 | 16.2 | -54.9 |
| ff_cold | 400 | 41.29 | 40.09 | 52.3 | 8.85 | -0.00 / -0.00 | 20.5 | -56.6 |

HR is at least 38.96 dB everywhere (rows: 35 dB). The supply-power row holds at typical only
(20 mW at 400 MHz); at ff_cold, 400 MHz, the circuit takes 20.5 mW. The image-rejection row holds
at 400 MHz; extraction takes image rejection from about 70 dB on the schematic to about 50 dB (the
history tracks couple I to Q by 13 to 14 fF). Odd/even sampling skew under 0.2 ps everywhere.

Mismatch run (8 fixed-seed samples, typical, 400 MHz, same CI run): lowest HR 35.14 dB (sample 6;
row: at least 28 dB), HR per sample 35.14 to 40.92 dB; differential offset sigma 1.79 mV on I and
1.02 mV on Q (row: at most 4 mV; the architecture's budget of 2 mV a output is met), the largest
single offset 3.23 mV; image rejection 50.3 to 67.9 dB; odd/even skew -1.74 to +1.69 ps.

Start-up (whole circuit from a supply ramp, every capacitor discharged, same CI run): settle_ns
650 tt, 730 ss_hot, 720 ss_cold, 580 ff_cold (row: at most 1000 ns; 470 to 580 ns at VCM 0.155 V
on the schematic of the first landing). In-band IIP3 (stretch, typical, 400 MHz): -5.48 dBm
(row: at least -6 dBm; -2.8 dBm with Rf 500 ohm and VCM 0.155 V on the schematic).

Test signal (the architecture, Benches, mixer): three tones of -30 dBm available power each, the
wanted at fc + 4 bins, the 3rd-harmonic tone at 3 fc + 2 bins, the 5th at 5 fc - 1 bin, a bin
being fc/96; no intermodulation product of the three up to the 7th order lands on bin 0, a
residue's bin or the wanted's. The window holds 96 carrier periods after 20. HR is the lower over
I and Q; gain is from the source EMF, at the wanted offset (0.042 fc), with nothing de-embedded:
it includes the IIR's droop there. The largest in-band product is the largest output on a bin
that carries an intermodulation product of the three tones (printed, not a row).

![output spectrum at typical, 400 MHz](mixer_spectrum_tt_400.png)

Output spectrum at typical, 400 MHz, in baseband bins of fc/96, relative to the wanted on I
(`make mixer` from a clean clone of commit 1f002fe, the circuit of ae62e47; measure.plot_spectrum).

## Transfer

- Conversion gain from the source EMF at the wanted offset (0.042 fc): 8.06 to 9.34 dB over the
  corners and band (the table above).
- IIR low-pass: first order, corner about 0.053 fc (21 MHz at 400 MHz, 5.3 MHz at 100 MHz),
  from Cb/Cu = 200 (per carrier period each history node shares charge with 68 Cu).
- Image: the wanted at fc + d comes out at +d of I - jQ (the architecture, Clock and weight plan).

## Departures from the specification and the architecture's budgets

- The core's common mode VCM is 0.25 V, not the 0.3 V of the specification: with the drawn core
  and the real phases the whole circuit at ss_cold, 400 MHz, read HR3 34.4 dB at 0.3 V and
  38.1 dB at 0.25 V (docs/runs.md, "The drawn core in the whole circuit"); with the three bench
  tones a switch's source reaches VCM + 0.2 V, and at 1.08 V it loses overdrive.
- The eight cells of the drawn core side do not share one centroid: each cell's C_B and C_S do,
  and each pair of cells k, k+4 is point-symmetric about the array's centre (Layout, below).
- The tracking time constant is about 40 to 60 ps (budget 30 ps), and the drawn S tree adds
  15.9 ohm to every cell; the RF amplifier's power is 10 mW at typical (budget about 9).
Each is on the pending list.

## Layout of the core side

![the drawn core side](core_side_layout.png)

One side of the switched-capacitor core (apus_core_side), drawn by layout/apus_core_side.py with
the kit's PCells (the PNG is the script's): 16,523 um2. Each cell is one block of 3 x 6 unit slots,
C_B in the outer two columns, C_S in the middle one shifted by half a slot, so that C_B and C_S
share one centroid; the eight blocks sit in two rows of four on a 20 um pitch with a VSS shield
between them, cell k + 4 being cell k's block turned by 180 degrees about the array's centre; a
ring of dummy units surrounds the array; the switches sit at the array's edge, the C_B trim unit
(1.31 x 1.31 um) beside them. S reaches every cell through a balanced H tree (15.9 ohm each, no
spread, from the script's geometry and the kit's typical sheet and via resistances); the phase
lines are 264.0 um each. DRC: zero errors (the kit's KLayout deck; density and antenna rules not
run); LVS: 176 devices and 14 ports match; extraction, capacitance only: 719 fF of wiring.
Effective C_B/C_S of each cell, extracted side alone (the core_ratio row of
signoff/apus_core.toml): worst error against 12.29/5 of 0.146 % tt, 0.228 % ss_hot, 0.228 %
ss_cold, 0.228 % ff_cold (limit 0.38 %, the 0.3 fF budget), mean error -0.03, -0.14, -0.15,
+0.11 % (`signoff run signoff/apus_core.toml` in the CI run of commit ae62e47, S at VCM 0.25 V
+/- 50 mV).

## Clock

The even phases sample on the falling edge of CK, the odd ones on its rising edge, so a duty error
of CKP/CKN, or a skew between the two pins, is odd/even sampling skew: at 400 MHz 6.5 ps per
percent of duty and about 1.2 ps per ps of pin skew. The receiver has no duty correction.
Requirement at the pins (the master clock at 4 fc, rail to rail, 25 ps edges through 50 ohm), each
alone:

| quantity | limit | HR there (the lower of 3rd and 5th, I and Q) |
|---|---|---|
| duty of CKP (CKN its complement) | 50 % +/- 0.3 % | 38.7 dB at 50.3 %, 37.4 dB at 49.7 % |
| CKN's lag behind CKP | within +/-1.5 ps | 38.5 dB at +1.5 ps, 37.2 dB at -1.5 ps |

Mixer runs at typical, 400 MHz, each limit in both directions, on the circuit of commit ae62e47
with the drawn core extracted (`make -j4 clock_limits`; docs/runs.md, "The master clock's
requirement"). The two add as skew with a sign: both at their limits together are not covered by
a run. On the schematic of commit 44f2bbd, 50.5 % and 49.5 % of duty gave 36.4 and 34.6 dB, and
+/-3 ps of pin skew 35.7 and 33.7 dB. A duty and skew trim is the first mode beyond the
specification.

## Blocks (block benches)

The RF amplifier's rows: rfa_block and rfa_loop at each corner on the circuit of commit ae62e47
(Rf 580 ohm, VCM 0.25 V, the core side extracted as its load; `signoff sim signoff/apus.toml
rfa_block rfa_loop --corner tt,ss_hot,ss_cold,ff_cold --samples 0`). The phase generator's rows:
pgen_timing at each corner on the design of the first landing (schematic, VCM 0.155 V), not run
again since.

| block | figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| RF amplifier | current (mA) | 8.32 | 7.58 | 7.20 | 9.15 |
| | gain input to SP/SN, 100 / 400 MHz (dB) | 20.0 / 19.6 | 19.3 / 18.8 | 20.4 / 19.9 | 20.7 / 20.3 |
| | Rin a side, 100 / 400 MHz (ohm) | 48.7 / 49.8 | 58.0 / 59.9 | 51.2 / 52.8 | 41.1 / 41.7 |
| | S11, 100 / 400 MHz (dB) | -36 / -46 | -23 / -21 | -37 / -31 | -20 / -21 |
| | loop phase margin, common mode (deg) | 81.8 | 82.2 | 82.4 | 81.9 |
| phase generator, 400 MHz | window margin (ps) | 104 | 85 | 75 | 70 |
| | sampling edge at the switch gate (ps) | 20 | 28 | 26 | 16 |
| | odd/even skew (ps) | 0.016 | 0.005 | 0.002 | 0.010 |
| | power with the sequencer (mW) | 4.1 | 3.1 | 3.1 | 5.3 |

The RF amplifier's differential loop gain stays below unity except at ff_cold (margin 158 deg);
the common-mode loop, with the floating-centre source, is the one that crosses (about 1.2 GHz).

## Not yet

The model (noise figure, population HR, agreement with transistors) and a clean stop of the
phases: signoff/pending lists each with its reason, and the budgets still missed.
