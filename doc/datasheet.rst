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
results come from, at the corner given. "Trimmed" means at the code that the trim search found at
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
     - frame request, sampled on the rising clock edge and taken only when BUSY is low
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
     - high from the accepted START to the end of read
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
frames are at least one idle cycle apart. A START while BUSY is high is ignored. The column's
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
       before precharge, which takes 5.9 to 6.6 us with the full column's 127 idle pixels on it
   * - precharge
     - 2
     - SAMP and SELJ rise; RST and SUB hold X and the memory gate near VRST
   * - memorize
     - MEM_COUNT (60 in the benches)
     - SUB opens; the memory settles to J plus the ambient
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

Sign-off results
----------------

Every row of the specification with its worst figure over the corners it is judged at. "Met on
the schematic" is the sign-off's wording for a configuration of kind models: here the pixels are
the extracted tile and the column blocks their schematics.

.. results:begin

Copied by ``python3 -m choral.results`` from ``signoff run signoff/choral.toml`` of
2026-12-22, verdict SIGNOFF PASS.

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
     - 98.304 %
     - ff
     - after trim
     - extracted tile, column blocks on schematics
     - met on the schematic
   * - trim_residual
     - at most 2 %
     - 0.81206 %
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
     - 99.833 %
     - tt
     - after trim
     - extracted tile, column blocks on schematics
     - met on the schematic (stretch)
   * - mismatch_sigma
     - at most 1.5 %
     - 0.15948 %
     - tt, sigma of 30 samples
     - after trim (recorded code)
     - extracted tile, column blocks on schematics, mismatch samples
     - met on the schematic
   * - memorize_settle
     - at most 100 us
     - 68.768 us
     - ff
     - code 0
     - extracted tile, column blocks on schematics
     - met on the schematic
   * - wake
     - at most 2 us
     - 1.1509 us
     - ss
     - no pixel
     - schematic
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
     - 261.72 mV
     - ss
     - code 0
     - extracted tile, column blocks on schematics
     - met on the schematic
   * - active_current
     - at most 40 uA
     - 13.371 uA
     - tt
     - after trim (recorded code)
     - extracted tile, column blocks on schematics, full column
     - met on the schematic
   * - powerdown_current
     - at most 1 uA
     - 0.20494 uA
     - ff
     - code 0
     - extracted tile, column blocks on schematics, full column
     - met on the schematic
   * - column_function
     - at most 5 %
     - 0.21819 %
     - tt
     - after trim (recorded code)
     - extracted tile, column blocks on schematics, full column
     - met on the schematic
   * - frame_function
     - at most 5 %
     - 0.62204 %
     - ss
     - after trim (searched in the bench)
     - extracted tile, column blocks on schematics, full column, sequencer RTL in d_cosim
     - met on the schematic
   * - model_agreement
     - at most 20 pA
     - 6.0724 pA
     - tt
     - after trim (searched in the bench)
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
     - 25 count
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
     - 0.6396 ns
     - tt
     - no pixel
     - routed sequencer with its parasitics
     - met
   * - flow_slack_fast
     - at least 0 ns
     - 0.1561 ns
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
     - 0.80757 %
     - ss
     - code 0
     - extracted tile, column blocks on schematics
     - met on the schematic

.. results:end

That run is the fresh-clone CI run of commit 0252d29 (``.ci/run``, empty HOME, 61 min of wall
time on 8 cores), in which ``signoff run`` said SIGNOFF PASS for this configuration and for
``signoff/tile.toml``. Every figure below that names a bench comes from it unless it says
otherwise.

Main function
-------------

