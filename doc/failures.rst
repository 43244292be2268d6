Design failures
===============

Each failure met while designing, with its cause and the fix. Figures are from schematic runs in
scratch decks unless a bench or the extracted tile is named.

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

- **Switch charge followed the supply.** With SAMP and DUMF driven to VDD, the trim code found
  at 1.8 V, 27 C left -65 pA at tt, 1.62 V and -96 pA at 1.62 V, 0 C, about +280 pA/V and
  +0.8 pA/K. SAMP and DUMF now rise to VSAMP, one switch Vgs above a replica of the memory gate.
- **VSAMP drifted less with temperature than VTRIM.** A 0.42 um switch replica at 250 nA removed
  the supply term, but the code needed rose by 1.2 over 0 to 70 C (VSAMP fell at -1.9 mV/K
  against -2.4 mV/K for VTRIM). A 4.2/0.15 replica at 60 nA per um brought the drift to about
  +0.21 pA/K. A denser replica at 1 uA made the drift worse and left its pfet source out of
  saturation at fs, 1.62 V, 0 C.
- **Wide switch leaked.** Widening MS to 5.8 um for a code near 7 made its G-side junction 40% of
  the leakage off G at ff, 70 C. MS is drawn in two fingers with G on the middle diffusion.
- **DUMF high outside the frame.** DUMF was the complement of SAMP, so it was high in power-down,
  wake and read, and DUMF and DUM[k] were pulled to VSAMP and VTRIM while those floated. The
  operating point in power-down then failed at ss with trim bits set. DUMF and DUM[k] are now
  enabled by SELJ, as the frame table asks.
- **Scratch 255-cycle residual read 142 pA.** The 2 nA reference beam clipped over 255 cycles.
  The reference is taken from a 40-cycle frame.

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

- **Bias lines floated in power-down.** VTRIM on its decap, IB, VBC and the cascode replica
  floated in power-down, so the operating point in power-down failed at ss and sf, 1.62 V, 0 C,
  and memorization in a frame from power-down took 104 to 125 us from the start of memorize.
  Every line is now held at a rail in power-down and pulled hard towards its level at wake.
- **Series stack carried more than its length ratio.** A stack of 10 series units gave 6.65 nA
  against an ideal 4.93 nA at every unit size tried. The count was set from simulation: 14 units.
- **Power-down current rose to 2.37 uA at ff** with VTRIM held at VDD, through the phase
  driver's lvt pull-ups. VTRIM is held at VSS and its current raised to 400 nA.
- **IB undershoot in the wake bench.** With the J switch closed at the wake edge, VBC was still
  rising and pulled IB 45 mV low. The bench closes the switch at precharge, as the frame does.
- **Wake bench operating point at sf, 1.62 V, 0 C.** With the J switch open, IB had no load and
  the J stack sat in triode at no current. The bench starts in the hold state with the switch
  closed, as the frame leaves it.
- **The first VRST bench took 12 minutes** with 133 full pixels. Idle pixels are stood in by the
  devices an idle pixel puts on VRST (its RST and SUB switches, MIM, junctions and photodiode),
  which agree with full pixels within 0.7 degrees at tt.
- **VRST loop could not be opened.** The amplifier sensed VRST inside the block. It now senses a
  port of its own, VRST_SENSE, which every user ties to VRST.

