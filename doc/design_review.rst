Texor: second review of the plan
================================

Cases found by reading the plan and the specification (filed as an issue), each
entered here once a run showed that it held for the plan, in the project's own
words. The status of every finding, with its bench and figures, is kept in the
Texor review table (docs).

Case 1: Z floats in power-down
------------------------------

Held for the plan. With PD = 1 the Z mirrors are off and nothing held the
high-impedance node Z, whose other loads are the output follower's level-shifter
gates. Left to drift towards a rail during a long idle between bursts, Z would
turn one level shifter on through the parking switches and draw current from
VDD (or from VREF) far above the 2 uA limit, while a powered-down measurement
taken microseconds after the PD edge would still pass.

Fix: outbuf parks Z at OUT through an n switch that is on while PD = 1 (OUT is
held at VREF by the load). The pdown and wake benches now also start powered
down with Z at VDD and at VSS; the project's rows pdown_z_high, pdown_z_low,
wakeup_z_high and wakeup_z_low judge them at every corner. Run `make corners`,
2026-12-24: Z back at VREF after 50 us from either rail; powered-down current at
most 0.0034 uA; wake-up from either rail within 2 ns of the plain wake-up
(121.6 ns worst, at ss_3v0_m40).
