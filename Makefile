# apus-sampler: the project's targets. `make mixer` is the main job, `make test` the tests.
PY      ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/apus.toml
CORNERS := tt ss_hot ss_cold ff_cold
FC      ?= 400e6

.PHONY: deps test mixer spectrum rfa_block rfa_loop startup pgen_timing pgen_reset review signoff iip3 seq_rtl seq_flow

# Python packages that measure/, model/ and the tests import (pinned in requirements.txt)
deps:
	$(PY) -m pip install --no-cache-dir -q -r requirements.txt

# the tests of the measurement code and the model
test: deps
	$(PY) -m pytest -q tests

# the main job: the whole circuit at typical, fc = $(FC), its figures and a PNG of the spectrum
mixer: deps
	$(SIGNOFF) sim $(CONFIG) mixer --corner tt --at fc=$(FC)
	$(PY) -m measure.plot_spectrum build/signoff/apus.sim.mixer/spec/mixer/tt_fc_*/mixer.raw \
		--out build/mixer_spectrum_tt.png

# block benches of the design review, each at every corner
rfa_block rfa_loop startup pgen_reset: deps
	for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) $@ --corner $$c || exit 1; done

pgen_timing: deps
	for c in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) $@ --corner $$c --at fc=$(FC) || exit 1; done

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
	$(SIGNOFF) sim $(CONFIG) iip3 --corner tt --at fc=$(FC)
