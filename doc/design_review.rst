Design review
=============

The plan was read by reviewers who had only the specification and the plan,
and who reported faults they could show with a failing case. A second reading
added three cases about the pins' timing. The failing cases are hand
calculations on the plan, not simulations. Each finding below was fixed in the
plan or the design with no limit eased, and the last column names the benches
and rows that cover it. Every one of them ran, and met its rows, in the CI run
of 2026-12-20 on commit abaf060 (a fresh clone with an empty HOME, all three
configurations SIGNOFF PASS). Their figures are in the README and the
datasheet, each with its source.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The CMFB drove a first-stage PMOS source, two inversions from the
       output, so the common-mode loop was positive and a 10 mV CM error ran
       to a rail.
     - serious
     - CMC drives the gates of the output stage's PMOS loads, one inversion.
       The first stage holds its own output CM with a local loop against a
       replica of the output NMOS.
     - ``loop`` prints ``cm_sign`` and ``az_cm_sign`` (held to +1 by the rows
       ``cm_loop_sign`` and ``az_cm_loop_sign``) and ``stage1_cm_mv``;
       ``top`` and ``settle`` start from power-down, far from the CM point,
       and ``top`` runs part of its pattern with the sampler's CM at
       VCM + 0.1 V and part at VCM - 0.1 V.
   * - 2
     - With CL = 0.5 pF the auto-zero phase left about 0.2 mV on G at the
       slowest corner, which came back about 4.5 times larger in the next
       hold with the sign of the previous sample.
     - serious
     - CL = 1 pF (β1 about 0.44) and a P1 settling line in the budget.
     - ``settle`` prints ``memory_mv``, held to 0.2 mV by the row ``memory``.
   * - 3
     - Charging the sampler's top plate to VCM + 0.4 V put its switch in the
       dead band at ss, -40 C, 1.62 V.
     - serious
     - The bench sampler resets its top plate near VCM and steps its bottom
       plate by ±Vs/2, so the charge is exactly Cs·Vs/2.
     - ``top`` (rows ``function_tt`` and ``function``) and ``settle`` at
       ``ss_m40``.
   * - 4
     - At β·GBW = 36 MHz and 55 degrees the two-pole envelope needed about
       49 ns to reach 0.1%.
     - serious
     - PM of 60 degrees and β·GBW of 45 MHz are budgeted at every corner.
     - ``settle`` (``settle_ns``, row ``settling``) and ``loop`` at every
       corner, and the model's fit of β·GBW (row ``model_bgbw``).
   * - 5
     - The power-down row could not see the logic, whose clock and leakage
       broke the budget at ff_105.
     - serious
     - PD stops the sequencer's clock at its root, ``vesal_phases`` gates CLK
       at its first gate, and the budget splits 1.0 µA analog, 0.6 µA logic
       and 0.2 µA clock pins.
     - ``pd`` (row ``pd_current``), with the synthesised sequencer as kit
       cells and its own printed share, ``logic_ua``.
   * - 6
     - Four auto-zero cycles could not clear the charge left on the CMFB
       capacitors, Cin and CL by power-down at ss_105.
     - serious
     - RUN rises with BIAS_EN, so twelve refresh cycles run before READY, and
       Cr = Cs.
     - ``top`` (rows ``wakeup`` and ``wakeup_settled``), with a power-down
       during a full-scale hold and a second wake-up.
   * - 7
     - A clock gate enabled by the off state would stop the synchroniser that
       has to see PD fall.
     - moderate
     - PD drives the gate's enable directly, and two flops behind the gate
       synchronise the release.
     - ``top`` (both wake-ups), and the ``logic`` bench's cases: releases
       with the gate closed, PD pulses shorter than a clock, PD and RST_N at
       every point of the wake sequence (row ``logic_bench``).
   * - 8
     - The wake-up figure stopped at READY, which a clock count sets whatever
       the analog does.
     - moderate
     - ``wakeup_us`` runs to the first valid hold 45 ns old, and the bias
       start-up is allowed 0.6 µs inside the refresh.
     - ``top`` (row ``wakeup``), ``bias`` (row ``startup``).
   * - 9
     - β = 0.45 at 60 dB gives 0.22% of static error, not 0.1%.
     - moderate
     - At least 63 dB at full-scale output, and 0.25% of static error carried
       by the model.
     - ``ota`` prints ``gain_fs_db``, held by the row ``gain_fs``.
   * - 10
     - At ss_m40 the -FS output sat 5 mV above the NMOS's floor with no room
       for CM error, and VCMREF came from another block.
     - moderate
     - VCM = 0.265·VDD, VCMREF from a replica of the output load inside
       ``vesal_cmfb``, and a ±20 mV budget on the output CM.
     - ``loop`` prints ``cm_out_mv``, held by the row ``output_cm``; ``top``
       and ``settle`` at ``ss_m40`` and ``ff_105``.
   * - 11
     - P2 can rise 3 ns after CLK falls at ss, so 45 ns after CLK falls is not
       45 ns into the hold.
     - moderate
     - Outputs are valid 45 ns after P2 rises, at most 48 ns after CLK falls.
     - ``settle`` and ``top`` measure from P2 rising; ``phases`` prints
       ``p2_rise_ns``, held by the row ``p2_rise``.
   * - 12
     - ``vesal_ota`` and ``vesal_core`` had no pin for the power-down clamps.
     - moderate
     - An EN pin on both.
     - ``pd``.
   * - 13
     - A P1 that left 0.6 mV on G would make every sample depend on the one
       before it while passing every row, because ``error_mv`` compared each
       hold with its own final value.
     - serious
     - ``settle`` takes ``error_mv`` for every history against one reference,
       the 400 ns value of the same transfer after a zero sample, so memory
       counts against the 0.8 mV limit too.
     - ``settle`` (rows ``settling`` and ``memory``).
   * - 14
     - The sampler stays connected through the hold, but its pins had no
       timing, so a sampler that reloads 30 ns after CLK falls moves the held
       output by 0.2 V per side.
     - serious
     - The pin table states that the sampler must hold its charge from CLK
       falling until 10 ns after CLK rises. The bench samplers reset from
       12 ns after CLK rises to 10 ns before it falls, timed from CLK alone.
     - ``top``, ``settle``, ``offset`` and ``pd``.
   * - 15
     - The ADC samples on CLK rising, the edge that ends the hold, and an
       aperture 3 ns late at ff_105 could catch an output already collapsing.
     - moderate
     - ``vesal_phases`` delays the fall of P2 by at least 3 ns after CLK rises
       at every corner, and the pin table gives that hold time.
     - ``phases`` prints ``hold_ns``, held by the row ``output_hold``;
       ``top`` reads every hold again 3 ns after CLK rises, inside
       ``transfer_error_mv``.

