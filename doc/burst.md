# Texor: energy per burst

`make burst [CORNER=name]` runs the model bench at that corner (its
parameters from the corner's block runs on the extracted core) and then
model/burst_tb.sv in Icarus: the real-number model with the sequencer
rtl/seq.sv, over a seeded train of 20 bursts.

## The train

A burst-mode PON upstream train as the receiver sees it. The chip's control
logic drops PD 300 ns (the ready_latency bound) before each burst's first bit;
READY rises 140 to 160 ns after PD falls; during the burst VINP carries a
10 MHz sine of 0.1 V amplitude (0.4 Vpp at VOUT, gain +2); PD rises when the
burst ends. Burst lengths are uniform in 1 to 20 us and gaps in 2 to 40 us,
from a fixed-seed generator (seed 1): mean burst 9.04 us, mean gap 23.68 us,
PD low 28.3 % of the train.

Energy is VDD times the model's supply current, integrated in three parts of
each cycle: wake-up (PD falls to READY rises), enabled (READY rises to PD
rises, the burst and its 60 to 80 ns lead) and powered down (the gap).

## Results

Runs: `make burst CORNER=C MODEL_OUT=build/burst/model_C` for the three
corners below, 2026-12-25, on the present design (ccii_yx cut for power at
three sigma, ccii_z's offset trim, outbuf's n and p park switches; model step 0.02 ns; 5.5 minutes a corner,
most of it Icarus). The model's parameters are this corner's; the supply current
includes the load's share of the output current while the sine plays.

| figure | tt_3v3_27 | ss_3v0_m40 | ff_3v6_85 |
|---|---|---|---|
| energy per burst, mean (nJ) | 32.02 | 15.33 | 61.26 |
| of it, wake-up (nJ) | 0.457 | 0.205 | 0.894 |
| of it, enabled (nJ) | 31.57 | 15.13 | 60.37 |
| powered down, per gap (pJ) | 0.082 | 0.042 | 0.889 |
| power while enabled (mW) | 3.44 | 1.65 | 6.57 |
| average power over the train, PD low 28.3 % (uW) | 970 | 464 | 1855 |

Energy per burst is set by the burst's length: 3.44 mW x 9.04 us at tt. The
wake-up costs about as much as 0.13 us of enabled time; powered down, the gaps
cost nothing that matters (the model holds the leakage, a few nA; the
transistors read under 0.1 uA 1.5 us into a gap, model/README.md). An earlier design (before the bias and
power work, the sequencer counting N = 10, READY 220 to 240 ns after PD)
gave 36.57 nJ per burst at tt, 0.761 nJ of it in the wake-up.

## What the model leaves out here

- The model's supply current rises smoothly after PD falls; the transistors'
  has a start-up peak of 1.96 mA at tt (doc/plots/wake.png). Integrated over
  the first 150 ns after PD falls (READY comes 140.85 to 160.45 ns after
  it), the transistors take 0.48 nJ at tt (`make plots`, the wake deck's
  data, 2026-12-25) against the model's 0.46 nJ: the model's wake-up part
  reads about 4 % low, under 0.1 % of the energy per burst.
- THD and the class-AB stages' signal-dependent quiescent current are not in
  the model; only the load's share of the output current is.

## Failures met

None in the burst runs. One on the way, in the model's extraction: its supply-current settling time
at ss_3v0_m40 first read 270 ns (against 157 ns from the transistors' ready
bench) because the extraction judged the 2 % band on raw points of a current
that the trapezoidal solver rings by +-2.4 % at its 0.5 ns ceiling; the
extraction now judges a 1 ns mean (model/extract.tcl). The sequencer bench's
model moved (READY had read as early against it); a tt burst run before the
fix gave the same energies to 0.1 pJ.
