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
``Timestep too small ... trouble with node`` a few ns after some pin edge,
at every corner. After the stop every device reads NaN, and the step falls
to 1e-20 s without recovering. The NaN starts in the kit's junction model.
With floating-point traps on, the first invalid operation is the square
root of JUNCAP2's SRH term at a strongly forward-biased Newton iterate, and
zeroing that term in a private copy of the model card let a cycle through
that stops every time with the kit's card. We sign off with the kit's card
as it is, so the stop is worked round in the benches, never in the models.

The stop is tied to the local event and the step setting, not to how long
the run has gone. Restarted from the storage state just before it, a run
stops at the same edge again, and another setting passes that edge but may
stop at a later one. What was run on the first cut, each by hand with
ngspice outside CI on the schematic:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Change
     - Result
   * - KLU or Sparse, ``method=gear`` or trapezoidal, ``maxord=1``,
       ``reltol``, ``abstol``, ``vntol``, ``itl4``, ``gmin``, pivot options
     - stops between 3 and 10 us of the smoke sequence
   * - ``rshunt`` 1e11 or 1e12, ``cshunt`` 1e-17 to 1e-15
     - stops later or at once; ``rshunt=1e12`` stays because it cut the
       iterations of the first 5 us from 3,672 to 977
   * - Pins straight from PWL sources, pin edges of 7.3 to 25 ns, skewed
       data edges
     - stops
   * - ``chgtol=1e-16 trtol=1``
     - ran the old 49 us smoke through at tt (59,011 iterations), but
       stopped the pattern at slow at 29.5 us and another run at ss 0.70 V
       0 C at 46 us
   * - Default tolerances with a 5 ns maximum step
     - passed the edge that stops the default, then stopped the smoke at
       13.5 us and the pattern at slow at 72.5 us

No setting is safe over a long run, so the whole-memory benches are now
commands that run their pin sequence in segments (``benches/wholememory.tcl``
through ``measure/segments.tcl``). A sequence is cut at quiet moments, the
ends of write and read cycles, where every pin has held its level and WCLK
is low, so the 256 storage nodes and 15 select-latch nodes carry the whole
state. The first process runs on to the end with the default charge
tolerance, ``trtol=1`` (see below) and a step bounded to 5 ns for 100 ns
after each pin edge (by breakpoints of a
source that drives nothing). Where it stops, the cycle that stopped is run
again alone from the voltages saved at its start, set by ``.ic``, with the
next setting in turn (a 3 ns bound, Sparse, a 2 ns step, ``chgtol=1e-16
trtol=1``, a 1 ns and a 0.5 ns step), and the first setting takes over
after it. A cycle that stops on every setting fails the bench.

The bound near edges was chosen on the four-word smoke sequence, run by hand
with ngspice outside CI (schematic). With 5 ns for 100 ns after each edge
it ran the 15 us through in 7,267 iterations at tt and 7,721 at slow, where
a 300 ns window took 13,411 at tt. A 10 ns bound stopped at 5.0 us at tt,
and default tolerances with no bound stopped at 2.5 us at tt and 1.6 us at
slow. A 5 ns bound over the whole run had cost about 690 iterations a
microsecond at tt on the first cut. These counts were taken at the default
``trtol=7``.

Two earlier claims of this note were wrong and are withdrawn:

- Every device was made 0.13 um long because the solver seemed to stop
  later with it. The stop moves with any numerical change (a fresh build of
  the same model moved it from 5.5 to 9.0 us), so length is no lever
  against it. The lengths were then chosen again as a design choice, NMOS
  at 0.13 um and PMOS at 0.18 um (see the device lengths note).
- The cell's and the select latch's feedback is an inverter and a
  transmission gate, chosen while hunting the stop. It has the same 10
  devices and the same timing role as the clocked inverter of the plan,
  and it stays.

Buffered read enable joined to the RE pin
-----------------------------------------

At the slow corner the first read of the pattern, word 15 with only RE
rising, kept showing an even word for its whole window. SPICE ignores case,
so the buffered read enable in ``lucem_select``, named ``re``, was the RE
pin itself, and the enable buffer closed a loop of two inverters on the
pin. At slow its NMOS held the pin between 0.17 and 0.34 V against the
bench's kit driver, so no select latch opened until the loop let go about
1.1 us after the edge. At tt the driver won, and the loop only delayed the
pin edge by about 6 ns. The decoder's buffered WCLK and WE had the same
fault, overpowered by the driver. The three nets are now ``read_enable``,
``write_clock`` and ``write_enable``. With whole-memory decks run by hand
in ngspice outside CI (schematic), the same read is now right with 101.5 ns
of access at slow, 13.3 ns at tt and 3.2 ns at fast. The pattern and the
smoke keep a read that opens on RE alone at every corner.

Whole-memory states made by writing
-----------------------------------

