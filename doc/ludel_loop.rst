The adaptive delay loop, ludel_loop
===================================

The loop sets the delay t_d of its element to the time t_i between the rising
edges of P1 and P2. The delay element (``ludel_delay``) fires DP1 a time
t_d = kd Ca Vdd / I_in after each P1 edge, the discriminator (``ludel_disc``)
compares DP1 with P2, and the charge pump (``ludel_pump``) moves V_D on Cb by
m I_in for the length of each LEAD or LAG pulse. Cb sits between VD and VDD,
because V_D sets the source-gate voltage of the PMOS source. This note covers
the loop's equations, its sizing by LUDEL, the predicted figures and the check
of those predictions against a schematic-level run. The loop's layout comes
next and is not drawn yet.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 8 80

   * - port
     - dir
     - description
   * - ``VDD``, ``VSS``
     - supply
     - 1.8 V and ground
   * - ``P1``
     - in
     - leading pulse, rising edge active
   * - ``P2``
     - in
     - trailing pulse, rising edge active
   * - ``DP1``
     - out
     - P1's rising edge delayed by t_d
   * - ``VD``
     - out
     - delay control voltage on Cb, for monitoring and for a bench's trim
   * - ``IBIAS``
     - in
     - bias current (50 nA), sunk into the delay element's NMOS diode

The schematic ``xschem/ludel_loop.sch`` places the three cells and Cb. The
discriminator's ``MISS`` drives the pump's ``PULLIN``, and ``RST``, ``ARM``,
``DP1``, ``IQ4``, ``LEAD`` and ``LAG`` run between the cells. Cb is one
instance array of ``cap_mim_m3_1`` units, each with its top plate on VD and
its bottom plate (met3) on VDD. ``bin/ludel schematic ludel_loop`` writes the
unit side and the number of units from the sizing.

Equations
---------

A LEAD pulse of length D sources m I on Cb while the PMOS current
I = I0 exp(kappa (VDD - V_D) / UT) falls with the rising V_D. Integrated over
the pulse, 1/I grows by D kappa m / (UT Cb), so the delay kd Ca Vdd / I grows
by gamma D with

   gamma = m kd Ca Vdd kappa / (Cb UT).

The LEAD error then shrinks as D[n] = (1 - gamma)^n D[0], the law of Liu and
Mead (Continuous-Time Adaptive Delay System, section III-A). On the LAG side
the paper's law is D[n] = D[0] / (1 + gamma)^n, but our
element keeps integrating while LAG lowers V_D, so the pulse of a period that
starts with the error D and the delay t_d = t_i + D lasts

   tau = (t_d / gamma) (1 - exp(-gamma D / t_d)),

and the next error is D - gamma tau, about (1 - gamma) of the last. LUDEL
implements all three laws (``ludel/loop.tcl``) and predicts the LAG side with
the element's law. V_D after n periods follows from the delays of each law. The
paper's V_D trajectory (section III-B) is the LEAD case; its printed LAG
counterpart turns the signs over and agrees with its own law only to first
order, so LUDEL takes both cases from the delays.

kappa/UT is the gain of the source in weak inversion. The extracted Id(Vsg)
table of the source shows its slope falling well before the current leaves the
usual weak-inversion range: at tt_27 it is 28.7 /V at 100 pA, 25.9 /V at 1 nA
and 17.5 /V at 100 nA for one unit (W = 8 um, L = 1 um). LUDEL therefore takes
the local gain at each operating current as kappa/UT times the table's slope
over its slope at the low end, read over 0.4 decade each side because the
table's 2 mV grid makes the slope of neighbouring points jump by 3 %. gamma at
a delay uses that gain, kd of the delay-law bench at that delay (straight in
log t between its points at 1 us, 100 us and 1 ms) and the pump bench's slope
of each direction, so each direction has its own gamma. V_D in lock is
VDD - Vsg of one source unit at I_in / 2, from the table, and below the table's
first point (100 pA) from the exponential of kappa and UT.

Sizing
------

``bin/ludel size ludel_loop`` reads ``specs/ludel_loop.tcl``, the extraction,
the specs of the three cells and ``design/cell_figures.tsv``, and writes
``design/ludel_loop.sizing``. Ca (100 fF) is the delay element's MIM and m = 1
is the pump's Q5:Q6 ratio, so the sizing chooses Cb, as repeated MIM units of
at most 30 um a side, for the LEAD gamma of the spec at tt_27, taken at the
geometric middle of the up step (97 us to 126.1 us).

