Crossed corners
===============

The four locked corners pair slow transistors with low supply and high
resistors and capacitors, and fast ones with high supply and low passives.
Before closing them we ran each block's shortest bench once at the crossings
that the supply and temperature ranges allow, outside CI, with ``signoff sim``
and a scratch configuration that holds these corners and every row of
``signoff/vesal.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ff_lv_105
     - ff
     - 1.62 V
     - 105 °C
     - low
   * - sf_m40, sf_105
     - sf
     - 1.62 V
     - -40 °C, 105 °C
     - typical
   * - fs_m40, fs_105
     - fs
     - 1.62 V
     - -40 °C, 105 °C
     - typical
   * - ss_lowrc_m40, ss_lowrc_105
     - ss
     - 1.62 V
     - -40 °C, 105 °C
     - low
   * - ff_highrc_105
     - ff
     - 1.98 V
     - 105 °C
     - high

First run
---------

``bias``, ``phases``, ``ota``, ``loop``, ``settle`` and ``offset`` (nominal
devices) ran at all eight corners on the schematic of commit 2238153, whose
core transistors were still written as single wide devices. All 144 judged
rows were met. The lowest figures were 64.0 degrees of auto-zero margin
(``pm_az_dm``) and 0.114 µs of start-up, both at ss_lowrc_105, and a bias
current of 16.9 to 25.0 µA against 17.6 to 23.2 µA at the locked corners.

Second run, finger-true core
----------------------------

After the core's transistors were rewritten finger by finger (see Design
failures), ``ota`` and ``loop`` ran again at all eight corners. The auto-zero
margin read 54.1 degrees at ss_lowrc_m40 and 54.2 degrees at ss_lowrc_105,
against the 55 degrees of the row ``pm_az_dm``. At the low resistor corner the
nulling resistors fall further below 1/gm of the output devices, which costs
phase at the crossover. The nulling resistors went from 1.07 to 2.5 µm long
(0.27 to 0.43 kΩ), and the same benches at commit 5c21063 gave, on the
schematic with the drawn core's wire loads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, dB
     - PM DM / CM, hold
     - PM DM / CM, auto-zero
     - Loop crossover
     - Output CM
     - First-stage CM overshoot
   * - ff_lv_105
     - 85.7
     - 79.9 / 91.9
     - 63.8 / 89.6
     - 59.0 MHz
     - -9.7 mV
     - 0.64%
   * - sf_m40
     - 93.0
     - 83.2 / 91.1
     - 66.9 / 90.0
     - 71.4 MHz
     - -5.0 mV
     - 0.23%
   * - sf_105
     - 87.4
     - 80.9 / 93.2
     - 65.5 / 92.1
     - 49.0 MHz
     - -7.8 mV
     - 0.18%
   * - fs_m40
     - 93.0
     - 84.2 / 90.8
     - 65.5 / 89.2
     - 77.1 MHz
     - -8.6 mV
     - 0.35%
   * - fs_105
     - 87.4
     - 81.4 / 92.9
     - 63.7 / 90.9
     - 52.3 MHz
     - -10.8 mV
     - 0.29%
   * - ss_lowrc_m40
     - 93.4
     - 80.3 / 88.8
     - 59.1 / 86.2
     - 95.7 MHz
     - -6.0 mV
     - 0.73%
   * - ss_lowrc_105
     - 87.6
     - 78.3 / 90.9
     - 58.0 / 88.2
     - 65.4 MHz
     - -9.0 mV
     - 0.69%
   * - ff_highrc_105
     - 88.9
     - 84.2 / 94.4
     - 71.7 / 94.2
     - 41.5 MHz
     - -5.2 mV
     - 0.05%

Every row was met. The two ss_lowrc corners stay as the row ``pm_az_dm`` of
``signoff/vesal_crossed.toml``, which CI runs. The loop crossover of 41.5 MHz
at ff_highrc_105 lies below the plan's 45 MHz for β·GBW, which no row holds,
and the settling error is judged directly on the extracted core at the
locked corners instead. ``bias`` and ``phases`` were not changed by the
rewrite. ``settle`` ran on the finger-true schematic at sf_m40 (0.0056 mV)
and fs_105 (0.0096 mV) before the resistor change, and not at the other
crossed corners.

After the bias current
----------------------

The bias current into the OTA later went from 20 µA to 22 µA (see
``doc/failures.rst``, "Hold loop under 45 MHz at ss_105"). ``loop`` then
read, on the schematic with the drawn core's wire loads, a differential
auto-zero margin of 58.5 degrees at ss_lowrc_m40 and 57.1 degrees at
ss_lowrc_105, and at ff_highrc_105 a hold-loop crossover of 45.4 MHz with a
margin of 84.7 degrees. The other crossed corners were not run again.

Phase timing
------------

Once ``vesal_phases`` was drawn and its delays were sized on its
extraction, the phase timing rows joined the auto-zero margin in
``signoff/vesal_crossed.toml``, with ``vesal_phases`` listed there with its
layout. The ss_lowrc corners keep the slow transistors of ss with the faster
RC of low resistors and capacitors, so they are the crossings between the
corner that sets ``p2_rise`` and the one that sets ``nonoverlap`` and
``p1e_lead``. ``phases`` on the extracted block with the drawn core's phase
loads read, in ``signoff sim`` runs made while the block was drawn:

.. list-table::
   :header-rows: 1

   * - Corner
     - output_hold
     - p2_rise
     - nonoverlap
     - p1e_lead
   * - ss_lowrc_m40
     - 5.15 ns
     - 2.67 ns
     - 1.04 ns
     - 1.11 ns
   * - ss_lowrc_105
     - 5.24 ns
     - 2.55 ns
     - 1.06 ns
     - 1.06 ns

The other crossed corners of the table above were not run on the drawn phase
generator.
