CELLS := krill_core krill_startup krill_bank krill_ota
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
JOBS ?= $(shell nproc)
PYTHON_EXE ?= /opt/eda/bin/python3

export PDK := ihp-sg13g2
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'

.PHONY: all netlist layout pictures schematics plots drift symbols model model-params test test-measure test-abstract signoff crossings \
	mismatch trim-sweep logic flow clean

# krill.toml names the drawn blocks' GDS, so the whole circuit at typical needs the layouts too.
all: netlist layout
	signoff sim signoff/krill.toml top --corner tt -j $(JOBS)

netlist: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist itself is checked.
build/netlist/%.spice: xschem/%.sch xschemrc
	@mkdir -p build/netlist $${HOME:-/tmp}/.xschem
	$(XSCHEM) -o build/netlist $< > build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@if grep -qi "error\|not found" build/netlist/$*.log; then cat build/netlist/$*.log; exit 1; fi
	@grep -q '^\*\*\.subckt $* ' $@ || (echo "$@: no subcircuit $*"; exit 1)

# The drawn blocks are written from the kit's PCells into build/gds, never committed. The macro is
# built from their GDS, and Magic writes its LEF abstract with the pin directions of the Verilog port
# view. Magic exits 0 on most errors, on a GDS it cannot read it still writes an empty macro, and a
# class it did not take is simply left out of the LEF, so its log and the LEF's pins are checked.
# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and
# deletes them once loaded, so layout runs at the same time (signoff's planted faults, other checkouts)
# broke each other. Each run gets a temporary folder of its own.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) layout/draw.py --out build/gds \
		&& TMPDIR=$$tmp $(PYTHON_EXE) layout/macro.py --out build/gds; status=$$?; rm -rf $$tmp; exit $$status
	@mkdir -p build/lef
	@rm -f build/lef/krill_bias.lef
	LEF_CELL=krill_bias LEF_GDS=build/gds/krill_bias.gds LEF_OUT=build/lef/krill_bias.lef \
		LEF_PORTS=model/krill_bias_blackbox.v \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null > build/lef/krill_bias.log 2>&1 \
		|| (cat build/lef/krill_bias.log; exit 1)
	@! grep -i "error\|cannot\|couldn't" build/lef/krill_bias.log
	@grep -q '^  PIN ' build/lef/krill_bias.lef 2>/dev/null \
		|| (cat build/lef/krill_bias.log; echo "build/lef/krill_bias.lef: Magic wrote no LEF pins"; exit 1)
	@awk '/^  PIN / { pin = $$2; direction[pin] = 0; use[pin] = 0 } /^  END / { pin = "" } \
		pin != "" && /^    DIRECTION / { direction[pin] = 1 } pin != "" && /^    USE / { use[pin] = 1 } \
		END { for (pin in direction) { \
			if (!direction[pin]) { print FILENAME ": pin " pin " has no DIRECTION"; bad = 1 } \
			if (!use[pin]) { print FILENAME ": pin " pin " has no USE"; bad = 1 } } \
			exit bad }' build/lef/krill_bias.lef

pictures: layout
	$(PYTHON_EXE) layout/draw.py --out build/gds --png doc
	$(PYTHON_EXE) layout/macro.py --out build/gds --png doc

# Schematic PNGs in doc/, outside CI. xschem prints SVG without a display; rsvg-convert (Debian's
# librsvg2-bin) renders it and Pillow trims it.
schematics:
	@mkdir -p $${HOME:-/tmp}/.xschem
	python3 doc/schematics.py doc $(CELLS:%=xschem/%.sch)

# UGF over temperature at every corner, outside CI; needs matplotlib.
DRIFT_RUN := signoff sim signoff/krill.toml ota_ac --corner tt,ss_cold,ff_hot --samples 0 --at temp=-40,27,105 \
	-j $(JOBS) --out build/drift

drift: netlist layout
	$(DRIFT_RUN) > build/drift.log
	python3 doc/plots.py build/drift/spec/values.csv doc/ugf_drift.png "$(DRIFT_RUN)"

# Datasheet plots and results table from a whole CI run's build/signoff, outside CI; needs matplotlib.
RUN ?= build
COMMIT ?= $(shell git rev-parse --short HEAD)

# BEFORE, BEFORE_COMMIT and BEFORE_LABEL name an older supply-rejection run, drawn dashed beside the new one.
BEFORE ?=
plots:
	python3 doc/datasheet_plots.py $(RUN)/signoff --commit $(COMMIT) \
		$(if $(BEFORE),--before $(BEFORE) --before-commit "$(BEFORE_COMMIT)" --before-label "$(BEFORE_LABEL)")

