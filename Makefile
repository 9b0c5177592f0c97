# apus-sampler: the project's targets. `make mixer` is the main job, `make test` the tests.
PY      ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/apus.toml
CORNERS := tt ss_hot ss_cold ff_cold
# the carrier frequency of the main job; not FC, which GNU make defines (the Fortran compiler)
CARRIER ?= 400e6
MIXER_OUT := build/signoff/mixer_tt

.PHONY: deps test clock_limits mixer spectrum rfa_block rfa_loop startup pgen_timing pgen_reset review signoff iip3 seq_rtl seq_flow

# Python packages that measure/, model/ and the tests import (pinned in requirements.txt)
deps:
	$(PY) -m pip install --no-cache-dir -q -r requirements.txt

# the tests of the measurement code and the model
test: deps
	$(PY) -m pytest -q tests

# the main job: the whole circuit at typical, fc = $(CARRIER), no mismatch samples, one run folder
# (emptied first), its figures and a PNG of the spectrum
mixer: deps
	$(SIGNOFF) sim $(CONFIG) mixer --corner tt --samples 0 -j 1 --at fc=$(CARRIER) --out $(MIXER_OUT)
	$(PY) -m measure.plot_spectrum $(MIXER_OUT)/spec/mixer/tt_fc_*/mixer.raw \
		--out build/mixer_spectrum_tt.png

# block benches of the design review, each at every corner
rfa_block rfa_loop startup pgen_reset: deps
	for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) $@ --corner $$c || exit 1; done

pgen_timing: deps
	for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) $@ --corner $$c --at fc=$(CARRIER) || exit 1; done

review: rfa_block pgen_timing pgen_reset

# the start-up sequencer logic: RTL benches (Icarus, Verilator lint) and the stock flow
seq_rtl:
	$(PY) -m flow.seq_rtl

seq_flow:
	$(PY) -m flow.seq_flow

# the whole sign-off (about half an hour on 8 cores); only SIGNOFF PASS is signed off
signoff:
	$(SIGNOFF) run $(CONFIG)

# stretch row: in-band IIP3 of the whole circuit at typical, 400 MHz (about 15 CPU minutes)
iip3: deps
	$(SIGNOFF) sim $(CONFIG) iip3 --corner tt --samples 0 --at fc=$(CARRIER)

# the master clock's requirement (the design review, L2): the mixer at typical, 400 MHz, with a duty
# error and a CKP/CKN pin skew in both directions, one run folder each (make -j4 clock_limits:
# about 20 CPU minutes a run)
CLOCK_CASES := duty_0.505 duty_0.495 tskew_3p tskew_-3p
clock_limits: $(addprefix clock_,$(CLOCK_CASES))
clock_%: deps
	$(SIGNOFF) sim $(CONFIG) mixer --corner tt --samples 0 -j 1 --at fc=400e6 \
		--at $(subst _,=,$*) --out build/signoff/clock_$*
