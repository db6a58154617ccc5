# VESAL

VESAL is an auto-zeroed switched-capacitor analog latch, a hard macro on SKY130
for the lane-monitor path of an optical-link transceiver. A passive
charge-sharing sampler hands it a differential charge sample every 100 ns.
VESAL moves that charge onto 1 pF MIM feedback capacitors and holds the result
steady for the monitor ADC, with the OTA's offset stored on the input
capacitors in the phase before. Between bursts it powers down, and a small
sequencer wakes it on a fixed schedule.

```
                  +-----------------------------------------------------------+
 CLK, PD, RST_N ->| vesal_sequencer --BIAS_EN--> vesal_bias                     |
                  |    |      |                  (beta multiplier, start-up,    |
 READY <----------|----+     RUN                 PD switches, VCM/VGCM ladder)  |
                  |           v                       | bias currents, VCM, VGCM|
                  |    vesal_phases                   v                         |
 CLK ------------>|    (non-overlap, ==P1,P1E,P2==> vesal_core                  |
                  |     drivers)                      vesal_switches, vesal_ota,|
 INP, INN ------->|-------------------------------->  vesal_cmfb                |--> OUTP, OUTN
                  +-----------------------------------------------------------+
```

The 10 MHz clock gives two non-overlapping phases. In P1 (CLK high) the OTA
sits in unity feedback through a level-shift capacitor, its inputs settle at
VGCM plus its offset, and the input capacitors store that offset. In P2 (CLK
low) the sampler's charge moves onto the feedback capacitors, so the held
output is OUTP - OUTN = 0.5 (INP - INN) in terms of the sampler's voltage, and
0.8 V of differential input is full scale.

## Results

`vesal_core` is drawn, and the benches that run it (`top`, `settle`,
`offset`, `pd` and `core`) simulate its extraction, with the bias block and
the phase generator still on their schematics. The benches that open the
core's loops (`ota`, `loop`, `noise`, `ota_offset`) and the `bias` and
`phases` benches run the schematics, with the drawn core's wire loads from
`benches/wire_loads.spice` attached. signoff's own table calls every figure
"schematic" whenever any block of its bench is schematic, so the source
column below is taken from the configuration. Input-referred figures are
output figures divided by the gain of 0.5.

| Row | Limit | Result, worst corner | Source | Corners run |
|---|---|---|---|---|
| Transfer error of the whole circuit with its sequencer, tt_27 (function_tt) | at most 12 mV | 7.20 mV | extracted core | tt_27 |
| Transfer error, every corner (function) | at most 12 mV | 8.36 mV at ff_105 | extracted core | all four |
| Residual offset after auto-zero, 3 sigma of 30 samples | within ±2 mV | 1.60 mV at tt_27, 1.45 mV at ss_m40 | extracted core | tt_27, ss_m40 |
| The same, stretch | within ±1 mV | missed, 1.60 mV | extracted core | tt_27, ss_m40 |
| OTA offset before auto-zero, 3 sigma of 30 samples | reported | -17.4 to +21.8 mV at tt_27, pessimistic (below) | schematic | tt_27, ss_m40 |
| Settling error 45 ns into the hold, against the 400 ns value after a zero sample | at most 0.8 mV | 0.059 mV at ss_105 | extracted core | all four |
| The same, core alone with phases and bias currents from the bench (core_settling) | at most 0.8 mV | 0.031 mV at ss_105 | extracted core | all four |
| Memory, the same sample after +FS and after -FS | at most 0.2 mV (own row) | 0.059 mV at ss_105 | extracted core | all four |
| OTA DC gain at mid-scale | at least 66 dB | 88.2 dB at ff_105 | schematic | all four |
| OTA DC gain at full-scale output | at least 63 dB (own row) | 87.5 dB at ss_105 | schematic | all four |
| Phase margin, differential loop, hold | at least 55 degrees | 80.5 degrees at ff_105 | schematic | all four |
| Phase margin, CM loop's continuous-time path, hold | at least 45 degrees | 90.7 degrees at ff_105 | schematic | all four |
| Phase margins in the auto-zero configuration, DM and CM | at least 55 and 45 degrees (own rows) | 65.1 and 88.7 degrees | schematic | all four |
| The same DM margin at ss, 1.62 V, low resistors and capacitors | at least 55 degrees (own row, crossed corners) | 58.0 degrees at 105 °C | schematic | ss_lowrc_m40, ss_lowrc_105 |
| First stage's CM loop, overshoot after a step of its reference | at most 23% (own row, 45 degrees) | 0.67% at ff_105 | schematic | all four |
| Output CM against VCM, hold | within ±20 mV (own row) | -8.9 mV at ss_105 | schematic | all four |
| Bias start-up to 90% of the final current | at most 0.6 µs | 0.090 µs at ss_105 | schematic | all four |
| Wake-up, PD release to the first valid hold 45 ns old | at most 2 µs | 1.587 µs at ss_105 | extracted core | all four |
| First hold after READY against the same sample 8 cycles later | at most 0.8 mV | 0.179 mV at ss_105 | extracted core | all four |
| Power-down current, clock running | at most 2 µA | 0.75 µA at ff_105 | extracted core | ff_105 |
| Active power | at most 3.6 mW | 2.24 mW at tt_27 | extracted core | tt_27 |
| Output noise, estimate | at most 350 µV (stretch) | missed, 341 to 487 µV | schematic | all four |
| Output hold time after CLK rises | at least 3 ns (own row) | 3.36 ns at ff_105 | schematic | all four |