- **A supply step moves the residual through J's bias lines.** A +20 mV step of VDDA at BEAM's
  rise moved the residual at 1 and 2 nA by 20.7 to 22.5 pA against the 20 pA rows (supply bench,
  run A: ``signoff run`` in the working tree of a416137, extracted tile; the same in CI attempt 3). The held gate moves by 1 uV; the move is J's: VBC follows the step with a tail of 3 to 5 us
  (its generator's two series 1/6 pfets at about 90 nA are the likely slow part, an estimate), the J line IB follows VBC, and J
  charges both inside the integration window. A capacitor from VBC to VDDA helped little (5 pF:
  18.0 pA) and one from IB to VDDA broke the trim (1 pF: the residual at 2 nA moved from -4.4 to
  -56.7 pA). Open (``signoff/pending``).
- **The short column's stand-in is all on ground.** The loads of the 31 left-out tiles stand on
  VSSA, but an AC run of the idle extracted tile puts 28% of VBC's load and 54% of IB's on VDDA
  (pfet gates and junctions in the VDD well, lines at VDDA). With that split the supply step moves
  34.3 pA instead of 21.7 (scratch, tt), and VBC and IB follow a step as in a full-column run.
  Open (``signoff/pending``).

Layout
------

- **Dummy row of abutting cells.** Building the shared dummy row from three generator cells
  failed, because Magic refuses contacts that partly overlap between subcells. It is one fingered
  device, and a wider MDF becomes more fingers of it.
- **Dummy row vias.** The generator's metal1 on the row's diffusion contacts collided with the gate
  stubs. The row is drawn without those vias.
- **MIM spacing.** CINT sat within 1.34 um of unrelated metal3 and its plate 0.3 um from the VSS
  line. CINT and its pad were moved and the plate joined to VSS along its height.
- **CMEM wells** of mirrored pixels were 0.6 um apart. They merge across the tile centre.
- **Wider switch.** At 2.5 um and more the SAMP via hit MS's diffusion metal, and at 5.8 um in two
  fingers the G drop came 0.115 um from an X via pad. The memory row moves with the finger width
  and the drop clears the pad.
- **X coupled to G.** The first two-finger layout put 1.14 fF between X and G. M1 and M2 now share
  their diffusion, the X line passes beside M1's gate over a VSS shield, and the coupling is
  0.67 fF.
- **J line beside COL.** The tile ran the J line (IB) on the metal3 stripe next to COL, 3.85 fF
  of coupling a tile, 123 fF over the column against about 400 fF on IB. On the full column COL's
  fall at wake kicked IB down by 0.5 V, and IB then climbed back at J's few nA through all of
  memorize; while integrating, COL's rise pushed current through IB into X. The column bench read
  a signal error of 41%, while the short column, whose left-out tiles stand as plain capacitors,
  saw nothing. A VDD stripe now lies between COL and IB, and IB couples to VDD and VRST only.
- **Bench too slow with a light VRST.** The tile bench's second column had only 150 fF on its VRST
  and rang (the DR13 case, before the generator had its own pole). It carries the idle rows' load.
- **Row judged on the schematic.** Listing the column blocks as cells without layout in the tile
  configuration held the row back. The tile bench includes them as bench models.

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
- **Memorize slow at a crossing.** At fs (fast nfet, slow pfet), 1.62 V, 70 C (``make crossings``)
  memorization settled in 104.7 us against 100 us. J came from a weak-inversion ratio between
  nfets of unequal width (0.42 against 8 um), so the narrow-width effect moved it with the
  process, from 3.0 nA there to 7.0 nA at sf, 1.62 V, 0 C, and the memory's time constant with
  it. J now comes from identical pfet units (see the column bias), and the crossing settles in
  about 65 us.
- **Crossing record dropped figures.** The first ``make crossings`` kept a bench's figures only
  where ``signoff sim`` exited 0, so a run that missed its row (memorize at fs, 70 C) showed as a
  run with no figure. ``signoff sim`` also empties a bench's folder at each run, so figures cannot
  be read back afterwards. The record now reads each run's figures straight after it, met or not,
  and runs one configuration's benches one at a time, because concurrent runs share its folder.
- **Tolerance record stopped at the first failure.** ``make tolerance`` raised an error when the
  trim bench could not run with abstol at 1e-16, and recorded nothing. It now writes every run,
  marks the ones that gave no figure, and adds a second tight setting with abstol kept.
- **Operating point in power-down.** Once every bench started in power-down, the operating point
  failed at ss with floating bias lines (see the column bias) and with DUM[k] pulled to a floating
  VTRIM (see the phase driver). Both were mended in the circuits, not in the benches.
- **Swing bench at ss.** Its staircase followers had a second column bias of their own, whose
  unloaded outputs stopped the operating point in power-down under ngspice's HSPICE compatibility
  mode (it converged without it). Two followers also shared that bias's single 1 uA IBUF sink,
  so each ran at half its bias. Each follower now has its own copy of the IBUF sink on VBN.
- **Stale tile netlist.** The tile's netlist depended on its own schematic only, so a change of
  the pixel left it stale and LVS compared the new layout with the old switch. It now depends on
  the pixel's schematic too.
- **Probes into the extracted tile.** A probe through two levels of hierarchy
  (v(xcolumn.xtile0.xpixel_10.int)) is not renamed for the extracted netlist; the benches name the
  extracted net (xpixel_10_int) directly.
- **Full column's operating point in power-down.** With 128 extracted pixels the operating point
  in power-down did not converge at reltol 1e-5, and ngspice's transient fallback made one frame
  take over 20 minutes. The column bench relaxes reltol to 1e-4 in its own decks; its figures are
  held steps of tens of mV. The three frames run side by side, each from power-down.
- **Precharge before VRST was up.** With the plan's two-cycle wake, VRST (clamped to VSS in
  power-down, with the full column's 127 idle pixels and their photocurrent on it) was still near
  0.4 V when precharge began at ss. SUB, a pfet, cannot pass X up from there, so the memory gate
  stayed near 0.16 V and memorization climbed from below: the memorize bench on the extracted tile
  read 136 us at ss, the swing bench's INT clipped at the supply, and the first trim record at ss
  found code 7 instead of 4. The wake phase is six cycles; VRST is within 1 mV 5.9 to 6.6 us after
  wake.
- **Operating point in power-down at ss with some trim codes.** The first fresh-clone CI run lost
  the trim bench at ss: the search deck for code 5 at 1.62 V, 0 C did not converge in 1000
  iterations and fell back to a transient operating point. It converges with itl1 at 10000 (or
  with reltol 1e-4), and the project's options now carry itl1=10000.
- **Staircase reference read back low.** The swing bench's falling staircase starts at 0.4 V,
  but the value read back from the table was a hair below it, and the floor measurement refused
  the reference as outside the sweep. Both staircase readers accept 1 uV of rounding, and a test
  covers it.
- **Sequencer clocked twice an edge in d_cosim.** The first whole frame with the sequencer in the
  loop ran wake in 4 cycles, memorize in 41 and hold in 2. The adc_bridge had a band between
  in_low and in_high, so every clock edge reached Icarus as 0, X, 1, and Verilog counts both
  0 to X and X to 1 as rising edges. The bridge now has one threshold (half of VDD), and the frame
  bench fails unless the phases it reads off the sequencer's outputs have the table's lengths.
- **d_cosim's outputs in the operating point.** d_cosim starts its outputs at 0, so ngspice takes
  the operating point with PD, RST and SUB low, not in the idle row. The frame bench holds RST_N
  low for the first 10 us, so the column spends them in power-down before START.
- **Frame bench's time.** Each whole frame with the sequencer takes about 24 minutes on one core,
  against 9.5 for the column bench's frame, because the clock's edges cut ngspice's steps: the
  frame has three times as many time points. A clock from d_osc straight into d_cosim gave "time
  reversal" errors from the Icarus shim when a step was rejected, and 50 ns clock edges saved only
  8% of the points, so the clock stays a 5 ns pulse through the bridge.
- **Model: a swept ambient in the rest deck.** Every point of a DC sweep needed gmin stepping
  (about 20 s each). gm and C_G come from one AC run at the memorize operating point instead, and
  the memory's output conductance from an AC source on VCN.
- **Model: noise after AC.** After the AC runs ngspice had no plot named noise1. The rest deck
  runs ``.noise`` first and reads its total from the log, with ``.option sparse`` because KLU
  breaks ``.noise``.
- **Model: the trim unit from code 1.** On the extracted tile the one-unit segment moves G by
  0.263 mV and the eight-unit group by 0.246 mV a unit, so a unit taken from code 1 put the model
  16 pA off at code 4. The unit is a fifteenth of the step at code 15.
- **Model: droop hidden by X.** In a frame at code 0, X ramps about 20 mV over the integration and
  couples 12 uV onto G, which flipped the sign of the droop. The hold deck keeps RST on through
  integrate.
- **Model: J rings after connect.** J is 28 pA high 1 us into integrate at ff. Read at the start of
  the window it made the J term +5.4 pA instead of +0.1 pA; the bench weights the window as a
  least-squares slope does.
- **Model: first planted faults not caught.** DUM0 or DUM2 driven by TRIM1, and DUM1 by TRIM0, left
  the transistors' search on a code whose units still matched the binary weights, so the model row
  passed. The planted fault drives the four-unit segments from TRIM3.
- **Icarus 13 and array parameters.** Icarus refuses packed and unpacked array parameters, so the
  reference model's frame table is a function with a case statement.
- **RST_N at time zero.** Driven low at time zero with a blocking assignment, RST_N can race the
  flops' negedge waits; the logic bench drives it with a nonblocking assignment.
- **Flow activity undercounted the outputs.** The flow's activity estimate counted 12 output
  changes a frame, where the frame table gives 22, so its register transitions a frame were 274
  instead of 284 (the outputs, about 18 in the phase register and two a cycle in the counter).
  ``choral/flow.py`` now counts 22.
- **Logic bench watchdog after a SLEEP frame.** The bench waited for BUSY to fall to end a
  frame; after a SLEEP frame BUSY falls at the end of hold, so the wait returned before the read
  that followed READ and the cases compared nothing. The bench now waits for VALID.
- **Trim bench searched twice at tt.** Rewriting the header for 1.8 V, 27 C dropped its last newline,
  so the bench never saw that tt is already at the search conditions and ran its corner search a
  second time. The headers are compared without trailing white space.
- **Tolerance study on the extracted tile.** With the tolerances ten times tighter, the memorize
  bench's operating point in power-down fails (gmin and source stepping both fail, with reltol at
  1e-6 whether abstol is tightened or not), and the trim search stops with "timestep too small" at
  the start of memorize with abstol at 1e-16. The study cannot be completed by tightening the
  options alone (``signoff/pending``).
