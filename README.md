# CHORAL

CHORAL is a column slice of a light-section range-finder sensor on SKY130. Each pixel stores its
ambient photocurrent in an nfet switched-current memory while the sheet beam is off, and sinks the
same current again while the beam is on, so only the beam's charge reaches the integration node.
The slice holds 64 pixels on one column bus, the column bias, the column load, a sample-and-hold
and a two-stage Miller buffer, with the phase drivers of the selected row and the frame sequencer
(SystemVerilog, hardened with the stock OpenROAD flow on sky130_fd_sc_hd). The pixels are drawn as
2x2 tiles that span this column and its neighbour, so the column is 32 tiles, and the neighbour's
64 pixels stay idle on their own column lines in every bench.

The memory's charge injection is cancelled by a dummy switch in two parts: a fixed section that
swings, like the sampling switch, to VSAMP, a level held one switch Vgs above a replica of the
memory gate, so that neither charge follows the supply, and four binary-weighted trim segments
that swing only to VTRIM, below their channel onset, so that each code step moves overlap charge
alone. A production tester searches the 4-bit code once, at 1.8 V and 27 C, at 2 nA with the beam
off, and the code then holds over the supply and temperature range.

```
IREF 1 uA --> column_bias --IB (5 nA)-------------------------------------------+
                  |  VBC VCN VRST VTRIM VBN IBUF, lines held at a rail in PD    |
                  v                                                            v
phase inputs -> phase_driver --> RST SUB_N SAMP DUMF DUM[3:0] SELJ_N SEL -> pixel_tile x32
TRIM[3:0], PD      |  VSAMP (SAMP, DUMF high level)                            |
                   +--> SH                            column_load (1 uA) <-- COL
                                                              |
                                             sample_hold (TG, 1 pF MIM)
                                                              |
                                             buffer (two-stage Miller) --> OUT, 1 pF
```

Every frame starts from power-down: on START the sequencer runs wake (6 cycles), precharge (2),
memorize (MEM_COUNT), sample (1), connect (1), integrate (INT_COUNT, with the beam strobe BEAM),
hold (3) and read (8, with VALID), at 1 MHz, and powers the column down again. A frame started
with SLEEP high stops after hold instead: the column powers down with the sample on the hold
capacitor and HELD rises. READ then wakes the column for 2 cycles with the pixels idle and raises
VALID for the 8 read cycles; a START while HELD is high drops the sample and starts a new frame.
The sequencer's ports are CLK, RST_N, START, SLEEP, READ, MEM_COUNT[7:0] and INT_COUNT[7:0] in,
and BEAM, BUSY, VALID and HELD out. The datasheet
(`doc/datasheet.rst`) gives the phases, ports and every figure, and `doc/model.rst` the error and
noise model.

## Results