# Symbols are made by xschem from each schematic's pins, and committed. xschem keeps an
# existing symbol's pins, so the old one is removed first.
symbols:
	for cell in $(CELLS); do rm -f xschem/$$cell.sym; xschem -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
		--command 'xschem make_symbol; exit' xschem/$$cell.sch; done

# Real-number model and its own bench, in Verilator, at each corner that has a fitted set.
MODEL_SOURCES := model/krill_bias.sv model/krill_bias_tb.sv
MODEL_CORNERS := tt,ss_cold,ff_hot
comma := ,
VERILATOR_FLAGS := --binary --timing --timescale 1ns/1ps -j 2 -Imodel --top-module krill_bias_tb

MODEL_DIR ?= build/model

$(MODEL_DIR)/krill_bias_tb: $(MODEL_SOURCES) model/krill_bias_params.svh
	@mkdir -p $(MODEL_DIR)
	verilator $(VERILATOR_FLAGS) --Mdir $(MODEL_DIR) -o krill_bias_tb $(MODEL_SOURCES) > $(MODEL_DIR)/build.log 2>&1 \
		|| (cat $(MODEL_DIR)/build.log; exit 1)

model: $(MODEL_DIR)/krill_bias_tb
	@for corner in $(subst $(comma), ,$(MODEL_CORNERS)); do \
		$(MODEL_DIR)/krill_bias_tb +krill_corner=$$corner > $(MODEL_DIR)/run_$$corner.log 2>&1; \
		cat $(MODEL_DIR)/run_$$corner.log; \
		grep -q '^model_failures = 0$$' $(MODEL_DIR)/run_$$corner.log || exit 1; \
	done

# The model's fitted sets and their planted fault, written from the model bench's runs at every corner.
# The runs' verdict is not the generator's: it reads each corner's fit, which is printed before the
# shipped model is compared, and fails where a fit is missing. The bench runs two ngspice at a time,
# so the corners run one after another.
MODEL_PARAMS_RUN := signoff sim signoff/krill.toml model --corner $(MODEL_CORNERS) -j 1 \
	--out build/model_params

model-params: netlist layout
	$(MODEL_PARAMS_RUN) > build/model_params.log 2>&1 || true
	@cat build/model_params.log
	python3 bench/model/model_params.py build/model_params/spec/model --corners $(MODEL_CORNERS) \
		--command "$(MODEL_PARAMS_RUN)"

test: netlist layout test-measure test-abstract signoff

test-measure:
	@status=0; tests/run_measure_tests || status=1; tests/run_model_tests || status=1; exit $$status

# The macro's LEF from make layout as a chip's tools read it, linked with the controller's gates.
test-abstract:
	@tests/run_abstract_test

# krill.toml holds most of the runs. Its spec check keeps every core, and its planted faults then run one
# job each, so the smaller configurations start when krill.toml has printed its spec line (or has ended)
# and run side by side on two jobs each in the cores that the faults leave idle.
SIDE_JOBS := 2
SIDE_CONFIGS := $(filter-out signoff/krill.toml %.limits.toml,$(CONFIGS))

signoff: netlist layout
	@mkdir -p build/signoff-logs
	@status=0; main_log=build/signoff-logs/krill.log; \
	signoff run signoff/krill.toml -j $(JOBS) > $$main_log 2>&1 & main=$$!; \
	while kill -0 $$main 2>/dev/null && ! grep -Eq '^[A-Z/]+ +spec ' $$main_log; do sleep 5; done; \
	sides=""; \
	for config in $(SIDE_CONFIGS); do \
		signoff run $$config -j $(SIDE_JOBS) > build/signoff-logs/$$(basename $$config .toml).log 2>&1 & \
		sides="$$sides $$!"; \
	done; \
	for side in $$sides; do wait $$side || status=1; done; \
	wait $$main || status=1; \
	for config in signoff/krill.toml $(SIDE_CONFIGS); do \
		echo; echo "== signoff run $$config"; cat build/signoff-logs/$$(basename $$config .toml).log; \
	done; exit $$status