- **KLU in the frame bench.** With ``.option klu`` the column bench's frames give the same time
  points and held steps as Sparse 1.3 in half the time, and the frame bench's did at tt and ff.
  At ss the dark frame stopped 1.7 ns into the transient with "timestep too small" on OUT, where
  the column leaves d_cosim's operating point (outputs at 0) for power-down; 5 ns bridge edges
  did not help, and Sparse runs through. The frame bench first used Sparse, the column bench
  KLU. The cause was d_cosim's start: every sequencer output is 0 at time zero, while the idle
  row holds PD, PH_RST and PH_SUB high, so at the first step every phase line jumped at once. A
  wrapper (``benches/sequencer_clocked.sv``) now hands d_cosim those three inverted, so its
  all-zero start is the powered-down idle row, and KLU converges at tt, ss and ff.
- **Clock-rate events in the analog solve.** The frame bench's 1 MHz clock reached the
  sequencer through an analog source with 5 ns edges, and every edge restarted the analog step:
  the dark frame at tt took 7,599 points. A ``d_osc`` clock straight into d_cosim cut them to
  4,880 but Icarus reported time reversal at the sequencer's output changes, which the analog
  step had already passed. The clock is now generated inside Icarus, and the sequencer is first
  run alone on the same stimulus, so each of its output changes is known before the analog run
  and becomes a breakpoint of a PWL source (``choral/cosim.py``). The dark frame at tt then took
  2,043 points in 414 s (scratch run, machine loaded).
