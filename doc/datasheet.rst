CHORAL column slice datasheet
=============================

CHORAL is one column of a light-section range-finder sensor on SKY130: 64 current-mode pixels on
one column bus, the column bias, the column load, a sample-and-hold with a two-stage Miller buffer,
the phase drivers of the selected row and the frame sequencer. A pixel memorizes its ambient
photocurrent in an nfet switched-current memory while the sheet beam is off and sinks it again while
the beam is on, so only the beam's charge is integrated. The pixels are drawn as 2x2 tiles that span
this column and its neighbour; the column is 32 tiles, and the neighbour's 64 pixels sit idle on
their own column lines in every bench.

Every pixel in every transistor figure below is the extracted tile (Magic, capacitance only), and
the column blocks are simulated from their schematics with their junction areas. The sequencer is
its RTL, compiled by Icarus, in ngspice's d_cosim in the frame bench, and its routed layout in the
flow bench. "Bench X" means the bench X of ``signoff run signoff/choral.toml`` (or
``signoff/tile.toml`` for the tile) in the run of ``.ci/run`` from a fresh clone that the README's
results come from (attempt 3 in the README: ``.ci/run`` on a fresh clone of commit 004592b), at
the corner given. "Run A" is the earlier ``signoff run signoff/choral.toml`` in the working tree of
commit a416137 (attempt 1 in the README); the figures cited from it for the trim, mismatch,
memorize, wake, frame, sleep-read, supply, power-down, model, logic and flow benches are the same
in attempt 3 at the digits printed here. "Trimmed" means at the code that the trim search found at
1.8 V, 27 C on that corner's process. Figures of the error model say so, and its noise figures are
estimates from ``.noise``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA
     - Temperature
   * - tt
     - typical
     - 1.80 V
     - 27 C
   * - ss
     - slow, resistors and capacitors high
     - 1.62 V
     - 0 C
   * - ff
     - fast, resistors and capacitors low
     - 1.98 V
     - 70 C

Column slice ports
------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - VDDA, VSSA
     - supply
     - analog supply, 1.62 to 1.98 V
   * - VDDD, VSSD
     - supply
     - sequencer supply, at the level of VDDA
   * - CLK, RST_N
     - in
     - 1 MHz clock; asynchronous reset, active low (its release is synchronised by two flops)
   * - START
     - in
     - frame request, sampled on the rising clock edge and taken only in the idle row or while
       HELD is high (a START while BUSY is high is ignored)
   * - SLEEP
     - in
     - latched with the counts at the accepted START; a SLEEP frame powers down after hold with
       the sample held instead of reading it
   * - READ
     - in
     - read request, sampled on the rising clock edge and taken only while HELD is high; a READ
       held high is taken once
   * - MEM_COUNT[7:0], INT_COUNT[7:0]
     - in
     - memorize and integrate lengths in clock cycles, latched at the accepted START (0 is taken as 1)
   * - TRIM[3:0]
     - in
     - trim code of the dummy switch
   * - IREF
     - in
     - 1 uA reference sunk by the column bias; opened and pulled to VDDA in power-down
   * - X0 to X63
     - in
     - photodiode anodes (summing nodes) of rows 0 to 63 of this column
   * - XN0 to XN63
     - in
     - photodiode anodes of the neighbour column's pixels in the same tiles (idle here)
   * - BEAM
     - out
     - beam strobe, high while the beam may be on (the integrate phase)
   * - BUSY
     - out
     - high from the accepted START to the end of read, or to the end of hold in a SLEEP frame,
       and from the accepted READ to the end of its read
   * - HELD
     - out
     - high from the end of a SLEEP frame's hold until READ or START is taken, while the column
       is powered down with the sample on the hold capacitor
   * - VALID
     - out
     - high only during read, while OUT presents the held sample
   * - OUT
     - out
     - buffered held sample, into 1 pF

Inside the slice, the sequencer drives the phase driver's PD and phase inputs (PH_RST, PH_SUB,
PH_SAMP, PH_SELJ, PH_SEL, PH_SH) from registers, so each input sees one clean edge a change.

Frame
-----