# Crossings of the MOS and passive corners, outside CI. Failed runs are kept in the table. The headroom
# bench reads device operating points, so it runs on the schematics of krill_headroom. The trim bench sets
# its own supply and temperature, so it runs once at each crossing. It holds its code at two points at a
# time, so its runs get half the jobs.
TRIM_JOBS := $(shell echo $$(( $(JOBS) / 2 > 1 ? $(JOBS) / 2 : 1 )))
CROSSINGS := ss_wcs,ss_bcs,ff_wcs,ff_bcs,sf_wcs,sf_bcs,fs_wcs,fs_bcs
CROSSING_RUN := signoff sim bench/crossings/krill_crossings.toml ota_ac startup_enable --corner $(CROSSINGS) \
	--samples 0 --at vdd=1.08,1.32 --at temp=-40,27,105 -j $(JOBS) --out build/crossings
HEADROOM_CROSSING_RUN := signoff sim bench/crossings/krill_headroom_crossings.toml headroom --corner $(CROSSINGS) \
	--samples 0 --at temp=-40,27,105 -j $(JOBS) --out build/crossings_headroom
TRIM_CROSSING_RUN := signoff sim bench/crossings/krill_crossings.toml trim --corner $(CROSSINGS) --samples 0 \
	-j $(TRIM_JOBS) --out build/crossings_trim
CROSSING_NETLISTS := ota_ac, startup_enable and trim ran on the extracted core, start-up, bank and client OTA, and \
	headroom on their schematics.

crossings: netlist layout
	@mkdir -p build
	$(CROSSING_RUN) > build/crossings.log 2>&1 || true
	$(HEADROOM_CROSSING_RUN) > build/crossings_headroom.log 2>&1 || true
	$(TRIM_CROSSING_RUN) > build/crossings_trim.log 2>&1 || true
	python3 bench/crossings/table.py build/crossings.log build/crossings_headroom.log build/crossings_trim.log \
		--command "$(CROSSING_RUN)" --command "$(HEADROOM_CROSSING_RUN)" --command "$(TRIM_CROSSING_RUN)" \
		--netlists "$(CROSSING_NETLISTS)" --corners $(CROSSINGS) --benches ota_ac,startup_enable,headroom,trim \
		--runs 48,48,24,8 --commit $(COMMIT) > doc/crossings.md

# The client UGF under mismatch at both ends of the spread, 30 fixed-seed samples each, outside CI, untrimmed
# and with each sample trimmed on its own as a die would be. signoff's own tables of the runs are kept in
# doc/mismatch.md, failures too.
MISMATCH_LOW := signoff sim signoff/krill.toml ota_ac --corner ss_cold --at temp=-40 --samples 30 -j $(JOBS) \
	--out build/mismatch_low
MISMATCH_HIGH := signoff sim signoff/krill.toml ota_ac --corner ff_hot --at temp=105 --samples 30 -j $(JOBS) \
	--out build/mismatch_high
MISMATCH_TRIM := signoff sim bench/trim_mismatch/krill_trim_mismatch.toml trim --corner ss_cold,ff_hot --samples 30 \
	-j $(TRIM_JOBS) --out build/mismatch_trim

mismatch: netlist layout
	@mkdir -p build
	$(MISMATCH_LOW) > build/mismatch_low.log 2>&1 || true
	$(MISMATCH_HIGH) > build/mismatch_high.log 2>&1 || true
	$(MISMATCH_TRIM) > build/mismatch_trim.log 2>&1 || true
	python3 bench/mismatch_record.py --run "$(MISMATCH_LOW)" build/mismatch_low \
		--run "$(MISMATCH_HIGH)" build/mismatch_high --trim-run "$(MISMATCH_TRIM)" build/mismatch_trim \
		--commit $(COMMIT) > doc/mismatch.md

# Every trim code at tt and at ss with wcs passives, 1.08 V and 105 C, outside CI; the record and its plot
# need matplotlib.
TRIM_SWEEP_CORNERS := tt,ss_hot
TRIM_SWEEP_RUN := signoff sim bench/trim_sweep/krill_trim_sweep.toml trim_sweep --corner $(TRIM_SWEEP_CORNERS) \
	--samples 0 -j $(JOBS) --out build/trim_sweep

trim-sweep: netlist layout
	@mkdir -p build
	$(TRIM_SWEEP_RUN) > build/trim_sweep.log 2>&1 || true
	python3 bench/trim_sweep/record.py build/trim_sweep/spec/trim_sweep --corners $(TRIM_SWEEP_CORNERS) \
		--command "$(TRIM_SWEEP_RUN)" --commit $(COMMIT) --png doc/trim_sweep.png > doc/trim-sweep.md

# The controller's bench around the model with its reset test, and its place and route, in build/.
logic:
	bench/logic/logic.sh

flow:
	flow/run.sh

clean:
	rm -rf build
