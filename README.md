# apus-sampler

A zero-IF discrete-time harmonic-rejection downconverter IP for a 100 to 400 MHz software-defined
radio receiver, on IHP SG13G2 at 1.2 V. An inverter RF amplifier drives eight interleaved sampling
cells (8x RF voltage oversampling, 12.5% phases); each cell holds two unit-capacitor weights in a
5:12 ratio (for 1:(1+sqrt2)) whose charge is shared with I and Q history capacitors, which makes the
I/Q mixer and a first-order IIR low-pass filter in one. The 3rd and 5th harmonics of the sampling
phases cancel over the whole channel, not in a notch (the discrete-time harmonic-rejection mixing
receiver paper, section II). A Johnson divide-by-4 phase generator runs from a 4 fc differential
master clock; PMOS source followers buffer the four outputs.

```
        VDD  IBIAS                          CKP CKN (4 fc)            RSTB
         |     |                               |   |                    |
       +-----------+ VCM 0.25 V, VBP         +---------------------+    |
       | apus_bias |------------------------>| apus_pgen           |<---+
       +-----------+        |                | clock rx, Johnson   |    |
                            v                | div-4, window       | RUN +-----------+
RFP -+ +-----------+  SP/SN (AC, at VCM)     | latches, gates,     |<----| apus_ctl  |
100R |>| apus_rfa  |-------------+           | drivers             |---->| kit cells |
RFN -+ | inv, rppd |             |           +---------------------+ FC  +-----------+
       +-----------+             v              | L0..L7
                        +----------------+ x2 (P, N)
                        | apus_core_side |--HIP HIN HQP HQN--+--> apus_hist (4 x Cb)
                        | 8 x (12Cu+5Cu) |                   +--> apus_obuf x4 --> IP IN QP QN
                        +----------------+
```

Every block is hand-written SPICE on the kit's sg13_lv MOS, cap_cmim and rppd (spice/, one block a
file; spice/apus_top.spice wires them). The start-up sequencer apus_ctl is kit standard cells, also
written as RTL (rtl/apus_ctl.sv) that goes through the kit's stock OpenROAD flow (flow/). One side
of the core, apus_core_side, is drawn by a klayout.db script with the kit's PCells
(layout/apus_core_side.py): DRC-clean, LVS-matched, and extracted (capacitance only) into every
whole-circuit run.

![the drawn core side](docs/core_side_layout.png)

## Results

Figures of the whole circuit, every block as transistors and the core side as drawn and extracted
(capacitance only), from the CI run of commit ae62e47 (`bash .ci/run` on a clean clone: `signoff
run signoff/apus.toml`, SIGNOFF OPEN with only the model's two rows failing, both on the pending
list); the worst over the corners tt, ss_hot, ss_cold, ff_cold and over 100 and 400 MHz unless the
row says otherwise. docs/datasheet.md has every corner, docs/runs.md every run and its CPU cost.
signoff's table words every row "met on the schematic", since six of the seven blocks are
schematics; the core side in each of these runs is its extracted netlist.

| row (specification) | limit | worst, extracted core | where |
|---|---|---|---|
| 3rd harmonic rejection, I and Q | at least 35 dB | 39.27 dB | ss_cold, 100 MHz |
| 5th harmonic rejection, I and Q | at least 35 dB | 38.96 dB | ff_cold, 100 MHz |
| lowest HR over the mismatch run (8 samples, typical, 400 MHz) | at least 28 dB | 35.14 dB | typical, 400 MHz |
| image rejection, 400 MHz | at least 30 dB | 48.2 dB | ss_cold |
| conversion gain from the source EMF | at least 3 dB | 8.06 dB | ss_hot, 400 MHz |
| output offset sigma, I / Q (mismatch run) | at most 4 mV | 1.79 / 1.02 mV | typical, 400 MHz |
| supply power, 400 MHz, typical | at most 20 mW | 16.7 mW | typical |
| RF amplifier loop phase margin (common mode, the lower) | at least 45 deg | 81.8 deg | tt |
| start-up settling of the core common mode | at most 1000 ns | 730 ns | ss_hot (580 to 730 ns over the corners) |
| sequencer logic: bench failures, reset unknowns | 0, 0 | 0, 0 | RTL, Icarus |
| sequencer routed: setup / hold slack, violations | at least 0 ns, 0 | 0.111 / 0.121 ns, 0 | slow / fast |
| noise figure (model) | at most 12 dB | not built yet | |
| in-band IIP3 (stretch) | at least -6 dBm | -5.48 dBm | typical, 400 MHz |

The core side alone (`signoff run signoff/apus_core.toml`, same CI run): SIGNOFF PASS, DRC zero
errors, LVS match, each cell's effective C_B/C_S within 0.228 % of its target at every corner
(limit 0.38 %), the planted layout fault caught by LVS.

![output spectrum at typical, 400 MHz](docs/mixer_spectrum_tt_400.png)

The core side is drawn; the other blocks are schematics with estimated wire loads. What is not met
or not built yet is listed, with its reason, in signoff/pending, which CI prints.

## Use

The main job, the whole circuit at typical at 400 MHz (the core side drawn and extracted first):
its figures, and a PNG of the output spectrum in build/mixer_spectrum_tt.png (about 16 CPU
minutes; `make mixer CARRIER=100e6` for the low band edge):

    make mixer

The tests (measurement code, model, logic benches and flow parsers):

    make test

Both install the Python packages they need (requirements.txt). The project needs these tools on
the machine: ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, a Python with the klayout module
($PYTHON_EXE), Magic (through signoff), Icarus Verilog, Verilator, OpenROAD-flow-scripts in
$FLOW_HOME, and `signoff`, the project's sign-off. `make signoff` runs the whole sign-off (`signoff
run signoff/apus_core.toml`, the drawn core side, then `signoff run signoff/apus.toml`, about an
hour on 8 cores); its last line is the
verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed is on
the pending list).

Other targets: `make rfa_block`, `make rfa_loop`, `make startup`, `make pgen_timing`,
`make pgen_reset` (benches of the design review at every corner), `make -j4 clock_limits` (the
master clock's requirement), `make vcm_sweep` and `make s_ramp` (ideal-phase core runs), `make
layout` (the core side's GDS and PNG), `make extract` (the netlist the whole circuit simulates),
`make seq_rtl`, `make seq_flow`.

## Layout of the project

spice/ blocks, benches/ ngspice decks, measure/ measurement code (Python), model/ the core's LPTV
model, rtl/ and flow/ the sequencer logic, layout/ the core side's layout script and the merge of
its extracted switch fingers, signoff/ the sign-off configurations (apus.toml, the whole circuit,
kind models; apus_core.toml, the drawn core side, kind analog) and the pending list,
tests/ (cases/ inputs written here, faults/ planted-bug patches), docs/ the datasheet, the design
review table (docs/review.md), the recorded runs (docs/runs.md) and the design failures
(docs/failures.md).
