# apus-sampler: the project's targets. `make mixer` is the main job, `make test` the tests.
PY      ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/apus.toml
CORNERS := tt ss_hot ss_cold ff_cold
# the carrier frequency of the main job; not FC, which GNU make defines (the Fortran compiler)
CARRIER ?= 400e6
MIXER_OUT := build/signoff/mixer_tt

.PHONY: deps test clock_limits model datasheet mixer spectrum rfa_block rfa_loop startup pgen_timing pgen_reset review signoff iip3 seq_rtl seq_flow

# Python packages that measure/, model/ and the tests import (pinned in requirements.txt)
deps:
	$(PY) -m pip install --no-cache-dir -q -r requirements.txt

# the tests of the measurement code and the model
test: deps
	$(PY) -m pytest -q tests

# the main job: the whole circuit at typical, fc = $(CARRIER), mode pin EQ = $(EQ) (1: equal
# shares, the default; 0: the share capacitors out), no mismatch samples, one run folder (emptied
# first), its figures and a PNG of the spectrum
EQ ?= 1
mixer: deps extract
	$(SIGNOFF) sim $(CONFIG) mixer --corner tt --samples 0 -j 1 --at fc=$(CARRIER) --at eq=$(EQ) \
		--out $(MIXER_OUT)
	$(PY) -m measure.plot_spectrum $(MIXER_OUT)/spec/mixer/tt_eq_*_fc_*/mixer.raw \
		--out build/mixer_spectrum_tt.png

# block benches of the design review, each at every corner
rfa_block rfa_loop startup pgen_reset: deps extract
	for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) $@ --corner $$c || exit 1; done

pgen_timing: deps extract
	for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) $@ --corner $$c --at fc=$(CARRIER) || exit 1; done

review: rfa_block pgen_timing pgen_reset

# the start-up sequencer logic: RTL benches (Icarus, Verilator lint) and the stock flow
seq_rtl:
	$(PY) -m flow.seq_rtl

seq_flow:
	$(PY) -m flow.seq_flow

# the whole sign-off (about 35 minutes and 210 CPU minutes on 8 cores); only SIGNOFF PASS is
# signed off
signoff: extract
	$(SIGNOFF) run signoff/apus_core.toml
	$(SIGNOFF) run $(CONFIG)

# the model at every corner (block benches and the model only: a few CPU minutes a corner), one
# run folder; its agreement with the transistors is printed by every mixer run (make mixer)
MODEL_OUT := build/signoff/model
model: deps extract
	$(SIGNOFF) sim $(CONFIG) model --samples 0 -j 4 --out $(MODEL_OUT)

# the datasheet, its PNGs and the README's results from a whole sign-off run (its model outputs
# included): `make datasheet RUN=build/signoff/apus`
RUN ?= build/signoff/apus
datasheet: deps
	$(PY) docs/datasheet.py $(RUN) --out docs/datasheet.md --readme README.md

# stretch row: in-band IIP3 of the whole circuit at typical, 400 MHz (about 10 CPU minutes)
iip3: deps extract
	$(SIGNOFF) sim $(CONFIG) iip3 --corner tt --samples 0 --at fc=$(CARRIER)

# the master clock's requirement (the design review, L2): the mixer at typical, 400 MHz, with a duty
# error and a CKP/CKN pin skew in both directions, one run folder each (make -j4 clock_limits:
# about 10 CPU minutes a run)
CLOCK_CASES := duty_0.503 duty_0.497 tskew_1.5p tskew_-1.5p
clock_limits: $(addprefix clock_,$(CLOCK_CASES))
clock_%: deps extract
	$(SIGNOFF) sim $(CONFIG) mixer --corner tt --samples 0 -j 1 --at fc=400e6 --at eq=1 \
		--at $(subst _,=,$*) --out build/signoff/clock_$*

