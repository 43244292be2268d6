Error and noise model
=====================

The model writes the residual of the pixel's current memory as a sum of small terms, each set by
one parameter that a short block deck measures at the corner. It predicts the residual at 2 nA for
every trim code, runs the tester's search on it, and gives the efficiency against ambient, code and
integration length, the noise of one frame, and the number of frames that a trim decision must
average. The code is ``choral/model.py`` (equations) and ``choral/model_bench.py`` (block decks,
the sign-off bench and the records).

Residual
--------

The memory M1 carries J plus the ambient while it memorizes, :math:`I_M = J + I_A`. M1 is in weak
inversion (7 nA against a specific current of about 100 nA), so its transconductance scales with
current, :math:`g_m(I_A) = I_M / nU_T`, and :math:`nU_T` comes from the measured :math:`g_m` and
:math:`J` at 2 nA. The residual is the current into INT with the beam off, positive where M1 sinks
less than it memorized:

.. math::

   r = e_S + e_Q + e_X + e_L + e_D + e_J

Every term is taken from the end of memorize to the integration window.

.. list-table::
   :header-rows: 1

   * - Term
     - Equation
     - Cause
   * - Settling :math:`e_S`
     - :math:`-I_M\left[\frac{1}{1 - (1 - e^{-\Delta V_X/nU_T})\,e^{-T_M/\tau}} - 1\right]`,
       :math:`\tau = C_G/g_m`
     - memorize approaches from the precharge level, :math:`\Delta V_X` above, for
       :math:`T_M` = MEM_COUNT cycles
   * - Injection :math:`e_Q`
     - :math:`-\frac{g_m}{C_G}\left(Q_S + Q_F + Q_U \sum_k b_k 2^k\right)`
     - charge onto G at the sample edge from MS, the full-swing dummy DUMF, and the trim segments
       (binary weights times the unit)
   * - Coupling :math:`e_X`
     - :math:`-g_m k_X \Delta V_X`
     - X jumps from G's level to VRST at connect and pulls G through MS's overlap
   * - Leakage :math:`e_L`
     - :math:`-g_m \dot V_G t_L`
     - G droops while it holds; a least-squares slope reads a linear droop at the middle of its
       window, :math:`t_L` after G is read (21.2 us for 40 cycles, 128.7 us for 255)
   * - Drain :math:`e_D`
     - :math:`-g_{ds} \Delta V_X / A_C`
     - M1's drain follows X through the cascode's gain :math:`A_C`
   * - J :math:`e_J`
     - :math:`-g_J \Delta V_X`
     - J changes when X moves to VRST

The precharge level is taken as VRST. Precharge stops short of it (G reaches about 0.9 V at tt),
but any start a few hundred mV above the final level gives the same settling term.

X moves less at a higher ambient, because G sits higher:
:math:`\Delta V_X(I_A) = \Delta V_X(2\,\text{nA}) - nU_T \ln\left(I_M / I_M(2\,\text{nA})\right)`.
Efficiency is :math:`100 - 100\,|r| / I_A`. The trim search is ``choral.trim.search`` itself, run
on :math:`r` at 2 nA, and the step between codes is :math:`g_m Q_U / C_G`.

Block decks
-----------

