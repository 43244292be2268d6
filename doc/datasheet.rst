CHORAL column slice datasheet
=============================

CHORAL is one column of a light-section range-finder sensor on SKY130: 64 current-mode pixels on
one column bus, the column bias, the column load, a sample-and-hold with a two-stage Miller buffer,
and the phase drivers of the selected row. A pixel memorizes its ambient photocurrent in an nfet
switched-current memory while the sheet beam is off and sinks it again while the beam is on, so
only the beam's charge is integrated. The pixels are drawn as 2x2 tiles that span this column and
its neighbour; the column is 32 tiles, and the neighbour's 64 pixels sit idle on their own column
lines in every bench.

Every pixel in every figure below is the extracted tile (Magic, capacitance only), and the column
blocks are simulated from their schematics with their junction areas. "Bench X" means the bench X
of ``signoff run signoff/choral.toml`` in the run of ``.ci/run`` named in the README, at the corner
given. "Trimmed" means at the code that the trim search found at 1.8 V, 27 C on that corner's
process. Nothing here comes from the error model, which is not built yet.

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
   * - IREF
     - in
     - 1 uA reference sunk by the column bias; opened and pulled to VDDA in power-down
   * - PD
     - in
     - power-down, active high
   * - PH_RST, PH_SUB, PH_SAMP, PH_SELJ, PH_SEL, PH_SH
     - in
     - phase inputs from the sequencer (logic levels)
   * - TRIM[3:0]
     - in
     - trim code of the dummy switch
   * - X0 to X63
     - in
     - photodiode anodes (summing nodes) of rows 0 to 63 of this column
   * - XN0 to XN63
     - in
     - photodiode anodes of the neighbour column's pixels in the same tiles (idle here)
   * - OUT
     - out
     - buffered held sample, into 1 pF

Frame
-----

A frame at 1 MHz runs precharge (2 cycles), memorize (MEM_COUNT, 60 in the benches), sample (1),
connect (1), integrate (INT_COUNT, 40 in the benches), hold (3) and read (8). The phase driver
raises DUMF, and DUM[k] where TRIM[k] is set, from sample to the end of hold, and holds them low in
power-down, wake, precharge, memorize and read. SAMP and DUMF swing to VSAMP, a level that the
phase driver holds one switch Vgs above a replica of the memory gate, so the charge that either one
moves does not follow the supply. DUM[k] swing to VTRIM. The benches' timing is generated from ``choral/phases.py``.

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
     - 0.53%
     - at most 5%
     - bench column, tt, full column, trimmed code 7
   * - Held step of a 2 nA beam over 40 us (OUT)
     - 282.4 mV
     -
     - bench column, tt
   * - Held steps: 2 nA over 2 nA ambient, 1 nA beam after a dark memorize
     - 282.2 mV, 140.5 mV
     -
     - bench column, tt
   * - Active supply current of the analog column, with the 1 uA reference
     - 11.3 uA
     - at most 40 uA
     - bench column, tt (the sequencer's share is not included; it is not built)

.. image:: plots/column_frame.png

OUT, INT and X of row 63 over the three frames of the column bench (tt, schematic): a 2 nA beam
over 2 nA of ambient, a 2 nA beam after a dark memorize, and a 1 nA beam after a dark memorize.

Suppression and trim
--------------------

All figures in this section are after trim. The trim search memorizes 2 nA with the beam off,
sets one bit a step from the top while the residual is positive, and keeps the better of the final
code and its neighbour. Residuals are taken from the slope of OUT over the integration window and
scaled by a 2 nA beam after a dark memorize at the same code.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Trim code (neighbour)
     - 7 (6)
     - 4 (3)
     - 11 (10)
     - 1 to 14
   * - Step between the two final codes
     - 30.7 pA
     - 28.8 pA
     - 28.4 pA
     - 50 pA (plan)
   * - Residual at 2 nA
     - -15.0 pA (0.75%)
     - -5.1 pA (0.26%)
     - -4.6 pA (0.23%)
     - at most 2%
   * - Efficiency at 1, 2, 3, 5 nA
     - 98.68, 99.25, 99.41, 99.51%
     - 99.32, 99.74, 99.81, 99.82%
     - 99.62, 99.77, 99.79, 99.79%
     - at least 95%
   * - Sigma of the residual at 2 nA, 30 mismatch samples at the typical code
     - 0.35% (mean -0.78%)
     -
     -
     - at most 1.5%

Source: benches trim (short column, each corner) and mismatch (short column, tt). Before trim the
residual at 2 nA runs from about +10% (code 0) to -11% (code 15) at tt, from a scratch sweep with
ideal biases that was not repeated on the bench.

Memory, wake-up and buffer
--------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Memorize settling within 0.5% of 0.5 nA
     - 62.5 us
     - 71.5 us
     - 60.3 us
     - at most 100 us
   * - Memory gate droop over 255 cycles after sampling 0.5 nA
     - -47 uV
     - -44 uV
     - -684 uV
     -
   * - Wake-up after 1 ms of power-down, OUT within 1% of the held sample
     - 0.91 us
     - 1.02 us
     - 0.87 us
     - at most 2 us
   * - Held sample lost over 1 ms of power-down (OUT after wake)
     - 0.002%
     - 0.000%
     - -0.067%
     -
   * - Buffer phase margin into 1 pF
     - 74.7 deg
     - 81.4 deg
     - 67.6 deg
     - at least 55 deg
   * - Buffer unity-gain frequency
     - 3.09 MHz
     - 3.12 MHz
     - 3.02 MHz
     -

Sources: benches memorize, wake and buffer at each corner. Note that the memory gate leaks about
2.7 pA at ff, 70 C (the memorize bench's droop at ff on 1 pF, 684 uV in 255 us, schematic): over a 40-cycle integration this is part of what the trim corrects, but at
INT_COUNT near 255 it becomes an error of tens of pA at the end of the window.

Swing at ss
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Highest input that the follower tracks within 1 mV
     - 0.991 V
     -
   * - COL over a full-scale (2 nA) integration
     - 0.288 to 0.548 V
     -
   * - Margin between the two
     - 443 mV
     - at least 0 mV
   * - INT and X at the top of the swing
     - 1.234 V, 1.234 V (gap 0.02 mV)
     -
   * - Slope of INT over the top half of the swing against the bottom half
     - 0.16%
     - at most 5%

Source: bench swing at ss (1.62 V, 0 C). At the skew corners (``make crossings``, outside CI,
``doc/crossings.rst``) the least margin is 298 mV, at sf, 1.62 V, 0 C.

Power-down
----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - VDDA current of the full column in power-down, every photodiode lit with 5 nA, reference on
       VDDA
     - 0.196 uA
     - at most 1 uA
   * - Current drawn from the reference
     - 0.006 nA
     -

Source: bench powerdown at ff (1.98 V, 70 C).

Not yet characterized
---------------------

- Noise: photocurrent shot noise and the sampled kT/C on the memory gate belong to the error model,
  which is not built.
- The extracted tile, the sequencer and a whole frame from power-down with the sequencer in the
  loop.
- At the crossings outside the three corners (``doc/crossings.rst``) every figure holds its row
  except memorize settling at fs, 1.62 V, 70 C (104.7 us against 100 us), which stays on the
  pending list.
