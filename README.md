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

Every figure below comes from the schematic (no block is drawn yet), from the
run named in the last column. Input-referred figures are output figures
divided by the gain of 0.5.

RESULTS_TABLE

The noise figure is an estimate: ngspice has no periodic noise analysis, so
the bench adds `.noise` of the hold and auto-zero configurations to the kT/C of
the feedback-capacitor reset.

Everything that is not met or not built yet is listed, with its reason, in
[signoff/pending](signoff/pending), which CI prints.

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
make sim CORNER=tt TEMP=27    # every bench at one corner, nominal devices
make test                     # the measurement scripts against known answers
```

`CORNER` and `TEMP` name one of the corners tt 27, ss -40, ss 105 and ff 105.
`make mc` runs the offset bench with its 30 fixed-seed mismatch samples, and
`make signoff` runs the whole sign-off.

The project needs these tools on the path: ngspice with its XSPICE code models
and `vlnggen`, Verilator, Python 3 with pytest, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command. `signoff` judges every bench
at every corner against the specification's limits in
`signoff/vesal.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

`.ci/run` installs what is missing, builds the sequencer's cosimulation library
from source, runs `make test` and then `signoff run` on each configuration in
`signoff/`. CI_TIME

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one block a file, then `vesal_core` and the analog top `vesal_top` that include them |
| rtl/ | the sequencer and its cosimulation wrapper |
| benches/ | one ngspice deck a bench |
| scripts/ | measurement code that the benches source |
| signoff/ | the sign-off configuration, the copy of the limits and the pending list |
| tests/ | tests of the scripts, with their cases |
| doc/ | the design review and the design failures |
