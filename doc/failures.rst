Design failures
===============

Each entry is a failure met while building the design, with its cause and the
fix that went in. The figures come from ``signoff sim`` runs of the named
bench on the schematic, at the corner given, made while the design was built.

First-stage common mode far below its reference
   The first run of the ``ota`` bench at tt_27 held the first stage's output
   CM 75 mV under the replica voltage, and the output stage drew 91 µA
   instead of 340 µA. The sense pair's tail sat in triode under a 0.72 V
   reference, and the top sources took their whole current from the CM loop,
   so any ratio error between tail, sinks and top sources became a large CM
   offset. The sense pair was widened and the top sources were split into a
   fixed mirror of the bias (37 µA) and a part of 0 to 16 µA that the CM loop
   steers. The output stage now draws 190 to 350 µA over the corners.

Loop bench servo weaker than gmin
   The DC servos that hold the floating G and CMC nodes in the ``loop`` bench
   were 1 TΩ, which is the conductance of ngspice's gmin, so the operating
   point put G at 0.65 V and the outputs at 0 V. The servos are now 1 GΩ,
   open above a few kilohertz, and the sweep starts at 100 kHz.

Top bench delivered the difference of two samples
   The first ``top`` sampler held each bottom-plate level until the next one,
   so each reset stored the previous level and the next step delivered only
   the change. The bottom plates now return to zero 20 ns after CLK rises,
   while the top plates are held in reset.

Noise total squared twice
   The first ``noise`` bench took the square root of ``onoise_total``, which
   ngspice already gives in volts rms, and printed 31 mV. It is used as it
   comes now.

Sourced measurement replaced the circuit
   ngspice's ``source`` of a control file loads the file as a new circuit, so
   an ``alter`` after it acted on an empty one. The benches now finish every
   analysis before they source a script from ``scripts/``.

Verilator refused the clock-gate latch
   The first build stopped on COMBDLY because the latch used a non-blocking
   assignment. It is a blocking assignment inside ``always_latch`` now.

vlnggen reports success after a failed build
   ``ngspice vlnggen`` exits 0 when Verilator fails, which left an old
   library in place. The Makefile deletes the library first and checks that a
   new one exists.

Beta multiplier spread too wide
   A plain beta multiplier spread its current from -30% to +40% over the
   corners, because its PTAT trend and the resistor corner add up. A divider
   now lifts the gates of the wide NMOS units 30% of a Vgs above the diode
   device, which brings the spread to -12% and +16% of 20 µA.

Bleed resistor moved the bias the wrong way
   A resistor from the NMOS diode node to VSS took current from the diode
   device and shrank the voltage across the degeneration resistor. The
   divider above replaced it, with only a small bleed.

Start-up overshoot
   A strong start-up device pulled the PMOS gate far below its operating
   point and gave seven times the final current. The kick device is now long
   and weak, and the circuit that senses the NMOS drain switches it off.

Slow cascode bias
   The bias block's cascode gate took about 200 ns to rise, because 2 µA was
   charging about 0.4 pF of gates. The cascodes are narrower now and their
   bias runs at 4 µA.

Start-up node above VDD
   At ff_105 the rising drain node coupled through the channel of the long
   pull-up device and lifted the start-up node 0.26 V above VDD. The gate of
   the series pull-up device is tied to VSS now.

Input common-mode lock-up after power-down
   The first ``settle`` run at ss_m40 held garbage for 17 cycles after the
   wake-up. The OTA inputs had floated to 0.9 V through power-down, which
   turned the PMOS input pair off. The first stage's outputs then fell to
   VSS, the output stage's NMOS turned off, the outputs rose to 0.75 V, and in
   the auto-zero phase CL passed that high common mode back to the inputs, so
   the state held itself. The OTA now clamps both inputs to VSS while EN is
   low, and the same run settles in 20 ns with no memory.

Hold phase started late
   The first phase generator raised P2 2.9 to 3.3 ns after CLK fell even at
   tt_27. Its delays were gates and MIM capacitors, which spread about two to
   one between ff and ss, and P1E passed through several gates. P1E's NAND now
   takes CLK directly, and the lead and clear delays charge a PMOS gate
   capacitor through res_high_po, which spreads about 1.4 to one.

Low-threshold detector widened the spread
   Detecting a falling RC node with a low-threshold inverter tripped near
   0.4 V at ss and made the delay spread worse. The delays now detect rising
   RC nodes with plain inverters.

P1E lead lost on a RUN stop
   When RUN fell, P1E led P1 by only 0.1 ns, because the RUN PMOS of P1E's
   NAND was 2 µm wide. It is 10 µm now.

Second common-mode lock-up, in one mismatch sample
   The first full run gave one ``offset`` sample of 30 at ss_m40 a residual
   of -310 mV. The outputs had floated to 0.81 V through power-down, the
   first auto-zero phases passed that high common mode onto the OTA inputs,
   and at 1.62 V and -40 C the inputs have only about 85 mV of room above
   VGCM before the tail source leaves saturation. The pair starved, the first
   stage's CM loop could not make up the missing fold current from its 16 µA
   of range, and the latch settled into a second stable state with the
   outputs near 0.6 V. Three changes went in. The OTA clamps its outputs to
   VSS in power-down, the tail runs at half the current density of the bias
   diode for more headroom, and the CM loop now steers 0 to 64 µA of the top
   sources (mirror ratio four) with a fixed part of 13 µA, which also makes
   the first-stage CM four times less sensitive to ratio errors. All 30
   samples then gave 0.24 mV at 3 sigma, and the output CM error fell to
   1 to 4 mV over the corners.