The sizing refuses a result in which any gamma, at any corner, at any t_i of
the spec or at the step, in either direction, is 0.5 or more or below 0.2.
The lock bench's reading of 10 periods needs 0.2. It also prints the floor
that the down step sets: its start error is 29.1/67.9 = 42.9 % of the new t_i,
and the error of the 40th period after the step, after 39 corrections under
the paper's LAG law, is below 2 % only for gamma above 0.082. The up step's
23.1 % needs 0.061.

The gain falls at the short end of the range, so gamma spans more than the
ratio of UT over the corners. With the cell figures of the element with its
fixed tail, a target of 0.30 at tt_27 left 0.183 at ss_85 and 1 us, below
0.2. The spec's target is 0.36, which places the span of gamma in the middle
of the window. With the
cell figures of the sign-off run at commit 5a36a7a the sizing draws Cb as
9 units of 28.82 um (15.35 pF), and gamma spans 0.213 (ss_85, 1 us, LEAD) to
0.446 (fs_m40, 1 ms, LAG).

Budgets
-------

The sizing computes at every corner and at every t_i of the spec the static
lock error from three terms:

- leakage, 2 I_leak t_i / (m kd Ca Vdd), with I_leak the pump bench's
  off-state current into VD at 1.8 nA, taken at the predicted V_D;
- switching charge, the pump bench's largest intercept over m kd Ca Vdd;
- discriminator skew, the discriminator bench's largest extra width over t_i.

The supply current at 10 us is the sum of the terms below. The sizing also
writes, for the record, the static parts of the element and the pump (the
first-stage tail, 4 I_in plus half of IBIAS, the source and Q4, the pump's
feed at 2 I_in) and an estimate of the switching from the gate area of every
device whose gate moves, with as much again for the wiring.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - term
     - how it is taken
   * - bias
     - IBIAS, which the PTAT bias sources from VDD
   * - PTAT core
     - two branches at the bias current and a start-up of 5 nA, until the PTAT
       is sized
   * - the three cells
     - the currents that the supply bench measures on the extracted cells at
       the corner, with 50 nA into IBIAS (Supply current of the loop's cells
       at 10 us)

Until the PTAT is sized, IBIAS at a corner is 50 nA scaled from tt_27 by the
absolute temperature and by the kit's ``res_xhigh_po`` at the corner's
temperature and resistance setting, which gives 30 nA at ss_m40 and 76 nA at
ff_85. The area is the larger of the Cb array and the three cells with a
quarter for routing.

Predictions
-----------

``bin/ludel figures ludel_loop`` prints every figure at every corner with the
limit of its row. The table gives their range over the corners, from the
sizing made with the cell figures of the sign-off run at commit df8c3c9, whose
cells follow the logic rules (the redrawn discriminator, and every logic PMOS
at L = 0.25 um).

.. list-table::
   :header-rows: 1
   :widths: 36 18 46

   * - figure
     - limit
     - prediction over the 15 corners
   * - gamma of the LEAD step (row 2b)
     - 0.5 max
     - 0.321 (sf_85) to 0.406 (ff_m40)
   * - gamma of the LAG step
     - 0.5 max
     - 0.317 (ss_85) to 0.395 (fs_m40)
   * - V_D in lock, 1 us to 1 ms
     -
     - 0.729 V (sf_m40, 1 us) to 1.394 V (fs_85, 1 ms)
   * - static lock error (row 1)
     - 5 % max
     - 1.76 % at most (ff_85, 1 ms), of which leakage 1.36 %
   * - error in the 40th period after either step (row 3)
     - 2 % max
     - 0.52 % at most (ff_85), all of it static: the step's own error
       is gone by then
   * - supply current at 10 us (row 5)
     - 1.0 uA max
     - 0.388 uA (ss_m40) to 0.646 uA (ff_85), which leaves the 30 % margin
       at every corner
   * - delay jitter from shot noise and Cb (row 4)
     - 0.5 % max
     - 0.128 % at most, without flicker noise, which waits on the noise
       budget
   * - area (row 6)
     - 15,000 um2
     - 9,629 um2, the three cells with a quarter for routing; the Cb array
       alone is 8,035 um2

With the cells of commit 5a36a7a the supply prediction was 0.547 uA to
1.447 uA, over the limit at ff_85 and fs_85, and the area 16,720 um2. The
discriminator's leakage and long reset and the element's leakage made most of
the difference (the note on the supply current of the loop's cells, The parts
of the ff_85 current), and the folded discriminator the area.

Check of the predictions
------------------------

