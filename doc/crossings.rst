Range crossings
===============

The sign-off corners put low supply with cold slow and mixed devices, and
high supply with hot fast devices. We also ran each block's shortest bench once where
the ranges cross the other way: fast devices at low supply and hot, slow
devices at high supply and cold, and both mixed corners at high supply and
hot. ``make crossings`` runs them through ``signoff sim`` outside CI. It
was run once on the design of commit 426d923, and every figure below is
from the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
   * - ff_low_hot
     - ff
     - 0.55 V
     - 70 C
   * - ss_high_cold
     - ss
     - 0.70 V
     - 0 C
   * - sf_high_hot
     - sf
     - 0.70 V
     - 70 C
   * - fs_high_hot
     - fs
     - 0.70 V
     - 70 C

The benches are the write bench (nominal sample, the worst cell of both
polarities), the tail bench (all 200 seeds), the smoke (four words written
and read back) and standby (the larger of its two states). The design has
no kit resistor or capacitor, so passives against transistors does not
apply.

Results
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Write time
     - Tail at 5 sigma, fit gap
     - Smoke errors, slowest read
     - Standby
   * - ff_low_hot
     - 7.9 ns
     - 4.56 ns, 0.258
     - 0, 12.2 ns
     - 0.526 uA
   * - ss_high_cold
     - 10.2 ns
     - 6.98 ns, 0.239
     - 0, 15.0 ns
     - 0.003 uA
   * - sf_high_hot
     - 5.5 ns
     - 3.07 ns, 0.164
     - 0, 10.0 ns
     - 0.145 uA
   * - fs_high_hot
     - 4.6 ns
     - 2.92 ns, 0.126
     - 0, 8.6 ns
     - 0.112 uA

Every block works at every crossing, and each figure is inside its row's
limit by a wide margin. Standby at ff_low_hot is below the 0.572 uA of the
fast corner (CI of 426d923), where the supply is higher.

The first smoke run at fs_high_hot failed in the bench, not in the
circuit. ngspice reported a singular matrix in the operating point from
``.ic``, which gmin stepping then solved, and the bench took the warning
for an error. The bench was mended (design failures note, "Singular start
matrix at fs, 0.70 V, 70 C") and the smoke run again there alone. It
passed with two cycles on the 3 ns bound. The crossing is not a row of the
specification, and nothing fails there, so it is not on the pending list.

At ss_high_cold the smoke ran through on the 5 ns bound with no stop. An
earlier whole-memory run there, before every setting bounded ``trtol`` to 1,
had stopped at nearly every write.
