Design failures
===============

Each entry gives what failed, its cause as far as it is known, and the fix.

Transient step pinned at 1 ns
-----------------------------

The first smoke deck used ``.tran 1n``. ngspice takes the smaller of the
print step and a fiftieth of the run as its largest step, so the whole
memory crawled at 2 to 3 ns steps through idle stretches. The benches now
use ``.tran 50n``, and the step shrinks at edges on its own.

Whole-memory transient stops with "timestep too small"
------------------------------------------------------

The whole memory (about 4,700 PSP devices) stops in ngspice 45 with
``Timestep too small ... trouble with node`` between 2.5 and 9 us into the
smoke sequence, a few ns after a pin edge, at every corner tried (tt, ss
at 0.55 V and 0 C, ff at 0.70 V and 70 C) and at 1.2 V. The node named is
nearly always the first free node of the netlist (a bench driver or an
address input), and the run fails in the same way with the step cut to
1e-20 s, so we take it that the Newton solution turns to NaN rather than
that the step is too long.

What was run, each on the first 5 to 20 us of the smoke sequence:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Change
     - Result
   * - KLU or Sparse, ``method=gear`` or trapezoidal, ``maxord=1``
     - stops
   * - ``reltol`` from 1e-4 to 1e-2, ``abstol`` up to 1e-6, ``vntol`` up
       to 1e-3, ``trtol`` 1 to 20, ``itl4=100``, ``chgtol``, ``gmin``
     - stops
   * - ``rshunt`` 1e11 or 1e12, ``cshunt`` 1e-17 to 1e-15
     - stops later or at once; ``rshunt=1e12`` cut the iterations of the
       first 5 us from 3,672 to 977
   * - ``.ic`` on every storage node, ``uic``
     - stops (``uic`` at 13 ns)
   * - Pins driven straight from PWL sources, without the kit inverters
     - stops
   * - Pin edges of 7.3, 20 and 25 ns, data edges skewed 1 ns a bit
     - stops
   * - Decoder alone, one column of the memory, the 256-cell array with
       ideal word and data lines, the memory with ideal data lines
     - runs through
   * - Cells without their feedback devices
     - runs through (not a latch, only a probe)
   * - The memory with the strong write driver (``lucem_inv_x4``) on each
       data line, with the cells' clocked-inverter feedback, or with a gate
       feedback
     - stops
   * - 16 write drivers and 256 cells with ideal word lines: ``lucem_inv``
       as the driver runs through 16 us, ``lucem_inv_x4`` stops at 5 us
     - the write driver is now two ``lucem_inv``
   * - Every length 0.13 um in place of 0.15 or 0.18 um
     - runs 9 us where 0.15 um stops at 5 us; still stops

Two changes came out of this and stay in the design:

- The cell's and the select latch's feedback is an inverter and a
  transmission gate, so no node is left between two off devices. It has the
  same 10 devices and the same timing role as the clocked inverter of the
  plan.
- Every device is 0.13 um long. At the slow corner a 0.18 um NMOS drives 2.7
  times the current of a 0.13 um one, because the threshold falls with
  length in this process, and a 0.18 um PMOS leaks 2.5 times less, so the
  longer devices were the better design. They were taken out because they
  made the solver stop sooner, and they have not been tried again with the
  step control below.

What let the whole memory run through was the step control, not the
Newton tolerances. With ``chgtol=1e-16`` (a hundred times below the default)
and ``trtol=1`` on top of the options above, the smoke sequence at tt
(schematic, run by hand with ngspice outside CI) ran its whole 49 us with
every read right (59,000 iterations, 32 minutes of one
core while another run shared the machine). ``chgtol=1e-16`` alone stopped
at 5 us, and with ``reltol=1e-4`` in place of ``trtol=1`` it was about 20%
slower. Both options are now in the configuration's ``[spice]`` options for
every bench. The same ``chgtol`` had first been found on the write bench,
where most mismatch samples stopped without it.

The cost is the open problem. The pattern (111 us), power (71 us) and
standby (85 us) runs are expected to take close to an hour each at these
tolerances, so they are held to a 10-minute time-out in CI and their rows
stay in the pending list until a cheaper way through is found.