``bin/ludel check ludel_loop`` runs the loop's schematic at tt_27, with the
cells at schematic level, the tt models and 50 nA into IBIAS, and holds the
predictions against it. ``make test`` runs it before the sign-off.

- A step of t_i from 97 us to 126.1 us (LEAD) and one to 67.9 us (LAG). Each
  starts at the predicted V_D for 97 us, settles two periods and runs 40
  periods after the step.
- A lock at 100 us, started at the predicted V_D for 110 us, for 10 periods.

The check fails unless the gamma fitted to the first 10 periods after each
step lies within 10 % of the prediction of its direction, t_d of each of those
periods within 10 % of the predicted t_d, and the lock V_D (the mean of the
last two periods) within 20 mV of the prediction. The LEAD fit is the least
squares of D[n+1] = (1 - gamma) D[n]. The LAG fit finds, for each trial
gamma, the start error of every period from its measured pulse under the
element's law, and takes the gamma for which D[n+1] = D[n] - gamma tau[n]
fits best.

The extracted element's kd is about 10 % larger than its schematic's, because
the wiring couples X into V_I. The check therefore runs the delay-law deck on
the element's schematic at tt_27 first, and its predictions take that kd in
place of the extracted one. Everything else is the sizing's own: Cb as drawn,
the pump's slopes and the table.

.. list-table:: Check at commit 5a36a7a with the cell figures of its sign-off run
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - predicted
     - simulated
     - band
   * - kd of the element, 1 us, 100 us, 1 ms
     - 1.100, 1.080, 1.065 extracted
     - 0.969, 0.973, 0.963 schematic
     -
   * - gamma, LEAD
     - 0.3282
     - 0.3275
     - 10 %
   * - gamma, LAG
     - 0.3203
     - 0.3195
     - 10 %
   * - t_d, worst of the first 10 periods after the up step
     - 97.00 us
     - 96.25 us (period 0)
     - 10 %
   * - t_d, worst of the first 10 periods after the down step
     - 95.65 us
     - 94.90 us (period 0)
     - 10 %
   * - V_D in lock at 100 us
     - 1.1347 V
     - 1.1354 V
     - 20 mV

The sizing's own gamma at tt_27, with the extracted kd, is 0.3599 for LEAD
and 0.3555 for LAG. The worst t_d of each step is its first period, which
carries the start error left after two periods of settling.

The fault ``ut_for_ut_over_kappa`` (``tests/faults/``) makes LUDEL take UT
where UT/kappa belongs. In a run of the patched copy at commit 4af478b, its
sizing drew Cb as 12 units of 29.18 um (20.98 pF) and still printed gamma
0.36 at tt_27, and its check read gamma 0.239 for LEAD and 0.236 for LAG
against a predicted 0.328 and 0.320, a ratio of about kappa, and failed with
"the prediction check failed". t_d of the first 10 periods stays inside its band under the fault,
so gamma is what catches it.

Numerics
--------

Every loop run uses backward Euler (``method=gear maxord=1``) at a maximum
step of t_i/500, reltol 1e-4, ngspice's default chgtol of 1e-14 C, the KLU
solver and device bypass. The setting was chosen against a reference run at
t_i/3000 and chgtol 1e-16 C (Bench cost and the sign-off time, The setting of
the loop runs), and it costs about half of the t_i/1000 that the check used
before.

Two kinds of lost period were seen. Under the trapezoidal rule and gear of
order 2, an edge of the element or the discriminator falls inside one step and
resolves the wrong way. Under backward Euler at large steps, a latch whose
inputs hold still flips. At t_i = 1 ms and a maximum step of t_i/100 (10 us),
the element's master latch (M and MB) flipped 0.98 ms into a period with RST
and P1BD both low, while V_I was still ramping. The element was reset without
firing, and DP1 came two periods late. On the first logic a latch of the
discriminator (Q2) flipped in the same way 1.6 us after P2 at t_i/200. Its
nodes hold about 2 fF, so their charge lies below chgtol and the step control
does not see the flip. A maximum step of t_i/500 ran every period of the study
right.

A run whose deck and netlists equal those of an earlier run in the same
build, the project's folder aside, takes that run's result, so the fault's
clean copy does not simulate again. The runs go in stages of as many as there
are cores, the steps first, and the check stops at the first stage that
fails, since its verdict is then decided. A run stops at a count of accepted
timepoints (ngspice's ``stop after``), one for each maximum step of the run
and 50,000 for each period and for the autozero, and a run that reaches the
count before its end fails.