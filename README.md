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
`benches/wire_loads.spice` attached. The `model` bench fits the behavioural
model at each corner and compares its settling time with a transistor run of
the extracted core. `logic` runs the sequencer's RTL, and `flow` routes the
sequencer with the kit's standard cells. signoff's own table calls every
figure "schematic" whenever any block of its bench is schematic, so the
source column below is taken from the configuration. Input-referred figures
are output figures divided by the gain of 0.5.

The table below is the one in the [datasheet](doc/datasheet.md), which also
has the pins, the timing and the main curves.

<!-- rows from scripts/datasheet.py -->
<!-- end of rows -->

@@POWERDOWN@@

The noise figure is an estimate: ngspice has no periodic noise analysis, so
the bench adds `.noise` of the hold and auto-zero configurations to the kT/C
of the feedback-capacitor reset. @@NOISE@@ Three design attempts lowered the
total from 687 µV, and the row stays unmet (see `doc/failures.rst`).

The OTA's offset before auto-zero is taken on its schematic, where each
transistor is one finger with a count, so all fingers of a device share one
mismatch draw and the figure is pessimistic. The residual offset above comes
from the extracted core, where every finger has its own draw. @@OFFSET@@

The model's SNDR is reported from the model only, over 4096 held samples of a
sine 0.5 dB below full scale. It holds the fitted static gain error, the
settling of the hold phase, the residual offset, the memory of the last
sample and the three noise terms. Its settling time is compared with the
transistors at tt_27 only, as the specification asks, and it prints the same
comparison at the other corners.

Everything that is not met or not built yet is listed, with its reason, in
[signoff/pending](signoff/pending), which CI prints.

## Layout

![vesal_core layout](doc/vesal_core_layout.png)

`vesal_core` (the OTA, the CMFB and the switch network with every capacitor)
is drawn by `layout/vesal_core.tcl`, which places the kit's own device
generators in Magic and wires them itself. It is 188.5 µm wide and 306.2 µm
tall (57,699 µm²), passes signoff's DRC in Magic and KLayout and its netgen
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
and Cr, which have one unit a side, sit in the array's centre column. The
phase lines reach each switch half from its own outer edge, so none runs
beside a G or X wire. The two halves are exact mirror images, the channel
tracks read the same from either end with P and N swapped, and a VSS line in
each of the array's centre gaps keeps the X lines off the CMFB's nets. An
earlier draw coupled 9.2 fF from K_N onto X_P against 0.3 fF from K_P onto
X_N, which gave 0.6 mV of residual offset with nominal devices (see
`doc/failures.rst`).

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
make test                     # the measurement scripts and the model against known answers
```

`CORNER` and `TEMP` name one of the corners tt 27, ss -40, ss 105 and ff 105.
`make mc` runs the offset bench with its 30 fixed-seed mismatch samples, and
`make signoff` runs the whole sign-off. `make gds` draws the core's layout
only, and `make layout` draws it, runs signoff's DRC (Magic and KLayout), LVS
(netgen) and extraction on it, and renders `doc/vesal_core_layout.png`.
`make sim`, `make mc` and `make signoff` draw the layout first, because the
benches that run the core simulate its extraction.

`make model CORNER=tt TEMP=27` fits the behavioural model at one corner from
its own block runs and prints its figures. `make logic` runs the sequencer's
self-checking bench (Icarus and Verilator) and its reset test (Icarus).
`make gatelevel` synthesises the sequencer with the flow's own synthesis step
and writes it as a SPICE netlist of kit cells for the `pd` bench, and
`flow/run.sh WORK` takes it through the kit's stock OpenROAD flow on sky130hd
in the folder WORK. `make datasheet` builds `doc/datasheet.md`, its plots and
the results table above from the last `signoff run` of each configuration.

The project needs these tools on the path: ngspice with its XSPICE code models
and `vlnggen`, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout (and a
Python with its `klayout` module as `$PYTHON_EXE`), Python 3 with pytest,
NumPy and Matplotlib, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command. `signoff` judges every bench at every corner against the
specification's limits in `signoff/vesal.limits.toml`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

There are three configurations. `signoff/vesal.toml` holds every row of the
specification and the project's own, with `vesal_core` listed with its
layout, so that `settle`, `top`, `offset` and `pd` simulate the extracted
core. `signoff/vesal_core.toml` checks the drawn core alone (DRC, LVS,
extraction, and its settling with the phases and bias currents driven by the
bench). `signoff/vesal_crossed.toml` holds the crossed corners where a row
was once missed (see `doc/corners.rst`).

Four planted faults show that the checks can fail. `startup_dead` moves the
start-up device's gate in the bias block and must fail the start-up row,
`cc_double` doubles the Miller capacitors of the OTA's schematic and must
fail the model's beta times GBW row, and `ready_early` raises READY one clock
early and must fail the sequencer's bench, all in `signoff/vesal.toml`.
`pair_gate_swap` in `signoff/vesal_core.toml` ties one device of the input
pair to the wrong gate in the layout script and must fail LVS.

`.ci/run` installs what is missing, builds the sequencer's cosimulation
library and its gate-level netlist from source, runs `make test` and
`make layout`, then `signoff run` on each configuration in `signoff/`, and
last `make datasheet`. @@CITIME@@

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one block a file, then `vesal_core` and the analog top `vesal_top` that include them |
| layout/ | the Magic Tcl script that draws `vesal_core`, and the script that renders its picture |
| rtl/ | the sequencer and its cosimulation wrapper |
| benches/ | one ngspice deck a bench, the bench sampler, the wire loads of the schematic blocks, and the sequencer's SystemVerilog bench and reset test |
| scripts/ | measurement code that the benches source, the sequencer's bench runner, the flow's figures, the gate-level netlist writer and the datasheet generator |
| model/ | the behavioural model, its command bench and its block decks |
| flow/ | the sequencer's OpenROAD configuration and its script |
| signoff/ | the sign-off configurations, the copy of the limits and the pending list |
| tests/ | tests of the scripts and the model, with their cases, and the planted faults |
| doc/ | the datasheet with its template and plots, the design review, the design failures, the crossed corners and the layout picture |
