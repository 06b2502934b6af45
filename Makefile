CONFIG := signoff/umbra_drive.toml
SIGNOFF := signoff
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE := signoff/umbra_core.toml
PYTHON_EXE ?= python3
LEAVES := umbra_core umbra_trip umbra_rnet umbra_pd umbra_ldo
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BENCHES := ac_ol stb ac_cl latch psrr wake ldo ldo_stb typ noise
MODEL_PARAMS := model/umbra_drive_model.tt.params

.PHONY: all netlist seq typ corners mc wake crossings long-crossings cx-sweep model flow layout layout-png lvs pex datasheet datasheet-benches plots test clean

all: netlist seq layout

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@

FLOW_RUN := build/flow/results/sky130hd/umbra_seq/base
FLOW_INPUTS := build/seq/umbra_seq.v $(wildcard flow/*)

# the routed sequencer, with its clock tree and wiring
seq: build/seq/umbra_seq.spice

build/seq/umbra_seq.v: rtl/umbra_seq.sv scripts/synth_seq.tcl
	TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl

build/seq/umbra_seq.spice: $(FLOW_RUN)/6_final.odb scripts/seq_cdl.tcl
	openroad -no_init -exit scripts/seq_cdl.tcl

# the stock OpenROAD flow from the synthesised netlist, always from a clean
# folder, because ORFS does not track its own configuration
flow: $(FLOW_RUN)/6_final.odb

$(FLOW_RUN)/6_final.odb: $(FLOW_INPUTS)
	rm -rf build/flow
	@mkdir -p build/flow
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk finish >build/flow/make.log 2>&1 || { tail -30 build/flow/make.log; exit 1; }
	@sed -n '/^Log /,/^Total /p' build/flow/make.log
	@test -s $@

# the whole macro at typical
typ: all
	$(SIGNOFF) sim $(CONFIG) typ --corner tt

# every bench at every corner, then the mismatch draws
corners: all
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --samples 0

mc: all
	$(SIGNOFF) sim $(CONFIG) ac_ol latch psrr

wake: all
	$(SIGNOFF) sim $(CONFIG) wake

# short benches over the grid of process, supply and temperature, written to
# doc/crossings.rst after a failed run too, so that the page shows the rows missed
CROSSINGS_RUN = ``signoff run signoff/umbra_crossings.toml`` by ``make crossings`` at commit $(shell git describe --always --dirty)

crossings: all
	$(SIGNOFF) run signoff/umbra_crossings.toml; status=$$?; tclsh scripts/crossings_table.tcl -run '$(CROSSINGS_RUN)' && exit $$status
	$(SIGNOFF) run $(DATASHEET)

# the long benches at the skewed corners, added to doc/crossings.rst. Each run of wake or typ
# takes about 8 to 10 minutes on one core, so the LONG_ variables can narrow the grid
LONG_BENCHES ?= wake typ psrr noise
LONG_CORNERS ?= fs,sf
LONG_TEMPS ?= -40,85
LONG_VDDS ?= 1.62,1.98
LONG_JOBS ?= 8
LONG_OUT := build/signoff/umbra_long
LONG_SIM = $(SIGNOFF) sim signoff/umbra_crossings.toml $(LONG_BENCHES) --corner $(LONG_CORNERS) --at temp=$(LONG_TEMPS) --at vdd=$(LONG_VDDS) --samples 0 -j $(LONG_JOBS) --out $(LONG_OUT)
LONG_RUN = ``$(LONG_SIM)`` by ``make long-crossings`` at commit $(shell git describe --always --dirty)

long-crossings: all
	$(LONG_SIM)
	tclsh scripts/crossings_table.tcl -long -out $(LONG_OUT) -benches '$(LONG_BENCHES)' -run '$(LONG_RUN)'

# neutralization capacitors on the extracted core, recorded in doc/cx_sweep.rst
cx-sweep:
	tclsh scripts/cx_sweep.tcl

# the core drawn by script from its device table, then judged by signoff
layout:
	@mkdir -p build/layout
	rm -f build/layout/umbra_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/umbra_core_layout.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s build/layout/umbra_core.gds || { tail -20 build/layout/magic.log; exit 1; }

layout-png: layout
	$(PYTHON_EXE) scripts/umbra_core_png.py build/layout/umbra_core.gds doc/umbra_core_layout.png

lvs: layout build/xschem/umbra_core.spice
	$(SIGNOFF) run $(CORE) --only lvs

pex: layout build/xschem/umbra_core.spice
	$(SIGNOFF) run $(CORE) --only pex

# the model fitted and checked at every corner, then the typical set that the logic bench reads
model: all
	$(SIGNOFF) sim $(CONFIG) model
	cp build/model/tt/umbra_drive_model.params $(MODEL_PARAMS)

# the datasheet's benches, tables and plots. The characteristics and the wake curve come from the
# whole sign-off run in DRIVE_SPEC, which DRIVE_RUN names, because a wake run takes about 25 minutes a corner
DATASHEET := signoff/umbra_datasheet.toml
DRIVE_SPEC ?= build/signoff/umbra_drive/spec
WAKE_DAT ?= $(DRIVE_SPEC)/wake/tt/wake.dat
DATASHEET_RUN = the run of ``signoff run $(DATASHEET)`` by ``make datasheet`` at commit $(shell git describe --always --dirty)

datasheet:
	@test -n "$(DRIVE_RUN)" || { echo "make datasheet: DRIVE_RUN must name the run in $(DRIVE_SPEC)"; exit 1; }
	$(MAKE) datasheet-benches
	tclsh scripts/datasheet_table.tcl $(DRIVE_SPEC)/values.csv '$(DRIVE_RUN)'
	tclsh scripts/datasheet_table.tcl build/signoff/umbra_datasheet/spec/values.csv '$(DATASHEET_RUN)' $(DATASHEET) doc/datasheet_benches.rst
	$(MAKE) plots

datasheet-benches: all
	$(SIGNOFF) run -j 2 $(DATASHEET)

plots:
	command -v gnuplot >/dev/null || apt-get install -y --no-install-recommends gnuplot-nox
	tclsh scripts/datasheet_plots.tcl -wake $(WAKE_DAT) -values $(DRIVE_SPEC)/values.csv

test: all
	tclsh scripts/check_generated.tcl
	tclsh tests/run_seq_tests.tcl
	tclsh tests/run_measure_tests.tcl
	tclsh tests/run_fit_tests.tcl
	@# The main configuration's wake runs are the longest chain, and start only after its
	@# draws, so it runs at full priority. The other three fill the cores that it leaves idle,
	@# on few jobs, because every run beside a wake run slows it
	@mkdir -p build
	nice -n 19 $(SIGNOFF) run -j 2 $(CORE) >build/core.log 2>&1 & core=$$!; \
	nice -n 19 $(SIGNOFF) run -j 4 signoff/umbra_crossings.toml >build/crossings.log 2>&1 & grid=$$!; \
	nice -n 19 $(SIGNOFF) run -j 2 $(DATASHEET) >build/datasheet.log 2>&1 & sheet=$$!; \
	$(SIGNOFF) run $(CONFIG); main=$$?; \
	wait $$core; core=$$?; wait $$grid; grid=$$?; wait $$sheet; sheet=$$?; \
	cat build/core.log build/crossings.log build/datasheet.log; \
	echo "open items, signoff/pending:"; grep -v '^#' signoff/pending; \
	test $$main -eq 0 -a $$core -eq 0 -a $$grid -eq 0 -a $$sheet -eq 0

clean:
	rm -rf build
