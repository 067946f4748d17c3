# sg13cells: `make` builds every cell and runs signoff on each configuration; `make test` is what CI runs.
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/uwb_pg.toml signoff/uwb_pg_allowance.toml signoff/uwb_pg_sizes.toml

# Runs a stage and prints `stage NAME: N s` on stderr, whatever its status
STAGE := scripts/stage

RING_CELLS := uwb_pg nmos_ptap_ring pmos_ntap_ring inv_2l_ptap_ring pair_id_w1_nf4 pair_id_w2_nf8 pair_cc_w1_nf4 pair_cc_w2_nf8 pair_id_pmos_w1_nf4 pair_cc_pmos_w1_nf4 mirror_nmos_x1 mirror_pmos_x1x2

.PHONY: all venv gds png doc-png ring-check signoff test pytest clean netlist sizing settling crossings mc400 extract wires
.PHONY: results allowance-probes step-trials stage-faults pre-layout allowance calibrate drivers sizes

all: gds signoff

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $(PY)

venv: $(PY)

# Every showcase cell's GDS (build/gds) and schematic netlist (build/netlists), and uwb_pg's layout and netlist
# from designs/uwb_pg.toml, the netlist for [[rebuilt]] to hold against netlists/uwb_pg.spice. Then the trim code
# of each uwb_pg configuration from the design file's [trim] (build/trim), and the size cases of
# tests/cases/sizes as uwb_pg_CASE (build/size_cases), which signoff/uwb_pg_sizes.toml judges.
gds: $(PY)
	$(STAGE) gds $(SHELL) -c '$(PY) -m sg13cells build --out build && $(PY) -m sg13cells.blocks.uwb_pg --gds build/gds/uwb_pg.gds --netlist build/blocks/uwb_pg.spice && $(PY) -m sg13cells.sizing.trim_codes --out build/trim && $(PY) -m sg13cells.sizing.size_cases --build build/size_cases'