- **trtol cut to 1 by XSPICE.** ngspice silently sets trtol to 1 when a deck holds any XSPICE
  'A' device, which alone doubled the frame bench's time points against the column bench's
  (same column, PWL phases, trtol 7). The co-simulation decks set ``xtrtol=7`` in
  ``.spiceinit``; the held step on the short column moved by 2 uV in 262 mV.
- **Tile bench's operating point at ss.** With MLC's wells moved onto VCN and the reference's
  input branch on VDDA, the tile bench found no operating point in power-down at ss with Sparse
  (dynamic and true gmin stepping and source stepping failed, and the run was refused for
  ngspice's transient fallback). With ``.option klu`` dynamic gmin stepping converges; the
  tile bench now uses KLU.
- **Operating point at ff.** The full column's operating point at ff ran 10,000 Newton iterations
  (about 9 minutes) without converging before ngspice turned to gmin stepping. With ``itl1`` at
  300, gmin stepping starts after 300 and converges in about 150 more.
- **Full-column runs and memory.** Each full-column run held about 2.8 GB (3.7 GB in the CI run
  of 0252d29, read with ps, with MLC drawn; not traced further). The first fresh-clone
  run with the frame bench started twelve at once, and the kernel's OOM killer stopped the column
  bench's three. Every full-column run now takes one of four slots shared through lock files:
  with five slots of 3.7 GB and the powerdown deck beside them (it runs outside the slots), the
  fresh-clone CI run of cd34de0 lost the column bench's half frame to the OOM killer.
  The power-down deck now takes a slot like the frames, and three slots of 3.7 GB leave room
  for every other run of CI.
- **Long integration at a hot crossing.** The crossing record on the extracted tile (``make
  crossings``) read 94.60% efficiency after trim at 1 nA over 255 cycles at fs, 1.62 V, 70 C,
  below the specification's 95%. The memory gate's n+ junctions (MS's middle diffusion and the
  dummy row, 5.4 um2 and 51 um of perimeter as extracted) leak about 3.3 pA off G at 70 C and droop
  it by about 3.1 V/s, about 45 pA over the long window, on top of the +11 pA the code leaves at
  2 nA there. More gate capacitance had 26 us of memorize margin to spend and CMEM fills its half
  of the pixel; the dummy row's diffusions are already shared. The fix is MLC, a pfet whose nine
  p+ diffusions and gates are all on G in the VDD well of the J path. In the kit's models the p+
  sidewall leakage into G is -5.9e-14 A/um at 70 C against +4.3e-14 A/um for n+ out of it, both
  rise about ninefold from 50 to 70 C, and neither moves with process corner or supply (scratch
  decks at tt, ss, ff and fs, 1.62 and 1.98 V). Its gates reach M1's gate on poly, under the VSS
  and X lines. Added by hand to a scratch copy of the extracted netlist, a device of 30 um raised
  the long figure at fs, 1.62 V, 70 C from 94.60% to 98.05% (``signoff sim`` trim at that
  crossing on both copies); as drawn, 97.74% (``make crossings``, extracted tile), and the droop at
  ff, 70 C fell from 802 to 345 uV over 255 cycles (memorize bench, CI run of 0252d29).
- **Tolerance study: no operating point at tight tolerances.** With reltol, vntol and chgtol ten
  times tighter (abstol too, or not), ngspice found no operating point for the memorize deck in
  power-down: gmin and source stepping failed, also with gminsteps and srcsteps at 100, with itl1
  at 100000, and (all four tightened) from a .nodeset of the point it converges to at the
  project's options. With
  abstol at 1e-16 the trim search stopped with "timestep too small". The study now runs each
  tight deck in two steps: the operating point at the project's options, its node voltages as
  .ic, and the tight transient from them (uic). On the memorize deck at tt this moved settle_us by
  under 0.004 us and mismatch_sigma by 0.007 points. The judged trim sequence at both sets, and
  the trim search and the mismatch samples with abstol at 1e-16, still stop with "timestep too
  small" at a phase edge on the trim bit source's branch, also with KLU, Gear integration or
  pivrel 1e-5. Cause: the trim bits came from ideal voltage sources straight on the inverters'
  gates, while every phase input was behind 1 kohm; the source's branch current at a phase edge
  is the gate's displacement current alone, which at abstol 1e-16 the step control could not
  settle. Fix: every deck drives each trim bit through 1 kohm, as the phase inputs are. The fourth
  run of ``make tolerance`` (commit 6983a68, extracted tile, 44.5 min with 6 workers) then compared
  every row at both sets: memorize_settle moved by 0.001 us against 3.31, the trim residual by
  0.0003 points against 0.178, the searched code by 0, the search's residual at code 4 by
  0.010 pA against 3.56, mismatch_sigma by 0.0046 points against 0.134 (``doc/tolerance.rst``).
- **Tolerance study's own slips.** Its first run copied each bench's folder with the project's
  table and logs in it, so a tight run that wrote nothing would have been read as the project's; the
  copy now leaves out ``*.dat``, ``*.log`` and ``*.cmd``. Its second run stopped on
  ``search_header.spice``, which matched the glob for search folders; only folders named
  ``search_NN`` count now, and a search whose tight run failed is listed as not run (tests in
  ``tests/test_tolerance.py``).
- **make frame's progress lines printed twice.** ``choral.column_frame.follow`` took a log with
  fewer progress lines than it had shown for a new run's log and printed them again from the
  start. A log caught in the middle of a rewrite (truncated, then written) therefore repeated a
  line: the test that rewrites its log failed once in a CI run of 467c4b0 after passing in every
  earlier run. Fix: a new run's log is a new file (the sign-off empties its run folder), so only a
  change of inode restarts the count, a shorter log just waits, and a log last written before the
  run started is not read at all (``tests/test_column_frame.py``).
