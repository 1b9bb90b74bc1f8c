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

Operating point from .ic at 0.2 s an iteration
----------------------------------------------

Each start of a whole-memory run spent 30 s alone and up to 80 s under the
two-core load on its operating point, at about 0.26 s an iteration against
0.035 s for a transient iteration of the same circuit. A profile of a start
at tt (perf, schematic) put more than a third of its time in one loop of
ngspice itself and 12% in the PSP model. At every operating-point
iteration ngspice zeroes the matrix row of each ``.ic`` node, looking up
every node of the circuit in that row: 271 rows of 16,223 nodes an
iteration.

Fix. A hold source on each state node (``bhold``, a current of v - V
amperes per volt while time is 0 and none after it) ties the node to its
stored voltage by 1 S at the operating point and lets go at the first
step, as ``.ic`` does. From the inverse pass's start at tt (500 ns, by hand
outside CI, schematic, eight other runs on the machine) both gave the same storage
voltages to 1.3e-13 V and the same 116 transient iterations, and the
operating point took 6.8 s against 60 s. ``.nodeset`` in place of ``.ic``
was tried and dropped: 128 of the 256 cells started in the other state.

Step tolerance of the write and tail benches
--------------------------------------------

The write samples (200 at slow) took 26 s each and the tail's seeds 9 s,
most of it in transient iterations under ``chgtol=1e-16 trtol=1``. Against
a run bounded to a 0.1 or 0.2 ns step, by hand outside CI (schematic,
slow, write sample 1 and tail seed 200):

.. list-table::
   :header-rows: 1

   * - chgtol
     - Write worst
     - Write iterations
     - Tail rise, fall
     - Tail iterations
   * - bounded step
     - 96.009 ns
     - 42,414
     - 36.510, 26.666 ns
     - 41,941
   * - 1e-16
     - 96.000 ns
     - 5,550
     - 36.495, 26.681 ns
     - 2,144
   * - 3e-16
     - 96.027 ns
     - 3,695 (3 us)
     - 36.511, 26.720 ns
     - 1,684
   * - 1e-15
     - 96.059 ns
     - 3,543
     - 36.498, 26.717 ns
     - 1,311
   * - 1e-14
     - 96.784 ns
     - 2,512
     - 36.789, 27.202 ns
     - 782

At 1e-14 six of the first 49 write samples stopped 80 to 120 ns after a
WCLK rise, and at 1e-15 one of 200 (sample 72, at 641 ns). A write sample's
last WCLK fall and the 500 ns after it (3 to 4 us) held no measured edge.

Fix. The write bench sets ``chgtol=3e-16`` and ends 500 ns after its second
WCLK rise, past the 400 ns limit, and the tail command sets
``chgtol=1e-15``. All 200 write samples at slow then ran through, each
sample's worst write within 0.08 ns of its figure in the CI of 5bda949 and
the worst of all at 203.82 ns against 203.85 ns, at 3,670 iterations a
sample (schematic, ngspice by hand on the sign-off decks, outside CI). The tail's
200 seeds (schematic, ``signoff sim``, outside CI) gave 105.84 ns at 5 sigma and a fit gap
of 0.197 against 106.31 ns and 0.205, in 259,400 iterations against
427,272.

Trapezoidal integration and a window for each pin
-------------------------------------------------