Every frame starts from power-down and runs at 1 MHz. The sequencer (``rtl/sequencer.sv``) leaves
the idle, powered-down row at the clock edge that takes START, and returns to it after read, so two
frames are at least one powered-down cycle apart. A START while BUSY is high is ignored. RST_N low
returns the column to the powered-down idle row within one cycle, from any phase. The column's
operating point in power-down stands for an idle of any length, and every bench that memorizes
starts from it.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - What happens
   * - idle
     - until START
     - PD, RST and SUB high; BUSY and VALID low
   * - wake
     - 6
     - PD falls and BUSY rises; the bias lines leave their power-down rails. VRST must be up
       before precharge ends (8 us after PD falls): it is within 1 mV 5.9 to 6.6 us after PD falls
       at tt, ss and ff (wake bench, run A) and 7.64 us at the worst crossing, sf, 1.62 V, 0 C
       (``make crossings``), with the full column's 127 idle pixels on it
   * - precharge
     - 2
     - SAMP and SELJ rise; RST and SUB hold X and the memory gate near VRST
   * - memorize
     - MEM_COUNT (60 in the benches; at least 70 for 0.5 nA to settle within 0.5%)
     - SUB opens; the memory settles to J plus the ambient (0.5 nA within 0.5% in 69.0 us at ff,
       the worst corner, from the start of memorize: memorize bench, run A, extracted tile,
       column blocks on schematics)
   * - sample
     - 1
     - SAMP falls, DUMF and the selected DUM[k] rise on the same edge
   * - connect
     - 1
     - X joins INT while RST still holds both at VRST
   * - integrate
     - INT_COUNT (40 in the benches)
     - RST opens and BEAM rises; SEL and SH are on
   * - hold
     - 3
     - SUB opens; SH falls after one cycle
   * - read
     - 8
     - VALID is high and the buffer drives the held sample; then BUSY falls and the column
       powers down

The phase driver raises DUMF, and DUM[k] where TRIM[k] is set, from sample to the end of hold, and
holds them low in power-down, wake, precharge, memorize and read. SAMP and DUMF swing to VSAMP,
which the phase driver holds one switch Vgs above a replica of the memory gate, so the charge that
either one moves does not follow the supply. DUM[k] swing to VTRIM. The benches' timing is
generated from ``choral/phases.py``.

A frame started with SLEEP high runs as above to the end of hold, then powers the column down
with the sample on the hold capacitor instead of reading it:

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - What happens
   * - wake to hold
     - as above
     - as in any frame; BUSY is high
   * - held
     - until READ or START
     - PD, RST and SUB high, SH low; HELD high, BUSY and VALID low. The sample waits on the
       1 pF hold capacitor with the buffer off
   * - read wake
     - 2
     - READ taken: HELD falls, BUSY rises, PD falls with the pixels in their idle row
   * - read
     - 8
     - VALID is high and the buffer drives the held sample; then BUSY falls and the column
       powers down

A READ outside the held state is ignored. A START while HELD is high drops the sample and
starts a new frame. RST_N during the read wake or the read returns to the idle row.

Sign-off results
----------------

Every row of the specification with its worst figure over the corners it is judged at. "Met on
the schematic" is the sign-off's wording for a configuration of kind models: here the pixels are
the extracted tile and the column blocks their schematics.

.. results:begin

