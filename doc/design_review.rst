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
       of frames must read over 20%); the ``frame`` bench runs the same three frames

Review of the first column
--------------------------

The first transistor-level column was reviewed once it passed at typical. The cases below came
from scratch decks run at one corner and from the project's own records. DR19 belongs to the
sequencer and was mended with it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR9
     - A tester trims once, at 1.8 V and 27 C. With that code the residual at 2 nA moved by about
       +280 pA/V and +0.8 pA/K (4.8% at tt, 1.62 V, 0 C), because the switch's channel charge
       scales with VDD - VG - Vt and the trim segments move a charge that does not.
     - blocker
     - SAMP and DUMF rise to VSAMP instead of VDD. VSAMP sits one switch Vgs above a replica of
       the memory gate (36 units of M1 at its current density under a 4.2/0.15 switch replica),
       so the channel charge no longer follows the supply. MS is 5.8/0.15 in two fingers for a
       typical code near 7. In scratch decks at a fixed code the supply coefficient fell from
       +281 to -4.4 pA/V and the temperature coefficient from +1.01 to +0.21 pA/K at tt.
     - ``trim`` bench (code searched at 1.8 V, 27 C on the corner's process, judged at the
       corner's supply and temperature, code at the corner printed for the record);
       ``make crossings``
   * - DR10
     - Memorization took 125 us at ss from the start of memorize, in a frame from power-down,
       because the nA bias lines floated in power-down and a few nA recharged them after wake.
     - blocker
     - Every bias line sits at a rail through power-down and is pulled hard towards its level at
       wake: VBP from a 20-unit diode at 1 uA, VBC and VCN from 20-unit replicas at about
       100 nA, VTRIM at 400 nA, IB held at VDD. The wake phase is six cycles, because VRST
       takes 5.9 to 6.6 us to rise with the full column's idle pixels on it, and precharge
       needs it up.
     - ``memorize`` bench from the power-down operating point at every corner; ``trim``,
       ``mismatch``, ``column`` and ``tile`` benches start from power-down too; ``wake`` bench
       prints each line's recovery; ``make crossings``
   * - DR11
     - J came from a 1:171 ratio of nfets of unequal width and spread from 3.0 to 7.0 nA over the
       crossings, so memorization took 104.7 us at fs, 1.62 V, 70 C.
     - major
     - J is the current of 14 series 2/2 pfet units against a diode of 20 parallel units of the
       same size. No ratio of unequal widths remains.
     - ``memorize`` bench prints J (``j_na``); ``make crossings``
   * - DR12
     - At ff, 1.98 V, 70 C, 2.7 pA left the memory gate, 2.3 pA of it through 32 separate dummy
       diffusions, and a 255-cycle integration at 1 nA read 3.5%.
     - major
     - MDF and the 15 trim segments share one row of 17 diffusions in the layout, and MS keeps G
       on the middle diffusion of its two fingers. The schematic carries the same areas. On the
       schematic the leakage off G at ff fell to about 1.2 pA (scratch deck); on the extracted
       tile the memorize bench's gate droop at ff (about 0.8 mV in 255 us on 1.1 pF) points to
       about 3.5 pA, which the 255-cycle frame at ff still holds to the efficiency row. It did not
       at fs, 1.62 V, 70 C (94.60%), so MLC, a pfet whose p+ diffusions and gates are all on G in
       the VDD well, now leaks back into G about half of what the n+ diffusions leak out: the
       droop at ff fell from 802 to 345 uV over 255 cycles (memorize bench, extracted tile, CI
       runs of fd0651e and 0252d29), and the crossing at 94.60% reads 97.74% (``make crossings``).
     - ``trim`` bench: a 255-cycle frame at 1 nA counts in ``efficiency_min_pct``; ``make
       crossings`` for the same frame at the hot crossings
   * - DR13
     - The VRST amplifier was compensated by its load: 63 degrees with 63 idle rows, 13 degrees
       with four, and it oscillated unloaded.
     - major
     - The amplifier has its own dominant pole (a 40/8 MOS capacitor on VRST) and senses VRST
       through a port of its own (``VRST_SENSE``), so the loop can be opened at one point.
     - ``vrst`` bench: loop opened at the sense input with the full column (idle pixels stood in
       by their RST and SUB devices, MIM, junctions and photodiode), one tile and no load, dark
       and at 5 nA a pixel
   * - DR14
     - The trim search decides each bit on one noiseless frame, while the sampled kT/C noise on
       the memory gate is 12 to 18 pA rms against a 28 to 31 pA step (estimate from .noise).
     - major
     - The error model gives the noise of one frame at 2 nA (kT/C on the memory gate from
       ``.noise`` and photocurrent shot noise, about 19.5 pA rms, an estimate) and the chance that
       the search ends one code off: a quarter to a third of parts with one frame a decision, under
       1% with 16 frames at tt and ss and 64 at ff. The production trim averages 64 frames a
       decision.
     - ``model`` bench at tt, ss and ff; ``make records`` (``doc/records/model_noise.csv``)
   * - DR15
     - The trim figures' scaling was untested: deleting the ambient scaling passed every test.
     - major
     - Tests with known slopes at 1, 2, 3 and 5 nA, the worst in every order, the long frame, and
       missing, garbled and short runs. A power-down test averages an active-then-off current.
     - ``tests/test_trim.py``, ``tests/test_post.py``
   * - DR16
     - A missing simulator log skipped the operating-point check, the buffer bench had no check,
       and the tolerance record allowed a tenth of the limit.
     - moderate
     - A missing log fails. The buffer bench takes its worst margin in a post script that checks
       the log. The tolerance record allows a tenth of the margin to the limit.
     - ``tests/test_post.py``; ``make tolerance``
   * - DR17
     - The swing margin was taken at the top of COL only.
     - minor
     - The swing bench also descends a staircase to find the lowest input the follower tracks,
       and prints the worse of the two margins. The buffer bench opens its loop at 0.25, 0.5 and
       0.75 V.
     - ``swing`` bench at ss; ``buffer`` bench
   * - DR18
     - The plots came from a hand-written PNG writer.
     - minor
     - matplotlib draws every plot.
     - ``make frame``, ``make datasheet``, ``make records``
   * - DR19
     - BUSY does not say when OUT may be read: a converter that waits for BUSY to fall samples a
       powered-down buffer, and a logic bench whose model follows the RTL passes either way.
     - major
     - VALID is high only during read and BUSY from the accepted START to the end of read. The
       logic bench's reference model is written from the frame table, not from the RTL, and
       checks VALID against the read window. The frame bench reads OUT while VALID is high and
       fails unless VALID's eight cycles end with BUSY.
     - ``logic`` bench; ``frame`` bench at tt, ss and ff

Review of the signed-off column
-------------------------------

The signed-off column was reviewed for where it passed only because a bench was easier than the
product (DR20 to DR24), and the plan change that answers them once more (DR25 to DR29). The
failing cases' figures are the reviewers', from the CI run's waveforms, the project's records or
their own estimates. The fixes' figures name their runs: "run A" is ``signoff run
signoff/choral.toml`` in the working tree of commit a416137, and "CI attempt 3" is ``.ci/run`` on
a fresh clone of 004592b (both in the README); every pixel in them is the extracted tile and the
column blocks are on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR20
     - The wake row was met on a behaviour that the frame never used: OUT presenting the old
       sample again after power-down, while VALID was high only in read, after a new integration
       had replaced it. VRST took 5.9 to 6.6 us at tt, ss and ff and 7.63 us at sf, 1.62 V, 0 C
       to come up, against a wake phase of 6 cycles.
     - major
     - A hold-and-sleep read: a frame started with SLEEP ends after hold in power-down with the
       sample held and HELD high; READ wakes the column for 2 cycles with the pixels idle, then
       VALID is high for the 8 read cycles. The wake row is this read's wake-up. VRST needed no change: ``make crossings``
       (commit 23a28c8) has it within 1 mV when precharge ends at every crossing, 7.64 us after
       PD falls at sf, 1.62 V, 0 C against 8 us (0.36 us to spare). The review compared 7.63 us with the 6 cycles of wake; precharge,
       which is what needs VRST, ends 2 cycles later
     - ``logic`` bench (SLEEP frames, READ after sleeps of several lengths, READ held, START
       while HELD, RST_N in the read); ``sleep_read`` bench at tt, ss and ff; ``wake`` bench;
       ``make crossings`` prints VRST's recovery against the end of precharge
   * - DR21
     - At 70 C the long integration rests on a leakage ratio that the kit does not spread: at
       fs, 1.62 V, 70 C, 1 nA, 255 cycles the efficiency is 94.60% without MLC and 97.74% with
       it, and the kit's models give MLC's and the memory's junctions no mismatch and no corner.
     - major
     - Not done in this issue: less n+ diffusion on the memory gate or more gate capacitance,
       so that MLC is margin and not the means.
     - open (``signoff/pending``)
   * - DR22
     - No bench disturbed the supply or the reference, and MLC's well on VDD coupled VDDA onto
       the held gate (about -1.45 pA/mV). The benches' reference ran its input branch from a
       supply of its own.
     - minor
     - ``benches/reference.inc`` feeds the reference's input branch from VDDA through a 0 V
       meter, which the current figures subtract. MLC sits in a well of its own on VCN, which
       is held from ground. The step rows are still missed by 4 to 13% (21.7, 22.5 and 20.7 pA at
       1 nA; ``signoff/pending``): the move is J charging its cascode bias VBC and the J line
       as they follow the step, not the held gate.
     - ``supply`` bench (a +20 mV step at BEAM's rise and a 10 mV, 100 kHz ripple in
       integration, at 1 and 2 nA, tt, ss and ff), project rows ``supply_step_1n``,
       ``supply_step_2n``, ``supply_ripple_1n``, ``supply_ripple_2n``; the IREF stability in the
       datasheet from a scratch run of the supply deck
   * - DR23
     - The datasheet's supply and temperature coefficients of the trimmed residual were
       schematic figures from before the tile was drawn, and the stated sign of the temperature
       coefficient was wrong.
     - minor
     - ``make coefficients`` remakes them on the extracted tile and writes
       ``doc/records/coefficients.csv``, which the datasheet cites.
     - ``make coefficients``
   * - DR24
     - CI took 61 min on 8 cores, and its full-column runs held 3.6 GB each, so five of them
       and the power-down deck ran the machine out of memory once.
     - major
     - The frame bench serves the two main-function rows and the column bench is gone. The
       sequencer runs in d_cosim with its clock inside Icarus, and its output changes, known
       from a run of the sequencer alone, are breakpoints of the analog solve; KLU; trtol kept
       at 7. Three full-column slots, the power-down deck in one of them. The frame and model
       benches take the recorded trim code. ``.ci/run`` on a fresh clone of 004592b took
       23 min 5 s with at most 14.6 GB in use (README, attempt 3).
     - ``.ci/run`` timed on a fresh clone, with its peak memory, in the README
   * - DR25
     - A sleep-read bench on the readout path alone holds nothing: with no pixel on COL, the
       column load holds COL at 0 V once SEL falls. The wake bench held only the reset level,
       never COL's top.
     - major
     - The sleep-read bench runs the short column with the sequencer, holding a dark sample and
       a full-scale one; the wake bench holds the reset level and, after a frame with a
       full-scale beam, COL's top, and takes the worse settling time.
     - ``sleep_read`` bench at tt, ss and ff; ``wake`` bench
   * - DR26
     - The drawn blocks' rows as first planned leave out what sets their figures (the wake time
       is mostly IBUF's recovery from column_bias), and two leaf schematics hold ideal wire-load
       capacitors, which LVS refuses.
     - major
     - For the issue that draws the column blocks: each block's bench keeps its neighbours from
       their schematics, and the wire loads move into the column's SPICE. The four limits files
       are copied and not yet used.
     - open (``signoff/pending``)
   * - DR27
     - One frame at ff took 25 to 35 min on one core, so the critical path was over 30 min at
       any slot count, and four slots with the power-down deck needed 18.5 GB.
     - major
     - A budget of 8 min a full-column frame at ff on one core and 3.7 GB: KLU, no clock-rate
       events in the analog solve, xtrtol 7, itl1 300 so that ff's operating point turns to gmin
       stepping early, and a 0.5 us largest step. In run A a frame at ff took 315 to 334 s on one
       core beside two others, at 3.6 GB; in CI attempt 3, 258 to 270 s at 3.70 GB.
     - ``.ci/run`` timed, with peak memory, in the README; ``full_column`` prints each run's
       start and end
   * - DR28
     - READ and START both keyed to HELD, which stayed high through the read: a converter
       holding READ until VALID would restart the wake every cycle, and a START in the read
       would cut it short.
     - minor
     - HELD falls when READ is taken, a READ held high is taken once, START is taken only in
       idle or held, and a START while BUSY is ignored.
     - ``logic`` bench cases: READ held high, START during the read after sleep
   * - DR29
     - Nothing bounded how late a read can be: at 70 C the sample loses about 0.1% a
       millisecond.
     - minor
     - The sleep-read row is judged against 1% of the full-scale held step, and the datasheet
       states the longest sleep that keeps a read within 1% at 70 C. In run A the read after 1 ms is within 0.12% at
       ff, so the longest sleep within 1% there is about 8 ms.
     - ``sleep_read`` bench (project row ``sleep_read_error``); datasheet
   * - DR30
     - Settling labelled "from power-down" leads a user to take off wake and precharge, set
       MEM_COUNT near 61, and sample 0.5 nA unsettled.
     - minor
     - Timed from SUB opening, so labelled; MEM_COUNT at least 70.
     - ``memorize``, ``tile`` benches; datasheet
