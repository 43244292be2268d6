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
.. results:end

Main function
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - Signal error, 2 nA beam over 2 nA of memorized ambient, worse of the dark-memorize and
       half-beam comparisons
     - 0.21%
     - at most 5%
     - bench column, tt, full column, trimmed code 4
   * - Held steps: 2 nA over 2 nA ambient, 2 nA after a dark memorize, 1 nA after a dark memorize
     - 265.0 mV, 264.8 mV, 132.7 mV
     -
     - bench column, tt
   * - Active supply current of the analog column, with the 1 uA reference, averaged over the
       three frames
     - 13.4 uA
     - at most 40 uA
     - bench column, tt (the sequencer's share is not included; it is not built)

The column bench simulates each of its three frames from the power-down operating point in a run
of its own, with reltol relaxed from 1e-5 to 1e-4 for that deck alone: with 128 extracted pixels
the operating point in power-down did not converge at 1e-5 (with 1000 iterations), and one frame
with ngspice's transient fallback ran for over 20 minutes.

.. image:: plots/column_frame.png

OUT, INT and X of row 63 in the three runs of the column bench (tt), drawn side by side: a 2 nA beam
over 2 nA of ambient, a 2 nA beam after a dark memorize, and a 1 nA beam after a dark memorize.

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
     - 4 (4)
     - 1 to 14
   * - Step between the two final codes, at the corner
     - 34.1 pA
     - 48.4 pA
     - 29.3 pA
     - 50 pA (plan)
   * - Residual at 2 nA
     - -4.6 pA (0.23%)
     - 3.5 pA (0.18%)
     - -8.2 pA (0.41%)
     - at most 2%
   * - Efficiency at 1, 2, 3, 5 nA (40 cycles)
     - 99.40, 99.77, 99.85, 99.89%
     - 99.81, 99.82, 99.85, 99.89%
     - 99.05, 99.59, 99.72, 99.79%
     - at least 95%
   * - Efficiency at 1 nA over 255 cycles
     - 99.96%
     - 99.31%
     - 96.56%
     - at least 95%
   * - Sigma of the residual at 2 nA, 30 mismatch samples at the typical code
     - 0.17% (mean -0.28%)
     -
     -
     - at most 1.5%

Source: benches trim (one tile with the column blocks and the left-out tiles' line loads, each
corner) and mismatch (the same, tt). In scratch decks at a fixed code, the supply coefficient of
the residual at 2 nA fell from +281 to -4.4 pA/V and its temperature coefficient from +1.01 to
+0.21 pA/K at tt when SAMP and DUMF moved from VDD to VSAMP (schematic, before the tile was
extracted).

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
     - 66.0 us
     - 62.3 us
     - 68.1 us
     - at most 100 us
   * - J into the selected pixel
     - 4.93 nA
     - 4.78 nA
     - 5.28 nA
     - 
   * - Memory gate droop over 255 cycles after sampling 0.5 nA
     - -84 uV
     - -80 uV
     - -802 uV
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

Sources: benches memorize, wake, buffer and vrst at each corner. The memory gate's droop at ff,
70 C is its leakage (about 3.5 pA on 1.1 pF); the trim bench's 255-cycle frame at 1 nA carries it
(96.56% at ff).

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
     - 1.235 V, 1.235 V
     -
   * - Slope of INT over the top half of the swing against the bottom half
     - 0.76%
     - at most 5%

Source: bench swing at ss (1.62 V, 0 C). The record of the crossings, ``doc/crossings.rst``, is
of the schematic column before this revision and has not been made again (see
``signoff/pending``).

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
     - 365 fF
   * - Memorization of 0.5 nA from power-down, worst of the four pixels
     - 66.3 us (tt), 62.5 us (ss), 68.3 us (ff), limit 100 us

Source: ``signoff run signoff/tile.toml`` (KLayout and Magic DRC clean, netgen LVS matched), bench
tile on the extracted tile.

.. image:: plots/pixel_tile.png

Not yet characterized
---------------------

- Noise: photocurrent shot noise and the sampled kT/C on the memory gate belong to the error model,
  which is not built, and so does the chance that the trim search ends one code off (DR14).
- The sequencer, and a whole frame with the sequencer in the loop.
- ``doc/tolerance.rst`` records the tolerance study of the schematic column before this revision;
  it has not been rerun on the extracted tile.