Standby and power made their stored states by 32 and 16 writes, and the
smoke wrote and read all 16 words, so the three benches ran 85, 71 and
49 us of pin events. The states now come from ``.ic`` on the storage and
select-latch nodes, and the smoke writes and reads back four words, as its
row says. A write cycle is still what the write, smoke and pattern benches
measure.

Held cells flipped by a long step at fast
-----------------------------------------

At fast (ff, 0.70 V, 70 C) the pattern read every even word wrong: the
stored states showed each write landing in every word of the column, and
the last odd word's data in all of them. Word lines and the write strobe
were right. The cause is numerical. With ngspice's default ``trtol=7`` and
the 5 ns edge bound, one step at the rise of WCLK was accepted with the
held cells of every word in a column flipped, at 1512.2 ns, while the
addressed word line was still at 0.001 V. The same 1.8 us deck from 0 ns
(schematic, ngspice by hand outside CI):

.. list-table::
   :header-rows: 1

   * - Setting
     - Held cells of words 1 and 2, column 1
     - Iterations
   * - 5 ns edge bound, ``trtol=7``
     - flipped to 0.707 V
     - 808
   * - 5 ns edge bound, ``trtol=1``
     - held at 0 V
     - 1,062
   * - 5 ns edge bound, ``chgtol=1e-16 trtol=1``
     - held at 0 V
     - 2,120
   * - 1 ns maximum step, ``trtol=7``
     - held at 0 V
     - not counted

A held cell has both transmission gates of its write path off and its
feedback gate on, so nothing in the circuit flips it in 5 ns. Every step
setting of the whole-memory benches now sets ``trtol=1``, at about 30%
more iterations on this deck.

Over the whole pattern ``trtol=1`` costs fewer iterations, not more,
because the steps that the default tolerance took and then lost at write
edges are gone. The pattern command run by hand outside CI with the
sign-off headers (schematic), both passes side by side:

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Worst access
     - Iterations
     - Stopped cycles
     - Time
   * - tt
     - 0
     - 15.8 ns
     - 84,106
     - 0
     - 23 min
   * - slow
     - 0
     - 118.4 ns
     - 81,973
     - 0
     - 23 min
   * - fast
     - 0
     - 4.6 ns
     - 158,575
     - 5, each passed with the 3 ns bound
     - 40 and 42 min a pass

At ``trtol=7`` the same pattern had taken 145,487 iterations and 10
stopped cycles at tt. At fast the checkerboard pass, with the 5 ns bound
first, stopped at the WCLK rise of 5 of its 16 writes, and the inverse pass
at 7 of its first 14 (that run was ended by hand at 27.5 us); each passed
with the 3 ns bound. So at fast the 3 ns bound comes first, and the inverse
pass then ran through with no stop. The fast row's iterations are the
checkerboard pass on the 5 ns bound first (82,754, ``signoff sim``) and the
inverse pass on the 3 ns bound first (75,821, the command by hand).

Singular start matrix at fs, 0.70 V, 70 C
-----------------------------------------

The smoke run at the crossing of fs, 0.70 V and 70 C failed in its first
attempt, because ngspice reported ``Warning: singular matrix`` at the noise
node of a PSP device in the decoder (``xsel13.xmpb``) and the bench takes
any such line for an error. The warning came from the first matrix of the
operating point from ``.ic``, and dynamic gmin stepping then solved it. The
attempt went on to the usual stop at 5.5 us. The bench now lets a singular
matrix through only ahead of the initial transient solution and only where
gmin or source stepping completed, and still fails on one in the transient
or one that stepping could not solve (``tests/segments.test.tcl``). Run
again at that crossing alone with ``signoff sim`` (schematic), the smoke
passed with 0 errors, and two of its cycles needed the 3 ns bound.

CI over its two-core time
-------------------------

Pinned to two cores, ``.ci/run`` took 164 minutes, against 80 aimed and
100 at most. The pattern was most of it (534,174 iterations over five
corners), and three causes kept it there.

- Every breakpoint costs about four time points. ngspice returns to first
  order after a breakpoint and cuts the next step to a tenth of the gap, so
  a 5 ns grid costs about 16 points for each 20 ns of window, however quiet
  the memory is. On the checkerboard pass at tt (60 ns window, 10,081
  points), a read edge took 151 points, 91 of them in its first 40 ns, and
  every edge spent about 35 points between 40 and 80 ns after its start on
  the grid alone.
- The grids came from both ends of each 20 ns ramp. At 3 ns they
  interleave, so fast, which ran every edge on 3 ns, had breakpoints 1 and
  2 ns apart for 120 ns after every edge (146,884 iterations against about
  85,000 at tt).
- A stop costs two ngspice starts (the stopped cycle alone, then the rest),
  and a start costs 15 to 50 s of netlist expansion and 80 to 130 s of
  operating point from ``.ic`` (235 to 336 iterations of gmin stepping at
  about 0.35 s each), about as much as 3,000 to 4,000 transient iterations.
  At sf the inverse pass stopped at six WCLK rises.