Copied by ``python3 -m choral.results`` from ``signoff run signoff/choral.toml`` of
2026-12-23, verdict SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Trim
     - Simulated on
     - Status
   * - efficiency
     - at least 95 %
     - 98.266 %
     - ff
     - after trim
     - extracted tile, column blocks on schematics
     - met on the schematic
   * - trim_residual
     - at most 2 %
     - 0.83058 %
     - ff
     - after trim
     - extracted tile, column blocks on schematics
     - met on the schematic
   * - trim_code_margin
     - at least 1 codes
     - 4 codes
     - tt
     - the search
     - extracted tile, column blocks on schematics
     - met on the schematic
   * - efficiency_stretch
     - at least 98.5 %
     - 99.781 %
     - tt
     - after trim
     - extracted tile, column blocks on schematics
     - met on the schematic (stretch)
   * - mismatch_sigma
     - at most 1.5 %
     - 0.1622 %
     - tt, sigma of 30 samples
     - after trim (recorded code)
     - extracted tile, column blocks on schematics, mismatch samples
     - met on the schematic
   * - memorize_settle
     - at most 100 us
     - 68.999 us
     - ff
     - code 0
     - extracted tile, column blocks on schematics
     - met on the schematic
   * - wake
     - at most 2 us
     - 1.1663 us
     - ss
     - code 0
     - extracted tile, column blocks on schematics, one tile
     - met on the schematic
   * - buffer_phase_margin
     - at least 55 deg
     - 67.428 deg
     - ff
     - no pixel
     - schematic
     - met on the schematic
   * - vrst_phase_margin
     - at least 55 deg
     - 72.644 deg
     - tt
     - idle pixels
     - extracted tile, column blocks on schematics
     - met on the schematic
   * - swing
     - at least 0 mV
     - 261.86 mV
     - ss
     - code 0
     - extracted tile, column blocks on schematics
     - met on the schematic
   * - active_current
     - at most 40 uA
     - 13.481 uA
     - tt
     - after trim (recorded code)
     - extracted tile, column blocks on schematics, full column, sequencer RTL in d_cosim
     - met on the schematic
   * - powerdown_current
     - at most 1 uA
     - 0.20495 uA
     - ff
     - code 0
     - extracted tile, column blocks on schematics, full column
     - met on the schematic
   * - column_function
     - at most 5 %
     - 0.2045 %
     - tt
     - after trim (recorded code)
     - extracted tile, column blocks on schematics, full column, sequencer RTL in d_cosim
     - met on the schematic
   * - frame_function
     - at most 5 %
     - 0.57006 %
     - ss
     - after trim (recorded code)
     - extracted tile, column blocks on schematics, full column, sequencer RTL in d_cosim
     - met on the schematic
   * - model_agreement
     - at most 20 pA
     - 6.3642 pA
     - ss
     - after trim (recorded code)
     - model against the extracted tile
     - met on the schematic
   * - logic_mismatches
     - at most 0 count
     - 0 count
     - tt
     - no pixel
     - RTL in Icarus
     - met
   * - logic_unknowns
     - at most 0 count
     - 0 count
     - tt
     - no pixel
     - RTL in Icarus
     - met
   * - logic_frames
     - at least 4 count
     - 56 count
     - tt
     - no pixel
     - RTL in Icarus
     - met
   * - flow_violations
     - at most 0 count
     - 0 count
     - tt
     - no pixel
     - routed sequencer (OpenROAD)
     - met
   * - flow_slack_slow
     - at least 0 ns
     - 0.6072 ns
     - tt
     - no pixel
     - routed sequencer with its parasitics
     - met
   * - flow_slack_fast
     - at least 0 ns
     - 0.1451 ns
     - tt
     - no pixel
     - routed sequencer with its parasitics
     - met
   * - flow_derate
     - at least 5 %
     - 5 %
     - tt
     - no pixel
     - routed sequencer
     - met
   * - swing_linearity
     - at most 5 %
     - 0.78842 %
     - ss
     - code 0
     - extracted tile, column blocks on schematics
     - met on the schematic
   * - sleep_read_error
     - at most 1 %
     - 0.12162 %
     - ff
     - after trim (recorded code)
     - extracted tile, column blocks on schematics, short column, sequencer RTL in d_cosim
     - met on the schematic
   * - supply_step_1n
     - at most 20 pA
     - 22.529 pA
     - ss
     - after trim (recorded code)
     - extracted tile, column blocks on schematics, short column
     - missed on the schematic
   * - supply_step_2n
     - at most 20 pA
     - 22.518 pA
     - ss
     - after trim (recorded code)
     - extracted tile, column blocks on schematics, short column
     - missed on the schematic
   * - supply_ripple_1n
     - at most 20 pA
     - 4.7086 pA
     - ff
     - after trim (recorded code)
     - extracted tile, column blocks on schematics, short column
     - met on the schematic
   * - supply_ripple_2n
     - at most 20 pA
     - 4.6721 pA
     - tt
     - after trim (recorded code)
     - extracted tile, column blocks on schematics, short column
     - met on the schematic

.. results:end

