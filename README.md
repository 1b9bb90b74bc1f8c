# LUCEM

LUCEM is a 16-word by 16-bit register memory for an IHP SG13G2 wearable chip. It runs from the logic supply alone, 0.55 to 0.70 V over 0 to 70 C, and is built only from sg13_lv MOS as fully static CMOS. Every bit is a latch with a transmission-gate input, and every bit is read through its own four-level tree of 2:1 transmission-gate muxes. The select of each tree level is held in a small latch that opens only while its mux is on the addressed path, so a read switches four muxes in each bit and nothing else.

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

The whole-memory rows are held by `signoff run signoff/lucem.toml` and the read-tree tail by `signoff run signoff/lucem_column.toml`. The figures below are from the schematic (leaf cells netlisted from xschem, levels above in SPICE, estimated wire loads). Every figure comes from `.ci/run` on a clean clone of commit f4d6968 (exit 0, SIGNOFF OPEN for both configurations). Rows that are not met or not run stand in `signoff/pending` with their reasons.

| Row | Limit | Corner | Figure | Margin | Source | Run |
|---|---|---|---|---|---|---|
| function_typical | 0 errors | tt | 0 errors, slowest read 15.8 ns | met | schematic | CI of f4d6968 (smoke, 9,659 iterations) |
| checkerboard | 0 errors | tt, slow, fast, sf, fs | 0 errors at each | met | schematic | CI of f4d6968 (pattern) |
| read_access | 500 ns | slow | 118.4 ns | 76% | schematic | CI of f4d6968 (pattern) |
| read_tail | 800 ns at 5 sigma | slow | 112.1 ns | 86% | schematic | CI of f4d6968 (tail, 200 seeds, 430,970 iterations) |
| read_tail_fit | 0.5 sigma | slow | 0.281 | 44% | schematic | same run |
| write_swing | 400 ns, 200 samples | slow | 212.2 ns | 47% | schematic | CI of f4d6968 |
| read_energy | 1000 fJ (stretch 500 fJ) | tt | 181.7 fJ | 82% | schematic | CI of f4d6968 (power) |
| average_power | 2 uW | tt | 0.0997 uW (no test controller yet) | 95% | schematic | same run |
| standby | 1.5 uA | fast | 0.948 uA | 37% | schematic | CI of f4d6968 (standby) |
| model_agreement, bist_* | | | not built | | | |

The pattern's worst read access and Newton iterations (both passes, CI of f4d6968):

| Corner | Worst access | Iterations | Stopped cycles |
|---|---|---|---|
| tt | 15.8 ns | 84,106 | 0 |
| slow | 118.4 ns | 81,973 | 0 |
| fast | 4.6 ns | 151,148 | 0 |
| sf | 43.1 ns | 87,544 | 0 |
| fs | 36.3 ns | 84,381 | 0 |

Every corner is over the 65,000 iterations of the pattern's budget. Before every step setting bounded trtol to 1, the pattern took 145,487 iterations at tt and read every even word wrong at fast, a numerical flip of held cells (`doc/failures.rst`).

## Commands

| What | Command |
|---|---|
| Build the netlists and stimuli | `make` |
| The tests (the unit tests, then the whole sign-off, then the pending list) | `make check` |
| One bench at one corner while designing | `make sim BENCH=tail CORNER=slow` |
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
| `benches/` | ngspice decks, the Tcl generators of their pin sequences, and the tail command |
| `measure/` | Read, write-time, lognormal-fit and model-header code used by the benches |
| `tests/` | Unit tests of `measure/` (`tests/cases/` holds their inputs) and the planted fault |
| `signoff/` | The configuration, the copy of the locked limits, and the pending list |
| `doc/` | Plan review table and the notes on design failures |

The stimulus files in `build/benches/` are generated by `benches/*.tcl` through `benches/sequence.tcl` at build time and are not committed.

## CI

CI runs both configurations side by side. On a clean clone of f4d6968 the whole memory's sign-off took 61 minutes (3,667 s), held by the pattern at fast, and all of `.ci/run` 66 minutes. On a clean clone of 0d0b874, with the same figures, all of `.ci/run` took 54 minutes (the whole memory's sign-off 49 minutes, 2,960 s). CI aims at 30. The pattern's two passes run at once, and its `minutes` is 110.