Second round, before the core was drawn
---------------------------------------

A second review read the specification, the plan and the landed schematic,
and hunted faults between the drawn core, the model and the logic. Each
finding was checked against the project, and the plan was fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Listing ``vesal_core`` in place of its three children would leave
       ``ota``, ``ota_offset``, ``loop``, ``noise`` and ``bias`` with unknown
       subcircuits, and ``vesal_core``'s schematic would be incomplete for LVS.
     - serious
     - The children stay listed with no layout, and ``vesal_core`` is listed
       beside them with its layout key.
     - Every row of ``signoff/vesal.toml`` in the CI run of 2026-12-20 on
       commit abaf060, with ``vesal_core`` listed beside its children.
   * - 17
     - Dropping the estimated wire loads from the blocks, which LVS needs,
       would leave the benches that stay on the schematic with no load on the
       outputs, O1, TAIL, CMC and the MIM bottom plates.
     - serious
     - The loads moved to ``benches/wire_loads.spice``, which ``loop``,
       ``ota``, ``ota_offset``, ``noise`` and ``bias`` attach by hierarchical
       node name, with values taken from the extraction.
     - ``loop``, ``ota``, ``noise`` and ``bias`` at every corner in the CI run
       of 2026-12-20 on commit abaf060.
   * - 18
     - signoff's ``values.csv`` calls a figure schematic whenever any block of
       its bench is schematic, so settling on the extracted core would be
       tagged schematic.
     - serious
     - ``scripts/datasheet.py`` takes each figure's source from the
       configuration. A bench whose deck reaches a cell with a layout key is
       tagged extracted, with the blocks that stay schematic named, the
       model's bench is tagged model, and every other bench schematic.
     - ``tests/test_datasheet.py``, whose case has a ``values.csv`` that says
       schematic for ``settle`` and a datasheet that must say extracted. The
       datasheet and the README's table of the CI run of 2026-12-20 on commit abaf060.
   * - 19
     - A planted layout fault rebuilt by a target that also runs LVS would
       count as no catch, and swapping both straps of a common-centroid row
       keeps the connectivity.
     - serious
     - ``make gds`` only draws and is the fault's build. The patch types the
       gate of the input device XM2 as GP in the layout script's connection
       table, so every XM2 unit of the common-centroid pair takes XM1's gate.
     - The fault ``pair_gate_swap`` of ``signoff/vesal_core.toml``, caught by
       ``lvs`` in the CI run of 2026-12-20 on commit abaf060.
   * - 20
     - The ``pd`` bench needs the sequencer's gate-level netlist, which only
       the flow makes, and benches share no results.
     - moderate
     - ``make gatelevel`` runs the flow's synthesis step and writes the
       sequencer as a SPICE netlist of kit cells, and ``.ci/run`` runs it
       before ``signoff run``, as it builds the cosimulation library.
     - ``pd`` at ff_105 from a clean clone in the CI run of 2026-12-20 on commit abaf060.
   * - 21
     - Three OTA resistors were 1 µm wide, a width that the kit's generators
       cannot draw.
     - moderate
     - ``XRB2`` is 0.69 µm wide and 30.04 µm long, for the same resistance.
       ``XRZ1`` and ``XRZ2`` went to 0.69 µm first, and are now 2.85 µm wide
       and 2.5 µm long after the noise attempts and the crossed corners.
     - ``ota`` and ``loop`` at every corner, in the CI run of 2026-12-20 on
       commit abaf060.
   * - 22
     - A model fitted from the extracted core would miss a planted schematic
       fault, and a larger Miller capacitor for noise could bring the loop
       near its 45 MHz floor.
     - moderate
     - The model fits the OTA's gain and crossover and the hold loop from the
       schematic blocks with the drawn core's wire loads, so a schematic patch
       reaches it. Its own row ``model_bgbw`` holds beta times GBW at 45 MHz.
       The first fit read 43.95 MHz at ss_105, and the bias current into the
       OTA went from 20 µA to 22 µA (``doc/failures.rst``).
     - ``model_bgbw`` at every corner and the fault ``cc_double``, which
       doubles the Miller capacitors and must fail that row, in the CI run of 2026-12-20 on commit abaf060.

