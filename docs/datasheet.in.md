@@HEADER@@
# apus-sampler datasheet

Zero-IF discrete-time harmonic-rejection downconverter, 100 to 400 MHz, IHP SG13G2, 1.2 V.
@@SOURCE@@

## Pins

| pin | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| RFP, RFN | input | RF from a 100 ohm differential source (50 ohm a side), DC-free (floating centre) |
| CKP, CKN | input | master clock at 4 fc (400 MHz to 1.6 GHz), differential, rail to rail; duty 50 % +/- 0.3 %, CKP/CKN skew within +/-1.5 ps (Clock, below) |
| IBIAS | input | 20 uA into the pin |
| RSTB | input | active-low reset; the phases start after RSTB rises (RUN two FC periods later); RSTB low stops them at once |
| EQ | input | mode: high, equal shares (every row of the specification is judged so); low, the share capacitors out (Modes, below) |
| IP, IN, QP, QN | output | I and Q, differential, each loaded by 1 pF |

## Operating conditions

Supply 1.08 to 1.32 V; temperature -40 to 85 C; corners tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C),
ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C); carrier 100 to 400 MHz.

## Use

1. Apply VDD and 20 uA into IBIAS, with RSTB low; set EQ high (equal shares) or low (Modes, below).
2. Run the master clock at 4 fc on CKP/CKN (the requirement under Clock, below).
3. Release RSTB: the phases start on a whole carrier period two FC periods later, and the outputs
   settle within the start-up time below.
4. Read I + jQ (or I - jQ, Transfer below) from the four outputs, each loaded by 1 pF.
5. RSTB low is the stop: an abort, so the last phase may be cut short, which is harmless since the
   outputs are not used while stopped.

## Results

@@RESULTS@@

## Whole circuit by corner (mixer bench)

@@CORNERS@@

## Modes (pin EQ)

Each sampling cell holds, besides C_B (12 units) and C_S (5 units), a share capacitor C_D (7 units,
behind a VSS shield from C_B and C_S): reset while the cell tracks, then shared together with C_S onto C_S's history node
while the cell transfers. With EQ high (equal shares) every share then moves 12 units onto its
node, so each history node decays by the same factor after every share: the core is the 12:5
weighting followed by a time-invariant first-order IIR, and HR is set by the 12:5 ratio and the
sampling skew, not by a sample's slot in the period (the architecture, Beyond the specification,
Equal shares). C_D carries only the reset level, never a sample, so the weights stay 12:5; it
adds capacitance to every C_S share, which lowers the gain and widens the IIR (the table below;
Transfer). With EQ low the share capacitors stay out (their series switch off): the core of the
first landings, whose unequal shares limit its HR whatever the trim, with higher gain and less
noise, for a receiver with no harmonic blocker. Every row of the specification is judged
with EQ high; the two mode EQ low rows (HR and gain at typical, both band edges) are the project's
own.

@@MODES@@

## Harmonic rejection over the band

@@BAND@@

## Mismatch

@@MISMATCH@@

## Noise

@@NOISE@@

## Test signal

The architecture, Benches, mixer: three tones of -30 dBm available power each, the wanted at
fc + 4 bins, the 3rd-harmonic tone at 3 fc + 2 bins, the 5th at 5 fc - 1 bin, a bin being fc/64
(a window of 64 carrier periods); no intermodulation product of the three up to the 7th order
lands on bin 0, a residue's bin or the wanted's. HR is the lower over I and Q; gain is from the
source EMF, at the wanted offset (0.0625 fc; where it sits against the IIR's corner in each mode:
Transfer), with nothing de-embedded: it includes the IIR's droop there. The largest in-band product is the largest
output on a bin that carries an intermodulation product of the three tones (printed, not a row).

@@SIGNAL@@

![output spectrum at typical, 400 MHz](mixer_spectrum_tt_400.png)

Output spectrum at typical, 400 MHz, mode EQ high, in baseband bins of fc/64, relative to the
wanted on I: the whole circuit (blocks as schematics, the core side extracted), the sign-off run's
mixer run at tt, 400 MHz (spec/mixer/tt_fc_400000000.0 of the run above, commit 0e9518c), plotted by
measure.plot_spectrum.

