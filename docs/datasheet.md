# apus-sampler datasheet (first cut, schematic)

Zero-IF discrete-time harmonic-rejection downconverter, 100 to 400 MHz, IHP SG13G2, 1.2 V.
Every figure below comes from ngspice on the schematic with the kit's models and estimated wire
loads; no block is drawn yet. Each names the run that made it (docs/runs.md lists the runs and
their CPU cost); "final" is the design of commit "RFA feedback resistor 500 ohm ..." (18:45 of the
recording day).

## Pins

| pin | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| RFP, RFN | input | RF from a 100 ohm differential source (50 ohm a side), DC-free (floating centre); Rin 37 to 54 ohm a side over the corners, S11 -17 to -32 dB |
| CKP, CKN | input | master clock at 4 fc (400 MHz to 1.6 GHz), differential, rail to rail; duty 50 % (see Clock below) |
| IBIAS | input | 20 uA into the pin |
| RSTB | input | active-low reset; the phases start after RSTB rises (RUN two FC periods later) |
| IP, IN, QP, QN | output | I and Q, differential, each loaded by 1 pF; common mode about 0.7 V |

## Operating conditions

Supply 1.08 to 1.32 V; temperature -40 to 85 C; corners tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C),
ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C); carrier 100 to 400 MHz.

## Main figures (whole circuit, mixer bench, final design)

Schematic; the CI run of commit dcd0ead (`signoff run signoff/apus.toml` on a clean clone),
mixer bench, one run a corner and band edge:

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

The supply-power row holds at typical only (20 mW at 400 MHz); at ff_cold, 400 MHz, the circuit
takes 20.2 mW. The image-rejection row holds at 400 MHz.

Mismatch run (8 fixed-seed samples, typical, 400 MHz, same CI run): lowest HR 34.7 dB (HR3 of
sample 4; row: at least 28 dB), HR per sample 34.7 to 43.0 dB; differential offset sigma 2.2 mV
on I and 1.4 mV on Q (row: at most 4 mV; the architecture's budget of 2 mV a output is missed on
I: signoff/pending, offset_budget); image rejection 50.4 to 71.7 dB; odd/even skew -1.69 to
+1.69 ps.

Test signal (the architecture, Benches, mixer): three tones of -30 dBm available power each, the
wanted at fc + 3 bins, the 3rd-harmonic tone at 3 fc + 1 bin, the 5th at 5 fc + 2 bins, a bin
being fc/96; the window holds 96 carrier periods after 20. HR is the lower over I and Q; gain is
from the source EMF, at the wanted offset (0.031 fc), with nothing de-embedded: it includes the
IIR's droop there.

![output spectrum at typical, 400 MHz](mixer_spectrum_tt_400.png)

Output spectrum at typical, 400 MHz, in baseband bins of fc/96, relative to the wanted on I
(final design, `make mixer`; measure.plot_spectrum).

## Transfer

- Conversion gain from the source EMF: about 10 dB (9.5 to 10.6 dB over the corners and band).
- IIR low-pass: first order, corner about 0.053 fc (21 MHz at 400 MHz, 5.3 MHz at 100 MHz),
  from Cb/Cu = 200 (per carrier period each history node shares charge with 68 Cu).
- Image: the wanted at fc + d comes out at +d of I - jQ (the architecture, Clock and weight plan).

## Departures from the architecture's budgets

- The core's common mode VCM is 0.155 V, not 0.3 V: with the three bench tones the sampling node
  swings about +/-0.2 V a side, and at ss_cold a switch whose source rose to 0.5 V kept almost no
  overdrive (HR 33/31 dB at ss_cold, 100 MHz; docs/failures.md).
- Rin at ff_cold is 37 to 38 ohm (budget 40 to 60), after the RF amplifier's feedback resistor
  went down to 500 ohm for less third-order distortion at 1.08 V; S11 stays under -17 dB.
- The tracking time constant is about 40 to 60 ps (budget 30 ps); the RF amplifier's power is
  10 mW at typical (budget about 9); the offset sigma on I is 2.2 mV (budget 2 mV).
Each is on the pending list.

## Clock

The even phases sample on the falling edge of CK, the odd ones on its rising edge: a duty error
of CKP/CKN is odd/even sampling skew, (duty - 0.5) / (4 fc): at 400 MHz, 51 % gives 6.3 ps
(phase generator bench), against a skew budget of 0.5 ps (0.08 % of duty). The receiver has no
duty correction; the duty limit is not stated yet (signoff/pending, clock_duty).

## Blocks (block benches, final design)

| block | figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| RF amplifier | current (mA) | 8.32 | 7.58 | 7.20 | 9.15 |
| | gain input to SP/SN, 100 / 400 MHz (dB) | 19.7 / 19.3 | 19.0 / 18.5 | 20.0 / 19.6 | 20.3 / 20.0 |
| | Rin a side, 400 MHz (ohm) | 45.1 | 53.9 | 47.6 | 37.8 |
| | loop phase margin, common mode (deg) | 80.8 | 81.1 | 81.2 | 81.0 |
| phase generator, 400 MHz | window margin (ps) | 104 | 85 | 75 | 70 |
| | sampling edge at the switch gate (ps) | 20 | 28 | 26 | 16 |
| | odd/even skew (ps) | 0.016 | 0.005 | 0.002 | 0.010 |
| | power with the sequencer (mW) | 4.1 | 3.1 | 3.1 | 5.3 |

The RF amplifier's differential loop gain stays below unity except at ff_cold (margin 147 deg);
the common-mode loop, with the floating-centre source, is the one that crosses (about 1.2 GHz).

## Not yet

The core's layout, the model (noise figure, population HR, agreement with transistors), a duty
limit for the master clock and a clean stop of the phases: signoff/pending lists each with its
reason.
