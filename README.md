# LUCEM

LUCEM is a 16-word by 16-bit register memory for an IHP SG13G2 wearable chip. It runs from the logic supply alone, 0.55 to 0.70 V over 0 to 70 C, and is built only from sg13_lv MOS as fully static CMOS. Every bit is a latch with a transmission-gate input, and every bit is read through its own four-level tree of 2:1 transmission-gate muxes. The select of each tree level is held in a small latch that opens only while its mux is on the addressed path, so a read switches the muxes of that path in each bit. When the predecoder and a held address bit move in the same read, a latch of the old path can still take the new bit, and up to three muxes off the path also switch in each bit (the select bench below). Every NMOS is 0.13 um long, where the kit's devices leak least at fast, and every PMOS 0.18 um, where they leak less at fast and drive more at slow (`doc/device_lengths.rst`). LUCEM has no feedback amplifier and no self-biased block, so no stability or start-up row applies to it. The bit column is drawn in Magic and every bench that uses it simulates its extracted netlist; the decoder, the select latches and drivers and the I/O are not drawn yet.

```
   A[3:0] ---> input buffers ---> predecoder A (a1 a0) ---> pa_n[3:0] --+--> word gates x16 --> WWL/WWLB[15:0]
                                  predecoder B (a3 a2) ---> pb_n, pb ---+        ^
   WCLK, WE ---> write strobe = WCLK.WE --------------------------------+--------+
   RE ----------------------------------------------------------------> select latches x15
                                                                          s1[7:0] s2[3:0] s3[1:0] s4, and inverses
   DIN[b] ---> write driver ---> D[b]                                               |
                                   |                                                v
                   +-------------------------------------------------------------------+
                   | lucem_column (x16, one per bit)                                    |
                   |   16 x lucem_bit (unit array) --> Q[0..15] --> 15 x lucem_mux2    |
                   +---------------------------------------------------+---------------+
                                                                       | Y[b]
                                                          output buffer --> DOUT[b]
```

## Ports

| Port | Direction | Function |
|---|---|---|
| A[3:0] | input | Word address, shared by read and write |
| DIN[15:0] | input | Write data |
| WE | input | Write enable, stable while WCLK is high |
| WCLK | input | Write clock; the addressed word is transparent while WCLK and WE are high and keeps DIN from the falling edge |
| RE | input | Read enable; while it is low the tree selects are held |
| DOUT[15:0] | output | Read data, asynchronous from A |
| VDD, VSS | supply | 0.55 to 0.70 V |

A, DIN and WE change at the start of the 2 us write cycle with WCLK low, and WCLK is high from 0.5 to 1.5 us, so setup and hold at the cell are 500 ns each.

## Results

The whole-memory rows are held by `signoff run signoff/lucem.toml` and the read-tree tail by `signoff run signoff/lucem_column.toml`. Every row below simulates the extracted column (the drawn lucem_column, extracted by Magic with its wiring capacitance) with the rest of the memory on its schematic (leaf cells netlisted from xschem, levels above in SPICE, estimated wire loads for the word and select lines between columns); the write row and the select rows, which need no column, are the exceptions and are marked. The figures are from `taskset -c 0,1 bash .ci/run` on a clean clone of commit 11d495f with an empty HOME (both configurations ended in SIGNOFF OPEN). Margin is the share of the limit left over. Rows that are not met or not run stand in `signoff/pending` with their reasons.

| Row | Limit | Corner | Figure | Margin | Source | Run |
|---|---|---|---|---|---|---|
| function_typical | 0 errors | tt | 0 errors, slowest read 19.3 ns | met | extracted column | CI of 11d495f (smoke) |
| checkerboard | 0 errors | tt, slow, fast, sf, fs | 0 errors at each | met | extracted column | CI of 11d495f (pattern) |
| read_access | 500 ns | slow | 111.0 ns | 78% | extracted column | CI of 11d495f (pattern) |
| read_tail | 800 ns at 5 sigma | slow | 129.9 ns | 84% | extracted column, schematic select driver and load muxes | CI of 11d495f (tail, 200 seeds) |
| read_tail_fit | 0.5 sigma | slow | 0.173 | 65% | same | same run |
| write_swing | 400 ns, 200 samples | slow | 381.2 ns (sample 121) | 5% | schematic cells with the extracted word and data line loads | CI of 11d495f (write) |
| read_energy | 1000 fJ (stretch 500 fJ) | tt | 222.5 fJ | 78% (stretch 56%) | extracted column | CI of 11d495f (power) |
| average_power | 2 uW | tt | 0.118 uW (no test controller yet) | 94% | extracted column | same run |
| standby | 1.5 uA | fast | 0.571 uA | 62% | extracted column | CI of 11d495f (standby) |
| model_agreement, bist_* | | | not built | | | |
| select_off_path | 0 pairs | tt, slow, fast, sf, fs | 3 pairs at each | not met | decoder and select latches, schematic | CI of NEWCI (select) |
| select_swings | 4 pairs | tt, slow, fast, sf, fs | 5 pairs, 6 at fs | not met | same | same run |

