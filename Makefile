# Texor: make typ | corners [CORNER=name] | netlist | test | core | core-png | plots | crossings
# Benches run through signoff sim, one ngspice thread a run, at most nproc at once.
# signoff sim's verdict is in its output; the table fails on a missing figure.
# core: draws the core (ccii_yx, ccii_z) with layout/core.tcl into build/layout, then
# signs it off with signoff/core.toml (DRC, LVS, extraction, a row on each block).
# core-png: doc/core_layout.png, the two drawn cells side by side.
# plots: the datasheet's curves, doc/plots/*.png (signoff/plots.toml, gnuplot), at CORNER
# if one corner is named, else tt_3v3_27.
CONFIG  ?= signoff/texor.toml
CORNER  ?= tt_3v3_27,ss_3v0_m40,ss_3v0_85,ff_3v6_m40,ff_3v6_85
BENCHES := ac step thd wake ramp pdown power offset swing zx gainsw zmirror bias shuntpm stress
SIM      = signoff sim $(CONFIG) -j $(shell nproc)

.PHONY: typ corners netlist test core core-layout core-png plots crossings

# every bench at typical, nominal (no mismatch), and one table
typ: core-layout
	-$(SIM) $(BENCHES) --corner tt_3v3_27 --samples 0 --out build/signoff/typ
	tclsh scripts/table.tcl build/signoff/typ

# every bench at every corner (or CORNER=name), plus the 30-sample offset run
corners: core-layout
	-$(SIM) $(BENCHES) --corner $(CORNER) --samples 0 --out build/signoff/corners
	-$(SIM) offset --corner $(CORNER) --out build/signoff/corners-mc
	tclsh scripts/table.tcl build/signoff/corners build/signoff/corners-mc

netlist:
	tclsh scripts/netlist.tcl

# the sign-off of both configurations: the drawn core (core.toml) and the whole
# amplifier on it (texor.toml); both need the core drawn first
test: core-layout
	s1=0; s2=0; \
	signoff run signoff/core.toml || s1=$$?; \
	signoff run signoff/texor.toml || s2=$$?; \
	cat signoff/pending; \
	[ $$s1 -eq 0 ] && [ $$s2 -eq 0 ]

# the drawn core: Magic in batch (its log in build/layout.log), then the sign-off
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

core-layout:
	@mkdir -p build
	$(MAGIC) layout/core.tcl </dev/null >build/layout.log 2>&1 || { tail -5 build/layout.log; exit 1; }
	@grep '^core.tcl:' build/layout.log

core: core-layout
	signoff run signoff/core.toml

core-png: core-layout
	klayout -b -r scripts/layout_png.py -rd gds=build/layout/core_view.gds -rd png=doc/core_layout.png

PLOT_CORNER = $(if $(findstring $(comma),$(CORNER)),tt_3v3_27,$(CORNER))
comma := ,
plots: core-layout
	tclsh doc/plots/plots.tcl $(PLOT_CORNER)

# the crossings (issue 6, item 6), once and outside CI: each block's short benches
# at slow-cold-high, fast-hot-low and passives against transistors; doc/crossings.md
# records what ran. The wake bench is left out: its alive guard knows the design
# current only at the locked corners.
CROSS_BENCHES := ac step thd swing zx gainsw zmirror bias shuntpm stress pdown power
CROSS_CORNERS := ss_3v6_m40,ff_3v0_85,ss_3v0_m40_rclow,ff_3v6_85_rchigh
crossings: core-layout
	-signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --samples 0 -j $(shell nproc) --out build/signoff/crossings
