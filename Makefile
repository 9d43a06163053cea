# Texor: make typ | corners [CORNER=name] | netlist | test
# Benches run through signoff sim, one ngspice thread a run, at most nproc at once.
# signoff sim's verdict is in its output; the table fails on a missing figure.
CONFIG  ?= signoff/texor.toml
CORNER  ?= tt_3v3_27,ss_3v0_m40,ss_3v0_85,ff_3v6_m40,ff_3v6_85
BENCHES := ac step thd wake ramp pdown power offset swing zx gainsw zmirror bias
SIM      = signoff sim $(CONFIG) -j $(shell nproc)

.PHONY: typ corners netlist test

# every bench at typical, nominal (no mismatch), and one table
typ:
	-$(SIM) $(BENCHES) --corner tt_3v3_27 --samples 0 --out build/signoff/typ
	tclsh scripts/table.tcl build/signoff/typ

# every bench at every corner (or CORNER=name), plus the 30-sample offset run
corners:
	-$(SIM) $(BENCHES) --corner $(CORNER) --samples 0 --out build/signoff/corners
	-$(SIM) offset --corner $(CORNER) --out build/signoff/corners-mc
	tclsh scripts/table.tcl build/signoff/corners build/signoff/corners-mc

netlist:
	tclsh scripts/netlist.tcl

test:
	signoff run signoff/texor.toml; status=$$?; cat signoff/pending; exit $$status
