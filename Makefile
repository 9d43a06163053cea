# Texor: make typ | corners [CORNER=name] | model | burst | netlist | test | core | layout-png | plots | crossings
# Benches run through signoff sim, one ngspice thread a run, at most nproc at once.
# signoff sim's verdict is in its output; the table fails on a missing figure.
# core: draws the core (ccii_yx, ccii_z) with layout/core.tcl, outbuf with
# layout/outbuf.tcl and fbnet with layout/fbnet.tcl into build/layout, then signs
# them off with signoff/core.toml
# (DRC, LVS, extraction, a row on each block).
# layout-png: doc/layout.png, the four drawn cells placed by layout/view.tcl.
# plots: the datasheet's curves, doc/plots/*.png (signoff/plots.toml, gnuplot), at the
# first corner of CORNER if one is given, else tt_3v3_27.
CONFIG  ?= signoff/texor.toml
CORNER  ?= tt_3v3_27,ss_3v0_m40,ss_3v0_85,ff_3v6_m40,ff_3v6_85
# model, burst and plots do not take CORNER's default of all five: CORNER as given
# on the command line, else tt_3v3_27; burst and plots take its first corner
comma       := ,
ONE_CORNER   = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),tt_3v3_27)
FIRST_CORNER = $(firstword $(subst $(comma), ,$(ONE_CORNER)))
BENCHES := ac step thd wake ramp pdown power offset swing zx gainsw zmirror bias shuntpm stress overdrive
SIM      = signoff sim $(CONFIG) -j $(shell nproc)

.PHONY: typ corners model burst seq-params seq-params-check netlist test core core-layout layout-png plots plot-tools crossings

# every bench at typical, nominal (no mismatch), and one table
typ: core-layout
	-$(SIM) $(BENCHES) --corner tt_3v3_27 --samples 0 --out build/signoff/typ
	tclsh scripts/table.tcl build/signoff/typ

# every bench at every corner (or CORNER=name), plus the 30-sample offset run
corners: core-layout
	-$(SIM) $(BENCHES) --corner $(CORNER) --samples 0 --out build/signoff/corners
	-$(SIM) offset --corner $(CORNER) --out build/signoff/corners-mc
	tclsh scripts/table.tcl build/signoff/corners build/signoff/corners-mc

# model [CORNER=name[,name]]: the real-number model against the transistors
# (row model_bw). Runs the command bench `model` (model/extract.tcl: block runs,
# parameters, Icarus, the ac bench) at ONE_CORNER, then prints each corner's
# parameter and figure lines. Fails when a corner printed no bw_err_pct.
MODEL_CONFIG ?= signoff/texor.toml
MODEL_OUT     = build/signoff/model

model: core-layout
	-signoff sim $(MODEL_CONFIG) model --corner $(ONE_CORNER) --samples 0 -j 2 --out $(MODEL_OUT)
	@st=0; for c in $(subst $(comma), ,$(ONE_CORNER)); do \
	  log=$(MODEL_OUT)/spec/model/$$c/command.log; \
	  echo "== model bench, $$c ($$log)"; \
	  if [ -f $$log ] && grep -q '^bw_err_pct = ' $$log; then \
	    awk '/^[a-z][a-z0-9_]* = /{printf "  %-20s %s\n", $$1, $$3}' $$log; \
	  else \
	    echo "  no bw_err_pct at $$c:"; [ -f $$log ] && grep '^model: ' $$log | sed 's/^/  /'; st=1; \
	  fi; \
	done; exit $$st

# burst [CORNER=name]: energy per burst on the model (model/burst_tb.sv with
# rtl/seq.sv): the model bench at that corner (default tt_3v3_27) writes the
# parameters, then a seeded train of 20 bursts runs in Icarus. doc/burst.md.
BURST_PARAMS = $(MODEL_OUT)/spec/model/$(FIRST_CORNER)/texor.params
burst: model
	@mkdir -p build/burst
	iverilog -g2012 -s burst_tb -o build/burst/burst.vvp rtl/seq.sv model/texor.sv model/burst_tb.sv
	vvp -n build/burst/burst.vvp +params=$(BURST_PARAMS) | tee build/burst/burst_$(FIRST_CORNER).log

