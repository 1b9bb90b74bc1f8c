# LUCEM

LUCEM is a 16-word by 16-bit register memory for an IHP SG13G2 wearable chip. It runs from the logic supply alone, 0.55 to 0.70 V over 0 to 70 C, and is built only from sg13_lv MOS as fully static CMOS. Every bit is a latch with a transmission-gate input, and every bit is read through its own four-level tree of 2:1 transmission-gate muxes. The select of each tree level is held in a small latch that opens only while its mux is on the addressed path, so a read switches four muxes in each bit and nothing else. Every NMOS is 0.13 um long, where the kit's devices leak least at fast, and every PMOS 0.18 um, where they leak less at fast and drive more at slow (`doc/device_lengths.rst`). LUCEM has no feedback amplifier and no self-biased block, so no stability or start-up row applies to it.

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

The whole-memory rows are held by `signoff run signoff/lucem.toml` and the read-tree tail by `signoff run signoff/lucem_column.toml`. The figures below are from the schematic (leaf cells netlisted from xschem, levels above in SPICE, estimated wire loads), from `taskset -c 0,1 bash .ci/run` on a clean clone of commit 6f23bed with an empty HOME (both configurations ended in SIGNOFF OPEN). Margin is the share of the limit left over. Rows that are not met or not run stand in `signoff/pending` with their reasons.

| Row | Limit | Corner | Figure | Margin | Source | Run |
|---|---|---|---|---|---|---|
| function_typical | 0 errors | tt | 0 errors, slowest read 17.6 ns | met | schematic | CI of 6f23bed (smoke) |
| checkerboard | 0 errors | tt, slow, fast, sf, fs | 0 errors at each | met | schematic | CI of 6f23bed (pattern) |
| read_access | 500 ns | slow | 101.0 ns | 80% | schematic | CI of 6f23bed (pattern) |
| read_tail | 800 ns at 5 sigma | slow | 106.1 ns | 87% | schematic | CI of 6f23bed (tail, 200 seeds) |
| read_tail_fit | 0.5 sigma | slow | 0.201 | 60% | schematic | same run |
| write_swing | 400 ns, 200 samples | slow | 203.8 ns | 49% | schematic | CI of 6f23bed (write) |
| read_energy | 1000 fJ (stretch 500 fJ) | tt | 191.0 fJ | 81% (stretch 62%) | schematic | CI of 6f23bed (power) |
| average_power | 2 uW | tt | 0.102 uW (no test controller yet) | 95% | schematic | same run |
| standby | 1.5 uA | fast | 0.572 uA | 62% | schematic | CI of 6f23bed (standby) |
| model_agreement, bist_* | | | not built | | | |

The planted fault `word_gate_swap` (word 6's gate on word 9's lines) was caught by function_typical in the same run, with 16 errors at tt.

Each whole-memory bench runs its pin sequence in segments and retries a cycle that stops with the next step setting; from the second retried cycle on, the rest of the run keeps the setting that passed. The step is bounded by breakpoints from the start of each pin edge to a window after its end, set for each corner and, at slow and sf, for WCLK apart from the other pins. tt, slow, fast and fs start on trapezoidal integration and sf on gear. The stored state is held by hold sources at the operating point (`doc/failures.rst`). The cost of each bench in the same run, with its time under the load of the two-core run:

| Bench | Corner | Window (WCLK, other pins) | First setting | Worst access | Iterations | Stopped attempts | Iterations in the two-core CI of fcc788d | Time |
|---|---|---|---|---|---|---|---|---|
| pattern | tt | 10 ns | trap5 | 17.2 ns | 53,350 | 1 | 53,350 | 40 min |
| pattern | slow | 80, 20 ns | trap5 | 101.0 ns | 59,211 | 0 | 59,211 | 47 min |
| pattern | fast | 10 ns | trapclock3 | 5.5 ns | 52,110 | 0 | 52,110 | 33 min |
| pattern | sf | 40, 10 ns | clock3 | 46.2 ns | 67,183 | 0 | 67,183 | 42 min |
| pattern | fs | 20 ns | trap5 | 33.5 ns | 50,497 | 0 | 50,497 | 27 min |
| smoke | tt | 10 ns | trap5 | 17.6 ns | 5,314 | 0 | 5,314 | 3.5 min |
| power | tt | 10 ns | trap5 | 17.0 ns | 4,164 | 0 | 4,164 | 6 min |
| standby | fast | 10 ns | trapclock3 |  | 232 | 0 | 232 | 1 min |
| write, 200 samples | slow | | trapezoidal | | 506,030 | 0 | 733,994 | 19 min |
| tail, 200 seeds | slow | | trapezoidal | | 213,425 | 0 | 259,401 | 42 min |