# A PNG of each built cell with the kit's layer view and a scale bar, at the cell's aspect ratio (build/png)
png: gds
	$(PY) scripts/png.py build/gds/*.gds --out build/png

# uwb_pg's picture for its doc with its parts labelled (doc/uwb_pg_layout.png), and the hash of the layout it
# shows (doc/uwb_pg_layout.sha256), which pytest holds against the layout the sources draw
DOC_PNG_RUN = make doc-png on the sources of $(shell git describe --always --dirty), $(shell date -u +%F)
doc-png: gds
	$(PY) scripts/doc_png.py build/gds/uwb_pg.gds --png doc/uwb_pg_layout.png --hash doc/uwb_pg_layout.sha256 \
		--run "$(DOC_PNG_RUN)"

# The library's own guard-ring continuity check on every ringed showcase cell and on uwb_pg.
ring-check: gds
	$(STAGE) ring-check $(PY) -m sg13cells.checks.ring $(RING_CELLS:%=build/gds/%.gds)

# signoff run for each configuration, timed one by one; its verdict is the last line of each run.
signoff: gds allowance
	@status=0; for c in $(CONFIGS); do $(STAGE) "signoff $$(basename $$c .toml)" signoff run $$c || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# uwb_pg's schematic netlist from designs/uwb_pg.toml
netlist: $(PY)
	$(PY) -m sg13cells.blocks.uwb_pg --netlist

# Size C_d, C_o and the delay stage, write them into designs/uwb_pg.toml and the tables of doc/sizing.md,
# then the netlist. About 90 ngspice runs; WORKERS of them at a time. LAYOUT_RATIO is the extracted tt fpeak
# over the schematic's from the last extracted run; the schematic is aimed at the band's centre over it.
# Its default is round 0's ratio, which aimed the committed design, so the target rebuilds that design.
WORKERS ?= 4
LAYOUT_RATIO ?= 1.116
sizing: $(PY)
	$(PY) -m sg13cells.sizing.differentiator --write --doc doc/sizing.md
	$(PY) -m sg13cells.sizing.delay --workers $(WORKERS) --layout-ratio $(LAYOUT_RATIO) --write --doc doc/sizing.md
	$(PY) -m sg13cells.blocks.uwb_pg --netlist

# Round 2's changes to the shaping gates and devices (sg13cells/sizing/drivers.py), each on the schematic at tt and
# ss_bcs_hot with the trim at DRIVERS_CODE, into doc/sizing.md (Drivers). The default is the extracted netlist's
# code before round 2, 24, at which its vpp missed at ss_bcs_hot. 20 ngspice runs, WORKERS at a time.
DRIVERS_CODE ?= 24
DRIVERS_RUN = make drivers on the sources of $(shell git describe --always --dirty), $(shell date -u +%F), schematic netlist, trim code $(DRIVERS_CODE)
drivers: $(PY)
	$(PY) -m sg13cells.sizing.drivers --code $(DRIVERS_CODE) --workers $(WORKERS) --doc doc/sizing.md --run "$(DRIVERS_RUN)"

# X's change a period over 16 settling periods at every corner, sample and supply of the benches on the
# extracted layout, and the least settling count that keeps each run's drift within 1 mV, into doc/uwb_pg.md.
# 61 ngspice runs.
SETTLE_RUNS := build/signoff/uwb_pg.sim.pulse/spec/pulse/*/pulse.raw build/signoff/uwb_pg.sim.pulse_short/spec/pulse_short/*/pulse_short.raw
SETTLE_RUN = make settling on the sources of $(shell git describe --always --dirty), $(shell date -u +%F), $(shell signoff --version), on the extracted layout: 7 corners, 40 samples at tt and the supply row's 14 runs, 16 settling periods each
settling: gds
	signoff sim signoff/uwb_pg.toml pulse --at settle=16
	signoff sim signoff/uwb_pg.toml pulse_short --samples 40 --at settle=16
	$(PY) -m sg13cells.sizing.settling $(SETTLE_RUNS) --doc doc/uwb_pg.md --run "$(SETTLE_RUN)"

# pulse_short and hold at the four crossings of the corners on the extracted layout, judged against every
# row they print, into doc/uwb_pg.md. 8 ngspice runs, WORKERS at a time.
crossings: extract
	$(PY) -m sg13cells.sizing.crossings --workers $(WORKERS) --netlist build/extracted/uwb_pg.spice --doc doc/uwb_pg.md

# pulse_short over 400 fixed-seed mismatch samples at tt (and the bench's 14-run supply row) on the extracted
# layout, then the fpeak histogram (doc/mc400_fpeak.png) and the spread of each figure into doc/uwb_pg.md.
# Not part of CI: 414 ngspice runs.
MC_SAMPLES := 400
MC_RUN = make mc400 on the sources of $(shell git describe --always --dirty), $(shell date -u +%F), $(shell signoff --version), extracted layout
mc400: gds
	signoff sim signoff/uwb_pg.toml pulse_short --samples $(MC_SAMPLES)
	$(PY) -m sg13cells.measure.mc build/signoff/uwb_pg.sim.pulse_short --samples $(MC_SAMPLES) \
		--png doc/mc400_fpeak.png --doc doc/uwb_pg.md --run "$(MC_RUN)"

# uwb_pg extracted with wire resistance into build/extracted/uwb_pg.spice
extract: gds
	signoff extract signoff/uwb_pg.toml uwb_pg

# The wire resistance of X, OUT and LD on that extraction
wires: extract
	$(PY) -m sg13cells.measure.wires build/extracted/uwb_pg.spice

# The extraction with pre_layout=1 on every MOS, the netlist of signoff/uwb_pg_allowance.toml
allowance: extract
	$(PY) -m sg13cells.sizing.allowance_netlist build/extracted/uwb_pg.spice build/extracted/uwb_pg_allowance.spice

# The trim code of the extracted and the allowance netlist: pulse at tt over every code, and at ss_wcs_hot and
# ff_bcs_cold at the chosen code until the choice holds, then hold at ff_bcs_hot over every code on the extracted
# netlist, into designs/uwb_pg.toml ([trim]) and doc/uwb_pg.md, then the code files again. One signoff sim at a
# time on every core: two sweeps of 32 runs, the two corners in each round (3 rounds at most a netlist) and 32
# held-clock runs. Not part of CI.
calibrate: gds allowance
	$(PY) -m sg13cells.sizing.calibrate --write --doc doc/uwb_pg.md
	$(PY) -m sg13cells.sizing.trim_codes --out build/trim

# The corner table and figures of the last `signoff run` of each uwb_pg configuration (make signoff), read from
# build/signoff/NAME, into doc/uwb_pg.md (Results on the extracted layout, Results on the allowance netlist).
# It runs nothing itself, so each run line takes its date from the run's report.json.
RESULTS_RUN = signoff run signoff/$(1).toml on the sources of $(shell git describe --always --dirty), $(shell date -u -r build/signoff/$(1)/report.json +%F 2>/dev/null), $(shell signoff --version)
results: $(PY)
	$(PY) -m sg13cells.measure.results build/signoff/uwb_pg --doc doc/uwb_pg.md --run "$(call RESULTS_RUN,uwb_pg)"
	$(PY) -m sg13cells.measure.results build/signoff/uwb_pg_allowance --config signoff/uwb_pg_allowance.toml \
		--doc doc/uwb_pg.md --run "$(call RESULTS_RUN,uwb_pg_allowance)"

# The kit's pre_layout allowance on one device, one delay stage into the one- and four-finger tap buffers, the
# schematic at tt with each buffer and with the layout's gate junctions, and the extracted gate capacitance,
# into doc/uwb_pg.md (Schematic against layout). 5 ngspice runs, WORKERS of the 3 block runs at a time.
allowance-probes: gds
	$(PY) -m sg13cells.sizing.allowance --workers $(WORKERS) --doc doc/uwb_pg.md

# The pulse testbench at tt on the extracted layout with other maximum steps, error control and the KLU
# solver, and the schematic deck as written, each ngspice run timed on core STEP_CORE alone, into the
# README's Measured times. 2 signoff sim runs and 6 ngspice runs, one after another.
# STEP_NOTE says what else ran on the machine.
STEP_CORE ?= 3
STEP_NOTE ?=
step-trials: gds
	$(PY) -m sg13cells.sizing.steps --core $(STEP_CORE) --note "$(STEP_NOTE)" --doc README.md

# Each unit of the delay line at twice its length in turn, by the planted fault's patch with its index moved,
# in copies of the sources under build/stage_faults: drc and lvs of each copy's layout, then pulse at the
# 7 corners on its extracted layout, judged against the locked rows, into doc/uwb_pg.md. 7 copies of 7 ngspice
# runs, each signoff command on WORKERS cores; not part of CI.
STAGE_FAULTS_RUN = make stage-faults on the sources of $(shell git describe --always --dirty), $(shell date -u +%F), $(shell signoff --version)
stage-faults: $(PY)
	$(PY) -m sg13cells.sizing.stage_faults --workers $(WORKERS) --doc doc/uwb_pg.md --run "$(STAGE_FAULTS_RUN)"

# The pulse decks that signoff sim writes for the schematic at tt and the extracted layout at tt and
# ss_wcs_hot, rerun with every device's pre_layout at 0 and at 1, into doc/uwb_pg.md (build/pre_layout).
# 2 signoff sim commands of 3 ngspice runs, then 6 ngspice runs, WORKERS at a time.
PRE_LAYOUT_RUN = make pre-layout on the sources of $(shell git describe --always --dirty), $(shell date -u +%F), $(shell signoff --version)
pre-layout: gds
	$(PY) -m sg13cells.sizing.pre_layout --workers $(WORKERS) --doc doc/uwb_pg.md --run "$(PRE_LAYOUT_RUN)"

# Each size of designs/uwb_pg.toml changed alone in a copy of the design file under build/sizes: widths at 0.8 and
# 1.2 times, lengths at 0.15 and 0.2 um, fingers and trim bits one fewer and one more, MIM units two fewer and two
# more. Each case's layout and netlist are judged by drc and lvs of a configuration of its own, into doc/uwb_pg.md.
# About 70 cases, SIZES_WORKERS at a time on one core each.
SIZES_WORKERS ?= 3
SIZES_RUN = make sizes on the sources of $(shell git describe --always --dirty), $(shell date -u +%F), $(shell signoff --version)
sizes: $(PY)
	$(PY) -m sg13cells.sizing.sizes --workers $(SIZES_WORKERS) --doc doc/uwb_pg.md --run "$(SIZES_RUN)"

pytest: $(PY)
	$(STAGE) pytest $(PY) -m pytest -q

test: pytest ring-check signoff

clean:
	rm -rf build