That run is the fresh-clone CI run of commit 004592b (attempt 3 in the README), in which
``signoff run`` said SIGNOFF OPEN for this configuration, with the two supply-step rows missed and
listed in ``signoff/pending``, and SIGNOFF PASS for ``signoff/tile.toml``. Every figure below that
names a bench comes from it unless it says otherwise.

Main function
-------------

The frame bench runs the whole frame on transistors with the sequencer in the loop. It takes the
trim code that ``make trim`` recorded for the corner's process (the search on the short column at
1.8 V, 27 C, which the trim bench repeats at tt, ss and ff and fails if it no longer finds the
recorded code), then runs three frames of the full column at that code and at the corner's own
supply and temperature, each in a run of its own: a 2 nA beam over 2 nA of memorized ambient, a 2 nA beam after a dark memorize (the
full swing), and a 1 nA beam after a dark memorize. The sequencer's RTL runs in ngspice's d_cosim
(Icarus) with its 1 MHz clock generated inside Icarus (``benches/sequencer_clocked.sv``), and
drives PD and the phase driver's inputs through bridges with 1 ns edges and 1 kohm. The sequencer
is first run alone on the same stimulus, and each instant at which one of its outputs changes is a
breakpoint of the analog solve, so no clock edge reaches the analog solver and d_cosim never meets
an output change that the analog step has passed. The beam shines while BEAM is high, and OUT is
read at the start of integration and again while VALID is high. The bench fails unless the phases
that it reads off the sequencer's outputs have the frame table's lengths and VALID ends with BUSY.
It gives both main-function rows: the signal error at every corner and, at tt, the active
current, the mean over BUSY of the VDDA current less the reference's input branch.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Code (recorded, searched at 1.8 V, 27 C)
     - 4
     - 4
     - 4
     -
   * - Signal error, worse of the dark-memorize and half-beam comparisons
     - 0.20%
     - 0.57%
     - 0.21%
     - at most 5%
   * - Held steps: 2 nA over 2 nA ambient, 2 nA after a dark memorize, 1 nA after a dark memorize
     - 264.8, 264.5, 132.5 mV
     - 238.9, 238.6, 120.0 mV
     - 293.3, 293.4, 147.0 mV
     -
   * - Active supply current of the analog column over BUSY, mean of the three frames
     - 13.5 uA
     - 13.1 uA
     - 14.9 uA
     - at most 40 uA (tt)
   * - Wall time of a frame on one core (three runs side by side, machine shared with other runs)
     - 297 to 459 s
     - 304 to 329 s
     - 315 to 334 s
     - 8 min at ff (plan)

Source: bench frame at tt, ss and ff, run A (see the README). With the sequencer's 2.2 uA (bench
flow) the slice draws 15.7 uA at tt.

The full-column decks set their own solver options. reltol is 1e-4: with 128 extracted pixels the
operating point in power-down did not converge at 1e-5. KLU replaces Sparse (the same time points
and held steps here in about 0.8 times the time). itl1 is 300, so that gmin stepping starts early:
at ff Newton's method alone ran its 10,000 iterations on the operating point (9 minutes) without
converging. ngspice cuts trtol to 1 whenever a deck holds an XSPICE device, which alone doubled
the time points; the decks set ``xtrtol=7``, ngspice's default otherwise. The largest step is
0.5 us. d_cosim starts its outputs at 0, so the wrapper hands it PD, PH_RST and PH_SUB inverted,
and its start is the powered-down idle row. RST_N rises at 0.75 us and START is taken at 3.5 us.

.. image:: plots/frame.png

The frame bench's frame with a 2 nA beam after a dark memorize (tt): OUT and INT of row 63 above,
the sequencer's outputs below.

Sleep read
~~~~~~~~~~