Fix. Each edge has one grid from its start to a window after its end, at a
spacing for its pin (WCLK may have its own). The window and the order of
the settings are set for each corner in ``benches/wholememory.tcl``, from
the runs below: 10 ns at tt and fast, 20 ns at fs, 40 ns at sf and 80 ns
at slow. sf and fast take 3 ns after WCLK edges and 5 ns after the others
first. Idle stretches run at a 250 ns print step in place of 50 ns, which
leaves the grid at each edge as it was. The operating point goes straight
to dynamic gmin stepping (``noopiter``), which the smoke's start at tt
reached only after about 100 failed direct iterations.

The first 9 us of a pass (preset, idle, four writes) at each corner, by
hand with ngspice outside CI (schematic). Window is the time past the end
of each ramp with breakpoints. Spacing 5/3 is 5 ns, and 3 ns after WCLK.

.. list-table::
   :header-rows: 1

   * - Corner and pass
     - Window
     - Spacing
     - Iterations
     - Stops
   * - tt, checkerboard
     - 100
     - 5
     - 5,635
     - 0
   * - tt, checkerboard
     - 40
     - 5
     - 4,435
     - 0
   * - tt, checkerboard
     - 20
     - 5
     - 4,027
     - 0
   * - tt, checkerboard
     - 10, with no breakpoint from 10 to 20 ns of each ramp
     - 5
     - 
     - at 1515.1 ns, inside the WCLK ramp
   * - tt, checkerboard
     - 20, 250 ns print step
     - 5
     - 3,838
     - 0
   * - fs, checkerboard
     - 40
     - 5
     - 4,194
     - 0
   * - fs, checkerboard
     - 20
     - 5
     - 3,841
     - 0
   * - slow, checkerboard
     - 100
     - 5
     - 5,283
     - 0
   * - slow, checkerboard
     - 80
     - 5
     - 4,909
     - 0
   * - slow, checkerboard
     - 40 and 60
     - 5
     - 
     - at 3591.9 and 3591.5 ns, 92 ns after a WCLK rise
   * - sf, inverse
     - 100
     - 5
     - 
     - at 5551.6 ns, 52 ns after a WCLK rise
   * - sf, inverse
     - 40
     - 5
     - 
     - at 5551.6 ns
   * - sf, inverse
     - 40
     - 5/3, two grids a ramp
     - 5,401
     - 0
   * - sf, inverse
     - 20
     - 5/3, two grids a ramp
     - 
     - at 1550.4 ns, 50 ns after a WCLK rise
   * - fast, checkerboard
     - 100
     - 3, two grids a ramp
     - 10,419
     - 0

A bound that keeps the integration order was tried and dropped. XSPICE's
triangle oscillator sets temporary breakpoints, which cut the step to land
on them without the return to first order, so one driven to 5 ns or 2.5 ns
periods inside each window bounds the step like a maximum step there. On
the checkerboard pass at tt it stopped at 3013.7 and 7014.2 ns (5 ns) and
13009.8 ns (2.5 ns), at address edges, with steps of under 1.5 ns. A 5 ns
grid over the first 40 ns with that bound after it took 8,141 iterations
on the first 9 us against 4,435 without it. So the step's length alone
does not keep the run from stopping.

Both passes of the pattern with the windows of the first cut of this fix
(20 ns at tt and fast, 40 ns at sf and fs, 100 ns at slow, 50 ns print
step), by hand with the pattern command outside CI (schematic). No bit was
read wrong, and the worst access was within 2% of the CI of 426d923 at
every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Checkerboard pass
     - Inverse pass
     - Both, before
     - Stops
     - Worst access
   * - tt
     - 32,164
     - 32,747
     - 85,871
     - 0
     - 17.3 ns
   * - slow
     - 40,938
     - 41,424
     - 82,362
     - 0
     - 101.4 ns
   * - fast
     - 34,530
     - 34,834
     - 146,884
     - 0
     - 5.6 ns
   * - sf
     - 36,957
     - 37,532
     - 134,132
     - 0
     - 46.0 ns
   * - fs
     - 34,385
     - 34,943
     - 84,925
     - 0
     - 33.9 ns

With the windows now set (10 ns at tt and fast, 20 ns at fs, 40 ns at sf,
80 ns at slow, 250 ns print step) the pattern took 329,925 iterations over
the five corners in the two-core run of 5bda949, with no stop, no bit read
wrong and accesses within 2% of the CI of 426d923 (README, Results). That run still needs about 190
minutes on two cores of this machine, where a whole-memory iteration costs
35 to 40 ms, so the two-core time stays open.

An operating point by source stepping was tried and dropped. It took 80
iterations where gmin stepping took 235, but ngspice leaves the diagonal
conductance of its last step (1e-12 S on every node) in the matrix for the
whole transient. Standby at fast read 0.57439 uA against 0.57216 uA from
the same operating point reached by gmin stepping, 2.2 nA more, as
1e-12 S on each of a few thousand nodes would draw.