Against the schematic with estimated loads (two-core CI of 6f23bed) the drawn column reads about 10% slower (read access 101.0 to 111.0 ns at slow, the tail 106.1 to 129.9 ns) and spends 16% more energy a read (191.0 to 222.5 fJ), mostly in its data and tree wiring and in the heavier select lines. Standby did not move. The write row lost most of its margin (203.8 to 381.2 ns) to the word lines, whose extracted load is two to three times the estimate; the word-line driver is the first place to win it back.

The select rows count the select pairs that swing in one read. The select bench drives the decoder and the select latches, wired as in the macro, through the bench's kit inverters, loads every select line with the TG gates of the 16 columns (one 16-finger device of each type) and the drawn column's wiring, and reads 0, 15, 0, 15, 1, 14, 1, 6, 9, 6, 5, 10, 5, 12, 3, 12 every 500 ns with RE high. These reads move the predecoder and a held address bit together, and a select latch of the old path is then still open when the new bit reaches it, so up to three pairs off the new path swing. The data read stays right, because those muxes no longer feed DOUT. Three mends that close the latches first met both rows at every corner, but the cheapest added 17% to the pattern's iterations at tt, which the two-core CI time cannot take, so the circuit stays as it was and both rows stay open (`doc/failures.rst`).

The planted fault `word_gate_swap` (word 6's gate on word 9's lines) was caught by function_typical in the same run, with 16 errors at tt, and the planted layout fault `select_label_slip` by the column's lvs.

Each whole-memory bench runs its pin sequence in segments and retries a cycle that stops with the next step setting; from the second retried cycle on, the rest of the run keeps the setting that passed. The step is bounded by breakpoints from the start of each pin edge to a window after its end, set for each corner and for WCLK apart from the other pins. On the extracted column the WCLK windows had to grow (`doc/failures.rst`). tt, slow, fast and fs start on trapezoidal integration and sf on gear. The stored state is held by hold sources at the operating point. The cost of each bench in the same run, with its time under the load of the two-core run:

| Bench | Corner | Window (WCLK, other pins) | First setting | Worst access | Iterations | Stopped attempts | Iterations in the two-core CI of 6f23bed (schematic) | Time |
|---|---|---|---|---|---|---|---|---|
| pattern | tt | 40, 10 ns | trap5 | 18.9 ns | 49,841 | 0 | 53,350 | 30 min |
| pattern | slow | 160, 20 ns | trap5 | 111.0 ns | 67,374 | 0 | 59,211 | 38 min |
| pattern | fast | 10 ns | trapclock3 | 5.9 ns | 51,223 | 0 | 52,110 | 24 min |
| pattern | sf | 80, 10 ns | clock3 | 51.3 ns | 74,222 | 0 | 67,183 | 35 min |
| pattern | fs | 60, 20 ns | trap5 | 38.3 ns | 67,598 | 2 (inverse pass, after a WCLK fall) | 50,497 | 23 min |
| smoke | tt | 40, 10 ns | trap5 | 19.3 ns | 5,507 | 0 | 5,314 | 3 min |
| power | tt | 40, 10 ns | trap5 | 18.6 ns | 4,259 | 0 | 4,164 | 5 min |
| standby | fast | 10 ns | trapclock3 |  | 232 | 0 | 232 | 1 min |
| write, 200 samples | slow | | trapezoidal | | 637,922 | 0 | 506,030 | 12 min |
| tail, 200 seeds | slow | | trapezoidal | | 206,889 | 0 | 213,425 | 25 min |
| select | each of five | | gear | | 11,226 to 11,906 | 0 | (new) | SELTIME |

No bit was read wrong. The pattern took 310,258 iterations over the five corners against 282,351 on the schematic. At fs the inverse pass stopped twice about 37 ns after the end of a WCLK fall, inside its window, and ran the rest of the pass on gear (44 of 47 cycles). The pattern's pin sequences and read schedules are unchanged since 09d30c9 (only the windows and the column moved), and every corner still prints its timed reads (50, or 48 at slow and sf) and all four flip accesses of each pass.

Each block's shortest bench was also run once at the crossings of the supply and temperature ranges (`make crossings`, outside CI) on the design of 426d923, with the step settings of that commit. Every block worked there, and the figures are in `doc/crossings.rst`. The crossings have not been run again with the per-corner windows, the trapezoidal settings or the hold sources.

## Layout