The sleep-read bench runs the short column (one extracted tile drives COL, the other tiles' loads
stand beside it) with the sequencer in d_cosim, at the recorded code. Two SLEEP frames run side by
side, one memorizing and integrating in the dark and one with a full-scale beam (2 nA for the
40-cycle integration). Each ends after hold with the sample held and the column powered down;
READ comes 1 ms after HELD rises, and OUT is read at VALID's rise. The error is OUT there less
OUT while it presented the same sample before the sleep (at the end of hold), as a share of the
full-scale held step (the full frame's held sample less the dark one's).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Held sample, dark and full scale
     - 0.374, 0.649 V
     - 0.288, 0.536 V
     - 0.501, 0.806 V
     -
   * - Full-scale held step
     - 274.9 mV
     - 247.8 mV
     - 304.6 mV
     -
   * - Sleep between HELD's rise and READ
     - 1.001 ms
     - 1.001 ms
     - 1.001 ms
     - at least 1 ms at ff
   * - Error of OUT at VALID's rise, dark and full scale
     - +0.004, -0.011%
     - -0.002, -0.011%
     - -0.098, -0.122%
     -
   * - Worse error
     - 0.011%
     - 0.011%
     - 0.122%
     - at most 1% (row sleep_read_error)
   * - Longest sleep that keeps the read within 1%, by linear extrapolation
     - 87 ms
     - 92 ms
     - 8.2 ms
     -

Source: bench sleep_read at tt, ss and ff, run A. The longest sleep at 70 C (ff, 1.98 V) that keeps
a read within 1% of full scale is about 8 ms: the read after 1 ms is 0.12% low there, and the
extrapolation counts all of it as a loss that grows in proportion to the sleep. Part of it is the
wake's own, so the figure understates the longest sleep. At 0 and 27 C the error is about ten
times smaller.

Sequencer
---------

The sequencer (``rtl/sequencer.sv``) is one state machine with an 8-bit down-counter, the counts
and SLEEP latched at START and registered outputs. The logic bench compares it cycle by cycle with a
reference model written from the frame table, and the flow bench takes it through Yosys and the
stock OpenROAD flow on sky130_fd_sc_hd to a routed, filled block.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - Outputs that differ from the reference model
     - 0
     - 0
     - bench logic (Icarus)
   * - Unknown outputs after reset
     - 0
     - 0
     - bench logic
   * - Frames compared in full, over counts including 0 and 255, SLEEP frames and reads
     - 56
     - at least 4
     - bench logic
   * - Routing violations
     - 0
     - 0
     - bench flow
   * - Worst setup or hold slack, slow (ss, 1.60 V, -40 C)
     - 0.61 ns (hold)
     - at least 0
     - bench flow, routed with its parasitics, 5% derate
   * - Worst setup or hold slack, fast (ff, 1.95 V, -40 C)
     - 0.15 ns (hold)
     - at least 0
     - bench flow
   * - Supply current at 1.8 V, frames back to back
     - 2.16 uA
     - 3 uA (plan)
     - bench flow, power report at tt with the activity it states

The fast library stops at 1.95 V, 30 mV short of the supply's top, and the flow's 0.1 ns of hold
margin covers it. The sequencer's supply current is added to the frame bench's analog current in
the main function's table. Its activity counts 284 register transitions a frame (the 22 output
changes, about 18 in the phase register and two a cycle in the counter); a SLEEP frame read at
once is 3 cycles and 6 output changes longer. Source: benches logic and flow, run A.

The logic bench's cases for the sleep read: SLEEP frames with counts 0 and 255, READ after sleeps
of several lengths, READ while HELD is low (ignored), READ held high over several cycles (taken
once), START while HELD is high (a new frame, the sample dropped), START during the read after a
sleep (ignored), and RST_N during the read's wake and during the read. The planted fault
``tests/faults/sequencer_early_valid.patch`` raises VALID one cycle early after READ; the logic
bench counts 4,225 mismatches on it.

Suppression and trim
--------------------

All figures in this section are after trim. The trim search runs at 1.8 V and 27 C on the corner's
process, as a production tester would: it memorizes 2 nA with the beam off, sets one bit a step from
the top while the residual is positive, and keeps the better of the final code and its neighbour.
The code is then judged at the corner's own supply and temperature. Residuals are taken from the
slope of OUT over the integration window and scaled by a 2 nA beam after a dark memorize at the same
code. Every simulated frame starts from power-down.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Code searched at 1.8 V, 27 C (code found at the corner itself, for the record)
     - 4 (4)
     - 4 (4)
     - 4 (3)
     - 1 to 14
   * - Step between the two final codes, at the corner
     - 32.4 pA
     - 48.9 pA
     - 28.0 pA
     - 50 pA (plan)
   * - Residual at 2 nA
     - -4.4 pA (0.22%)
     - 4.4 pA (0.22%)
     - -16.6 pA (0.83%)
     - at most 2%
   * - Efficiency at 1, 2, 3, 5 nA (40 cycles)
     - 99.40, 99.78, 99.86, 99.90%
     - 99.75, 99.78, 99.82, 99.86%
     - 98.27, 99.17, 99.42, 99.58%
     - at least 95%
   * - Efficiency at 1 nA over 255 cycles
     - 99.93%
     - 99.26%
     - 99.69%
     - at least 95%
   * - Sigma of the residual at 2 nA, 30 mismatch samples at the typical code
     - 0.16% (mean -0.27%)
     -
     -
     - at most 1.5%

