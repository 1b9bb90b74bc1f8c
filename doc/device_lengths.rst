Device lengths
==============

Every NMOS in LUCEM is 0.13 um long and every PMOS 0.18 um. The sg13_lv
devices have a strong reverse short-channel effect, so near threshold a
longer device is stronger at slow, while its off-current at fast goes the
other way for the two types. Standby at fast is the row that leakage sets,
and the timing rows at slow have wide margins, so each type takes the
length that leaks least at fast without giving up drive at slow.

- NMOS off-current at fast rises about sixfold from 0.13 to 0.26 um. The
  NMOS stay at the minimum length, and the strength that a longer NMOS
  would give at slow is not needed for read access or write time.
- PMOS off-current at fast falls with length for widths of 0.3 um and
  more, and PMOS on-current at slow rises up to about 0.22 um. At 0.18 um a PMOS of
  0.3 um width leaks 54% less at fast and drives 48% more at slow than at
  0.13 um. Longer PMOS gain little more at slow, lose drive at typical and
  fast, and add gate load on every select and word line, so 0.18 um is
  where we stop.

Each schematic carries the two lengths and their reason beside its devices.

Device currents
---------------

Single devices on the kit's corner models (``make lengths``, run outside
CI). Off-current is at fast (ff, 0.70 V, 70 C) with the gate at the source
and the drain at the other rail. On-current is at slow (ss, 0.55 V, 0 C)
with gate and drain at the other rail.

.. list-table::
   :header-rows: 1

   * - Width (um)
     - Length (um)
     - NMOS off, fast (nA)
     - NMOS on, slow (uA)
     - PMOS off, fast (nA)
     - PMOS on, slow (uA)
   * - 0.15
     - 0.13
     - 0.216
     - 0.438
     - 0.251
     - 0.188
   * - 0.15
     - 0.18
     - 0.513
     - 1.016
     - 0.248
     - 0.270
   * - 0.15
     - 0.26
     - 1.265
     - 1.575
     - 0.161
     - 0.280
   * - 0.3
     - 0.13
     - 0.206
     - 0.608
     - 0.628
     - 0.383
   * - 0.3
     - 0.18
     - 0.534
     - 1.641
     - 0.290
     - 0.568
   * - 0.3
     - 0.22
     - 0.892
     - 2.354
     - 0.208
     - 0.619
   * - 0.3
     - 0.26
     - 1.251
     - 2.838
     - 0.165
     - 0.632
   * - 0.5
     - 0.13
     - 0.327
     - 1.210
     - 0.946
     - 0.837
   * - 0.5
     - 0.18
     - 0.800
     - 3.038
     - 0.381
     - 1.119
   * - 0.5
     - 0.26
     - 1.741
     - 5.100
     - 0.211
     - 1.168

Effect on the rows
------------------

Both columns come from ``.ci/run`` on clean clones, every device at
0.13 um in the CI of c2cf913 and the PMOS at 0.18 um in the CI of 426d923,
each on the schematic at the row's corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - All 0.13 um
     - PMOS 0.18 um
   * - standby
     - fast
     - 0.948 uA
     - 0.572 uA
   * - read_access
     - slow
     - 118.4 ns
     - 101.4 ns
   * - read_tail
     - slow
     - 112.1 ns
     - 106.3 ns
   * - read_tail_fit
     - slow
     - 0.281
     - 0.205
   * - write_swing, 200 samples
     - slow
     - 212.2 ns
     - 203.9 ns
   * - read_energy
     - tt
     - 181.7 fJ
     - 190.6 fJ
   * - function_typical, slowest read
     - tt
     - 15.8 ns
     - 17.7 ns

Standby and every timing row at slow improve. The read at typical is 12%
slower and the read energy 5% higher, from the weaker PMOS at typical and
their larger gates, both well inside their limits.
