PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/dogwood.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
SEQ      := build/seq/seq.sp
CORNER   ?= tt

export TMPDIR := /tmp

.PHONY: all netlists seq seq-test layout layout-png antenna pulse bench curves crossings test test-meas signoff clean model-sweep model-noise

all: netlists seq layout

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# SEQUENCER
seq: $(SEQ)

build/seq/seq_syn.v: rtl/seq.sv scripts/synth_seq.tcl
	@mkdir -p build/seq
	yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl

$(SEQ): build/seq/seq_syn.v scripts/seq_spice.tcl
	tclsh scripts/seq_spice.tcl

# the sequencer's logic benches in Icarus, and the tests of their log reader
seq-test: seq
	tclsh tests/test_seq_bench.tcl
	tclsh scripts/seq_bench.tcl build/seq_test

# LAYOUT: each drawn cell, layout/NAME.tcl, a Magic script that writes
# build/layout/NAME.gds (the core, fe_core)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/$*.log 2>&1
	@test -s $@ || { echo "no $@; see build/layout/$*.log"; exit 1; }

# Magic's antenna check of every drawn cell (scripts/antenna.tcl, the bench
# antenna), in build/antenna
antenna:
	tclsh scripts/antenna.tcl

layout-png: build/layout/fe_core.gds
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/fe_core.gds doc/fe_core_layout.png

# MAIN JOB: 10 fC at 1 nA at the typical corner, with a plot of the pulse
pulse: all
	signoff sim $(CONFIG) pulse --corner $(CORNER)
	tclsh scripts/plot_pulse.tcl build/signoff/dogwood.sim.pulse/spec/pulse/$(CORNER)/pulse.dat build/plots/pulse_$(CORNER).png

# ONE BENCH AT ONE CORNER: make bench BENCH=lin CORNER=ss_cold
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# THE DATASHEET'S CURVES, outside CI: pulse, ENC against C_det and I_DET, gain
# and INL, gain shift, wake-up, and the peaking-time modes' pulses, ENC and
# ballistic deficit, drawn into doc/curve_*.png (scripts/curves.tcl).
# CURVES=modes draws the modes' curves alone: make curves CURVES=modes
curves: all
	tclsh scripts/curves.tcl $(or $(JOBS),2) $(CURVES)

# CROSSINGS OF THE RANGES, outside CI: each block's short benches at corners
# that cross process, supply, temperature and the passives. A missed row is
# printed and recorded; a run that measured nothing fails the target. The
# tt-only rows (main_typ, iact) are printed against these corners too.
CROSSING_BENCHES := pulse stab lin enc ripple ipd
JOBS ?= $(shell nproc)

crossings: all
	@status=0; corners=$$(tclsh scripts/crossings.tcl) || exit 1; \
	for corner in $$corners; do \
	  echo "== $$corner"; \
	  signoff sim build/crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
	    --out build/crossings/$$corner >build/crossings/$$corner.log 2>&1; \
	  grep -E '^(row|[a-z]+ $$corner:)' build/crossings/$$corner.log; \
	  if grep -qE 'not measured|[Ee]rror' build/crossings/$$corner.log; then status=1; fi; \
	done; exit $$status

# SEQUENCER LAYOUT: the stock OpenROAD flow and its timing (build/flow)
.PHONY: flow test-flow flow-png
flow:
	tclsh flow/run.tcl

test-flow:
	tclsh tests/test_flow.tcl

# The routed sequencer's picture (KLayout), from the last `make flow`
flow-png:
	$(PYTHON_EXE) scripts/plot_layout.py build/flow/orfs/results/sky130hd/seq/base/6_final.gds doc/seq_layout.png 560 560

# THE MODEL'S LONG RECORD, outside CI: the model bench at tt gives the model's
# parameters, then the model runs 1 to 50 fC at 0.1, 1, 3, 10 and 30 nA and
# plots gain and INL against charge (notes/model_sweep.md)
MODEL_PAR := build/sim_model_tt/spec/model/tt/model.par

model-sweep: all
	signoff sim $(CONFIG) model --corner tt --out build/sim_model_tt
	tclsh scripts/model_sweep.tcl $(MODEL_PAR) build/model_sweep doc/model_gain_inl.png

# THE MODEL'S NOISE, outside CI: the model bench at tt, then 300 pulses a case
# (fixed seeds, two runs at once): ENC at 0.1, 1 and 10 nA against the
# channel's .noise ENC, and at 1 nA under 1, 10 and 50 fC (notes/model.md)
model-noise: all
	signoff sim $(CONFIG) model --corner tt --out build/sim_model_tt
	tclsh scripts/model_noise.tcl $(MODEL_PAR) $(dir $(MODEL_PAR))command.log build/model_noise 300

# TESTS
test: all test-meas signoff

# every Tcl test file: measurements, the model, the sequencer bench's and the flow's readers
test-meas:
	@for t in tests/test_*.tcl; do echo "== $$t"; tclsh $$t || exit 1; done

# Every configuration at once: the channel's at normal priority, the smaller ones
# (the core, the crossing) niced into the cores that its long benches leave idle.
# Each log is printed whole once its run has ended; any failure fails the target.
signoff: all
	@mkdir -p build/logs; status=0; jobs=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  if [ "$$config" = "$(CONFIG)" ]; then prio=0; else prio=10; fi; \
	  nice -n $$prio signoff run $$config >build/logs/signoff-$$name.log 2>&1 & jobs="$$jobs $$!:$$name"; \
	done; \
	for job in $$jobs; do \
	  wait $${job%%:*} || status=1; \
	  echo "== signoff run signoff/$${job#*:}.toml"; cat build/logs/signoff-$${job#*:}.log; \
	done; exit $$status

clean:
	rm -rf build