Source: benches trim (one tile with the column blocks and the left-out tiles' line loads, each
corner) and mismatch (the same, tt), run A, with MLC's well on VCN and the reference's input
branch on VDDA. Before the tile was extracted, scratch decks at a fixed code on the schematic had
the supply coefficient of the residual at 2 nA fall from +281 to -4.4 pA/V and its temperature
coefficient from +1.01 to +0.21 pA/K at tt when SAMP and DUMF moved from VDD to VSAMP. On the
extracted tile these figures do not hold: see the supply and reference section below and
``doc/records/coefficients.csv``.

At the six crossings of ``doc/crossings.rst`` (``make crossings`` on the design of commit 23a28c8,
extracted tile; skew processes at 1.62 V and both temperature ends, fast and hot at low supply,
slow with low R and C) the search finds code 4 everywhere, the residual at 2 nA is at most 0.25%
(fs, 1.62 V, 0 C) and efficiency over 40 cycles is at least 99.69%. Over 255 cycles at 1 nA it is
at least 97.80% (fs, 1.62 V, 70 C), 98.39% at ff, 1.62 V, 70 C and 98.52% at sf, 1.62 V, 70 C.
Before the leakage compensator MLC was drawn it was 94.60% at fs, 1.62 V, 70 C, below the
specification's 95% (the crossing record of commit 20adddd, extracted tile;
``doc/failures.rst``).

.. image:: plots/trim_codes.png

The code that the search finds at 1.8 V, 27 C on each corner's and each crossing's process (the
trim bench at tt, ss and ff, and ``doc/crossings.rst``). Codes 0 and 15 would leave no margin.

Supply and reference
--------------------

Every bench feeds the reference's input branch from VDDA (``benches/reference.inc``), as on a chip:
a pfet mirror whose input branch draws 1 uA from VDDA through a 0 V meter, ``vreference_supply``,
and whose output is IREF. The current figures subtract the meter's current, so they count the
column and its IREF branch but not the reference's input branch. MLC sits in an n-well of its own
tied to VCN, which the column bias holds from ground, instead of the J path's VDD well, so that
the well no longer carries VDDA onto the held memory gate.

The supply bench runs the short column at the recorded code through a sequence of frames with
VDDA and the photodiode rail disturbed in some of them, each compared with a quiet frame of the
same ambient: a +20 mV step at BEAM's rising edge, held to the end of the frame, and a 10 mV,
100 kHz sine during the integration (four whole periods).

.. list-table::
   :header-rows: 1

   * - Residual moved, pA
     - tt
     - ss
     - ff
     - Limit
   * - +20 mV step at BEAM's rise, 1 nA and 2 nA
     - -21.7, -21.5
     - -22.5, -22.5
     - -20.7, -20.7
     - at most 20 (missed)
   * - 10 mV, 100 kHz ripple in integration, 1 nA and 2 nA
     - +4.7, +4.7
     - +4.6, +4.6
     - +4.7, +4.6
     - at most 20
   * - Quiet residual at 1 nA and 2 nA
     - -6.1, -4.4
     - +2.2, +4.4
     - -17.4, -16.6
     -

Source: bench supply at tt, ss and ff, run A. The step rows are missed by 4 to 13% and stand in
``signoff/pending``. In scratch runs of the same deck at tt the held gate moves by 1 uV for the
step; the move comes from the J cascode's bias VBC, which follows the step with a tail of 3 to
5 us, and the J line IB behind it, so that J charges those lines inside the integration window.
Stepping only the photodiode rail moves the residual by 0.002 pA, and a reference on a quiet supply
leaves the step's move at 22.8 pA.