The frame bench runs the whole frame on transistors with the sequencer in the loop. It first
searches the trim code on the short column at 1.8 V, 27 C of the corner's process, then runs three
frames of the full column at that code and at the corner's own supply and temperature, each in a
run of its own: a 2 nA beam over 2 nA of memorized ambient, a 2 nA beam after a dark memorize (the
full swing), and a 1 nA beam after a dark memorize. The sequencer's RTL runs in ngspice's d_cosim
(Icarus) on a 1 MHz clock with 5 ns edges, and drives PD and the phase driver's inputs through
bridges with 1 ns edges and 1 kohm. The beam shines while BEAM is high, and OUT is read at the start
of integration and again while VALID is high. The bench fails unless the phases that it reads off
the sequencer's outputs have the frame table's lengths and VALID ends with BUSY.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Code searched at 1.8 V, 27 C
     - 4
     - 4
     - 4
     -
   * - Signal error, worse of the dark-memorize and half-beam comparisons
     - 0.25%
     - 0.62%
     - 0.22%
     - at most 5%
   * - Held steps: 2 nA over 2 nA ambient, 2 nA after a dark memorize, 1 nA after a dark memorize
     - 264.9, 264.6, 132.6 mV
     - 239.0, 238.7, 120.1 mV
     - 293.4, 293.4, 147.0 mV
     -

Source: bench frame at tt, ss and ff (Sparse). The column bench runs the same three frames at tt
with the phase inputs from PWL sources through 1 kohm, at the recorded code, and gives the active
current:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - Signal error, 2 nA beam over 2 nA of memorized ambient
     - 0.22%
     - at most 5%
     - bench column, tt, full column, recorded code 4
   * - Held steps, as above
     - 265.0, 264.7, 132.6 mV
     -
     - bench column, tt
   * - Active supply current of the analog column, with the 1 uA reference, averaged over the
       three frames
     - 13.4 uA
     - at most 40 uA
     - bench column, tt; with the sequencer's 2.2 uA (bench flow) the slice draws 15.5 uA

Both benches relax reltol from 1e-5 to 1e-4 in their own decks: with 128 extracted pixels the
operating point in power-down did not converge at 1e-5 (with 1000 iterations), and one frame with
ngspice's transient fallback ran for over 20 minutes. d_cosim starts its outputs at 0 in the
operating point, so the frame bench holds RST_N low for its first 10 us, and the column spends them
in power-down before START. At tt the frame bench's held steps agree with the column bench's,
which start from the operating point in power-down, within 0.2 mV.

.. image:: plots/frame.png

The frame bench's frame with a 2 nA beam after a dark memorize (tt): OUT and INT of row 63 above,
the sequencer's outputs below.

Sequencer
---------

The sequencer (``rtl/sequencer.sv``) is one state machine with an 8-bit down-counter, the counts
latched at START and registered outputs. The logic bench compares it cycle by cycle with a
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
   * - Frames compared in full, over counts including 0 and 255
     - 25
     - at least 4
     - bench logic
   * - Routing violations
     - 0
     - 0
     - bench flow
   * - Worst setup or hold slack, slow (ss, 1.60 V, -40 C)
     - 0.64 ns (hold)
     - at least 0
     - bench flow, routed with its parasitics, 5% derate
   * - Worst setup or hold slack, fast (ff, 1.95 V, -40 C)
     - 0.16 ns (hold)
     - at least 0
     - bench flow
   * - Supply current at 1.8 V, frames back to back
     - 2.16 uA
     - 3 uA (plan)
     - bench flow, power report at tt with the activity it states

The fast library stops at 1.95 V, 30 mV short of the supply's top, and the flow's 0.1 ns of hold
margin covers it. The sequencer's supply current is added to the column bench's analog current in
the main function's table.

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
     - 32.9 pA
     - 48.6 pA
     - 28.4 pA
     - 50 pA (plan)
   * - Residual at 2 nA
     - -3.3 pA (0.17%)
     - 5.9 pA (0.30%)
     - -16.2 pA (0.81%)
     - at most 2%
   * - Efficiency at 1, 2, 3, 5 nA (40 cycles)
     - 99.49, 99.83, 99.90, 99.93%
     - 99.62, 99.70, 99.76, 99.82%
     - 98.30, 99.19, 99.43, 99.59%
     - at least 95%
   * - Efficiency at 1 nA over 255 cycles
     - 99.99%
     - 99.15%
     - 99.69%
     - at least 95%
   * - Sigma of the residual at 2 nA, 30 mismatch samples at the typical code
     - 0.16% (mean -0.20%)
     -
     -
     - at most 1.5%

