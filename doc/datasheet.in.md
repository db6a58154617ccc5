# VESAL datasheet

{generated}

VESAL is an auto-zeroed switched-capacitor analog latch, a hard macro on
SKY130 for the lane-monitor path of an optical-link transceiver. A passive
charge-sharing sampler delivers a differential charge sample every 100 ns.
VESAL moves that charge onto 1 pF MIM feedback capacitors and holds the
result for the monitor ADC, with the OTA's offset stored on the input
capacitors in the phase before. Between bursts it powers down, and its
sequencer wakes it on a fixed schedule and raises READY once the held output
is valid.

The held output is OUTP - OUTN = 0.5 (INP - INN), where INP - INN is the
voltage that the sample's charge gives on the sampler's 0.5 pF per side. Full
scale is 0.8 V differential at the input and 0.4 V at the output.
Input-referred figures below are output figures divided by 0.5.

The gain of 0.5 holds when the sample's charge arrives as a step of the
sampler's bottom plates, with INP and INN reset to their common mode before
it, so that the pins sit near VCM before and after each transfer. A sampler
that holds its sample as a voltage on INP and INN also gives up the charge of
the pins' own capacitance (see Integration), which raises the gain by the
ratio of that capacitance to the sampler's.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one domain |
| CLK | input | 10 MHz, 50% duty |
| PD | input | power-down request, asynchronous, high is off |
| RST_N | input | sequencer reset, asynchronous, low is reset. Hold RST_N low or PD high until VDD is within its range. The sequencer has no power-on reset, so its flops otherwise start in any state and READY can be high before the held output is valid. |
| INP, INN | analog input | sampler charge, delivered as a bottom-plate step (see the transfer above), common mode VCM ± 0.1 V, where VCM is 0.265 VDD. Their capacitance is given under Integration. |
| OUTP, OUTN | analog output | held sample |
| READY | output | high once the latch holds settled samples |

## Timing

CLK high is the auto-zero phase P1, and CLK low is the hold phase P2. The
sampler must hold its charge from CLK falling until 10 ns after CLK rises.
The output is valid from 45 ns after P2 rises until 3 ns after the next CLK
rise, and the ADC samples it on that rising edge. The first hold phase that
starts after READY rises is valid.

| Parameter | Value |
|---|---|
| P2 rise after CLK falls | at most 3 ns (row p2_rise) |
| Output valid after P2 rises | 45 ns (row settling) |
| Output hold after CLK rises | at least 3 ns (row output_hold) |
| Wake-up, PD released to the first valid hold 45 ns old | at most 2 µs (row wakeup) |
| READY after BIAS_EN and RUN rise | 12 whole clock cycles |

PD is asynchronous. It returns the macro to power-down at once and stops the
sequencer's clock. After PD falls, two flip-flops synchronise the release,
then the bias and the phases start together, and the switch network and the
CMFB are refreshed for 12 cycles before READY rises.

## Operating conditions

Every row holds at these corners unless its entry says otherwise. The
mismatch rows run 30 fixed-seed samples at tt_27 and ss_m40.

{corners}

## Characteristics

Each figure names its source. "extracted" means that the bench simulated the
Magic extraction of the drawn cells it holds (`vesal_core`, `vesal_bias`,
`vesal_phases`, and `vesal_top` or the whole macro `vesal` where they are
drawn), with any block in parentheses still simulated from its schematic.
Every bench of `vesal_macro` runs the whole drawn macro. "schematic" means
the hand-written netlists with the drawn core's wire loads. "model" means the
Python model, fitted at the same corner from block simulations that its own
bench runs. Margins are the distance to the nearer limit.

The typical column gives each row's figure at tt_27 and stays blank for a row
that does not run there. A mismatch row gives its statistic over the samples
at tt_27 (the 3-sigma bound nearer the limit for the offset rows), which is
what the worst column judges at that corner. No figure of the nominal device
stands in for it.

{rows}

## Curves

{plots}

## Integration

VESAL is delivered as one cell, `vesal`, with its GDS, a LEF that Magic
writes from it and an extracted netlist. The cell holds `vesal_top` (the
core, the bias block and the phase generator with the wires between them)
and the sequencer routed by the kit's stock OpenROAD flow. Its size and pins
are read from the LEF.

{macro_size}

### Pins

Each row is one rectangle of a pin that reaches the boundary of the macro's
box in the LEF. Positions are in µm from the lower-left corner of that box.

{macro_pins}

### Input capacitance and supply current

The pins bench measures each input with the input switches open. PD is high
from the start, so the sequencer holds RUN low, and CLK is held low because a
running clock would couple its edges into the small charge being measured.
Each pin sits at VCM through 1 kΩ and takes a 10 mV ramp over 20 ns while the
other pin is held. Its capacitance is the charge that flows in over the step,
less the leakage that flowed before it, divided by the step. The bench
sampler delivers its charge exactly whatever the pin holds, so no other bench
sees this capacitance.

The running current is the average supply current while latching at 10 MHz
in the top bench, where the sequencer runs in d_cosim and draws nothing and
the current that charges the CLK pin is not counted. The power-down current
is that of the pd bench, entered from a running state with the clock
running, and it includes the current that charges the CLK pin.

{macro_corners}

![vesal layout](vesal_layout.png)

*vesal, the whole macro.*

### Drawn blocks

Each block is drawn by its own short Magic Tcl script, which places the kit's
device generators and wires them itself, and passes signoff's DRC in Magic and
KLayout and its netgen LVS. The areas below are the ones that signoff's LVS
measured in the same run, each from the first configuration that draws the
cell.

{blocks}

![vesal_core layout](vesal_core_layout.png)

*vesal_core, the OTA, the CMFB and the switch network with every capacitor.*

![vesal_bias layout](vesal_bias_layout.png)

*vesal_bias, the beta multiplier, its mirrors, the VCM and VGCM ladder and
the decoupling.*

![vesal_phases layout](vesal_phases_layout.png)

*vesal_phases, the clock gate, the delays and the six phase drivers along its
top edge.*