The bench runs four decks on the short column (one extracted tile with the column blocks and the
left-out tiles' line loads, as the trim frames have it), with 2 nA of ambient and the beam off. A
0 V source is placed in the selected pixel's J line and another in its VCN line, and the column is
otherwise the one in ``spice/column_short.spice``.

.. list-table::
   :header-rows: 1

   * - Deck
     - What it runs
     - Parameters
   * - hold
     - a frame from power-down at code 0, with RST kept on through integrate so that X sits at
       VRST
     - :math:`Q_S + Q_F` (step of G over the sample edge), :math:`k_X` (step over the connect
       edge against X's move), :math:`\dot V_G` (slope over the window), :math:`J`, and the moves
       of X, M1's drain and J from the end of memorize to the slope window, which give
       :math:`\Delta V_X`, :math:`A_C` and :math:`g_J`
   * - full
     - the same frame to the end of sample at code 15
     - :math:`Q_U`, a fifteenth of the step's change from code 0
   * - switch
     - the same at code 0 with the selected pixel's DUMF tied to VSSA
     - :math:`Q_S`
   * - rest
     - the memory at rest in memorize (DC phase inputs), ``.noise``, then AC at X and at VCN
     - :math:`g_m` (conductance at 10 Hz), :math:`C_G` (susceptance at 100 kHz), :math:`g_{ds}`
       (G against M1's drain when VCN moves), :math:`v_G` (noise on G)

Charges are the steps of G times :math:`C_G`, which is G with X while the switch is on, so the
charges are apparent ones. The model only uses them divided by the same :math:`C_G`. Keeping RST
on in the hold deck matters: in a real frame at code 0, X ramps by about 20 mV over the
integration and couples 12 uV onto G, which hides the droop.

A move is read as the mean over the slope window, weighted as a least-squares slope of the
integral weights it (a parabola that is zero at both ends of the window). J rings for a few us
after X jumps to VRST at connect. At ff it is 28 pA high 1 us into integrate, 5 pA at 3 us and
settled by 10 us, so a reading taken at the window's start made the J term +5.4 pA where the
weighted mean gives +0.1 pA.

The unit is taken over the whole range, not from code 1. On the extracted tile at tt the
one-unit segment moves G by 0.263 mV and the eight-unit group by 1.96 mV (0.246 mV a unit), so a
unit from code 1 put the model 16 pA off at code 4 (scratch decks).

Parameters
----------

Each corner's parameters at its own supply and temperature, from the model bench in the
fresh-clone CI run of ``signoff run signoff/choral.toml`` at commit 0252d29 (2026-12-22), extracted
tile with the leakage compensator MLC, the column blocks from their schematics. The same decks at 1.8 V, 27 C
give the parameters that the model's own search and the noise figures use.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - J at the end of memorize
     - 4.930 nA
     - 4.782 nA
     - 5.283 nA
   * - g_m at J + 2 nA
     - 162.5 nS
     - 172.5 nS
     - 151.0 nS
   * - C_G (G with X, switch on)
     - 1.132 pF
     - 1.160 pF
     - 1.082 pF
   * - Q_S, MS alone
     - -1.808 fC
     - -1.905 fC
     - -1.651 fC
   * - Q_F, DUMF
     - 0.321 fC
     - 0.340 fC
     - 0.289 fC
   * - Q_U, one trim unit
     - 0.273 fC
     - 0.298 fC
     - 0.239 fC
   * - ΔV_X, X from memorize to VRST
     - 518 mV
     - 419 mV
     - 670 mV
   * - k_X, G over X at connect
     - 685 ppm
     - 675 ppm
     - 710 ppm
   * - Droop of G
     - -0.30 V/s
     - -0.31 V/s
     - -1.35 V/s
   * - Move of M1's drain
     - 4.78 mV
     - 4.08 mV
     - 6.06 mV
   * - g_ds of M1
     - 1.43 nS
     - 1.57 nS
     - 1.30 nS
   * - g_J
     - 2.9 pS
     - 0.9 pS
     - -0.2 pS
   * - v_G, noise on G (estimate from .noise)
     - 102 uV rms
     - 97 uV rms
     - 112 uV rms

Agreement with transistors
--------------------------

The bench then takes the code that ``make trim`` recorded for the corner's process (the trim
bench's search on the short column at 1.8 V, 27 C, which that bench repeats and holds to the
record), takes the transistors' residual at 2 nA at that code at the corner's own supply and
temperature (scaled by a 2 nA beam after a dark memorize), and compares the
model's residual at the same code with it. The model's own code comes from its search on the
parameters at 1.8 V, 27 C, for which the bench runs the block decks a second time at ss and ff.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Transistors' code (search at 1.8 V, 27 C)
     - 4
     - 4
     - 4
   * - Model's code (search at 1.8 V, 27 C)
     - 4
     - 4
     - 4
   * - Model's code at the corner
     - 4
     - 4
     - 3
   * - Transistors' residual at 2 nA at that code
     - -3.3 pA
     - 6.0 pA
     - -16.2 pA
   * - Model's residual at 2 nA at that code
     - -9.4 pA
     - 0.2 pA
     - -20.2 pA
   * - ``agreement_pa``, at most 20 pA by the specification
     - 6.07 pA
     - 5.78 pA
     - 3.99 pA
   * - Model's step between codes
     - 39.2 pA
     - 44.3 pA
     - 33.4 pA
   * - Settling term
     - -1.3 pA
     - -0.9 pA
     - -1.7 pA
   * - Injection term
     - 56.8 pA
     - 55.5 pA
     - 56.8 pA
   * - Coupling term
     - -57.7 pA
     - -48.7 pA
     - -71.9 pA
   * - Leakage term
     - 1.0 pA
     - 1.1 pA
     - 4.3 pA
   * - Drain term
     - -6.8 pA
     - -6.4 pA
     - -7.9 pA
   * - J term
     - -1.5 pA
     - -0.4 pA
     - 0.1 pA

The model sits 4 to 6 pA below the transistors at every corner, which no term explains. It is
about the same at 0 C and at 70 C, so it is not a leakage that grows with temperature. The terms
at the trimmed code are small against the two that cancel (injection and coupling, about 50 pA
each), so a few percent of error in :math:`g_m` or :math:`C_G` moves the sum by little.

Noise
-----

ngspice's devices are silent in transient, so the sampled noise on G is an estimate from
``.noise`` with the switch on, integrated from 1 kHz to 10 GHz. Noise below about 1 kHz is nearly
the same at the sample and through the integration that follows (about 110 us), so the memory
subtracts it. The other terms are shot noise, with the 6/5 factor of a least-squares slope over a
random walk.

.. list-table::
   :header-rows: 1

   * - Term, one frame at 2 nA
     - Equation
   * - Sampled noise on G (estimate from ``.noise``)
     - :math:`g_m v_G`
   * - Photocurrent shot noise over the memorize sample
     - :math:`\sqrt{2qI_A\,g_m/4C_G}`
   * - Photocurrent shot noise over the integration
     - :math:`\sqrt{\tfrac{6}{5}\,q(I_A + I_B)/T_W}`, :math:`T_W` = 36 us for 40 cycles
   * - Channel noise of M1 and J over the integration, taken as shot noise
     - :math:`\sqrt{\tfrac{6}{5}\,q(I_M + J)/T_W}`

The figures are at 1.8 V, 27 C on each process, where the tester decides.

.. list-table::
   :header-rows: 1

   * - Term, rms at 2 nA
     - tt
     - ss
     - ff
   * - Sampled noise on G (estimate from .noise)
     - 16.6 pA
     - 16.5 pA
     - 16.8 pA
   * - Photocurrent shot noise, memorize
     - 4.8 pA
     - 4.8 pA
     - 4.8 pA
   * - Photocurrent shot noise, integrate
     - 3.3 pA
     - 3.3 pA
     - 3.3 pA
   * - Channel noise of M1 and J, integrate (estimate)
     - 8.0 pA
     - 7.9 pA
     - 8.0 pA
   * - Total, one frame (estimate)
     - 19.3 pA
     - 19.2 pA
     - 19.5 pA

Trim decisions under noise (DR14)
---------------------------------

A tester's decision reads the mean of N frames, so each residual it compares carries the frame's
noise divided by :math:`\sqrt N`. We run the search 20000 times on the model's residuals at 1.8 V,
27 C with that noise (seed 1) and count the searches that end on another code than the noiseless
search. The procedure must make this rarer than 1%, and N is the smallest power of two that does.

.. list-table::
   :header-rows: 1

   * - Off the noiseless code
     - tt
     - ss
     - ff
   * - 1 frames
     - 23.77%
     - 23.98%
     - 35.41%
   * - 2 frames
     - 15.03%
     - 15.34%
     - 30.43%
   * - 4 frames
     - 6.79%
     - 7.05%
     - 23.66%
   * - 8 frames
     - 1.74%
     - 1.86%
     - 15.62%
   * - 16 frames
     - 0.19%
     - 0.20%
     - 7.30%
   * - 32 frames
     - 0.00%
     - 0.00%
     - 1.98%
   * - 64 frames
     - 0.00%
     - 0.00%
     - 0.23%
   * - Fewest frames under 1%
     - 16
     - 16
     - 64

The procedure averages 64 frames for each decision, which ff needs (0.23% off). At ff the two
final codes are nearer to equally far from zero (+24 and -14 pA on the model at 1.8 V, 27 C,
against +30 and -9 pA at tt), so the last choice there needs more frames. With one frame a search
ends off in a quarter to a third of the parts. A search that ends off is one step away, which
costs at most one step (28 to 49 pA on transistors) of residual.

Records
-------

``make records`` writes four tables from ``doc/records/model_parameters.json``, which
``python3 -m choral.model collect`` gathered from the bench's ``model_result.json`` at tt, ss and
ff (the runs named above). Each table's first line names its generator.

.. list-table::
   :header-rows: 1

   * - File
     - Holds
   * - ``doc/records/model_efficiency.csv``
     - residual, efficiency and each term at 0.5 to 10 nA at the transistors' code, per corner
   * - ``doc/records/model_integration.csv``
     - efficiency at 1 and 2 nA against INT_COUNT from 8 to 255 cycles
   * - ``doc/records/model_mismatch.csv``
     - the spread of trimmed codes over mismatch
   * - ``doc/records/model_noise.csv``
     - the noise terms and the off probability against N

The model's efficiency at the transistors' code stays within 0.80 points of the transistors'
figures in the datasheet's suppression and trim table (trim bench, shown in parentheses).

.. list-table::
   :header-rows: 1

   * - Efficiency, model (transistors)
     - tt
     - ss
     - ff
   * - 1 nA, 40 cycles
     - 98.74 (99.49)%
     - 99.64 (99.62)%
     - 97.76 (98.30)%
   * - 2 nA, 40 cycles
     - 99.53 (99.83)%
     - 99.99 (99.70)%
     - 98.99 (99.19)%
   * - 3 nA, 40 cycles
     - 99.74 (99.90)%
     - 99.91 (99.76)%
     - 99.34 (99.43)%
   * - 5 nA, 40 cycles
     - 99.89 (99.93)%
     - 99.86 (99.82)%
     - 99.59 (99.59)%
   * - 1 nA, 255 cycles
     - 99.19 (99.99)%
     - 99.87 (99.15)%
     - 99.66 (99.69)%

At 0.5 nA the model gives 96.9% (tt), 98.7% (ss) and 95.0% (ff), where the settling term grows
(memorize is slower at less current). At ff the droop of G (1.35 V/s with MLC, 3.1 V/s before)
makes the residual at 1 nA move from -22 pA over 40 cycles to -3 pA over 255.

For the spread of trimmed codes we take the mismatch row's sigma, 0.1595% of 2 nA (3.19 pA, 30
samples at tt), as an offset of the residual at every code, and search 10000 offsets (seed 1) on
the model at 1.8 V, 27 C. The code stays at 4 in 99.93% (tt), 99.96% (ss) and 94.63% (ff) of them,
and moves to 3 in the rest.

The plot's transistor points are read from ``build/signoff/choral/spec/values.csv`` (2 nA, from
the trim residual row) and the trim bench's ``trim_result.json`` beside it (1, 3 and 5 nA) where a
sign-off run has left them. The committed plot was drawn with the CI run named above in the tree.

.. image:: plots/model_efficiency.png

Planted fault
-------------

``tests/faults/trim_bit_label.patch`` labels the input of the bit-2 trim inverter in the phase
driver TRIM3 in place of TRIM2, so the four-unit segments follow bit 3. The model still measures a
fifteenth of the whole range as its unit and assumes binary weights. On a patched copy,
``signoff sim signoff/choral.toml model --corner tt`` gave code 7 on transistors (3 units) with a
residual of +29.1 pA, which the trim residual row accepts (1.5% against 2%), while the model at
code 7 gives -128.2 pA, so ``agreement_pa`` was 157.3 pA against 5.5 pA without the fault. The
fault reruns the model row at every corner, about 25 minutes of CPU at the three corners.

Limits of the model
-------------------

- Leakage at INT and X (the SUB and RST junctions, the photodiode's bench model) is not a term.
  It is in the transistor frames, so it shows up as disagreement.
- The trim weights are binary by assumption. A layout or driver whose weights differ shows up as
  disagreement, which is how the planted fault ``tests/faults/trim_bit_label.patch`` is caught.
- Mismatch enters the records only as an offset of the residual, with the sigma of the mismatch
  row at tt. Mismatch of the individual trim segments is not modelled.