<!-- results:begin -->
Copied by `python3 -m choral.results` from the table of `signoff run signoff/choral.toml` of
2026-12-23, verdict SIGNOFF OPEN. Every pixel is the extracted 2x2 tile; the column blocks
are simulated from their schematics, which the sign-off still calls "on the schematic". Items
still open are listed in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Suppression efficiency after trim, worst of 1, 2, 3 and 5 nA of ambient and of the default and the longest (255-cycle) integration, extracted tile; the code is searched once at 1.8 V, 27 C on the corner's process, as a production tester would, and judged at the corner's own supply and temperature | at least 95 | 98.266 | % | ff | 98.266 | 99.398 | met on the schematic |
| Magnitude of the systematic residual after trim at 2 nA, as a share of the ambient, with the code searched at 1.8 V, 27 C on the corner's process | at most 2 | 0.83058 | % | ff | 0.21885 | 0.83058 | met on the schematic |
| Distance of the code searched at 1.8 V, 27 C on the corner's process from either end of the 4-bit range | at least 1 | 4 | codes | tt | 4 | 4 | met on the schematic |
| Suppression efficiency after trim at 2 nA, typical, extracted tile | at least 98.5 | 99.781 | % | tt | 99.781 | 99.781 | met on the schematic (stretch) |
| Sigma of the residual at 2 nA after trim over mismatch samples, as a share of the ambient | at most 1.5 | 0.1622 | % | tt, sigma of 30 samples | 0.1622 | 0.1622 | met on the schematic |
| Time from the start of memorize (SUB opening) for the memorized current to settle within 0.5% of a 0.5 nA ambient, in a frame that starts from power-down with its wake and precharge | at most 100 | 68.999 | us | ff | 63.041 | 68.999 | met on the schematic |
| Wake-up from power-down until the buffer output presents the held sample within 1%, as a read after a SLEEP frame uses it | at most 2 | 1.1663 | us | ss | 1.0227 | 1.1663 | met on the schematic |
| Phase margin of the buffer's follower loop into 1 pF, worst over the held sample's range (the slice has no self-biased block; the bias lines' recovery from power-down is shown by the memorize row, which starts from power-down) | at least 55 | 67.428 | deg | ff | 67.428 | 81.428 | met on the schematic |
| Phase margin of the VRST generator's loop, worst over the loads that the column and its benches give it, idle rows' photocurrent included | at least 55 | 72.644 | deg | tt | 72.644 | 81.4 | met on the schematic |
| Least margin between the follower output over the full integration swing and the buffer's input range | at least 0 | 261.86 | mV | ss | 261.86 | 261.86 | met on the schematic |
| Active supply current over a whole frame of the transistor-level column at typical, from the frame bench; the sequencer's share comes from the flow's power report and is added in the datasheet | at most 40 | 13.481 | uA | tt | 13.481 | 13.481 | met on the schematic |
| Power-down current of the analog column from its supply | at most 1 | 0.20495 | uA | ff | 0.20495 | 0.20495 | met on the schematic |
| Held signal of a 2 nA beam over 2 nA of memorized ambient against the same beam after a dark memorize, full column with the sequencer in the loop | at most 5 | 0.2045 | % | tt | 0.2045 | 0.2045 | met on the schematic |
| The same signal error over a whole frame with the sequencer in the loop, from power-down to hold | at most 5 | 0.57006 | % | ss | 0.2045 | 0.57006 | met on the schematic |
| Model residual at 2 nA at the trimmed code against transistors | at most 20 | 6.3642 | pA | ss | 4.0387 | 6.3642 | met on the schematic |
| Sequencer outputs that differ from the reference model | at most 0 | 0 | count | tt | 0 | 0 | met |
| Unknown sequencer outputs after reset | at most 0 | 0 | count | tt | 0 | 0 | met |
| Frames compared with the reference model, over distinct memorize and integrate counts | at least 4 | 56 | count | tt | 56 | 56 | met |
| Routing violations of the sequencer after the stock flow | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst setup or hold slack of the sequencer at the slow corner | at least 0 | 0.6072 | ns | tt | 0.6072 | 0.6072 | met |
| Worst setup or hold slack of the sequencer at the fast corner | at least 0 | 0.1451 | ns | tt | 0.1451 | 0.1451 | met |
| On-chip variation derate applied in the flow's timing | at least 5 | 5 | % | tt | 5 | 5 | met |
| Slope of INT over the top half of a full-scale beam against the bottom half, so that a J branch out of headroom cannot hide in a ratio of two clipped frames; the limit is the specification's 5% signal error | at most 5 | 0.78842 | % | ss | 0.78842 | 0.78842 | met on the schematic |
| Error of OUT at VALID's rise after a SLEEP frame, 1 ms of power-down and READ, against the sample OUT presented before the sleep, worst of a dark and a full-scale sample, as a share of the full-scale held step | at most 1 | 0.12162 | % | ff | 0.010918 | 0.12162 | met on the schematic |
| Magnitude of the residual at 1 nA after trim moved by a +20 mV step of VDDA and the photodiode rail at the beam's rising edge, short column with the extracted tile and the reference fed from VDDA | at most 20 | 22.529 | pA | ss | 20.666 | 22.529 | missed on the schematic |
| Magnitude of the residual at 2 nA after trim moved by a +20 mV step of VDDA and the photodiode rail at the beam's rising edge, short column with the extracted tile and the reference fed from VDDA | at most 20 | 22.518 | pA | ss | 20.729 | 22.518 | missed on the schematic |
| Magnitude of the residual at 1 nA after trim moved by a 10 mV, 100 kHz ripple of VDDA and the photodiode rail during integration, short column with the extracted tile and the reference fed from VDDA | at most 20 | 4.7086 | pA | ff | 4.6309 | 4.7086 | met on the schematic |
| Magnitude of the residual at 2 nA after trim moved by a 10 mV, 100 kHz ripple of VDDA and the photodiode rail during integration, short column with the extracted tile and the reference fed from VDDA | at most 20 | 4.6721 | pA | tt | 4.5613 | 4.6721 | met on the schematic |
<!-- results:end -->

### CI time and memory

`.ci/run` on a fresh clone of commit 004592b beside `../shared`, with an empty HOME and no kit
variables in the environment (attempt 3 below): 23 min 5 s of wall time on 8 cores, 112 min of
user time, and at most 14.6 GB in use by the run (the summed proportional set size of its
processes, sampled every 5 s from its start; 15.1 GB in use on the whole machine at that
instance, 6.9 min in, with three full-column frames and nine short-column runs going). The
largest single process is a full-column ngspice at 3.70 GB. The column's sign-off said SIGNOFF
OPEN: every row was met except the two supply-step rows, which are listed in `signoff/pending`,
and the four planted faults were caught. The tile's sign-off said SIGNOFF PASS. The results
table above comes from this run.

Three recorded attempts, each `.ci/run` (the measurement tests, then `signoff run` on the tile
beside `signoff run` on the column), 8 cores, 23 GB of memory on the machine:

| Attempt | Tree | Wall time | User time | Largest process | Memory in use at peak |
|---|---|---|---|---|---|
| 1 (run A) | working tree of a416137, `signoff run signoff/choral.toml` alone, with the crossing record and scratch runs on the same machine | 57 min 34 s, plus 6 min 24 s for the tile's sign-off run apart | not taken | 3.70 GB (an ngspice of the full column) | not taken |
| 2 | fresh clone of 6983a68 in `/tmp` with an empty HOME (no `../shared` beside it, so the lock check said N/A) | 27 min 8 s | 139 min (520% of one core) | 3.70 GB | 13.97 GB of the machine, sampled every 5 s from minute 10 to the end |
| 3 | fresh clone of 004592b in `/work` beside `../shared`, with an empty HOME (the lock check passed) | 23 min 5 s | 112 min (493% of one core) | 3.70 GB | 14.6 GB by the run, 15.1 GB on the machine, sampled every 5 s from the start |
| check after 3 | fresh clone of ccbc4fb (which changed only documents after 004592b), the same way | 25 min 34 s | 127 min | 3.70 GB | 14.5 GB by the run, 14.9 GB on the machine, sampled every 5 s from the start |
| check of 589f938 | fresh clone of 589f938 (documents and comments only after a5c1242) in `/tmp` with `../shared` linked beside it, empty HOME, timed with GNU time | 19 min 39 s | not taken | 3.70 GB (GNU time's largest resident set) | not taken |
| check of 29ae5f7 | fresh clone of 29ae5f7 (one datasheet cell after 589f938), the same way, without GNU time | 21 min 37 s | not taken | not taken | 14.6 GB by the run (summed PSS of its session), 15.1 GB on the machine, 5.3 min in, sampled every 5 s from the start |

In both checks of 589f938 and 29ae5f7 the column's sign-off said SIGNOFF OPEN with the same two
supply-step rows missed (22.529 and 22.518 pA at ss, as in the table above) and the four planted
faults caught, and the tile's said SIGNOFF PASS; their other figures were not compared with the
table.

Where the time goes (attempts 2 and 3, from the run folders' file times; attempt 3's figures in
brackets): the sign-off runs its benches in the order of the specification's rows, eight at a time.
The trim bench at tt, ss and ff (5.4 to 6.0 min each [4.3 to 4.5]) and the 30 mismatch samples
(40 to 116 s each [32 to 85]) hold the cores first, then the memorize, wake, buffer, VRST and swing
benches; the frame bench starts at 7.3 min [5.9]. Its nine frames of the full column (5.0 to 5.7
min each [3.8 to 4.7], three at a time) and the power-down deck (2.4 min [2.1]) share three
full-column slots in four rounds, which end at 24.9 min [20.9]; the planted faults take 2.3 min
[2.2] and the tile's sign-off runs beside the column's. A frame at ff took 4.3 to 4.5 min on one
core in attempt 3, against a budget of 8. The three slots are set by memory: each full-column
ngspice holds 3.7 GB, so three hold 11.1 GB and leave the rest of 16 GB to the short-column runs
(about 0.33 GB each) beside them; the peak of attempt 3 came with twelve ngspice runs at once. The same tree ran in 23 to 26 min
on this machine, so the margin to 30 min is 4 to 7 min.

What changed from attempt 1 to 2: the power-down deck, which took 19 min at ff's operating point
with the Sparse solver, takes 2.4 min with KLU and itl1 at 300; the frame and model benches take
the trim code from the record in place of their own searches (the trim bench repeats the search
and fails if it differs). In attempt 1 the frame bench's search took about 4 min before its frames
could start, and the planted faults took 15.1 min, most of it the trim-bit fault rerunning the
model bench's search at three corners; in attempt 2 they took 2.3 min.

The datasheet (`doc/datasheet.rst`) gives every figure at every corner, and the design review
(`doc/design_review.rst`) the cases that shaped the design. `doc/crossings.rst` is the crossing
record on the extracted tile, and `doc/tolerance.rst` the tolerance study on it, in which every
row at tt moves by less than a tenth of its margin when the tolerances are ten times tighter.

![A whole frame with the sequencer in the loop at tt](doc/plots/frame.png)

The frame bench's frame with a 2 nA beam after a dark memorize (extracted tile, tt, run A: the sign-off run in the working tree of a416137, drawn by `make datasheet`): OUT and INT of
the selected row above, the sequencer's outputs below. The sequencer runs in ngspice's d_cosim and
drives the phase driver through bridges with 1 ns edges and 1 kohm.

## Tools

The project needs xschem, Magic, netgen, KLayout, ngspice (45, with d_cosim and Icarus's
libvvp), Icarus Verilog (13), Yosys with `read_slang`, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, GNU make, Python 3.11 with numpy, scipy, pytest and matplotlib, the SKY130 PDK
(sky130A, with sky130_fd_sc_hd) under `$PDK_ROOT`, and the sign-off command
`signoff`, which judges the benches against the specification's limits and checks the drawn tile
(KLayout and Magic DRC, netgen LVS, Magic extraction). The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is
listed, with its reason, in `signoff/pending`.

## Running

Set-up and the main job, whole frames of the full column at typical with the sequencer in the
loop (at the recorded trim code: a 2 nA beam over 2 nA of memorized ambient, a dark memorize, a half
beam), printing a line as each frame starts and ends, then its figures, and drawing
`build/frame/frame.png` (its tables stay under `build/signoff/`; `make datasheet` is what
refreshes `doc/`):

    make frame

Both commands work in a bare shell: the Makefile sets and exports PDK_ROOT (`/opt/pdk`), PDK
(`sky130A`) and FLOW_HOME (`/opt/orfs/flow`) unless the environment gives them, and `make kit`
prints what it found. `.ci/run` runs the tests with those three taken out of the environment.

Set-up and the tests (the measurement tests, then `signoff run` on the tile and on every bench at
every corner):

    make test

`make layout` draws the pixel tile with Magic into `build/layout/`, and `make extract` extracts it
after LVS into `build/extracted/`. `signoff run signoff/tile.toml` checks the tile and runs the
tile bench on its extraction, and `make layout-plot` redraws `doc/plots/pixel_tile.png`.

![The pixel tile](doc/plots/pixel_tile.png)

The 2x2 tile (48 x 40 um) from `layout/pixel_tile.tcl`: the four pixels are mirrored so that their
memories, switches and shared dummy rows meet at the centre. Each pixel's leakage compensator MLC
(a row of p+ diffusions on the memory gate) sits at the outer edge above the memory row, in an
n-well of its own tied to VCN, so that VDDA does not reach the held gate through it.

Records made outside CI, each written by its make target: `make trim` searches the code at
1.8 V, 27 C on the tt, ss and ff processes and rewrites `spice/trim_codes.spice`, which the column
and mismatch decks read. `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges (`doc/crossings.rst`), and `make tolerance` reruns the pixel benches at tt
with simulator tolerances ten times tighter, from the operating point at the project's options
(`doc/tolerance.rst`). `make coefficients` writes the supply and temperature coefficients of the
trimmed residual at 2 nA on the extracted tile at tt (`doc/records/coefficients.csv`). `make records` writes the
model's records (`doc/records/`, efficiency from 0.5 to 10 nA, against INT_COUNT, the spread of
trimmed codes over mismatch and the trim's decision noise) and `make datasheet` redraws the
datasheet's plots from the last sign-off run.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | leaf schematics and symbols, one block a file |
| `rtl/` | the frame sequencer in SystemVerilog |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints and the script that runs it |
| `layout/` | Magic Tcl that draws the 2x2 pixel tile from the kit's device generators |
| `spice/` | the full column (32 tiles) and the short column (one tile), generated by `choral/netlists.py`, and the trim record |
| `benches/` | ngspice decks, one for each bench, and their shared sources |
| `choral/` | measurement, the trim search, the frame timing, the error model, the command benches and the plots |
| `signoff/` | the sign-off configurations (column and tile), the locked limits and the pending list |
| `tests/` | pytest for the measurement code, the sequencer's Icarus bench in `tests/logic/`, inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, model notes, design review, failure notes, records and plots |
