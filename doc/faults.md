# Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy
of the project and then runs the row that must catch it (`[[fault]]` in
signoff/texor.toml and signoff/core.toml). Its first lines say that it is a
deliberate test bug. None is a switch in the product.

| fault | block | the slip | caught by | finding |
|---|---|---|---|---|
| `no_injector` | bias (circuit) | the start-up injector's two devices left out | row wakeup: the wake bench's alive guard withholds wake_ns (the amplifier stays dead, VOUT held at VREF by the load) | R7 |
| `rg2_long` | fbnet (circuit) | Rg2 given 9 unit resistors for 8, in the schematic, its netlist and the drawn row of layout/fbnet.tcl alike (LVS matches) | row bw_ratio: gain +4 falls to about 3.8 (gain4/gain2 about 1.90), outside 2 +- 2 %, and the ac bench withholds bw_ratio | R6 |
| `outbuf_park_n_only` | outbuf (circuit) | the p halves of A's and Z's park switches and the n half of B's left out, in the netlist and the drawn cell of layout/outbuf.tcl alike (LVS matches) | row pdown_clipped_high4: with OUT clipped high at PD's rise, A and Z are not parked, XMON holds VOUT up and the supply current 1.5 to 2 us into the gap is hundreds of uA | R30 |
| `core_pair_drains_crossed` | ccii_yx (layout) | the like pair's drains crossed in layout/core.tcl | LVS of signoff/core.toml | R1, core |
| `fbnet_unit_missing` | fbnet (layout) | one unit resistor of Rg2 left out of the drawn row in layout/fbnet.tcl (7 units in series against the schematic's 8) | LVS of fbnet in signoff/core.toml | R6, fbnet drawn |
| `seq_count_short` | rtl/seq.sv (logic) | the count compared one short (N - 2 for N - 1): READY a clock early | row seq_bench: the bench times every READY rise against N+1 to N+2 clocks (31 of its checks fail) | R10 |

## The circuit fault seen through the model

The second circuit fault also moves the model's matching figure when the model
is extracted from the faulted cell. The table below is the run of the fault's
first form (Rg2 3.93 um long for 2.93 um, in the schematic only, before fbnet
was drawn); the present form (one unit too many in schematic and layout) was
not run through the model bench. Run:
`signoff sim` of the model bench at tt_3v3_27 with fbnet's [[cell]] pointed
at a copy carrying tests/faults/rg2_long.patch (a development configuration,
not committed), 2026-12-25; the clean column is the same bench in
`signoff run signoff/texor.toml`, 2026-12-25:

| figure | clean | rg2_long |
|---|---|---|
| rg2_ohm (fbnet run: Rg2 with the switch's Ron) | 1000.0 | 1230.3 |
| model_gain4 | 3.988 | 3.614 |
| tr_gain4 (the transistors' ac bench) | 3.988 | 3.614 |
| model_bw4_mhz / tr_bw4_mhz | 127.5 / 127.1 | 127.1 / 126.3 |
| bw_err_pct (row model_bw, gain +2) | 2.94 | 3.46 |

The model follows the faulted cell: its gain at +4 moves from 3.99 to 3.61
with the transistors'. Row model_bw (gain +2, Rg2 not in the loop) does not
catch this fault, and is not meant to; row bw_ratio does.