All figures come from the `signoff run` of each configuration that `.ci/run`
made in a fresh clone of commit 610017c on 2026-12-20. The model, the
sequencer's own benches and its flow are not built yet, so their rows are not
measured.

The power-down current of 0.75 µA divides into 0.71 µA that charges the CLK
pin and 0.03 µA of analog leakage. The sequencer's logic is still to be added
as kit cells, and the power-down budget holds 0.6 µA for it. The first budget
gave the clock pins only 0.2 µA.

The noise figure is an estimate: ngspice has no periodic noise analysis, so
the bench adds `.noise` of the hold and auto-zero configurations to the kT/C
of the feedback-capacitor reset. At ff_105 the three terms are 365 µV
(hold), 306 µV (auto-zero) and 102 µV (Cf reset), for 487 µV. Three design
attempts lowered the total from 687 µV, and the row stays unmet (see
`doc/failures.rst`).

The OTA's offset before auto-zero is taken on its schematic, where each
transistor is one finger with a count, so all fingers of a device share one
mismatch draw and the figure is pessimistic. The residual offset above comes
from the extracted core, where every finger has its own draw. With nominal
devices the drawn core holds 0.62 mV of systematic residual offset, which is
why the stretch row is missed (see `signoff/pending`).

The hold loop's crossover, 44.3 MHz at ss_105 with the drawn core's loads,
lies just under the 45 MHz of β·GBW that the settling budget asks. No row
holds it, and the settling error is measured directly on the extracted
core.

Everything that is not met or not built yet is listed, with its reason, in
[signoff/pending](signoff/pending), which CI prints.

## Layout

![vesal_core layout](doc/vesal_core_layout.png)

`vesal_core` (the OTA, the CMFB and the switch network with every capacitor)
is drawn by `layout/vesal_core.tcl`, which places the kit's own device
generators in Magic and wires them itself. It is 186.0 µm wide and 308.0 µm
tall (57,292 µm²), passes signoff's DRC in Magic and KLayout and its netgen
LVS, and carries 3.3 pF of extracted wiring capacitance. The bias block and
the phase generator are not drawn yet and are simulated from their
schematics.