# seq-params: tests/cases/seq_model.params, the model's parameters at the
# slowest wake-up (ss_3v0_m40) for the sequencer's bench (benches/seq.tcl);
# generated, committed, its first line says so. Rerun when the design moves.
seq-params:
	$(MAKE) model CORNER=ss_3v0_m40
	cp $(MODEL_OUT)/spec/model/ss_3v0_m40/texor.params tests/cases/seq_model.params

# seq-params-check: regenerates the parameters as seq-params does, into the
# build folder only, and fails when the committed copy differs from them.
# SEQ_PARAMS names parameters already extracted at ss_3v0_m40 instead: make test
# passes those of its own sign-off run (the model bench), which empties its folder
# first, so the model is not run twice.
SEQ_PARAMS ?=
SEQ_FRESH   = $(if $(SEQ_PARAMS),$(SEQ_PARAMS),$(MODEL_OUT)/spec/model/ss_3v0_m40/texor.params)
seq-params-check:
	$(if $(SEQ_PARAMS),@test -f $(SEQ_PARAMS) || { echo "seq-params-check: $(SEQ_PARAMS) is missing"; exit 1; },$(MAKE) model CORNER=ss_3v0_m40)
	@if cmp -s $(SEQ_FRESH) tests/cases/seq_model.params; then \
	  echo "seq-params-check: tests/cases/seq_model.params matches the design ($(SEQ_FRESH))"; \
	else \
	  diff $(SEQ_FRESH) tests/cases/seq_model.params | head -20; \
	  echo "seq-params-check: tests/cases/seq_model.params is stale: the model extracted from the design now differs; run make seq-params and commit it"; \
	  exit 1; \
	fi

netlist:
	tclsh scripts/netlist.tcl

# the sign-off of both configurations: the drawn core (core.toml) and the whole
# amplifier on it (texor.toml); both need the core drawn first. Then the
# sequencer bench's generated parameters against the design (seq-params-check)
test: core-layout
	s1=0; s2=0; s3=0; \
	signoff run signoff/core.toml || s1=$$?; \
	signoff run signoff/texor.toml || s2=$$?; \
	$(MAKE) seq-params-check SEQ_PARAMS=build/signoff/texor/spec/model/ss_3v0_m40/texor.params || s3=$$?; \
	cat signoff/pending; \
	[ $$s1 -eq 0 ] && [ $$s2 -eq 0 ] && [ $$s3 -eq 0 ]

# the drawn cells: Magic in batch, one script a drawn cell (their log in
# build/layout.log), then the sign-off
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

core-layout:
	@mkdir -p build
	rm -rf build/layout
	$(MAGIC) layout/core.tcl </dev/null >build/layout.log 2>&1 || { tail -5 build/layout.log; exit 1; }
	$(MAGIC) layout/outbuf.tcl </dev/null >>build/layout.log 2>&1 || { tail -5 build/layout.log; exit 1; }
	$(MAGIC) layout/fbnet.tcl </dev/null >>build/layout.log 2>&1 || { tail -5 build/layout.log; exit 1; }
	@grep -E '^(core|outbuf|fbnet).tcl:' build/layout.log

core: core-layout
	signoff run signoff/core.toml

layout-png: core-layout
	$(MAGIC) layout/view.tcl </dev/null >>build/layout.log 2>&1 || { tail -5 build/layout.log; exit 1; }
	klayout -b -r scripts/layout_png.py -rd gds=build/layout/texor_view.gds -rd png=doc/layout.png

# gnuplot comes from Debian's gnuplot-nox when it is missing (root, as here and in CI)
plots: core-layout plot-tools
	tclsh doc/plots/plots.tcl $(FIRST_CORNER)

plot-tools:
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	@command -v gnuplot >/dev/null 2>&1 || { echo "plots: gnuplot could not be installed"; exit 1; }

# the crossings (doc/crossings.md), once and outside CI: each block's short benches
# at slow-cold-high, fast-hot-low and passives against transistors; doc/crossings.md
# records what ran.
CROSS_BENCHES := ac step thd swing zx gainsw zmirror bias shuntpm stress pdown power wake ramp offset ready
CROSS_CORNERS := ss_3v6_m40,ff_3v0_85,ss_3v0_m40_rclow,ff_3v6_85_rchigh
crossings: core-layout
	-signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --samples 0 -j $(shell nproc) --out build/signoff/crossings
