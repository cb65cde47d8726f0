# auralidar-pickup

LEAVES  := bias tia_core tia_amp cmp seq dly qdrv rdrv rnet
BENCHES := rin loop step cycle train startup rate rnet_settle cmp_sweep vrst model
BLOCK_BENCHES := cmp_block seq_block hvdrv
CORNERS := tt ss_hot ss_cold ff_cold
CONFIG  := signoff/pickup.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))
LAYOUTS := tia_core tia_amp rnet
GDS     := $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUTS)))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
OSDI    := build/model/pickup.osdi

BENCH ?= cycle
CORNER ?= tt
PLOT_RUN ?= build/signoff/pickup
PLOT_NAME ?= the runs of commit $(shell git rev-parse --short HEAD) on $(shell date +%Y-%m-%d)

.PHONY: all netlist layout model sim block main test signoff crossings records plots tools clean

all: netlist layout model

tools:
	@for tool in xschem ngspice magic openvaf signoff tclsh; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool not found on PATH" >&2; exit 1; }; \
	done
	@test -f "$(XSCHEMRC)" || { echo "error: no xschemrc under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }

netlist: tools $(NETLISTS)

# xschem needs its user folder, and an in-memory undo buffer so parallel runs do not collide
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@grep -q '^\.subckt $*\b' $@ || { echo "error: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

# Magic draws each leaf from its script; marks.py adds the resistor layers that Magic does not write
layout: tools $(GDS)

build/layout/%.gds: layout/%.tcl layout/marks.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log >&2; exit 1; }
	@test -s $@ || { echo "error: $< wrote no $@" >&2; tail -20 build/layout/$*.log >&2; exit 1; }
	$(PYTHON_EXE) layout/marks.py $@

# the channel model, for the model bench and the records
model: $(OSDI)

$(OSDI): models/pickup.va
	@mkdir -p build/model
	openvaf $< -o $@

sim: netlist layout model
	@echo " $(BENCHES) " | grep -q " $(BENCH) " || { echo "error: unknown bench '$(BENCH)' (one of: $(BENCHES))" >&2; exit 1; }
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "error: unknown corner '$(CORNER)' (one of: $(CORNERS))" >&2; exit 1; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

block: netlist
	@echo " $(BLOCK_BENCHES) " | grep -q " $(BENCH) " || { echo "error: unknown block bench '$(BENCH)' (one of: $(BLOCK_BENCHES))" >&2; exit 1; }
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "error: unknown corner '$(CORNER)' (one of: $(CORNERS))" >&2; exit 1; }
	signoff sim benches/design.toml $(BENCH) --corner $(CORNER)

main: netlist
	signoff sim benches/design.toml cycle --corner tt
	@grep -E '^(dead_time_ns|restore_error_mv|static_power_mw|errors) =' build/signoff/design.sim.cycle/spec/cycle/tt/post.log

test: netlist
	tclsh tests/run.tcl

signoff: netlist layout model
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/corners.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# outside CI: each block's shortest bench at the crossings, into doc/crossings.rst, missed rows too
CROSSINGS := ss_cold_high,ff_hot_low,ff_hot_high,tt_hot,ss_cold_fast_passives,ff_cold_slow_passives
CROSSING_BENCHES := rin loop cmp_sweep rnet_settle vrst seq_block hvdrv cycle

crossings: netlist layout
	-signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 5 --out build/crossings
	tclsh scripts/crossings.tcl build/crossings doc/crossings.rst "the run of commit $$(git rev-parse --short HEAD) on $$(date +%Y-%m-%d)"

# outside CI: the model's records at the four corners, into doc/records.md, and the datasheet plots
records: netlist layout model
	signoff sim $(CONFIG) model step --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4 --out build/records/run
	tclsh scripts/records.tcl build/records/run doc/records.md "the run of commit $$(git rev-parse --short HEAD) on $$(date +%Y-%m-%d)"

plots:
	tclsh scripts/plots.tcl $(PLOT_RUN) build/records "$(PLOT_NAME)"

clean:
	rm -rf build
