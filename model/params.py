"""The model's parameters at one corner, as the block benches measure them (model.blocks).

Units: time in s, frequency in Hz, capacitance in F, voltage in V, one-sided PSDs in V^2/Hz.
Dictionary keys: side "P"|"N", cell k 0..7, capacitor "B"|"S"|"D", history node "IP"|"IN"|"QP"|"QN".

C_D ("D") is each cell's share capacitor (the architecture, Beyond the specification, Equal shares):
reset to zero differential level while its cell tracks, shared together with C_S onto C_S's
history node. The mode pin EQ decides whether it takes part: MODES are the model's names for the
pin's two levels, EQ_HIGH (equal shares, the default, on which every row is judged) and EQ_LOW
(C_D out: the core of the first landings). The mode is an argument of the model's functions
(sharing.plates, predict.*), not a parameter of the corner: one set of block benches serves both.
"""

from dataclasses import dataclass, field

import numpy as np

EQ_HIGH = "high"
EQ_LOW = "low"
MODES = (EQ_HIGH, EQ_LOW)


@dataclass
class Params:
    corner: str                 # SIGNOFF_CORNER
    temp_k: float               # simulation temperature, K
    vdd: float
    netlist: str                # "extracted" or "schematic": where the core's capacitors came from
    c_plate: dict               # (side, k, cap) -> F: each plate's effective capacitance, the charge
                                # it delivers to a held history node per volt of sampled level
                                # (benches/core_ratio.sp: cmim, wiring and the switches' own charge);
                                # cap "D": C_D, the charge per volt of its reset level (cd_K_ff)
    c_hist: dict                # node -> F: apus_hist cmim + the node's parasitics in both core sides
    freq_hz: np.ndarray         # log grid of the RF benches, 1 MHz .. 100 GHz, 20 points a decade
    h_emf_s: np.ndarray         # complex: differential EMF (100 ohm source) -> v(SP) - v(SN)
    noise_s_v2hz: np.ndarray    # .noise PSD of v(SP) - v(SN), every source in (the 100 ohm source too)
    tau_track_s: dict           # cap -> s: one pole between SP/SN and a tracking plate
    t_track_s: float            # Lk high time at fc_edge_hz (phase transient)
    tau_share_s: dict           # cap -> s: time constant of a share (transfer switch, plate, node);
                                # "D": C_D's share through XTD and XED (mode EQ high)
    t_share_s: float            # share time at fc_edge_hz (the transfer phase's high time)
    fc_edge_hz: float           # carrier of the phase transient
    edge_s: np.ndarray          # 8: falling edge of Lk minus k/(8 fc), mean over the 8 removed
    skew_sigma_s: float         # random skew sigma a phase (C_B's switch and the driver; sources)
    inj_gain: dict              # cap -> fractional change of the held level per volt of sampled level
    inj_offset_v: dict          # cap -> step of the held plate at the sampling edge at VCM, V
    buf_gain: float             # apus_obuf, history node -> output pin, at the test offset, V/V
    buf_noise_v2hz: float       # differential output noise PSD of one output's two apus_obuf (P and
                                # N pins, 1 pF each, one apus_bias) at the test offset: the model's
                                # buffer part at one differential output
    sources: dict               # figure name -> "bench deck, run folder" it came from
    tau_reset_s: float = float("nan")          # C_D's reset (XRD to DR) time constant; NaN: not
                                               # measured (mode EQ high then refuses to run)
    buf_noise_pin_v2hz: float = float("nan")   # output noise PSD at one pin (the record; the
                                               # bias network's noise is common to both pins)
    buf_figures: dict = field(default_factory=dict)   # the buffers' bench, for the record:
                                               # current (A, one buffer), vgs and headroom (V)
    # optional figures (defaults: not measured)
    fall_slew_v_per_s: float = float("nan")   # mean 10-90 % fall slew of L0..L7 at the switch gates
    skew_sigma_by_cap_s: dict = field(default_factory=dict)   # cap -> s: sigma with that cap's switch
    cmim_f: dict = field(default_factory=dict)                # (w_um, l_um) -> F of one cap_cmim
    c_plate_netlist: dict = field(default_factory=dict)       # (side, k, cap) -> F: cmim at the
    # corner + the plate net's capacitors in the netlist (no switch junction or channel charge)
    cpu_s: float = float("nan")               # CPU time of the block benches' ngspice runs
