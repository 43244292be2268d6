Design review
=============

The plan was reviewed before design by readers who had only the requirements and the plan. Each
row is a case they worked through by hand and could show failing, the fix that the design carries,
and the bench, test or make target that covers it. Their figures were estimates, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A minimum trim segment driven rail to rail inverts its channel and moves 0.35 fC (ss) to
       0.76 fC (ff), a step of 60 to 140 pA at 2 nA. Half a step alone then breaks the 2% trim
       row, and a switch that injects less than one segment puts the code at an end of the range.
     - blocker
     - The segments swing only to VTRIM, below their channel onset, and move overlap charge
       alone. A fixed full-swing dummy cancels most of the switch's charge over corners. About
       1 pF on the memory gate, J near 5 nA, and a switch sized for a typical code near 7.
     - ``trim`` bench (code, code margin and the step between its two final codes, at every
       corner); ``make crossings`` keeps the code within 2 to 13 at the skew corners and the low
       supply crossings
   * - DR2
     - A pfet_01v8 input pair caps the buffer's input at 0.4 to 0.57 V at ss, 0 C, below the top
       of COL (0.60 to 0.65 V). The sf skew corner is worse by about 110 mV.
     - blocker
     - pfet_01v8_lvt input pair in weak inversion (ceiling near 0.8 V).
     - ``swing`` bench at ss: a full-scale frame, and a second follower on a staircase of settled
       10 mV steps that prints the highest input tracked within 1 mV; ``make crossings`` at sf
       and fs, 1.62 V, 0 and 70 C
   * - DR3
     - Clamping IREF to VSSA in power-down keeps a reference from VDDA flowing (1.56 uA against
       the 1 uA row). Idle photocurrent into a released VRST lifts it above VDDA.
     - blocker
     - IREF is opened and pulled up to VDDA in power-down, and VRST is clamped to VSSA. Benches
       model the reference as a pfet mirror output from VDDA.
     - ``powerdown`` bench at ff, every photodiode lit, printing the VDDA and IREF currents
   * - DR4
     - In power-down the hold switch's nfet sits at Vgs = 0 with COL at 0 V and leaks 10 to
       50 pA at ff, 70 C, so a 0.5 pF hold loses 1% well inside 1 ms.
     - major
     - A read window keeps the buffer driving after hold. About 1 pF of hold capacitance, a long
       nfet, and COL parked near VDD - abs(Vtp) by the column load in power-down.
     - ``wake`` bench: 1 ms of power-down with COL and the column load in circuit, droop printed
       beside the settling time
   * - DR5
     - ngspice's default gmin and tolerances leak 4 to 15 pA off the floating memory gate and
       exceed half a trim step, so the trim code would describe the solver.
     - major
     - ``[spice] options`` set gmin to 1e-15 and tight abstol, vntol, reltol and chgtol. A
       1e14 ohm shunt on every node lets the operating point converge, at a cost of about
       0.15 pA on the memory gate, and a run whose operating point fell back to ngspice's
       transient one is refused.
     - ``make tolerance`` (each pixel bench at tt with tolerances ten times tighter); the
       ``memorize`` bench prints the gate droop over 255 cycles
   * - DR6
     - A frame bench that searched its trim code on the full column would take 13 to 22 minutes a
       corner, near the 30-minute bench limit.
     - major
     - The trim search runs on the short column; only the column and frame benches simulate the
       full column.
     - ``trim`` bench on the short column; wall times in the README
   * - DR7
     - An nfet SUB switch stops conducting near 0.93 V at ss, 1.62 V, while X and INT reach
       1.25 V.
     - minor
     - SUB is a pfet_01v8.
     - ``swing`` bench prints INT and X at the top of a full-scale frame and their gap
   * - DR8
     - Signal error compares two frames that can clip or lose charge alike. At ss, 1.62 V, 0 C a
       J branch out of headroom stops both the ambient and the dark frame at the same level, and
       the error reads near 0% while a third of the signal is lost.
     - major
     - The column bench adds a third frame, a half beam after a dark memorize, with the full beam
       at full swing. Signal error is the worse of the ambient-to-dark error and the deviation of
       the dark-to-half ratio from 2.
     - ``column`` bench; the project's row ``swing_linearity`` at ss (slope of INT over the top
       half of a full-scale ramp against the bottom half); ``tests/test_post.py`` (a clipped pair
       of frames must read over 20%). The frame bench, not built yet, must do the same