Third reading: the whole macro drawn
------------------------------------

A third reading, held once the specification was built and before the rest
of the macro was drawn, worked through the plan's section on drawing the bias
block, the phase generator and the assembly. Its rows follow. Rows 24 to 27
concern the assembly of ``vesal_top`` and ``vesal``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Once ``vesal_bias`` is drawn, the start-up fault, which patched only
       its schematic, no longer reaches the benches, which simulate the
       extraction, and a patched schematic alone fails LVS.
     - serious
     - ``tests/faults/startup_dead.patch`` moves the kick device's gate in
       ``spice/vesal_bias.spice`` and in the connection table of
       ``layout/vesal_bias.tcl`` together, and its build is ``make gds``,
       which redraws every drawn block.
     - The fault ``startup_dead``, caught by the row ``startup`` at every
       corner in the CI run of commit 466ca54.
   * - 24
     - CI is bound by core-minutes, and splitting the ``top`` bench would
       take its figures from five locked rows.
     - serious
     - ``top`` stays one bench. ``.ci/run`` starts the small configurations
       beside ``signoff/vesal.toml``, each in its own build folder on one
       core, with ``signoff/vesal.toml`` on the rest but two, and the README
       gives the measured time. ``make flow`` routes the sequencer once in
       the build stage, and the ``flow`` bench only reads that run.
     - The time of the CI run of commit 92d5f12 in the README.
   * - 25
     - The drawn core's transfer error was about 1.1% of full scale, against
       a static budget of 0.25%, and the assembly could add more.
     - moderate
     - The cause was found in the core's layout and removed
       (``doc/failures.rst``, "Gain of the drawn core 1% high"). No wire,
       strap or ring of ``vesal_top`` or ``vesal`` runs over the core, and
       the assembly adds no coupling to the G nets.
     - The rows ``function_tt`` and ``function`` on the extraction of
       ``vesal_top`` in the CI run of commit 488755f: 0.379 mV at tt_27 and 0.518 mV at ff_105, against
       0.372 mV and 0.511 mV on the separately extracted blocks in the CI run
       of commit 466ca54.
   * - 26
     - The area budget counted a smaller sequencer than the flow's 70 by 70 µm
       die.
     - moderate
     - The sequencer's die went to 25.3 by 43.5 µm and sits in a hole beside
       the phase generator, and the macro was planned from the drawn blocks'
       sizes before it was drawn.
     - ``vesal.area_um2`` from signoff's LVS in the CI run of commit 488755f:
       97,095 µm² against 100,000 µm².
   * - 27
     - The promise of 5 fF on INP and INN cannot hold, and no bench sees the
       pin's capacitance.
     - moderate
     - The ``pins`` bench measures each input's capacitance on the extracted
       macro with the input switches open, and the datasheet publishes it.
     - The rows ``pin_cap_inp`` and ``pin_cap_inn`` of
       ``signoff/vesal_macro.toml`` in the CI run of commit 488755f: 17.5 to 18.8 fF over the four corners.