The reference's stability over a frame: a +1% step of the reference's input current at BEAM's
rise moves the residual at 2 nA by +42.2 pA through J (scratch run of the supply deck at tt, VDDA
quiet). To keep the residual within 1% of 1 nA (10 pA), IREF must hold within 0.24% from
memorize to the end of integration, about 110 us in the benches' frame.

Error and noise model
---------------------

The model (``choral/model.py``, notes in ``doc/model.rst``) writes the residual as the sum of the
memory's settling, the charge injected at the sample edge less the dummy's, the coupling of X's
step at connect, the gate's droop, and the moves of M1's drain and of J. The model bench takes its
parameters from four short block decks at the corner and compares its residual at 2 nA with the
transistors' at the code that ``make trim`` recorded for the corner's process (the trim bench
holds the search to that record).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Transistors' residual at 2 nA, trimmed
     - -3.3 pA
     - 6.0 pA
     - -16.2 pA
     -
   * - Model's residual at the same code
     - -9.4 pA
     - 0.2 pA
     - -20.2 pA
     -
   * - Agreement
     - 6.1 pA
     - 5.8 pA
     - 4.0 pA
     - at most 20 pA
   * - Noise of one frame at 2 nA, kT/C on G and photocurrent shot noise (estimate from .noise)
     - 19.3 pA rms
     - 19.2 pA rms
     - 19.5 pA rms
     -
   * - Search ends one code off, one frame a decision (model)
     - 23.8%
     - 24.0%
     - 35.4%
     -
   * - Fewest frames a decision (powers of two) that make an off search rarer than 1% (model)
     - 16
     - 16
     - 64
     -
   * - Search ends one code off at that count (model)
     - 0.19%
     - 0.21%
     - 0.23%
     -

Source: bench model at each corner. The production trim therefore averages 64 frames for each of
its decisions (DR14), which ff needs. The sampled noise on the memory gate is 97 to 112 uV rms from ``.noise``
with the switch on, an estimate because ngspice has no periodic noise analysis and its devices are
silent in transient. The records too long for CI come from the model with each corner's
parameters (``make records``, ``doc/records/``): efficiency from 0.5 to 10 nA, efficiency against
INT_COUNT, and the spread of trimmed codes over mismatch (code 4 in 94.6% of parts at ff and
99.9% at tt and ss, the rest at code 3).

.. image:: plots/model_efficiency.png

Efficiency after trim against ambient at each corner: model lines, and the trim bench's transistor
points at 1, 2, 3 and 5 nA.

Memory, wake-up and bias
------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Memorize settling within 0.5% of 0.5 nA, from the start of memorize (frame from power-down)
     - 66.9 us
     - 63.0 us
     - 69.0 us
     - at most 100 us
   * - J into the selected pixel
     - 4.93 nA
     - 4.78 nA
     - 5.28 nA
     - 
   * - Memory gate droop over 255 cycles after sampling 0.5 nA
     - -80 uV
     - -81 uV
     - -352 uV
     - 
   * - Wake-up after 1 ms of power-down, OUT within 1% of the held sample, worse of the reset
       level and COL's top
     - 1.06 us (1.06, 1.03)
     - 1.17 us (1.17, 1.13)
     - 1.02 us (1.02, 1.02)
     - at most 2 us
   * - Held sample lost over 1 ms of power-down, reset level and COL's top
     - +0.001, -0.006%
     - -0.001, -0.005%
     - -0.066, -0.050%
     - 
   * - VRST within 1 mV after wake, full column's idle load
     - 5.9 us
     - 6.6 us
     - 6.1 us
     - by the end of precharge, 8 us
   * - VBC within 1 mV after wake
     - 15.0 us
     - 15.3 us
     - 15.1 us
     - 
   * - IB within 1 mV after wake (its switch closes at precharge)
     - 16.5 us
     - 16.7 us
     - 16.7 us
     - 
   * - Buffer phase margin into 1 pF, worst of 0.25, 0.5 and 0.75 V
     - 74.7 deg
     - 81.4 deg
     - 67.4 deg
     - at least 55 deg
   * - Buffer unity-gain frequency
     - 3.09 MHz
     - 3.12 MHz
     - 3.02 MHz
     - 
   * - VRST loop phase margin, worst of full column, one tile and no load, dark and lit
     - 72.6 deg
     - 81.4 deg
     - 78.0 deg
     - at least 55 deg