The capacitor array of 250 fF units sits on top, with each capacitor's P and
N units in one column as P N N P, mirrored as N P P N, and a ring of dummy
units. Below it the switch row has its P half on the left and the N half as
its mirror image on the right, with the G-node switches innermost. The OTA
and CMFB rows follow, down to the bias rows. The input pair is common
centroid in two rows (B A A B over A B B A), in its own n-well tied to TAIL,
with dummies at both ends. The CM-loop pairs sit as B A A B, the other
matched devices alternate unit by unit with dummies at the row ends, and Cs
and Cr, which have one unit a side, sit in the array's centre column. The phase lines reach each switch half
from its own outer edge, so none runs beside a G or X wire.

Every core transistor is written in its schematic as one finger and a count
(`W` of a finger, `m` fingers), exactly as drawn. The kit's models are binned
by finger width, and a schematic with one wide device per transistor did not
predict the drawn circuit (see `doc/failures.rst`).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 10 MHz, 50% duty |
| PD | input | power-down request, asynchronous, high is off |
| RST_N | input | sequencer reset, asynchronous, low is reset |
| INP, INN | analog input | sampler charge, common mode VCM ± 0.1 V. The sampler must hold its charge from CLK falling until 10 ns after CLK rises, and may reset or reload only after that. |
| OUTP, OUTN | analog output | held sample, valid from 45 ns after P2 rises (at most 48 ns after CLK falls) until 3 ns after CLK rises |
| READY | output | high once the latch holds settled samples; the first hold that starts after it is valid |

The output hold time of 3 ns after CLK rises covers the aperture delay of an
ADC that samples on that edge.

## Using the project

Two commands cover the daily work:

```
make sim CORNER=tt TEMP=27    # every bench at one corner, nominal devices, side by side
make test                     # the measurement scripts against known answers
```

`CORNER` and `TEMP` name one of the corners tt 27, ss -40, ss 105 and ff 105.
`make mc` runs the offset bench with its 30 fixed-seed mismatch samples, and
`make signoff` runs the whole sign-off. `make gds` draws the core's layout
only, and `make layout` draws it, runs signoff's DRC (Magic and KLayout), LVS
(netgen) and extraction on it, and renders `doc/vesal_core_layout.png`.
`make sim`, `make mc` and `make signoff` draw the layout first, because the
benches that run the core simulate its extraction.

The project needs these tools on the path: ngspice with its XSPICE code models
and `vlnggen`, Verilator, Magic, Netgen, KLayout (and a Python with its
`klayout` module as `$PYTHON_EXE`), Python 3 with pytest, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command. `signoff` judges every bench
at every corner against the specification's limits in
`signoff/vesal.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

There are three configurations. `signoff/vesal.toml` holds every row of the
specification and the project's own, with `vesal_core` listed with its
layout, so that `settle`, `top`, `offset` and `pd` simulate the extracted
core. `signoff/vesal_core.toml` checks the drawn core alone (DRC, LVS,
extraction, and its settling with the phases and bias currents driven by the
bench). `signoff/vesal_crossed.toml` holds the crossed corners where a row
was once missed (see `doc/corners.rst`).

`.ci/run` installs what is missing, builds the sequencer's cosimulation
library from source, runs `make test` and `make layout`, and then
`signoff run` on each configuration in `signoff/`. On 8 cores the whole CI
run took 1848 s (31 minutes) in a fresh clone of commit 610017c on
2026-12-20, with an empty HOME. It ended in SIGNOFF OPEN for
`signoff/vesal.toml` and SIGNOFF PASS for the other two configurations.
Most of that time goes to the extracted core: `top` takes about 13 minutes a
corner and each of the 60 offset samples about 1.3 minutes.

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one block a file, then `vesal_core` and the analog top `vesal_top` that include them |
| layout/ | the Magic Tcl script that draws `vesal_core`, and the script that renders its picture |
| rtl/ | the sequencer and its cosimulation wrapper |
| benches/ | one ngspice deck a bench, the bench sampler and the wire loads of the schematic blocks |
| scripts/ | measurement code that the benches source |
| signoff/ | the sign-off configurations, the copy of the limits and the pending list |
| tests/ | tests of the scripts, with their cases, and the planted faults |
| doc/ | the design review, the design failures, the crossed corners and the layout picture |
