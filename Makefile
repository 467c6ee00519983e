PYTHON ?= python3
SIGNOFF ?= signoff
STAMP := build/.python-packages
REVIEW_BENCHES := dr1_demux_samplers dr2_demux_pair dr34_pi_phases dr5_pi_steps
CORES ?= 2
LANE_SLOW := build/plots/spec/lane_long/slow

.PHONY: all deps layout layout-png flow flow-png tables lane lane-short model logic test rtl-lint rtl-synth rtl-reset signoff review review-corners crossed plots clean

all: test

deps: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

tables:
	$(PYTHON) sizing/tables.py

# The AFE's layout is generated, never committed; signoff/afe.toml and signoff/lane.toml read it
layout: deps
	$(PYTHON) layout/afe.py build/gds/afe.gds

layout-png: layout
	$${PYTHON_EXE:-python3} layout/render.py build/gds/afe.gds doc/afe_layout.png 1400 420

# The logic through the stock OpenROAD flow, as the flow bench runs it
flow:
	bash flow/run.sh build/flow

flow-png: flow
	$${PYTHON_EXE:-python3} layout/render.py build/flow/results/ihp-sg13g2/gustrel_logic/base/6_final.gds doc/logic_layout.png 420 420

lane: layout
	$(SIGNOFF) sim signoff/lane.toml lane_long --corner tt

lane-short: layout
	$(SIGNOFF) sim signoff/lane.toml lane_short --corner tt

model: layout
	$(SIGNOFF) sim signoff/lane.toml model --corner tt

logic: deps
	$(SIGNOFF) sim signoff/lane.toml logic

test: deps
	$(PYTHON) -m pytest -q tests

rtl-lint:
	$(PYTHON) rtl/checks.py lint

rtl-synth:
	TMPDIR=/tmp $(PYTHON) rtl/checks.py synth

rtl-reset:
	$(PYTHON) rtl/checks.py reset

signoff: layout
	$(SIGNOFF) run signoff/afe.toml
	$(SIGNOFF) run signoff/lane.toml

review: layout
	$(SIGNOFF) sim signoff/lane.toml $(REVIEW_BENCHES) --corner tt -j 2 --out build/review

review-corners: layout
	$(SIGNOFF) sim signoff/lane.toml $(REVIEW_BENCHES) --corner slow,fast -j 2 --out build/review-corners

crossed: deps
	$(SIGNOFF) run -j $(CORES) sweeps/crossed.toml

plots: deps $(LANE_SLOW)/lane.txt
	$(PYTHON) -m gustrel.channel plot doc/channel_loss.png
	$(PYTHON) doc/plots.py eye $(LANE_SLOW) doc/eye_long_slow.png "Long channel, slow corner, transistor lane with the extracted AFE"
	$(PYTHON) doc/plots.py margin $(LANE_SLOW) doc/margin_scan_long_slow.png "Long channel, slow corner, model"
	$(PYTHON) doc/plots.py training $(LANE_SLOW) doc/training_long_slow.png "Training, logic in Icarus on the model, long channel, slow corner"

# The slow run takes 30 to 45 minutes on one core, so it is kept. Remove build/plots to redo it.
$(LANE_SLOW)/lane.txt:
	$(MAKE) layout
	$(SIGNOFF) sim signoff/lane.toml lane_long --corner slow --out build/plots

clean:
	rm -rf build