## Transfer

@@TRANSFER@@
- Image: the wanted at fc + d comes out at +d of I - jQ (the architecture, Clock and weight plan).

## Clock

The even phases sample on the falling edge of CK, the odd ones on its rising edge, so a duty error
of CKP/CKN, or a skew between the two pins, is odd/even sampling skew. The receiver has no duty
correction. Requirement at the pins (the master clock at 4 fc, rail to rail, 25 ps edges through
50 ohm), each alone:

| quantity | limit |
|---|---|
| duty of CKP (CKN its complement) | 50 % +/- 0.3 % |
| CKN's lag behind CKP | within +/-1.5 ps |

The requirement comes from mixer runs at typical, 400 MHz, each limit in both directions
(`make -j4 clock_limits`; the recorded runs, "The master clock's requirement"). Those runs were
made on the previous core, with unequal shares and no mode pin (commit ae62e47), and have not been
re-run on the equal-share core: the limits above are that core's, not measured on this one. The
two add as skew with a sign: both at their limits together are not covered by a run. A duty and
skew correction loop is the next step beyond the specification (the architecture, Beyond the
specification, Clock duty and skew correction).

## Start-up sequencer (apus_ctl)

Kit standard cells: RSTB synchronised to FC by two flops; RUN starts the phases on a whole carrier
period, with no runt pulse. Its RTL runs a self-checking bench against a reference model and a
reset test in Icarus, and goes through the kit's stock OpenROAD flow (slow and fast corners, 5 %
derate); the same self-checking bench then runs on the routed gate-level netlist with the kit's
cell models, which carry no delays (a check of function; timing is the slack rows').

@@LOGIC@@

## Departures from the specification and the architecture's budgets

- The core's common mode VCM is 0.25 V, not the 0.3 V of the specification: with the drawn core
  and the real phases, at ss_cold, 400 MHz, HR3 was lower at 0.3 V than at 0.25 V (the recorded
  runs, "The drawn core in the whole circuit"); with the three bench tones a switch's source
  reaches VCM + 0.2 V, and at 1.08 V it loses overdrive.
- The eight cells of the drawn core side do not share one centroid: each cell's C_B and C_S do,
  and each pair of cells k, k+4 is point-symmetric about the array's centre (Layout, below).
- The tracking time constant is above its 30 ps budget, and the drawn S tree adds resistance to
  every cell; the RF amplifier's power is above its budget of about 9 mW at typical.

Each is on the pending list (Not yet, below).

## Layout of the core side

![the drawn core side](core_side_layout.png)

One side of the switched-capacitor core (apus_core_side), drawn by layout/apus_core_side.py with
the kit's PCells (the PNG is the script's). Each cell is one block of 5 columns x 6 unit slots:
C_B in two columns (6 + 6 units) about C_S's column (5 units, shifted by half a slot), so that C_B
and C_S share one centroid, then a VSS shield, then the share capacitor C_D (4 + 3 units). C_D
carries only its reset level, so its place moves no weight; the shield keeps the tracked signal off
it and keeps C_S's weight the same in both modes. The eight blocks sit in two rows of four on a
32.5 um pitch with a VSS shield between neighbours, cell k + 4 being cell k's block turned by 180
degrees about the array's centre; a ring of dummy units surrounds the array. The switches sit at
the array's edge: the transfer row (C_B's, C_S's and C_D's), the sampling row (C_B's, C_S's and
C_D's reset), and the mode switch (gate EQ) between C_D's transfer switch and C_S's history node;
the reset node DR and EQ run as tracks beside the blocks. S reaches every cell through a balanced
H tree. Every phase line runs between VSS shields, with the same length of bus and the same load
(a load trim on each line's riser), so every line's sampling edge falls on the ideal spacing; the
four history nodes' joins carry the same wiring load (the I and Q pairs' order swapped between the
halves, every riser between VSS risers).
Its own sign-off (signoff/apus_core.toml: DRC, LVS, capacitance-only extraction and each cell's
effective C_B/C_S ratio) is a run of its own, not part of the run above.

## Not yet

@@PENDING@@
