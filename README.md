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
       +-----------+ VCM 0.3 V, VBP          +---------------------+    |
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
written as RTL (rtl/apus_ctl.sv) that goes through the kit's stock OpenROAD flow (flow/).

## Results

Schematic figures of the whole circuit (every block as transistors), from the CI run of commit
dcd0ead (`signoff run signoff/apus.toml` on a clean clone); the worst over the corners tt, ss_hot,
ss_cold, ff_cold and over 100 and 400 MHz unless the row says otherwise. docs/datasheet.md has
every corner, docs/runs.md every run and its CPU cost.

| row (specification) | limit | worst, schematic | where |
|---|---|---|---|
| 3rd harmonic rejection, I and Q | at least 35 dB | 38.8 dB | ss_cold, 100 MHz |
| 5th harmonic rejection, I and Q | at least 35 dB | 36.3 dB | ss_cold, 100 MHz |
| lowest HR over the mismatch run (8 samples, typical, 400 MHz) | at least 28 dB | 34.7 dB | typical, 400 MHz |
| image rejection, 400 MHz | at least 30 dB | 55.9 dB | ss_cold |
| conversion gain from the source EMF | at least 3 dB | 8.8 dB | ss_hot, 400 MHz |
| output offset sigma, I / Q (mismatch run) | at most 4 mV | 2.2 / 1.4 mV | typical, 400 MHz |
| supply power, 400 MHz, typical | at most 20 mW | 16.4 mW | typical |
| RF amplifier loop phase margin (common mode, the lower) | at least 45 deg | 80.8 deg | tt |
| start-up settling of the core common mode | at most 1000 ns | 580 ns | ss_hot (470 to 580 ns over the corners) |
| sequencer logic: bench failures, reset unknowns | 0, 0 | 0, 0 | RTL, Icarus |
| sequencer routed: setup / hold slack, violations | at least 0 ns, 0 | 0.111 / 0.121 ns, 0 | slow / fast |
| noise figure (model) | at most 12 dB | not built yet | |
| in-band IIP3 (stretch) | at least -6 dBm | -2.8 dBm | typical, 400 MHz |

![output spectrum at typical, 400 MHz](docs/mixer_spectrum_tt_400.png)

Every figure above comes from the schematic (no block is drawn yet; the core's layout is pending,
so the harmonic-rejection rows are met on the schematic only). What is not met or not built yet is
listed, with its reason, in signoff/pending, which CI prints.

## Use

The main job, the whole circuit at typical at 400 MHz: its figures, and a PNG of the output spectrum
in build/mixer_spectrum_tt.png (about 16 CPU minutes):

    make mixer

The tests (measurement code, model, logic benches and flow parsers):

    make test

Both install the Python packages they need (requirements.txt). The project needs these tools on
the machine: ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog, Verilator,
OpenROAD-flow-scripts in $FLOW_HOME, and `signoff`, the project's sign-off. `make signoff` runs the
whole sign-off (`signoff run signoff/apus.toml`, about 50 minutes on 8 cores); its last line is the
verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed is on
the pending list).

Other targets: `make rfa_block`, `make rfa_loop`, `make startup`, `make pgen_timing`,
`make pgen_reset` (benches of the design review at every corner), `make seq_rtl`, `make seq_flow`.

## Layout of the project

spice/ blocks, benches/ ngspice decks, measure/ measurement code (Python), model/ the core's LPTV
model, rtl/ and flow/ the sequencer logic, signoff/ the sign-off configuration and the pending list,
tests/ (cases/ inputs written here, faults/ planted-bug patches), docs/ the datasheet, the design
review table (docs/review.md), the recorded runs (docs/runs.md) and the design failures
(docs/failures.md).