With the grids set, the pattern still took 329,925 iterations. Two ways to
take fewer steps on the same grids were run on the first 12 us of the
checkerboard pass (preset, idle, five writes) at four corners, by hand with
ngspice outside CI (schematic, each corner's first setting, iterations):

.. list-table::
   :header-rows: 1

   * - Corner
     - gear, trtol 1
     - gear, trtol 2
     - gear, trtol 3
     - trapezoidal, trtol 1
     - trapezoidal, trtol 2
   * - tt
     - 5,110
     - 4,672
     - 4,151
     - 4,047
     - stopped
   * - fast
     - 5,750
     - 5,182
     - 4,744
     - 4,917
     - 4,295
   * - sf
     - 6,446
     - 5,742
     - stopped
     - 5,686
     - 5,385
   * - slow
     - 6,739
     - 6,249
     - 6,111
     - 6,100
     - 5,698

Trapezoidal integration at ``trtol=1`` ran through at every corner with
every stored bit as with gear, the charge drawn from VDD within 0.3% and
each DOUT crossing within 0.2 ns (1 ns at slow). A larger ``trtol`` stopped
at sf with gear and at tt with trapezoidal integration.

The windows of slow (80 ns) and sf (40 ns) were set by WCLK rises: in the
9 us runs above every stop on a shorter window came 50 to 92 ns after a
WCLK rise, none after an address or data edge.

A window may now be set for each pin: WCLK keeps 80 ns at slow and 40 ns
at sf, and the other pins take 20 and 10 ns.

Both passes with the trapezoidal setting first, by hand with ``signoff sim``
outside CI (schematic). No bit was read wrong at any corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - First setting, window
     - Checkerboard pass
     - Inverse pass
     - Stops
     - Both, two-core CI of 5bda949
     - Worst access
   * - tt
     - trap5, 10 ns
     - 22,948
     - 30,402
     - 1
     - 58,860
     - 17.166 ns
   * - slow
     - trap5, 80 ns
     - 32,329
     - 33,025
     - 0
     - 75,039
     - 101.09 ns
   * - slow
     - trap5, 80 ns after WCLK, 20 ns after the rest
     - 29,267
     - 29,944
     - 0
     - 75,039
     - 101.03 ns
   * - fast
     - trapclock3, 10 ns
     - 25,845
     - 26,265
     - 0
     - 63,013
     - 5.521 ns
   * - sf
     - trapclock3, 40 ns
     - 29,865
     - 58,844
     - 4
     - 71,674
     - 45.713 ns
   * - fs
     - trap5, 20 ns
     - 24,735
     - 25,762
     - 0
     - 61,339
     - 33.518 ns

At sf the inverse pass, which flips every bit it writes, stopped at four
write cycles (9.55, 19.55, 23.55 and 29.55 us, 50 ns after a WCLK rise) and
took 12,118 iterations up to its first stop, against 6,446 for the first
12 us of the checkerboard pass on gear.
Each retried cycle passed on gear. At tt the inverse pass stopped once, at
9.53 us.

On gear (``clock3``) with 40 ns after WCLK edges and 10 ns after the
rest, sf took 33,287 and 33,896 iterations with no stop and a worst access
of 46.228 ns (schematic, ``signoff sim``, outside CI).

Fix. sf starts on gear (``clock3``) as before; tt, slow, fast and fs start
on their trapezoidal setting. From the second retried cycle of a run on,
the rest of the run starts on the setting that ran that cycle through, so
a run that keeps stopping spends no more starts on it.

Write and tail benches on gear integration
------------------------------------------

The write samples and the tail's seeds took about 80 of the 266
core-minutes of the two-core CI of fcc788d (54 and about 26), on gear
integration, and each write sample spent about 100 time points on the rise
of DIN at 20 ns, which no row measures.

Fix. Both benches take trapezoidal integration, and the write bench's DIN
is high from the start, 500 ns before the first WCLK rise. The sign-off
decks of all 200 write samples and all 200 tail seeds at slow, by hand
with ngspice outside CI (schematic, same seeds and draws as the CI of
fcc788d):

.. list-table::
   :header-rows: 1

   * - Bench
     - Iterations, CI of fcc788d
     - Iterations
     - Largest change of a sample's figure
     - Stopped
   * - write, 200 samples
     - 733,994
     - 506,030
     - 0.09% (slowest of all 203.816 to 203.839 ns, sample 121)
     - 0
   * - tail, 200 seeds
     - 259,401
     - 213,425
     - 0.26% (a rise or fall delay)
     - 0

With trapezoidal integration the write bench at ``chgtol=1e-15`` took 17%
fewer iterations again, but 4 of the 200 samples stopped (seeds 42, 72,
154 and 195, 67 to 122 ns after the first WCLK rise began, at the kit
driver's node ``drive_wclk``), so it keeps ``3e-16``. Leaving out the kit
drivers of DIN would take 12% of the write bench's devices, but with them
left out sample 121's slowest write moved from 203.8 to 97.2 ns and sample
160's from 162.5 to 91.6 ns: the other devices drew other mismatch, so the
200 samples would be another set. It was not taken.

Tried on the pattern and dropped (schematic, outside CI):

- Each breakpoint grid from the middle of its ramp in place of its start
  (the pin's driver has not switched before it). Both passes at every
  corner with ``signoff sim``: 273,911 iterations against 282,351 (tt
  54,140 with one stop, slow 57,044, fast 50,433, sf 64,025, fs 48,269),
  no bit read wrong, but the worst access at fast moved from 5.521 to
  5.661 ns (tt 17.265, slow 101.03, sf 46.226, fs 33.611 ns). 3% was not
  worth a 2.5% shift of a figure.
- A bound on the step with no tenth-of-gap cut: ngspice's triangle code
  model (XSPICE) sets a temporary breakpoint at each of its corners, 5 ns
  apart inside each window. With ``noopiter`` ngspice 45 corrupted its heap
  in gmin stepping (``corrupted size vs. prev_size``; the same in a test
  deck of a resistor, a capacitor and the code model). Without it, the first 9 us of the
  checkerboard pass at slow stopped at 3.01 us at the decoder's
  ``addrn0``, as a run with no bound does. The tiny steps after each
  breakpoint are what keep the whole memory running, not the bound.
- ``itl4`` of 5, 6, 8 and 15 on the same 9 us: 3,955 iterations and 55
  rejected time points each time, as with the default 10. No time point
  needs more than five Newton iterations; the 3.4 iterations a time point
  and the rejections are the step control's.

The same 9 us at slow alone on the machine (schematic, ngspice by hand,
nothing else running) took 142.6 s for 3,955 transient iterations: 36 ms
an iteration, 32.5 ms of it loading the 4,766 PSP devices (6.8 us a
device).

Two-core time of the recorded attempts
--------------------------------------

``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME, on
this machine (schematic; 09d30c9 with the machine's other cores busy):

.. list-table::
   :header-rows: 1

   * - Commit
     - What changed
     - Pattern iterations
     - Time
     - CPU time (user)
   * - 09d30c9
     - the design as it landed, other six cores busy
     - 534,174
     - 164 min
     - 322 min
   * - 5bda949
     - one grid an edge, a window and an order for each corner
     - 329,925
     - about 190 min (unfinished at 185)
     - not read
   * - fcc788d
     - the fixes of the three sections before the write and tail benches
     - 282,351
     - 135 min
     - 266 min
   * - 6f23bed
     - write and tail benches on trapezoidal integration, DIN high from the
       start (layout work on the other cores for part of the run)
     - 282,351
     - 121 min
     - 237 min

Each whole-memory iteration costs 32 to 36 ms on one free core here, 80%
of it in the PSP model's evaluation (perf), so about 300,000 pattern
iterations alone fill the 100 minutes of two cores. In the run of 6f23bed
the write samples took 506,030 iterations (slowest write 203.84 ns, sample
121) and the tail 213,425 (106.1 ns at 5 sigma, fit gap 0.201), and the
other benches the same iterations as in the run of fcc788d. The row
``ci_two_cores`` stays open with the best time.

Write samples against a half-minute limit
-----------------------------------------

The CI of fbe9256 failed the whole-memory specification after 2,415 s, and
the end of its log shows only that spec failed. The same commit passed on
this machine on eight cores in 25 minutes (``.ci/run`` on a clean clone,
1,523 s for both configurations), so CI's host took about 1.6 times as
long. Each bench's ``minutes`` had been set to two or three times its time in
the two-core run of 6f23bed, which left the write bench at half a minute a
sample. Beside the pattern runs on eight cores a sample took up to 18 s
here, about 29 s at CI's pace, and no other bench came within a factor of
two of its limit.

Fix. The write bench allows 2 minutes a sample. Every other limit is at
least twice the bench's time at CI's pace.

Tail without its load muxes on the extracted column
---------------------------------------------------

Once the column had its layout, the tail stopped at its first seed with
``unknown subckt ... lucem_mux2``. The tail loads S1_7 with mux 7 of the
other 15 columns as lucem_mux2 instances, which had come in with the column's
schematic. The extracted column is flat and defines no lucem_mux2.

Fix. The tail bench lists lucem_mux2 among its cells, so the 15 load muxes
are simulated from their schematic beside the extracted column.

Pattern stops after WCLK rises on the extracted column
------------------------------------------------------

With the drawn column in place of its schematic, the pattern stopped on
"timestep too small" at the decoder's predecoder lines (``pan0``) well after
a WCLK rise, past the window that had held each corner on the schematic. The
stops came at about the same delay after the edge's end at each corner, and
each stopped cycle passed when retried with the next setting.

=======  ====================  ===========================  ======================
Corner   Old WCLK window       Stops after the edge's end    Stopped attempts
=======  ====================  ===========================  ======================
tt       10 ns                 16 ns                        2 (inverse pass)
slow     80 ns                 115 to 134 ns                 at least 6 in the
                                                             first 18 us of the
                                                             inverse pass
sf       40 ns                 49 ns                        2 in each pass
fs       20 ns                 32 to 37 ns                  2 (inverse pass)
fast     10 ns                 none                         0
=======  ====================  ===========================  ======================

These counts are from ``make check`` on the first drawn column, before the
level's nets were given equal lengths; the slow and sf passes were stopped by
hand once the new windows had run.

Fix. The WCLK window is 40 ns at tt, 160 ns at slow, 80 ns at sf and 60 ns
at fs, and the other pins keep theirs. On the final column (``signoff sim``
of each pass at one corner) slow took 33,265 and 34,109 iterations and sf
36,824 and 37,398, with no stop, where sf had taken 61,612 and 68,480 with two
stops in each pass.

Write samples stopped on the extracted loads
--------------------------------------------

With the word and data lines loaded as the extracted column gives them
(46 fF on WWL, 60 fF on WWLB, 21 fF on each data line, against 20, 20 and
6 fF before), two of the 200 write samples at slow (22 and 137) stopped on
"timestep too small" at the DIN driver (``drive_din0``) about 220 ns after
the first WCLK rise, in ``make check`` and in the two-core CI of 1dd92b4,
which failed on it. The same stops came back on every run.

===================  =========  ==========  ==================
Setting              Stopped    Iterations  Slowest write
===================  =========  ==========  ==================
trap, chgtol 3e-16   2 of 200   (failed)
trap, chgtol 1e-16   0 of 200   637,922     381.224 ns (121)
gear, chgtol 3e-16   0 of 200   672,168     381.078 ns (121)
===================  =========  ==========  ==================

Fix. The write bench keeps trapezoidal integration at the configuration's
chgtol of 1e-16. Both rows come from ``signoff sim`` of the write bench at
slow, 200 samples.

The heavier word lines also moved the slowest write from 203.8 ns to
381.2 ns (sample 121), against the 400 ns limit. The row is met, with 5% of
margin, and the word-line driver is the first place to win it back.

Select latches off the path take the new address bit
----------------------------------------------------

A read is meant to switch only the four muxes of the addressed path in each
bit. When the predecoder and a held address bit move in the same read, a
select latch of the old path is still open when the new bit reaches its
input, takes it, and its select pair swings across all 16 columns, off the
new path. The data read stays right, because that mux no longer feeds DOUT.

The cause is the depth of the two paths. A latch's data (ADDR0 to ADDR3) is
two gates from the pin, while its enable closes three to six gates after it
(address buffer, then predecoder NAND2 and inverter where the predecoder
moves, then the enable gate and its inverter). On the select bench at slow
the last latch closes 32 ns after the pin edge and the first new bit
arrives after 8.7 ns.

The select bench (``benches/select.sp``) shows it on the decoder and the
select latches as the macro wires them: 3 pairs off the new path in one
read at every corner, and 5 pairs in one read in all (6 at fs), against the
rows' 0 and 4.

Three mends were tried. Each closes every latch on the undelayed address
and RE, gives the latches a delayed copy of their address bit, and opens a
latch only when its enable holds on both the undelayed predecoder lines and
delayed copies, so the structure of predecoder lines qualified with RE and
held selects stays. Each was run outside CI (``signoff sim``) on the select
bench at all five corners and on the smoke at tt, and the last two on the
pattern at tt, with the extracted column. The mismatch seeds were run by
hand in ngspice on the select bench with the kit's mismatch sections.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Select bench, five corners
     - Whole-memory cost at tt
   * - 1. A delay cell on each bit and on RE (two inverting stages of 1 x
       1 um devices, each loading 74.6 fF of MIM), the enables taking the
       delayed bits one or two gates after the latches
     - 0 off the path, at most 4 swings at every corner. The bit reached an
       opening latch only 0.7 ns (fast) to 11.1 ns (slow) before it opened,
       and in 30 mismatch seeds at slow up to 21 ns after it
     - smoke stopped twice and took 18,011 iterations in five attempts,
       against 5,507; slowest read 37.9 ns against 19.3 ns
   * - 2. The same cells, with a lag cell (24.6 fF) between the latches' copy
       and the enables' copy
     - 0 off the path, at most 4 swings at every corner, with 6.5 to 32.5 ns
       from a closing latch to its new bit and 4.2 to 31.7 ns from the new
       bit to an opening latch. In 21 mismatch seeds at slow and at sf and
       8 at fast no extra pair swung, though in one seed at slow a latch
       opened 1.1 ns before its new bit
     - pattern 67,009 iterations against 49,841 (34% more), slowest read
       47.7 ns against 18.9 ns; smoke 7,822 iterations (42% more)
   * - 3. Inverter chains in place of the cells, 14 stages on each bit, two
       more for the enables and 16 on RE
     - 0 off the path, at most 4 swings at every corner, but at fast a
       latch closed only as its new bit arrived (0.1 ns short)
     - pattern 58,295 iterations (17% more), slowest read 27.2 ns; smoke
       6,630 iterations (20% more)

Every delay that puts a closing latch ahead of its new bit also spreads
each read's switching over more time, and the whole-memory benches pay for
it in time points. The pattern is about 85% of CI's processor time, so the
cheapest attempt would take the two-core CI from 94 minutes to about 108,
past the 100 allowed, where the row ``ci_two_cores`` is already open at 94.
Cells of one loaded stage in series were also tried on the way and dropped,
because their rise and fall differ up to fivefold at slow and do not
cancel.

The circuit is therefore left as it was. The rows ``select_off_path`` and
``select_swings`` stay open in ``signoff/pending`` with the figures above,
and the README says that up to three muxes off the path switch in each bit.

The select bench itself stopped on "timestep too small" at fs on
trapezoidal integration with chgtol 1e-15, and at fast with the read
period cut to 500 ns. On gear at chgtol 1e-15 it runs through at every
corner in 11,226 to 11,906 iterations.
