Design failures
===============

Each entry is a failure met while building the design, with its cause and the
fix that went in. The figures come from ``signoff sim`` runs of the named
bench at the corner given, made while the design was built, on the schematic
unless an entry says that it ran the extracted core.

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

Noise attempts
   The noise stretch row read 489 to 687 µV against 350 µV on the first
   schematic. A breakdown at tt_27 put about half the noise power in the
   folding sinks XM3/XM4, whose noise per gm is about 2.5 times the input
   pair's at L = 0.5, and more than half of the hold noise above 100 MHz,
   where the 1 kΩ nulling resistor let first-stage noise through. Three
   attempts were made on that schematic, with every device written as one
   wide transistor (see the next entry). Each was run with ``ota``, ``loop``,
   ``noise`` and ``settle`` at the four locked corners.

   1. Tail at 200 µA, input pair at 240/0.25 (twice the gm at the first
      cut's gate area, so β held), sinks at 150 µA, Miller capacitors of
      1.3 pF sized for 47.7 MHz of crossover at ss_105, nulling resistors of
      0.27 kΩ. Noise 337 to 482 µV, every row met (power 2.16 mW, offset
      0.26 mV at 3 sigma). Kept.
   2. Tail at 300 µA, pair at 360/0.25, sinks at 200 µA, 1.6 pF. Noise 304
      to 432 µV, but 2 of 30 offset samples at ss_m40 latched at wake-up at
      145 and 406 mV: one fold node rose with its cascode off and the inputs
      climbed above the pair's 0.3 V limit. Rejected.
   3. Attempt 2 with the sinks in strong inversion (L = 2) on a bias of
      their own. Noise 283 to 392 µV, but the first stage's CM balance spread
      over 44 mV across the corners and the output CM missed its ±20 mV row
      at ss_m40 and ff_105. Rejected.

   Doubling the pair's width at L = 0.5 gave only 11% less noise, because its
   gate capacitance lowered β. A Miller capacitor of 27 µm square with twice
   the gm took ss_105's crossover to 38 to 43 MHz, below the plan's 45 MHz.
   The output devices, the auto-zero switches and the Cf reset leave a floor
   near 300 µV at ff_105 in this architecture. Rewritten finger by finger,
   with the drawn core's wire loads and the longer nulling resistors below,
   the kept design reads 341 µV at ss_m40 to 487 µV at ff_105 in the CI run
   of 2026-12-20 on commit 610017c, so the row stays unmet. With the OTA's
   bias at 22 µA it reads 343 µV at ss_m40 to 490 µV at ff_105 (CI run on
   commit abaf060).

Schematic transistors did not predict the drawn ones
   The first extraction of the drawn core held the first stage's output CM
   at 0.21 V instead of 0.71 V, drew half the supply current and oscillated
   differentially at about 20 MHz, while LVS matched. The schematics gave
   each wide transistor as one device (the input pair as W = 360, L = 0.25),
   and the layout drew it as fingers of 5 to 10 µm. The kit's models are
   binned by the width of one finger, so one 360 µm PMOS carried 8% less
   current than 36 fingers of 10 µm, a 240 µm tail 14% less than 30 fingers
   of 8 µm, and mirrors whose diode and copies had different finger widths
   were off by as much. The folded cascode's CM point rests on the balance of
   tail, sinks and top sources, so it moved far. A schematic rewritten with
   the layout's fingers (``W`` of one finger and ``m`` fingers) gave the
   extracted operating point to four digits. Every core transistor is now
   written that way, with one finger width for the devices that mirror each
   other.

Layout of the core
   The first drawing met these, each fixed in layout/vesal_core.tcl. Guard
   rings of different heights partly overlapped where units abutted, so
   units now abut only with equal rings and otherwise keep a 0.6 µm gap.
   A MIM's top plate stood 1.2 µm from the next row's bottom plate against
   the 1.34 µm of capm.11, so the array's row pitch grew. PMOS units of
   different heights left one-grid notches in the n-well (nwell.2a), so each
   PMOS group now gets one well rectangle. Port labels placed where their
   net had no metal shorted the phase ports to P1 in the extraction. A
   Miller capacitor's top-plate wire crossed its own bottom-plate bar and
   shorted it, so the capacitor is mirrored. The resistors extracted as a
   generic poly because the GDS was written after switching Magic to its
   full DRC style, which drops the resistor marker, so the GDS is written
   first.

Output CM off on finger-true devices
   Rewritten finger by finger at the old totals, on the schematic, the first
   stage's output CM sat 9 to 19 mV high and the output CM 19 to 25 mV low,
   which missed the ±20 mV row at ss_105 and ff_105. At the fold node's 0.25 V
   the folding sinks carry about 5% less than their ratio to the 0.68 V diode,
   which the lumped sink's model bin had hidden, so the top sources needed
   about 8 µA less. The fixed top sources XM7F/XM8F are now 10 µA, one 15 µm
   finger against the diode's two, and every current in the first stage's CM
   balance is a mirror of IBIAS with the same device type and finger. 10 µm
   fingers could give only 6.7 or 13.3 µA there, so the L = 1 PMOS group moved
   to 15 µm fingers, which also saved 14 transistors. The first stage's CM now
   spreads from -0.7 to +7.6 mV over the locked corners and two crossed ones.

Extracted gain 3.4% low
   The first extracted runs held a full-scale sample at 0.386 V instead of
   0.400 V per side. Magic's extraction puts 11.37 fF between the plates of
   every drawn 11 µm MIM unit beside the capacitor device itself (about the
   kit's metal4-over-metal3 overlap capacitance over the unit's area), so
   each 1 pF Cf reads 1.047 pF, while the bench sampler's units, which are
   not drawn, had nothing of the kind. We do not know how much of that
   capacitance is physical, and the drawn Cf was left at four 250 fF units.
   The bench sampler now carries the same 11.37 fF per unit, so the gain is
   again a ratio of like units, and ``benches/wire_loads.spice`` gives the
   schematic benches the same plate capacitance on Cin, Cf and CL. A
   ``signoff sim --schematic`` run of ``top`` or ``settle``, whose core then
   has no plate capacitance, reads about 4.5% of gain error for that reason.

Auto-zero margin at ss with low resistors
   On the finger-true schematic the differential loop's margin in the auto-
   zero configuration read 54.1 degrees at ss, -40 C and 54.2 degrees at ss,
   105 C, both at 1.62 V with low resistors and capacitors, against 55
   degrees. The 0.27 kΩ nulling resistors, lower still at that corner, sat too
   far below 1/gm of the output devices. They are 0.43 kΩ now (2.5 µm long),
   which gives 58.0 degrees there and 65 to 67 degrees at the locked corners,
   for about 1% more noise. The two corners stay as a row of their own in
   ``signoff/vesal_crossed.toml``.

Systematic offset of the drawn core
   With nominal devices the extracted core held a residual offset of
   0.62 mV at tt_27 (``offset`` bench), where the schematic gives none, and
   30 mismatch samples gave 1.60 mV at 3 sigma about a mean of 0.37 mV. We
   found the cause by editing copies of the extracted netlist in the
   bench's own deck. With every coupling capacitor set to the mean of itself
   and its mirror image the offset fell to 0.000 mV, and with only the X
   nets' couplings balanced it fell to 0.026 mV. The largest term was not in
   the capacitor array but in the channel above the switch row, where the
   K_N track ran beside X_P over about 110 µm (9.2 fF, against 0.3 fF from
   K_P to X_N). Balancing that pair alone moved the offset by -0.81 mV. The
   centre gaps mattered less. Balancing X_N to CMC moved it by +0.10 mV and
   X_P to RNC by -0.08 mV. The same couplings set most of the spread. K and
   X move in common mode every phase by an amount that depends on mismatch,
   and an unbalanced coupling turns that into differential charge on the
   summing node.

   Three attempts were made in the layout script. Each passed DRC in Magic
   and KLayout and netgen LVS (``make layout``), and each was run with the
   ``offset`` bench on the extracted core at tt_27, first with nominal
   devices and then with the 30 fixed-seed mismatch samples. The mismatch
   figures below are the mean less and plus 3 sigma.

   1. The channel tracks were reordered so that the nets of each pair read
      the same from either end with P and N swapped (KP XP GP GN XN KN in
      the middle), with the common nets below them. Under the switch row the
      G lines moved innermost, each with an output line beside it, and CMC
      and VB moved outside. Nominal -0.15 mV, mismatch -0.63 to +0.23 mV
      (sigma 0.144 mV). The stretch row is met at tt_27.
   2. Attempt 1 with a VSS line in each centre gap between the X lines and
      the CMFB's nets, and the X lines in mirrored places. Nominal
      -0.17 mV, mismatch -0.50 to +0.19 mV (sigma 0.114 mV).
   3. Attempt 2 with the two halves drawn as exact mirror images. The
      narrower centre gap is padded, because the columns either side sat
      0.87 µm off the switch row's axis. The right-hand switches swap their
      drain and source strips. INP and INN share one track between the
      supplies, which now cross the whole channel, and so do RPC and RNC,
      and RPO and RNO. A first cut with INP and INN on two tracks at the
      foot of the channel read -0.12 mV, because INN then saw 3 fF more to
      VDD than INP did. The final layout reads -0.11 mV nominal, and
      mismatch gives -0.44 to +0.21 mV at tt_27 (sigma 0.110 mV) and -0.38
      to +0.22 mV at ss_m40 (sigma 0.100 mV). The ``settle`` bench gives
      0.021 mV at tt_27 and 0.039 mV at ss_105, and the ``core`` bench
      0.018 and 0.039 mV. The ``top`` bench's transfer error rose from
      7.20 to 8.47 mV at tt_27 and from 8.36 to 9.79 mV at ff_105 against
      12 mV, because the summing nodes lost about 1 fF of stray feedback
      capacitance to the outputs, which raises the gain. Kept.

   The stretch row is now met at both corners. The 0.11 mV left with
   nominal devices comes from many couplings of under 1 fF each on the
   switch network's nets. Balancing all of them in the netlist removes it,
   and balancing only the X, K and G nets leaves -0.08 mV. These runs had the
   OTA at its first bias of 20 µA. At 22 µA (below, "Hold loop under 45 MHz
   at ss_105") the kept layout reads -0.10 mV nominal and -0.47 to +0.27 mV
   over the 30 samples at tt_27.

Loop bench on the bias block's low operating point
   With the larger noise-attempt OTA, the ``loop`` bench's operating point
   at ss, -40 C, 1.62 V with low resistors and capacitors landed on a second,
   nearly dead solution of the beta multiplier (XMP1 at 2.2 µA instead of
   12.4 µA), which put the output CM 72 mV off. A transient from that point
   reaches the working current within 1 µs, so the circuit does not stay
   there, but the bench's figures were wrong. ``loop`` and ``noise`` now set
   ``.nodeset`` on the bias block's PGATE and NDRAIN near their working
   values, and the same corner then gave a first-stage CM error of 0.0 mV.

Top bench over its time-out in CI
   One CI run stopped ``top`` at tt_27 after its 20-minute time-out, and
   every row of that bench went unmeasured. On an idle machine the same run
   took 12 min 42 s, so a loaded host had little room left. ngspice was held
   to steps of 0.2 ns by the ``.tran`` line, although the step control only
   needs them near the clock edges. With steps of up to 1 ns, ``top`` at
   tt_27 took 9 min 44 s and gave the same figures to within 0.001 mV
   (transfer error 7.2028 mV against 7.2024 mV, wake-up 1.5866 µs both), and
   ``offset`` took 50 s a run instead of 84 s for a residual of 0.62197 mV
   against 0.62208 mV (extracted core, nominal devices). Runs with steps of up
   to 2 ns and 5 ns, made on a loaded machine, took 10 min 56 s each, so
   larger steps were not pursued. ``top`` now has a 30-minute time-out.
   ``settle`` and ``core`` keep their 0.2 ns steps, because at 1 ns their
   sub-0.1 mV errors moved by up to 0.02 mV.

Hold loop under 45 MHz at ss_105
   The model's fit put beta times GBW of the hold loop at 43.95 MHz at
   ss_105, under the 45 MHz that the settling budget asks of every corner,
   and the loop bench's crossover read 44.3 MHz there. Settling itself was
   met with a wide margin (0.059 mV against 0.8 mV on the extracted core), but
   the budget is what keeps it so at a slower draw of the process. The bias
   block now sinks 22 µA into the OTA instead of 20 µA, through a fifth unit
   of its output mirror, and every OTA current follows. The loop bench then
   read a crossover of 48.2 MHz at ss_105 and margins of at least 80.7
   degrees (hold) and 64.5 degrees (auto-zero) at the locked corners, and
   57.1 degrees in auto-zero at the crossed ss corners with low resistors and
   capacitors (schematic with the drawn core's wire loads). On the layout of
   that time the higher current also lifted the residual offset, to a mean
   of 0.69 mV and 2.06 mV at 3 sigma at tt_27 (the CI run of commit 332e13f,
   extracted core), over the 2 mV row. The rebalanced layout above brought it
   back to 0.47 mV.

Model fit refused a one-pole loop
   The first run of the planted fault ``cc_double`` (Miller capacitors
   doubled) stopped the ``model`` bench with an error instead of a low
   beta times GBW. The doubled capacitors put the hold loop's margin at
   90.2 degrees, and the fit of the second pole from the margin had no
   answer there. A margin of 90 degrees or more is now fitted as one pole,
   and the fault then read 31.4 MHz at tt_27 against the row's 45 MHz (model
   fit, a ``signoff sim`` run of a patched copy).

Datasheet waveforms padded with memory
   The first ``settle`` and ``top`` decks that wrote waveforms for the
   datasheet sliced vectors before ``wrdata``. ngspice wrote as many rows as
   the plot's scale holds, so every row past the slice held stale numbers.
   The decks now write whole linearized vectors, with a time counted from the
   stretched hold where ``settle`` needs one, and the generator takes its
   window.

Reset test read known bits as unknown
   In Icarus 13, ``$isunknown`` of a concatenation of bit selects with
   variable indices returned true for bits that were all 0 or 1, so the sequencer's reset
   test reported outputs that were not unknown. The test now checks each bit
   on its own.

Kick node loaded by a shared spine
   The first draw of ``vesal_bias`` ran every net that spans two device bands
   through one corridor of metal3 spines on its left edge. That put 39 fF on
   KICK, which only a pull-up of a few nanoamps charges, and the start from
   a dead reference took 0.50 µs at ss_105 on the extraction against 0.21 µs
   on the schematic (``bias`` bench, ``dead_start_us``). A net that stays
   inside one band now gets a short spine over its own gate riser. KICK
   carries 9 fF and the dead start takes 0.27 µs.

Resistor rings of unequal length
   In ``vesal_bias`` the 44 µm RDEGEN shared a guard-ring side with the
   53 µm bleed unit beside it, and Magic refused the overlap of the two
   generator cells' rings. RDEGEN now sits 0.6 µm apart, with its ring
   contacted at both ends so that it keeps its VSS tie.

Bias block's own configuration met only on the schematic
   ``signoff/vesal_bias.toml`` of kind analog judges a row on the drawn block
   alone, and refused the ``bias`` bench while it loaded the block with the
   OTA's and the CMFB's schematics. The bench now loads each bias input as
   the core does, with transistors in the deck: the input diode, a copy of
   every gate that the OTA or the CMFB hangs on that node, and the OTA's
   power-down pull-up. Start-up reads the same to three digits as with the
   whole OTA and CMFB as loads (0.058 µs at tt_27 and 0.104 µs at ss_105,
   ``signoff sim`` runs of ``bias`` on the extracted bias block).

Gain of the drawn core 1% high
   The function rows read 8.46 mV at tt_27 and 9.77 mV at ff_105 (the CI run
   of commit abaf060, extracted core), and the error grew with the sample.
   The settle bench's new gain figure read 0.5052 at tt_27 and 0.5060 at
   ff_105, 1.04% and 1.20% high. Each OTA input line ran beside a net of the
   opposite output: GP beside OUTP in the corridor under the array and beside
   SFN in the array gap, and the same on the N side. These 15 fF onto the
   floating G nodes are positive feedback and gave +1.91%. Edits of the
   couplings in copies of the extracted netlist (``settle`` at tt_27) found
   the rest:

   .. list-table::
      :header-rows: 1

      * - Coupling
        - Value a side
        - Share of the gain
      * - G to the other side's output and F
        - 3.4 to 4.2 fF each
        - +1.91%
      * - G to its own side's output and F, and the rest of G's wiring
        - 0.4 to 1.2 fF each
        - -0.41%
      * - INP to X
        - 1.91 fF
        - -0.37%
      * - X to F beyond the units' plates
        - 1.7 and 2.2 fF
        - -0.19%
      * - X to the other side's output and F
        - 0.6 to 1.2 fF each
        - +0.10%
      * - everything else
        -
        - about -0.02%

   The INP to X term loses charge because the sampler steps its plates as
   CLK falls, while P1 still ties X to VCM, so the charge that the step
   couples onto X goes into VCM. About 0.8 fF of it is the input switch's
   own drain-to-source layout.

   The first attempt put VSS lines between the F and G lines in the gaps
   beside Cin and VSS spines between the G and output spines. The gain went
   to 0.4969 at tt_27 and 0.4965 at ff_105, 0.6% low, and the function rows
   to 5.18 and 5.86 mV. The second attempt kept the shields and reordered the
   channel so that each X track runs beside the other side's F track
   (7.7 and 8.0 fF), which adds about +0.75% and balances the INP to X and
   X to F losses. Both terms scale with the plates and the channel's length,
   so they track over the corners: the gain is 0.49999 at tt_27, 0.50001 at
   ff_105, 0.50016 at ss_105 and 0.50006 at ss_m40, and the function rows read
   0.35 mV at tt_27 and 0.45 mV at ff_105. The balance would move if the
   sampler's step moved against P1 or the channel's tracks changed length.
   Nominal residual offset went from -0.094 to -0.146 mV, the 30 samples at
   tt_27 span -0.377 to +0.125 mV, and memory rose to 0.037 mV at ff_105
   (``signoff sim`` runs of ``settle``, ``top`` and ``offset`` on the
   extracted core, with the bias block and the phase generator as they were
   being drawn).

Phase timing lost to the drawn wiring
   The first draw of ``vesal_phases`` put 10 to 47 fF of wiring on every
   internal net of a generator whose gates had been sized for about 2 fF,
   and its RC delays stacked on top. P2 then rose 4.62 ns after CLK fell at
   ss_105 on the extraction, against 2.68 ns on the schematic and the 3 ns of
   the row ``p2_rise``. One chain, from CLK falling through the lead and clear
   delays to P2 rising, sets ``p2_rise`` at ss and ``nonoverlap`` and
   ``p1e_lead`` at ff, and gate delay spreads about 1.8 times between those
   corners where the RC delay spreads about 1.4 times. The margin therefore
   has to come from an early fall of P1E and from the RC delays, not from
   more gate delay. The lead and clear delays went to one resistor unit each
   and the hold-end capacitor from six units to two, the gates on the chain
   were widened, the P1E pre-driver's load was halved, and the sizes were
   tuned on the extraction. With the drawn core's phase loads every timing
   row then keeps 0.1 ns of margin at the four locked and the two crossed
   ss_lowrc corners (``signoff sim`` runs of ``phases`` on the extracted
   block). The schematic alone is now about 40% faster than the drawn block
   and misses ``output_hold``, ``nonoverlap`` and ``p1e_lead``, so no bench
   runs it.

P1E lead shortened by a stop
   When RUN fell on its slow edge, the clock gate's NAND tripped before the
   P1E NAND and cut the P1E lead by 0.08 ns at ff_105. The clock gate's RUN
   PMOS went from 4 to 1.5 µm, so the P1E NAND trips first.

Phase loads of 250 fF
   The ``phases`` bench loaded every line with 250 fF. The drawn core puts
   its switch gates and 13 to 46 fF of wiring on each line, with up to 56 fF
   between neighbouring phase lines (P1E and P1EB, P1 and P1B, P1B and P2).
   ``scripts/wire_loads.py`` now writes the core's switch transistors and
   wiring on the phase nets as ``vesal_phase_loads``, and the bench uses it.
   On the old generator the real loads moved ``nonoverlap`` at ff_105 from
   0.568 to 0.551 ns and ``p1e_lead`` from 0.541 to 0.584 ns.

Port buffer short of a contact rule
   signoff's Magic rules found licon.8a ten times in the first routed
   sequencer, twice at the input poly contact of each of the five
   clkdlybuf4s15_1 cells that the flow had put on the ports. Magic's check of
   that kit cell alone shows nothing, so the fault only appears in the
   flattened block. Both clkdlybuf4s15 sizes are now on the flow's
   DONT_USE_CELLS list, the flow picks clkdlybuf4s25_1 instead, and the block
   is clean.

Sequencer pins off their metal
   LVS of the flow's own GDS found 280 nets against the schematic's 278,
   with ``rst_n`` and ``bias_en`` cut from their gates. The flow writes each
   pin only on the pin datatype of met2, which the flattened copy that LVS
   reads drops, so a pin label at the pin's centre sat on no metal wherever
   the routed wire missed that centre. ``flow/pin_metal.py`` copies every pin
   shape onto drawn metal and refuses a label left off metal, and the macro
   places its output, ``build/flow/vesal_sequencer.gds``.

Output tracks side by side in the assembly
   The first draw of ``vesal_top`` ran OUTP and OUTN next to each other in the
   channel under the core and down the right column, which added 22 fF
   between them, and OUTN took 2.3 fF from the core's P1 track. A VSS line
   now runs between the outputs in the column, OUTN shares IBOTA's height in
   the channel (their spans do not overlap), and BIAS_EN runs on top, between
   the outputs and the core's phase tracks. The assembly adds 3.5 fF between
   the outputs and nothing on P1.

VCM beside IBCMFB in the slot
   At 0.4 µm spacing the VCM line in the slot between the phase generator and
   the bias block put 7.3 fF onto IBCMFB. The gap is now 1.1 µm, for 4.0 fF.

Power-down current of 6.6 µA at ss_105
   The first CI run with the routed sequencer as transistors read 7.57 µA of
   power-down current at ss_105 and 1.14 µA at ss_m40, against 1.38 µA at
   ff_105, and the operating point with PD high already drew 6.6 µA at
   ss_105 from the sequencer alone. The flow had repaired hold with 13
   dlygate4sd3_1 cells, whose 0.42 by 0.5 µm pfet_01v8_hvt falls in a bin of
   the kit's ss model that fails ngspice's BSIM4 parameter check (negative
   Dsub and Pclm). A plain ngspice run of one such cell at ss stops there;
   the bench ran on with the bad parameters. dlygate4sd3_1 is now on the
   flow's DONT_USE_CELLS list, and the hold repair takes clkdlybuf4s50_1.

Top bench over its time-out with every core taken
   In the .ci/run of commit b94f965 the ``top`` bench ran about 28 minutes at
   tt_27, ss_105 and ff_105 and overran its 30-minute time-out at ss_m40, so
   four rows of ``signoff/vesal.toml`` went unmeasured. The same bench had
   taken about 18 minutes a corner in the run of commit 488755f. Six
   configurations ran side by side, each starting as many simulations as the
   machine has cores, so up to six ngspice runs shared each core. ``.ci/run``
   now gives each small configuration one core (``signoff run -j 1``) and
   ``signoff/vesal.toml`` all but two. In the run of commit 92d5f12 ``top``
   took about 19 to 21 minutes a corner.