No bit was read wrong. Nothing in the whole-memory benches changed since the two-core CI of fcc788d, and they took the same iterations with the same figures. The write samples and the tail's seeds now run on trapezoidal integration, and the write bench's DIN is high from the start; each write sample's slowest write and each tail delay, run by hand on the sign-off decks, is within 0.3% of its figure in that run (`doc/failures.rst`). The pattern's pin sequences and read schedules are the same files as those of 09d30c9 (`cmp` of the ten stimulus files of this run against those of the CI of fcc788d, which were compared with 09d30c9's), and every corner still prints its timed reads (50, or 48 at slow and sf) and all four flip accesses of each pass.

Each block's shortest bench was also run once at the crossings of the supply and temperature ranges (`make crossings`, outside CI) on the design of 426d923, with the step settings of that commit. Every block worked there, and the figures are in `doc/crossings.rst`. The crossings have not been run again with the per-corner windows, the trapezoidal settings or the hold sources.

## Commands

| What | Command |
|---|---|
| Build the netlists and stimuli | `make` |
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
| IHP SG13G2 0.3.0 under `PDK_ROOT` | Device models and the bench's kit inverters |
| tclsh 8.6 with tcllib | Stimulus generators, measurements, the tail command and the unit tests |
| make, patch | Build and the planted fault |

`.ci/run` installs make, patch, Tcl and tcllib from Debian where they are missing and checks that the others are on the machine.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: lucem_bit, lucem_mux2, lucem_latch, lucem_inv, lucem_inv_x4, lucem_nand2, lucem_nand3, lucem_nor2 |
| `spice/` | Levels above the leaf cells: lucem_column, lucem_decoder, lucem_select, lucem_io, lucem |
| `benches/` | ngspice decks, the Tcl generators of their pin sequences, the tail and whole-memory commands, and the crossings and device-length scripts |
| `measure/` | Read, write-time, lognormal-fit and model-header code used by the benches |
| `tests/` | Unit tests of `measure/` (`tests/cases/` holds their inputs) and the planted fault |
| `signoff/` | The configuration, the copy of the locked limits, and the pending list |
| `doc/` | Plan review table, and the notes on design failures, device lengths and range crossings |

The stimulus files in `build/benches/` are generated by `benches/*.tcl` through `benches/sequence.tcl` at build time and are not committed.

## CI

CI runs both configurations side by side, and the pattern runs its two passes side by side, so a two-core machine holds about five ngspice runs at once. CI may get two cores and has 120 minutes; pinned to two cores it aims at 80 minutes and must never pass 100.

| Run | Cores | Time | CPU time (user) | Whole memory | Column |
|---|---|---|---|---|---|
| `.ci/run` of 6f23bed, clean clone, empty HOME; for part of the run, layout drawing (Magic, KLayout, signoff's drc and lvs of single cells) and a 200-seed tail run, one ngspice at a time, on the other cores | 2 (`taskset -c 0,1`) | 121 min (2:00:39), exit 0 | 237 min (14,249 s) | 7,051 s, fault 187 s | 2,512 s |
| `.ci/run` of 9a8d5ad (landing; the code of fcc788d) | not known here | 44 min (2,616 s) | not measured | | |
| `.ci/run` of fcc788d, clean clone, empty HOME, nothing else on the machine | 2 | 135 min, exit 0 | 266 min (15,955 s) | 7,903 s, fault 201 s | 3,002 s |
| `.ci/run` of 5bda949, clean clone, empty HOME | 2 | about 190 min (unfinished at 185) | not read | 11,116 s before the fault | 4,646 s |
| `.ci/run` of 09d30c9, other six cores busy | 2 | 164 min | 322 min | | |
| `.ci/run` of 56584c2 (landing; the code of 5bda949) | 8 | 58 min (3,472 s) | not measured | | |

The two-core run of 6f23bed is the best of four recorded attempts and still over the 100 minutes that CI must keep, so `ci_two_cores` in `signoff/pending` keeps its time. About 165 of its 237 core-minutes are the pattern, by its iteration count (282,351 at about 35 ms); the 200 write samples took 19 minutes on both cores at the end of the run, and the tail's 200 seeds ran 42 minutes beside the pattern. A whole-memory iteration costs 32 to 36 ms on one free core of this machine (AMD EPYC, family 23 model 1), against the 20 ms on which the plan's budget rests, and 80% of it is the PSP model's evaluation. The ways tried to take fewer time points on the same grids, and why they were dropped, are in `doc/failures.rst`. Each bench's `minutes` is two to three times its time in the two-core run of 6f23bed.
