LUCEM plan review
=================

The plan was reviewed before any circuit work, with only the specification
and the plan to hand. Concrete cases were worked through it, and only faults
that a case could show were kept. A second reading of the plan added two
cases (S1 and S2). A reading of the first cut with runs on its netlists
added F1 to F6, and a reading of the segmented whole-memory benches added
G1 to G4. A review of what CI may spend on a two-core machine added T1 and
H1 to H5. The table keeps each failing case, how serious it is, the fix,
and the run that covers it. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With held selects, a level-1 latch often already points at the new
       word, so the pattern never made the slowest read (latch opening,
       flip and a four-level ripple).
     - serious
     - Each read pass of the pattern has the reads 4, 0, 5 and 12, 0, 13.
       The step to 0 leaves a0 in the level-1 latch, so the next read must
       flip it.
     - pattern bench, ``flip_access_ns`` beside ``access_ns``
   * - R2
     - Latch enables built from the active-low predecoder lines kept the
       latch of the addressed mux closed.
     - serious
     - Predecoder B gives both polarities, and every enable is a NAND of the
       active-high lines and RE followed by an inverter.
     - smoke and pattern, every word read after an address neighbour
   * - R3
     - A minimum write gate misses 400 ns in the worst of 200 mismatch runs.
     - serious
     - Write gate and write drivers at 0.5 um or wider, TG leakage counted
       in the array.
     - write bench, 200 samples, every cell of a word, both polarities
   * - R4
     - Swapping every model section for its mismatch twin asks for a DIO
       section that does not exist, and a second seed line can freeze all
       runs.
     - serious
     - The tail command swaps only MOSlv, MOShv, RES, CAP and HBT, writes
       one seed line, and fails on a missing section, a short set or a zero
       sigma.
     - ``tests/header.test.tcl``, ``tests/lognormal.test.tcl``, tail bench
   * - R5
     - The tail bench loaded its select line with one column instead of 16,
       and timed from an edge where several selects moved.
     - serious
     - The switching select lines carry the other 15 columns' gates as
       devices and 20 fF of wire, and the path moves between words 14 and
       15 only.
     - tail bench
   * - R6
     - The tail command and CI did not fit their time.
     - serious
     - About 400 devices a seed, both polarities in one transient, one
       process at a time, long runs listed first. Every bench prints its
       iteration count.
     - ``iterations`` of every bench, CI time in the README
   * - R7
     - Standby was taken in a benign state that depended on latch races.
     - moderate
     - A bench of its own with two states (all 0x0000 against DIN 0xFFFF,
       and the checkerboard with alternating held selects), set by ``.ic``
       since F2. It prints the larger.
     - standby bench
   * - R8
     - The first read started from an undefined DOUT, and one failed
       measure voided the whole run.
     - moderate
     - Each pass starts with reads of 15, 4 and 0 that are not timed, and a
       read that does not cross is an error, never a failed measure.
     - ``tests/reads.test.tcl``, pattern bench
   * - R9
     - Access and tail budgets gave the tree different medians.
     - moderate
     - One tree median for both rows.
     - tail bench median against pattern access
   * - R10
     - The write bench left out the write strobe.
     - moderate
     - The bench has the WCLK input chain and the strobe gate loaded by all
       16 word gates, timed from WCLK at the pin.
     - write bench
   * - R11
     - Widening the tree alone cannot reach the path sigma.
     - moderate
     - No minimum-width device on the read path, the cell's output inverter
       at twice the minimum area. PMOS at 0.18 um, which also drive more at
       slow (F4).
     - tail bench, standby bench
   * - R12
     - CI was aimed at 35 minutes instead of 30.
     - moderate
     - Aimed at 30 minutes. The measured time is in the README.
     - CI time in the README
   * - S1
     - The test controller has no defined clock phase. Clocked on either
       WCLK edge it breaks the 500 ns setup and hold, and a model that just
       captures on the falling edge would hide it.
     - serious
     - Not built yet. The controller must have its own clock and a
       generated test WCLK that keep 500 ns of setup and hold, and the
       model must flag any A, DIN or WE change from before WCLK rises until
       the word line has closed.
     - pending row ``lucem_bist``
   * - S2
     - The checkerboard holds only two distinct words, so a word gate wired
       to the wrong predecoder lines passes smoke and pattern.
     - serious
     - Smoke writes four distinct values (words 0, 15, 6 and 9) over a preset
       that matches none of them. The pattern starts from a preset that
       matches neither checkerboard value, so a word line that never opens
       shows there too.
     - smoke bench, and the planted fault ``word_gate_swap`` (word 6's gate
       on word 9's lines)
   * - F1
     - Whole-memory runs stop in a NaN from the kit's junction model that
       ngspice never recovers from, and no step setting is safe over a long
       run.
     - serious
     - Whole-memory benches run in segments cut at quiet moments, carry the
       271 state voltages by ``.ic``, and retry only the cycle that stopped
       with the next of seven settings.
     - every whole-memory bench finishing at its corners, with the cycles
       that needed each setting printed
   * - F2
     - Standby and power made their states by 32 and 16 writes.
     - moderate
     - States from ``.ic``, then a quiet transient (standby) or eight reads
       (power).
     - standby and power benches
   * - F3
     - The planted fault reran a 49 us smoke of half an hour.
     - moderate
     - Smoke writes and reads back four words (15 us).
     - the fault's run in CI
   * - F4
     - Every device was made 0.13 um long because the solver seemed to stop
       later with it, which it does not reliably.
     - moderate
     - NMOS stay at 0.13 um, where they leak least at fast. PMOS go to
       0.18 um, where they leak less at fast and drive more at slow. The
       reason stands beside the devices of each schematic.
     - ``make lengths`` (single devices), standby at fast and the tail at
       slow
   * - F5
     - The tail bench included the column's schematic itself, so it would
       still time the schematic once the column is drawn.
     - moderate
     - The tail rows stand in the column's own configuration, and the bench
       takes the column from the sign-off netlist alone.
     - ``signoff/lucem_column.toml``, tail bench
   * - F6
     - At slow the first read after the writes, opening on RE alone, never
       reached DOUT.
     - serious
     - The buffered read enable was named ``re``, which SPICE joins to the
       RE pin, so the buffer latched the pin. Renamed, with the same slip in
       the decoder's WCLK and WE buffers.
     - pattern and smoke, each with a read that opens on RE alone
   * - G1
     - A retried segment's "timestep too small" voids the run, while sending
       every log to a file would hide a real error.
     - serious
     - Each attempt has its own log. A completed attempt's log goes to the
       bench's output, and a stopped one may hold no error but the stop.
     - ``tests/segments.test.tcl``: a stop followed by a pass, an accepted
       attempt with an error line
   * - G2
     - Whole segments restarted with three settings can never pass a later
       edge that only the first setting passes.
     - serious
     - The state is saved at every quiet moment, only the cycle that
       stopped is retried, and the first setting takes over after it.
     - ``tests/segments.test.tcl``, and ``cycles_*`` printed by every
       whole-memory bench
   * - G3
     - Two chains in one command use two cores where signoff counts one,
       and the slow pattern is about twice the first estimate.
     - moderate
     - One chain a command, with ``minutes`` set from a run under full CI
       load. Since ``trtol=1`` the pattern is the one exception: its two
       passes run side by side as two single-thread ngspice runs, so that
       CI stays near an hour, and its ``minutes`` covers both.
     - CI time in the README, pending row ``pattern_ci_time``
   * - G4
     - The flip reads forced only the rising level-1 select.
     - moderate
     - Each pass adds 5, 1, 4 and 13, 9, 12, and the access of every flip
       read is printed (four a pass).
     - pattern bench, ``flip1_access_ns`` to ``flip8_access_ns``
   * - T1
     - CI pinned to two cores took 164 minutes against 120 allowed. The
       pattern's breakpoint grids cost about four time points each however
       quiet the memory is, fast ran 3 ns grids from both ends of every
       ramp (1 and 2 ns apart), and every stop cost two ngspice starts.
     - serious
     - One grid an edge, a window and a settings order for each corner, 3 ns
       after WCLK edges first at sf and fast, and the operating point
       straight into gmin stepping (doc/failures.rst).
     - two-core CI time and the cost table in the README
   * - H1
     - The two-core aim does not close with a 60 ns window alone; the
       pattern stays near 370,000 iterations.
     - serious
     - Windows of 10 ns at tt and fast, 20 ns at fs, 40 ns at sf and 80 ns
       at slow after each ramp (20 ns after address and data edges at
       slow), one grid a ramp, and a 250 ns print step; trapezoidal
       integration first at every corner but sf; operating points from
       hold sources in place of ``.ic``; looser charge tolerance and
       trapezoidal integration in the write and tail benches. With the
       extracted column the two-core time is 94 min (1:34:06) (CI of 11d495f),
       under 100 minutes but over the 80 aimed, so the row ``ci_two_cores``
       stays open.
     - two-core CI time and the cost table in the README
   * - H2
     - The later issues were not held to the two-core limit, and the
       extracted column changes every event.
     - moderate
     - The two-core time is recorded at every landing. On the extracted
       column the stops came back after WCLK edges at tt, slow, sf and fs,
       and the WCLK windows grew to 40, 160, 80 and 60 ns; the counts at each
       corner are in the README's cost table (CI of 11d495f) and in
       doc/failures.rst.
     - two-core CI time in the README
   * - H3
     - Dropping reads beyond one a word would save the budget's gap and lose
       the flip reads.
     - serious
     - The pattern's pin sequences and read schedules are left exactly as
       they were, compared file by file with those of the earlier build.
     - the timed reads and the four flip accesses printed at every corner
   * - H4
     - The plan both forbade and chose the tail for the model-moving fault.
     - moderate
     - The fault aims at the cheapest row that sees it, and its rerun is in
       the budget.
     - the budget in the plan, the fault's row once built
   * - H5
     - A two-CPU quota on a larger host would not show in the affinity, so
       signoff would start every bench at once.
     - none
     - Not taken. CI runs on the session's own machine, whose cores are its
       own, and ``taskset`` reproduces a two-core machine.
     - none
   * - L1
     - A closing old-path select latch takes the new address bit, so up to
       three muxes off the path switch in each bit.
     - minor
     - Not mended: the cheapest of three attempts cost 17% more pattern
       iterations (doc/failures.rst).
     - select bench, pending rows