Source: benches trim (one tile with the column blocks and the left-out tiles' line loads, each
corner) and mismatch (the same, tt). In scratch decks at a fixed code, the supply coefficient of
the residual at 2 nA fell from +281 to -4.4 pA/V and its temperature coefficient from +1.01 to
+0.21 pA/K at tt when SAMP and DUMF moved from VDD to VSAMP (schematic, before the tile was
extracted).

At the six crossings of ``doc/crossings.rst`` (``make crossings`` on the design of commit 0252d29,
extracted tile; skew processes at 1.62 V and both temperature ends,
fast and hot at low supply, slow with low R and C) the search finds code 4 everywhere, the residual
at 2 nA is at most 0.33% (fs, 1.62 V, 0 C) and efficiency over 40 cycles is at least 99.56%. Over
255 cycles at 1 nA it is at least 97.74% (fs, 1.62 V, 70 C), 98.36% at ff, 1.62 V, 70 C and 98.48%
at sf, 1.62 V, 70 C. Before the leakage compensator MLC was drawn it was 94.60% at fs, 1.62 V,
70 C, below the specification's 95% (the crossing record of commit 20adddd, extracted tile;
``doc/failures.rst``).

.. image:: plots/trim_codes.png

The code that the search finds at 1.8 V, 27 C on each corner's and each crossing's process (the
trim bench at tt, ss and ff, and ``doc/crossings.rst``). Codes 0 and 15 would leave no margin.

Error and noise model
---------------------

The model (``choral/model.py``, notes in ``doc/model.rst``) writes the residual as the sum of the
memory's settling, the charge injected at the sample edge less the dummy's, the coupling of X's
step at connect, the gate's droop, and the moves of M1's drain and of J. The model bench takes its
parameters from four short block decks at the corner and compares its residual at 2 nA with the
transistors' at the code that the transistors' own search found.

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
   * - Memorize settling within 0.5% of 0.5 nA, from power-down
     - 66.7 us
     - 62.9 us
     - 68.8 us
     - at most 100 us
   * - J into the selected pixel
     - 4.93 nA
     - 4.78 nA
     - 5.28 nA
     - 
   * - Memory gate droop over 255 cycles after sampling 0.5 nA
     - -76 uV
     - -78 uV
     - -345 uV
     - 
   * - Wake-up after 1 ms of power-down, OUT within 1% of the held sample
     - 1.05 us
     - 1.15 us
     - 1.01 us
     - at most 2 us
   * - Held sample lost over 1 ms of power-down
     - 0.001%
     - -0.001%
     - -0.067%
     - 
   * - VRST within 1 mV after wake, full column's idle load
     - 5.9 us
     - 6.6 us
     - 6.1 us
     - 
   * - VBC within 1 mV after wake
     - 15.0 us
     - 15.2 us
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

Sources: benches memorize, wake, buffer and vrst at each corner. The memory gate's droop at ff,
70 C is the leakage of its n+ junctions, less what MLC returns: MLC is a pfet whose nine p+
diffusions and gates are all on G in the VDD well, and whose junctions leak into G about half of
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
least margin is 153 mV (fs, 1.62 V, 0 C).

Power-down
----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - VDDA current of the full column in power-down, every photodiode lit with 5 nA, reference on
       VDDA
     - 0.205 uA
     - at most 1 uA
   * - Current drawn from the reference
     - 0.006 nA
     -

Source: bench powerdown at ff (1.98 V, 70 C).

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
   * - Memorization of 0.5 nA from power-down, worst of the four pixels
     - 67.0 us (tt), 63.2 us (ss), 69.0 us (ff), limit 100 us

Source: ``signoff run signoff/tile.toml`` (KLayout and Magic DRC clean, netgen LVS matched), bench
tile on the extracted tile.

.. image:: plots/pixel_tile.png

Open items
----------

- The sequencer's routed layout is timed and routed without violations, but it is not checked for
  DRC or LVS here, and a Magic DRC of the flow's GDS flagged 55 ``licon.8a`` slivers that KLayout's
  deck does not; the layout is not used by any bench.
