PYTHON ?= python3
BENCH ?= walk
CORNER ?= tt
SAMPLES ?=
VLNGGEN := $(shell dirname $$(which ngspice))/../share/ngspice/scripts/vlnggen

TRIM_SOURCES := rtl/auccfd_trim.sv rtl/auccfd_trim_cosim.sv
TRIM_LIBRARY := build/trim/auccfd_trim.so

.PHONY: all deps rtl model lint layout plot test signoff function sim crossed mismatch clean walkcurve yield300 results datasheet-plots noise-table

all: rtl model

# PYTHON PACKAGES
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# TRIM LOGIC FOR D_COSIM
# vlnggen names its library after the first .v file; with .sv sources it writes ".so"
$(TRIM_LIBRARY): $(TRIM_SOURCES)
	rm -rf build/trim && mkdir -p build/trim
	cd build/trim && ngspice -b $(VLNGGEN) -- --top-module auccfd_trim_cosim \
		$(addprefix $(CURDIR)/,$(TRIM_SOURCES)) > vlnggen.log 2>&1
	test -f build/trim/.so || (tail -20 build/trim/vlnggen.log; exit 1)
	mv build/trim/.so $@

# the model's yield search decides on eight strobes a bit
TRIM8_LIBRARY := build/trim8/auccfd_trim.so

$(TRIM8_LIBRARY): $(TRIM_SOURCES)
	rm -rf build/trim8 && mkdir -p build/trim8
	cd build/trim8 && ngspice -b $(VLNGGEN) -- --top-module auccfd_trim_cosim -GK=8 \
		$(addprefix $(CURDIR)/,$(TRIM_SOURCES)) > vlnggen.log 2>&1
	test -f build/trim8/.so || (tail -20 build/trim8/vlnggen.log; exit 1)
	mv build/trim8/.so $@

rtl: $(TRIM_LIBRARY) $(TRIM8_LIBRARY)

# BEHAVIOURAL MODEL
MODEL_LIBRARY := build/model/auccfd_pixel.osdi

$(MODEL_LIBRARY): models/auccfd_pixel.va
	mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || (cat build/model/openvaf.log; exit 1)

model: $(MODEL_LIBRARY)

# MODEL RECORDS
# Longer runs of the fitted model, committed under doc/results with the commit that made them.
walkcurve:
	signoff sim signoff/auccfd.toml model --corner tt --out build/signoff/walkcurve
	$(PYTHON) -m auccfd_measure.walkcurve build/signoff/walkcurve/spec/model/tt doc/results/model_walk_tt.csv

# preamplifier noise at pa by device, from an enc run at CORNER
noise-table:
	signoff sim signoff/auccfd.toml enc --corner $(CORNER) --out build/noise/$(CORNER)
	$(PYTHON) -m auccfd_measure.noise_table build/noise/$(CORNER) $(CORNER)

# the transistor figures that the datasheet plots take from a sign-off run (RUN=its folder)
RUN ?= build/signoff/auccfd
results:
	$(PYTHON) -m auccfd_measure.ci_record $(RUN) doc/results

datasheet-plots:
	$(PYTHON) -m auccfd_measure.datasheet_plots

yield300:
	signoff sim signoff/auccfd.toml yield --corner tt --samples 300 --out build/signoff/yield300
	$(PYTHON) -m auccfd_measure.yieldrecord build/signoff/yield300/spec/yield doc/results/yield_tt_300.csv

# CORE LAYOUT
# Magic writes rppd without EXTBlock, so each GDS gets it from a script afterwards.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_CELLS := auccfd_cfd auccfd_postamp auccfd_zcd
LAYOUT_GDS := $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py
	mkdir -p build/layout && rm -f $@
	cd build/layout && LAYOUT_DIR=$(CURDIR)/build/layout magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/$< > $*.log 2>&1 || (tail -20 $*.log; exit 1)
	test -f $@ || (tail -20 build/layout/$*.log; exit 1)
	$(KLAYOUT_PYTHON) layout/extblock.py $@

layout: $(LAYOUT_GDS)

doc/core-layout.png: $(LAYOUT_GDS) layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py build/layout $@

plot: doc/core-layout.png

lint:
	verilator --lint-only -Wall --top-module auccfd_trim_cosim $(TRIM_SOURCES)

# TESTS AND SIGN-OFF
test: deps rtl model lint layout
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

signoff: deps rtl layout
	signoff run signoff/auccfd.toml

function: deps rtl
	signoff sim signoff/auccfd.toml function --corner tt

sim: deps rtl
	signoff sim signoff/auccfd.toml $(BENCH) --corner $(CORNER) $(if $(SAMPLES),--samples $(SAMPLES))

# TRIM LOGIC BENCH AND RESET TEST
# The same command as the logic bench of signoff/auccfd.toml, failing here on any failure
# or unknown bit as well.
.PHONY: logic

logic:
	$(PYTHON) -m auccfd_measure.logic --strict

# CROSSED CORNERS
# Outside CI. The table is written to doc/ whatever the verdict, so failures are recorded too.
# JOBS=N limits the cores.
crossed: deps rtl layout
	mkdir -p build
	signoff run corners/crossed.toml $(if $(JOBS),-j $(JOBS)) > build/crossed.log 2>&1; echo "exit $$?" >> build/crossed.log
	$(PYTHON) -m auccfd_measure.record build/signoff/crossed/spec/table.md build/crossed.log \
		"make crossed" > doc/crossed-corners.md

# WALK OVER MISMATCH
# Outside CI: the whole pixel's walk over 24 samples at each corner. The table is written to
# doc/ whatever the verdict, so failures are recorded too. JOBS=N limits the cores.
mismatch: deps rtl layout
	mkdir -p build
	signoff run corners/mismatch.toml $(if $(JOBS),-j $(JOBS)) > build/mismatch.log 2>&1; echo "exit $$?" >> build/mismatch.log
	$(PYTHON) -m auccfd_measure.record build/signoff/mismatch/spec/table.md build/mismatch.log \
		"make mismatch" > doc/mismatch-walk.md
	printf '\nEach sample of the run:\n\n' >> doc/mismatch-walk.md
	$(PYTHON) -m auccfd_measure.samplerecord build/signoff/mismatch/spec/walk walk_ps hit_2fc_ns \
		chain_delay_2fc_ns arm_lead_2fc_ns trim_code >> doc/mismatch-walk.md

# TRIM LOGIC FLOW
# The stock OpenROAD flow in build/flow, which prints the slack, violations and derate
.PHONY: flow
flow:
	flow/run.sh

clean:
	rm -rf build