lucem_column, the bit column, is drawn by `layout/lucem_column.tcl`, a Magic Tcl script that paints lucem_bit and lucem_mux2 once each and places them (`make layout`, which writes `build/layout/lucem_column.gds`). The sixteen cells form a unit array in one orientation. Each row keeps VSS on Metal1 at its top and bottom edges, shared with the rows beside it, and VDD on Metal2 across its middle, over the N-well band, so no row is mirrored. N devices of the cell's inverters lie in the bottom band, all P devices in the well band and the write gate's N devices in the top band. Every cell has its own substrate and well tie. The write lines (WWL, WWLB) cross the cell on Metal2, the data line D runs the column's height on Metal3, and q leaves the cell on Metal1.

The 15 muxes are all the same cell in the same orientation. The eight level-1 muxes abut the array on the even rows, each taking q of its own row on Metal1 and q of the row above on Metal2. Levels 2 to 4 share a second column on the odd rows (level 2 on rows 1, 5, 9 and 13, level 3 on 3 and 11, level 4 on 7), so each mux sits midway between its two inputs. The level-1 outputs run to level 2 in a channel between the two mux columns on Metal3, and the level-2 and level-3 outputs in a channel beyond the second, on Metal3 and Metal4. The net from the mux below climbs into I0, and the net from the mux above drops past its target, turns and climbs into I1, at the depth where both nets of a level have the same routed length. Each mux's S and SB are straight Metal2 tracks across it, and VDD and VSS are strapped on Metal3 at the column's right edge. Ports are labelled on metal in the top cell, in the schematic's order.

![lucem_column](doc/lucem_column.png)

`make image` draws `doc/lucem_column.png` from the GDS, with the array on the left and the tree on the right.

| Part | Size | Plan |
|---|---|---|
| lucem_bit | 5.95 x 3.78 um | 3.8 um rows |
| lucem_mux2 | 3.85 x 3.78 um | |
| lucem_column | 19.70 x 60.48 um, 1,198.2 um2 (signoff's figure) | about 13 x 61 um, 793 um2 |

The rows keep the plan's 3.8 um pitch (3.78 um), but the column is 19.7 um wide against the plan's 13 um, because the tree takes a second column of muxes and two routing channels beside the array.

The column's own wiring capacitance, extracted by Magic (signoff's pex, `lucem_column.wiring_fF` = 218.1 fF in all), against the plan's estimates at 0.1 fF/um:

| Net | Extracted | Estimate in the schematic before |
|---|---|---|
| D (data line) | 20.9 fF | 6 fF |
| WWL, WWLB in one column | 1.5, 2.4 fF | 1.25 fF (20 fF over 16 columns) |
| S1, S1B in one column | 1.6, 1.1 fF | 1.25 fF |
| q (cell to level 1) | 1.35 to 1.53 fF | 0.5 fF |
| y1, y2, y3 (level to level) | 2.04 to 2.08, 2.37 to 2.53, 3.42 to 3.46 fF | 1, 2, 3 fF |
| Y | 0.8 fF | 3 fF |

The data line is three times its estimate, because Metal3 runs the column's height with a stub and a via stack into each cell. The whole-memory benches and the tail simulate the extracted column in place of its schematic, which has lost its wire loads. The word and select lines cross 16 columns at a pitch of 19.7 um, but the drawn column holds only 5.75 um of each word line and 3.45 um of each select line. The rest is lumped in the decoder and the select block at 0.1 fF/um (22 fF on each word line, 26 fF on each select line), and in the tail's select line (26 fF). The write bench keeps its schematic cells with the extracted loads lumped (46 fF on WWL, 60 fF on WWLB, 21 fF on each data line).

The column configuration holds the kit's KLayout deck (drc), Magic and netgen (lvs), Magic's capacitance (pex) and the tail rows. Our own KLayout script, `layout/rules.drc` (`make rules`, run in CI), measures LU.b and the wide-metal spacing rules on the column, with unit tests that draw cases passing and failing each rule by a few nanometres (`tests/rules.test.tcl`). The planted layout fault `select_label_slip` puts the port labels of S2_2 and S2_3 on each other's mux, and the column's lvs catches it.

## Commands

| What | Command |
|---|---|
| Build the netlists, stimuli and the column layout | `make` |
| Draw the column alone, check it with our own rules, or draw its picture | `make layout`, `make rules`, `make image` |
| The tests (the unit tests, then the whole sign-off, then the pending list) | `make check` |
| One bench at one corner while designing | `make sim BENCH=tail CORNER=slow` |
| Each block's shortest bench at the range crossings (outside CI) | `make crossings` |
| Device currents over length (outside CI) | `make lengths` |
| Unit tests of the measurement code alone | `make test` |

Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command, installed on the machine |
| ngspice 45 | Every bench |
| xschem | Netlists of the leaf cells |
| Magic 8.3 | Draws the column from `layout/lucem_column.tcl` |
| KLayout 0.30 | Our own latch-up and wide-metal rules, and the column's picture (with the klayout Python module) |
| IHP SG13G2 0.3.0 under `PDK_ROOT` | Device models and the bench's kit inverters |
| tclsh 8.6 with tcllib | Stimulus generators, measurements, the tail command and the unit tests |
| make, patch | Build and the planted fault |