# the settling before the window (the design review, M2): the mixer at every corner and both band
# edges, mode EQ high, with twice the fixture's settling (tsettle 250 ns, at least 80 periods); the
# sign-off's own runs are the other half of the comparison (they must agree within 0.5 dB). One run
# folder, the eight runs at once (about 12 to 16 CPU minutes a run)
.PHONY: settling
settling: deps extract
	$(SIGNOFF) sim $(CONFIG) mixer --samples 0 -j 8 --at fc=100e6,400e6 --at eq=1 \
		--at tsettle=250n --at nsetmin=80 --out build/signoff/settling_2n

# the core's common mode (the design review, L7): the RF amplifier and core with ideal phases at
# every corner and both band edges, for each length of apus_bias's VCM resistor RV (VCM about 0.157,
# 0.20, 0.25 and 0.30 V), one run folder a corner; about 1.5 CPU minutes a run, three at a time
VCM_RV := 2.05u,2.7u,3.5u,4.3u
.PHONY: vcm_sweep
vcm_sweep: deps
	for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) core_ideal --corner $$c --samples 0 -j 3 --schematic \
		--at fc=100e6,400e6 --at rv_l=$(VCM_RV) --out build/signoff/vcm_sweep_$$c || exit 1; done

# the simulator setting (the design review, N5): the RF amplifier and the extracted core side with
# ideal phases, at the worst corner and at typical, 400 MHz (and ss_hot, 100 MHz), a 64-period window
# after 64 settling periods; methods gear and trap at a largest step of 1/64, 1/128 and 1/256 of a
# carrier period at the configuration's reltol, gear at reltol 1e-4 and 1/128, 1/256, against a
# reference at reltol 1e-6 and 1/512 (three run folders a corner and carrier); about 45 CPU
# minutes in all, two or three runs at a time. Prints each run's transient CPU seconds.
CONV_RUNS := ss_hot:400e6 tt:400e6 ss_hot:100e6
CONV_AT := --at nw=64 --at nset=64
.PHONY: convergence
convergence: deps extract
	for r in $(CONV_RUNS); do c=$${r%%:*}; f=$${r##*:}; o=build/signoff/convergence_$${c}_$$f; \
		$(SIGNOFF) sim $(CONFIG) core_ideal --corner $$c --samples 0 -j 3 --at fc=$$f $(CONV_AT) \
			--at trap=0,1 --at nstep=64,128,256 --out $$o || exit 1; \
		$(SIGNOFF) sim $(CONFIG) core_ideal --corner $$c --samples 0 -j 2 --at fc=$$f $(CONV_AT) \
			--at rtol=1e-4 --at nstep=128,256 --out $${o}_r1e-4 || exit 1; \
		$(SIGNOFF) sim $(CONFIG) core_ideal --corner $$c --samples 0 -j 1 --at fc=$$f $(CONV_AT) \
			--at rtol=1e-6 --at nstep=512 --out $${o}_ref || exit 1; done
	grep -H "Transient analysis time" build/signoff/convergence_*/spec/core_ideal/*/run.log

# the core side's layout (layout/apus_core_side.py, with the kit's Python that has the klayout
# module): build/layout/apus_core_side.gds and docs/core_side_layout.png (extract draws the GDS
# alone)
.PHONY: layout extract
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
layout:
	$(KLAYOUT_PY) layout/apus_core_side.py

# the netlist that the whole-circuit runs simulate: Magic's capacitance-only extraction of the side
# (signoff extract), each switch's fingers merged into one device as the schematic draws it
# (layout/merge_fingers.py); signoff takes it as the project's own extraction, which must match the
# schematic and hold at least half of Magic's capacitance (signoff help drawn); then the extracted
# coupling between the I and Q history nodes (layout.iq_coupling; the design review, M4) and each
# history node's differential-mode wiring capacitance with their imbalance at the top level
# (layout.node_balance; the design review, N1)
extract:
	NO_PNG=1 $(KLAYOUT_PY) layout/apus_core_side.py
	$(SIGNOFF) extract signoff/apus_core.toml apus_core_side
	$(PY) -m layout.merge_fingers build/extracted/apus_core_side.spice \
		build/extracted/apus_core_side.merged.spice
	$(PY) -m layout.iq_coupling build/extracted/apus_core_side.merged.spice
	$(PY) -m layout.node_balance build/extracted/apus_core_side.merged.spice
