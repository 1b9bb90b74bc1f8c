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

The whole-memory rows are held by `signoff run signoff/lucem.toml` and the read-tree tail by `signoff run signoff/lucem_column.toml`. The figures below are from the schematic (leaf cells netlisted from xschem, levels above in SPICE, estimated wire loads), and every one comes from `.ci/run` on a clean clone of commit 426d923 (exit 0, SIGNOFF OPEN for both configurations). Margin is the share of the limit left over. Rows that are not met or not run stand in `signoff/pending` with their reasons.

| Row | Limit | Corner | Figure | Margin | Source | Run |
|---|---|---|---|---|---|---|
| function_typical | 0 errors | tt | 0 errors, slowest read 17.7 ns | met | schematic | CI of 426d923 (smoke) |
| checkerboard | 0 errors | tt, slow, fast, sf, fs | 0 errors at each | met | schematic | CI of 426d923 (pattern) |
| read_access | 500 ns | slow | 101.4 ns | 80% | schematic | CI of 426d923 (pattern) |
| read_tail | 800 ns at 5 sigma | slow | 106.3 ns | 87% | schematic | CI of 426d923 (tail, 200 seeds, 427,272 iterations) |
| read_tail_fit | 0.5 sigma | slow | 0.205 | 59% | schematic | same run |
| write_swing | 400 ns, 200 samples | slow | 203.9 ns | 49% | schematic | CI of 426d923 (write) |
| read_energy | 1000 fJ (stretch 500 fJ) | tt | 190.6 fJ | 81% (stretch 62%) | schematic | CI of 426d923 (power) |
| average_power | 2 uW | tt | 0.102 uW (no test controller yet) | 95% | schematic | same run |
| standby | 1.5 uA | fast | 0.572 uA | 62% | schematic | CI of 426d923 (standby) |
| model_agreement, bist_* | | | not built | | | |

The planted fault `word_gate_swap` (word 6's gate on word 9's lines) was caught in the same run by function_typical, with 16 errors at tt.

Each whole-memory bench runs its pin sequence in segments and retries a cycle that stops with the next step setting (`doc/failures.rst`). Its cost in the same run:

| Bench | Corner | Worst access | Iterations | Stopped cycles | Time under CI load |
|---|---|---|---|---|---|
| pattern | tt | 17.3 ns | 85,871 | 0 | 34 min |
| pattern | slow | 101.4 ns | 82,362 | 0 | 34 min |
| pattern | fast | 5.5 ns | 146,884 | 0 (3 ns bound first) | 47 min |
| pattern | sf | 46.0 ns | 134,132 | 8, each passed on the 3 ns bound | 51 min |
| pattern | fs | 33.9 ns | 84,925 | 0 | 34 min |
| smoke | tt | 17.7 ns | 9,727 | 0 | 9 min |
| power | tt | 17.0 ns | 7,021 | 0 | 7 min |
| standby | fast | | 348 | 0 (3 ns bound first) | 3 min |

Every pattern corner is over the 65,000 iterations of its budget. At fast, where 12 of the first 30 writes stopped on the 5 ns bound, the 3 ns bound comes first. At sf a stop costs about 6,500 iterations (the inverse pass took 80,954 with 6 stops, the checkerboard pass 53,178 with 2, against about 42,000 for a pass with none at tt, slow and fs). From the fast corner's passes (`doc/failures.rst`) we estimate that the 3 ns bound first would cost about as much at sf over every cycle, so the 5 ns bound stays first there. That order was not run at sf. A read that keeps its data counts as timed only where a DOUT glitch crosses VDD/2, so the pattern times 50 reads at tt, fast and fs and 48 at slow and sf.

Each block's shortest bench was also run once at the crossings of the supply and temperature ranges (`make crossings`, outside CI). Every block worked there, and the figures are in `doc/crossings.rst`.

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

CI runs both configurations side by side. On a clean clone of 426d923 all of `.ci/run` took 55 minutes, the whole memory's sign-off 51 minutes (3,068 s) and the column's 25 minutes (1,521 s). CI aims at 30 minutes and is over it because of the pattern. Each Newton iteration of the whole memory costs about 20 ms on one thread alone and 38 to 47 ms under CI load, and each pass of the pattern needs 41,000 to 81,000 of them. The ten passes (two at each of five corners) run at once, each in its own ngspice run, and the slowest, the inverse pass at sf, held the sign-off. Each bench's `minutes` is two to three times its time under CI load in that run.