`.ci/run` installs make, patch, Tcl and tcllib from Debian where they are missing and checks that the others are on the machine.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: lucem_bit, lucem_mux2, lucem_latch, lucem_inv, lucem_inv_x4, lucem_nand2, lucem_nand3, lucem_nor2 |
| `spice/` | Levels above the leaf cells: lucem_column, lucem_decoder, lucem_select, lucem_io, lucem |
| `layout/` | The column's Magic script, our own KLayout rule deck and the picture script |
| `benches/` | ngspice decks, the Tcl generators of their pin sequences, the tail and whole-memory commands, and the crossings and device-length scripts |
| `measure/` | Read, write-time, select-swing, lognormal-fit and model-header code used by the benches |
| `tests/` | Unit tests of `measure/` and of the rule deck (`tests/cases/` holds their inputs) and the planted faults |
| `signoff/` | The configuration, the copy of the locked limits, and the pending list |
| `doc/` | Plan review table, the notes on design failures, device lengths and range crossings, and the column's picture |

The stimulus files in `build/benches/` are generated by `benches/*.tcl` through `benches/sequence.tcl` at build time and are not committed.

## CI

CI runs both configurations side by side, and the pattern runs its two passes side by side, so a two-core machine holds about five ngspice runs at once. CI may get two cores and has 120 minutes; pinned to two cores it aims at 80 minutes and must never pass 100.

| Run | Cores | Time | CPU time (user) | Whole memory | Column |
|---|---|---|---|---|---|
| `.ci/run` of 11d495f (extracted column), clean clone, empty HOME, nothing else on the machine but short doc edits | 2 (`taskset -c 0,1`) | 94 min (1:34:06), exit 0 | 182 min (10,926 s) | 5,356 s, fault 268 s | 1,484 s |
| `.ci/run` of 1dd92b4 (extracted column), clean clone, empty HOME, nothing else on the machine but one unit-test run and doc edits | 2 | 93 min (1:33:23), exit 2: two write samples stopped | 182 min (10,903 s) | 5,374 s, fault 206 s | 1,074 s |
| `.ci/run` of fbe9256, clean clone, empty HOME, layout drawing on the other cores | 8 | 25 min (25:24), exit 0 | 159 min (9,555 s) | 1,381 s, fault 142 s | 943 s |
| `.ci/run` of fbe9256 (landing) | not known here | 40 min (2,415 s), exit 2: the whole memory's spec failed | not measured | | |
| `.ci/run` of 6f23bed, clean clone, empty HOME; for part of the run, layout drawing (Magic, KLayout, signoff's drc and lvs of single cells) and a 200-seed tail run, one ngspice at a time, on the other cores | 2 (`taskset -c 0,1`) | 121 min (2:00:39), exit 0 | 237 min (14,249 s) | 7,051 s, fault 187 s | 2,512 s |
| `.ci/run` of 9a8d5ad (landing; the code of fcc788d) | not known here | 44 min (2,616 s) | not measured | | |
| `.ci/run` of fcc788d, clean clone, empty HOME, nothing else on the machine | 2 | 135 min, exit 0 | 266 min (15,955 s) | 7,903 s, fault 201 s | 3,002 s |
| `.ci/run` of 5bda949, clean clone, empty HOME | 2 | about 190 min (unfinished at 185) | not read | 11,116 s before the fault | 4,646 s |
| `.ci/run` of 09d30c9, other six cores busy | 2 | 164 min | 322 min | | |
| `.ci/run` of 56584c2 (landing; the code of 5bda949) | 8 | 58 min (3,472 s) | not measured | | |

The two-core runs of 1dd92b4 and 11d495f are the first with the extracted column, and the first under 100 minutes, but still over the 80 aimed, so `ci_two_cores` in `signoff/pending` keeps the best time. The pattern is most of each run (310,258 iterations over the five corners, 23 to 38 minutes a corner beside the other benches), the 200 write samples take 12 minutes at the end, and the tail's 200 seeds ran 18 to 25 minutes beside the pattern. The two-core run of 6f23bed, on the schematic, took 121 minutes with layout work and a tail run on the other cores for part of it. A whole-memory iteration costs 32 to 36 ms on one free core of this machine (AMD EPYC, family 23 model 1), against the 20 ms on which the plan's budget rests, and 80% of it is the PSP model's evaluation. The ways tried to take fewer time points on the same grids, and why they were dropped, are in `doc/failures.rst`. Each bench's `minutes` is at least twice its time in the two-core runs, and the write bench's 2 minutes a sample leave room for CI hosts that ran the same work 1.6 times slower than this machine.
