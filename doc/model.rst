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

PARAMETERS_TABLE

Agreement with transistors
--------------------------

The bench then runs the trim search on transistors exactly as the trim bench does (short column,
1.8 V, 27 C on the corner's process), takes the transistors' residual at 2 nA at that code at the
corner's own supply and temperature (scaled by a 2 nA beam after a dark memorize), and compares the
model's residual at the same code with it. The model's own code comes from its search on the
parameters at 1.8 V, 27 C, for which the bench runs the block decks a second time at ss and ff.

AGREEMENT_TABLE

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

NOISE_TABLE

Trim decisions under noise (DR14)
---------------------------------

A tester's decision reads the mean of N frames, so each residual it compares carries the frame's
noise divided by :math:`\sqrt N`. We run the search 20000 times on the model's residuals at 1.8 V,
27 C with that noise (seed 1) and count the searches that end on another code than the noiseless
search. The procedure must make this rarer than 1%, and N is the smallest power of two that does.

DR14_TABLE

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

RECORDS_NOTES

.. image:: plots/model_efficiency.png

Limits of the model
-------------------

- Leakage at INT and X (the SUB and RST junctions, the photodiode's bench model) is not a term.
  It is in the transistor frames, so it shows up as disagreement.
- The trim weights are binary by assumption. A layout or driver whose weights differ shows up as
  disagreement, which is how the planted fault ``tests/faults/trim_bit_label.patch`` is caught.
- Mismatch enters the records only as an offset of the residual, with the sigma of the mismatch
  row at tt. Mismatch of the individual trim segments is not modelled.