.. image:: plots/buffer_loop.png

Loop gain of the buffer's follower into 1 pF with the held sample at 0.5 V (bench buffer, tt).

Sources: benches memorize, wake, buffer and vrst at each corner, run A. The wake bench holds two
samples in turn over 1 ms of power-down each: the reset level, and COL's top after a frame that
memorizes dark and integrates a full-scale beam through the phase driver; the row takes the worse
settling time. This wake-up is the one that a read after a SLEEP frame uses. The memory gate's
droop at ff, 70 C is the leakage of its n+ junctions, less what MLC returns: MLC is a pfet whose
nine p+ diffusions and gates are all on G, in an n-well of its own on VCN (-345 uV at ff when the
well was the J path's VDD well, CI run of 0252d29), and whose junctions leak into G about half of
what the n+ ones leak out of it, in step with temperature (the kit's models give both the same
rise from 50 to 70 C and no dependence on process corner or supply). Without MLC the droop at ff
was 802 uV over 255 cycles (about 3.5 pA on 1.1 pF; memorize bench, extracted tile, CI run of
fd0651e). The trim bench's 255-cycle frame at 1 nA
carries it (efficiency row). How closely p+ and n+ leakage track on silicon is not known here.

Swing at ss
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Highest and lowest input that the follower tracks within 1 mV
     - 0.989 V, 0.038 V
     -
   * - COL over a full-scale (2 nA) integration
     - 0.299 to 0.548 V
     -
   * - Margin at the top and at the bottom
     - 441 mV, 262 mV
     - at least 0 mV (the worse of the two)
   * - INT and X at the top of the swing
     - 1.234 V, 1.234 V
     -
   * - Slope of INT over the top half of the swing against the bottom half
     - 0.81%
     - at most 5%

Source: bench swing at ss (1.62 V, 0 C). At the six crossings of ``doc/crossings.rst`` the
least margin is 153 mV (fs, 1.62 V, 0 C; commit 23a28c8).

Power-down
----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - VDDA current of the full column in power-down, every photodiode lit with 5 nA, less the
       reference's input branch
     - 0.205 uA
     - at most 1 uA
   * - The reference's input branch on VDDA (subtracted above)
     - 1.000 uA
     -
   * - Current drawn from the reference
     - 0.006 nA
     -

Source: bench powerdown at ff (1.98 V, 70 C), run A and a rerun with KLU (``signoff sim`` of
c71b50d's deck, 3 min 7 s against 19 min on Sparse with 10,000 iterations before gmin stepping; the
same 0.20495 uA). The deck simulates the full column, so it takes a full-column slot.

Pixel tile
----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Tile size, 2x2 pixels
     - 48 x 40 um (1920 um2)
   * - Extracted wiring capacitance of the tile
     - 380 fF
   * - Memorization of 0.5 nA, from the start of memorize (frame from power-down), worst of the four pixels
     - 67.2 us (tt), 63.3 us (ss), 69.3 us (ff), limit 100 us

Source: ``signoff run signoff/tile.toml`` of c71b50d's tile with MLC's wells on VCN, SIGNOFF PASS
(KLayout and Magic DRC clean, netgen LVS matched, its planted fault caught), bench tile on the
extracted tile with KLU.

.. image:: plots/pixel_tile.png

Open items
----------

Every item not yet met is listed with its reason in ``signoff/pending``: the supply-step rows,
the short column's stand-in, the static supply coefficient, DR21 and the four column blocks whose
limits are copied but not yet used. The tolerance study (``doc/tolerance.rst``, fourth run, commit
6983a68) compares every row at both tight sets within a tenth of its margin.

- The sequencer's routed layout is timed and routed without violations, but it is not checked for
  DRC or LVS here, and a Magic DRC of the flow's GDS flagged 55 ``licon.8a`` slivers that KLayout's
  deck does not; the layout is not used by any bench.
