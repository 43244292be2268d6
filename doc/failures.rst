Design failures
===============

Each failure met while designing, with its cause and the fix. Figures are from schematic runs in
scratch decks unless a bench is named.

Pixel and phase driver
----------------------

- **Slow trim lines.** DUMF first came through an always-on pass gate straight from PH_SAMP, which
  also gated the DUM pull-ups. DUM rose 2.2 ns after SAMP fell, with a 1.7 ns edge, because the
  5 ns input edge was not sharpened and the lvt pull-up sourced from VTRIM only turns on once its
  gate is below about 0.2 V. Fixed with an inverter first, then a buffer and pass-gate pair, then
  the line stage (three stages on both paths).
- **Late DUMF.** Widening the DUM pull-ups (W 8 to 12) loaded the shared SAMP copy and pushed
  DUMF 0.2 to 0.3 ns late. Fixed by enlarging the stage that drives the copy (1/2).
- **Typical code off 7.** Switch widths of 2.3 and 2.2 um gave typical codes of 7.7 and 7.6. The
  split of the switch's channel charge between X and G depends on the driver's edge, so the switch
  width must be retuned whenever the driver changes. 2.1 um gives 7.06 with ideal biases.
- **Reset too weak at ss.** An nfet_01v8 RST (1/0.15) left INT at 0.918 V instead of 0.95 V at the
  end of the 1 us connect phase, because X shares its charge with INT and RST sits in
  subthreshold (0.67 V of gate drive after body effect). W = 2 gave 0.939 V. RST is an
  nfet_01v8_lvt 1/0.35, which gives 0.950 V.
- **Precharge stops short of VRST.** At the end of precharge G reaches 0.90 V (tt) and 0.70 V (ss),
  because M1 draws 0.6 uA through RST, SUB and the switch. G is still above its memorized level,
  so memorization still approaches from above. Kept as it is.
- **Ideal COL sink in a scratch bench.** An ideal 1 uA sink drove COL to -0.5 V with SEL off.
  Replaced by an nfet mirror sink (benches never use an ideal sink on a node that can float).

Column bias and column load
---------------------------

- **pfet ratios set by width.** A 10:1 J mirror (W 5 against 0.5) gave 1.25:1, and a 20:1 output
  stage gave 4.3:1, which put a 34 mV offset and a 46 mV droop at 2 uA on VRST. pfet_01v8 has a
  strong narrow-width effect (about 130 mV of Vsg between W = 0.5 and 5 at the same current
  density), and ``nf`` does not help because the model's threshold term uses the total width.
  Fixed with repeated identical instances, or ratios set by nfets or by length.
- **Model bin at ss.** W = 0.42 with L = 20 stops the ss simulation ("Pclm is not positive") for
  both nfet and pfet. Lengths stay at 8 um or less at that width.
- **VRST reference.** A pure VDD ratio would have to be exactly 5/9 to meet both the tt and the ss
  windows, and a reference built from device voltages alone rises at ss, the wrong way. Fixed with
  an lvt pfet string between VDD and an nfet diode, which gives (VDD + 2 Vgs)/3.
- **VTRIM tracking.** Two equal nfet diodes (8/0.5) tracked the segment threshold poorly at ff.
  Replaced by a copy of M1 at its current density under a copy of a trim segment, so VTRIM sits a
  segment's threshold above the memory gate.
- **Ideal current source in power-down.** An ideal 7 nA source on the memory replica rose to
  146 V in power-down and stopped the transient. Benches use pfet mirrors for such currents.

Measurement
-----------

- **Repeated instants in the tables.** The trim decks first ran without ``numdgt`` set, so wrdata
  printed six digits and breakpoints 5 ns apart came out as repeated instants; the reader refused
  the table as garbled. The trim decks now set ``numdgt=12``, and the reader keeps the later of two
  rows printed at the same instant but still refuses time that goes back.
- **Trim at ss landed on code 15.** The first trim record at ss found code 15 with a 915 pA step.
  The operating point had failed (gmin and source stepping), and ngspice's silent fallback, a
  transient operating point, left VCN at 0.09 V and VTRIM at 0.49 V, far from their DC levels, so
  each search run memorized with a different, still-moving bias. Fixed with a 1e14 ohm shunt on
  every node (``rshunt``), which lets the operating point converge, and the post scripts and the
  trim search now refuse any run whose log shows the fallback.
- **VRST oscillates with a light load.** The VRST generator is compensated by its load, the
  column's 63 idle rows (about 15 pF). In the swing bench a second column bias with VRST unloaded
  oscillated between 0.23 and 1.36 V, and a transient of 10 us took three minutes. The benches
  and the short column now load VRST with the idle rows they stand for (14.8 pF, 235 fF a row).
  A column bias used with fewer rows needs its own compensation.
- **DC sweep of the swing bench.** A DC sweep of the follower in the swing deck needed gmin
  stepping at every point (over ten minutes). A slow ramp instead read 1.09 V for the tracked
  ceiling against 0.99 V at DC, because the lag of the follower grows near the top and offsets
  its static error. The bench now uses a staircase of 10 mV steps, each settled for 1.1 us, which
  agrees with a DC sweep of the follower alone (0.99 V at ss).
- **Memorize slow at a crossing, not mended yet.** At fs, 1.62 V, 70 C (``make crossings``)
  memorization settles in 104.7 us against 100 us. J is derived from VBN through a stack of long
  nfets, so it falls at the slow-nfet corner (with a slope factor near 1.4, the settling band of 32 uV points to a memorized
  current near 3.2 nA against 5.5 nA at tt), and the memory's time constant grows with it. The fix
  (raising J where the nfets are slow) is open, and the case stays on the pending list.
- **Crossing record dropped figures.** The first ``make crossings`` kept a bench's figures only
  where ``signoff sim`` exited 0, so a run that missed its row (memorize at fs, 70 C) showed as a
  run with no figure. ``signoff sim`` also empties a bench's folder at each run, so figures cannot
  be read back afterwards. The record now reads each run's figures straight after it, met or not,
  and runs one configuration's benches one at a time, because concurrent runs share its folder.
- **Tolerance record stopped at the first failure.** ``make tolerance`` raised an error when the
  trim bench could not run with abstol at 1e-16, and recorded nothing. It now writes every run,
  marks the ones that gave no figure, and adds a second tight setting with abstol kept.
