The adaptive delay loop, ludel_loop
===================================

The loop sets the delay t_d of its element to the time t_i between the rising
edges of P1 and P2. The delay element (``ludel_delay``) fires DP1 a time
t_d = kd Ca Vdd / I_in after each P1 edge, the discriminator (``ludel_disc``)
compares DP1 with P2, and the charge pump (``ludel_pump``) moves V_D on Cb by
m I_in for the length of each LEAD or LAG pulse. Cb sits between VD and VDD,
because V_D sets the source-gate voltage of the PMOS source. This note covers
the loop's equations, its sizing by LUDEL, the predicted figures and the check
of those predictions against a schematic-level run, its layout, one run of
the extracted loop and the lock bench on the extracted loop.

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
     - leading pulse, rising edge active; the rows are specified and measured
       with a square wave of period 2 t_i, high for t_i
   * - ``P2``
     - in
     - trailing pulse, rising edge active; the rows are specified and measured
       with a square wave of P1's period, half a period after P1, so P2 rises
       as P1 falls
   * - ``DP1``
     - out
     - P1's rising edge delayed by t_d
   * - ``VD``
     - out
     - delay control voltage on Cb, for monitoring and for a bench's trim
   * - ``IBIAS``
     - in
     - bias current (50 nA), sunk into the delay element's NMOS diode

The specification holds its rows at this P1 period of 2 t_i (LUDEL
architecture, Specification), and every loop bench drives P1 and P2 so. Cb
leaks between two P1 edges, so the lock error grows with the time between
them (Budgets).

The schematic ``xschem/ludel_loop.sch`` places the three cells and Cb. The delay
element's ``MISS`` drives the pump's ``PULLIN``, and ``RST``, ``ARM``,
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

- leakage, I_leak T / (m kd Ca Vdd) for a P1 period T, taken at the
  specification's T = 2 t_i, with I_leak the pump bench's off-state current
  into VD at 1.8 nA, taken at the predicted V_D;
- switching charge, the pump bench's largest intercept over m kd Ca Vdd;
- discriminator skew, the discriminator bench's largest extra width over t_i.

The leakage term grows in proportion to the P1 period. It is the largest term
at ff_85 and 1 ms, 1.36 % of the 1.76 % of Predictions at T = 2 t_i, and at
that corner and t_i a P1 period of 20 t_i fails row 1.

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
   * - static lock error (row 1), at a P1 period of 2 t_i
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

Layout
------

``layout/ludel_loop.tcl`` draws the loop through ``layout/cell.tcl``, whose
top-level part (``layout/top.tcl``) places the layouts of the three cells as
instances and follows the floorplan ``layout/ludel_loop.place.tcl``. Magic
draws it in about 2 s, with no DRC error in its full rules.

.. figure:: ludel_loop_layout.png
   :width: 100%

   The loop at commit 731242c, with the redrawn logic, drawn by
   ``layout/picture`` from ``build/gds/ludel_loop.gds``. The discriminator is
   at the bottom, the pump above it and the delay element at the top, with Ca
   and C1 in its upper row pair. The nine Cb units cover them, with the
   channel on the left and the guard ring around.

The floorplan is as follows.

- The discriminator, the pump and the delay element are stacked from the
  bottom up with their left edges aligned, 2 um apart. The pump lies next to
  the element, so VD and IQ4 run only between neighbours. The redrawn
  element's MIMs sit in its upper row pair, and with the pump at the bottom
  they straddled two rows and two columns of Cb slots, which took a fourth
  row of units (129.7 x 103.6 um). With the discriminator at the bottom they
  block two slots of the top row.
- Every signal port of a cell runs on its met2 track to the cell's left edge
  (Cell layout in row pairs, Ports at the left edge). Left of the cells each
  of the 11 nets between cells and ports has a met1 column at a pitch of
  0.6 um, and a met2 stub joins each port track to its column. VD is the
  outermost column, so no stub of another net ends beyond it.
- Each cell's VDD rail runs right in met1 to a met2 column right of the
  array. Each VSS rail runs right into the guard ring, which joins the cells'
  VSS.
- Cb is the sizing's ``cb {units 9 side 28.76}``, each unit from Magic's
  generator. The units stand in a grid of four columns, at a pitch of
  30.92 um across (the generator's unit is 30.62 um wide with its bottom
  plate contact) and 30.36 um up. A slot that comes within 1.4 um of a cell's
  MIM, met3 or met4 is skipped, and rows are added until the units fit. Ca and
  C1 of the delay element block two slots, so nine units take twelve slots
  in three rows.
- The bottom plates (met3) of neighbouring units are joined, and each row's
  rightmost unit reaches the VDD column through a met3 tongue and via2. The
  met3 covers the cells under the units, so VD's top plates see VDD and not
  the logic below.
- Each unit's top plate has exactly one met4 tab, up to a bus in the gap above
  its row. The buses meet on a met4 spine left of the array, which drops
  through via3, a met3 island and via2 to the VD column. The island keeps
  1.45 um from the nearest capm, past the 1.34 um of rule capm.11.
- A closed p-tap ring on VSS (0.5 um of tap, licon, li, mcon and 0.6 um of
  met1) lies 1 um outside every other shape. The loop has no n-well ring.
  The kit's latch-up rules LU.2 and LU.3 ask for a p-tap within 15 um of
  every n-diffusion and an n-tap within 15 um of every p-diffusion, which the
  tap rails along every row of the cells give, and Magic's full rules in
  signoff check both. The loop has no device tied to a pad.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - where
   * - ``VDD``
     - met2
     - foot of the VDD column, right of the array
   * - ``VSS``
     - met1
     - left side of the guard ring
   * - ``P1``, ``P2``, ``DP1``, ``VD``, ``IBIAS``
     - met1
     - foot of the net's column in the channel

Area by part, from the layout log and the sign-off run ``--only drawn`` on
the layout of commit 09171a4, with the redrawn logic (the area from the CI
run at that commit):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - part
     - size
     - area
   * - delay element, discriminator and pump (their bounding boxes)
     - 81.9 x 43.6, 54.6 x 15.3 and 101.3 x 19.6 um
     - 6,400 um2
   * - the stack of the three cells
     - 101.3 x 82.6 um
     - 8,367 um2
   * - Cb array (twelve slots of 28.7 um units)
     - 123.1 x 89.7 um
     - 11,046 um2
   * - guard ring
     - 0.6 um wide
     - 267 um2
   * - loop (row 6, figure ``ludel_loop.area_um2``)
     - 129.5 x 93.8 um
     - 12,180 um2

Before the redraw the cells took 7,831 um2, the stack 110.3 x 82.4 um, the
array of 28.76 um units 123.4 x 89.9 um and the loop 12,226 um2 (commit
92a7396). The sizing now draws Cb's units at 28.7 um, from the cells' new
figures, and the loop's box is still the array's.

Row 6 asks for at most 15,000 um2 and holds. Our goal of 10,000 um2 is not
met, and ``miss:loop_area_goal`` holds it. The sizing predicted 9,789 um2
before the redraw, the cells' area with a routing factor of 1.25, and now
predicts 8,003 um2, its estimate of the array (three by three at a pitch of
the side plus 0.84 um), which leaves out the generator's contact strip, the
bus gap and the two slots that Ca and C1 block. We drew nine floorplans, each
in about 2 s:

.. list-table::
   :header-rows: 1
   :widths: 40 15 25 20

   * - stack, bottom up
     - columns
     - slots
     - loop
   * - pump, element, discriminator
     - 4
     - 4 x 3
     - 129.7 x 94.0 um
   * - element, pump, discriminator
     - 4
     - 4 x 3
     - 129.7 x 94.0 um
   * - pump, element, discriminator
     - 3
     - 3 x 5
     - 120.6 x 124.3 um
   * - element, pump, discriminator
     - 3
     - 3 x 5
     - 120.6 x 124.3 um
   * - discriminator, pump, element
     - 3
     - 3 x 5
     - 120.6 x 119.7 um
   * - pump, element, discriminator
     - 5
     - 5 x 3
     - 160.7 x 94.0 um
   * - discriminator, pump, element (redrawn cells)
     - 3
     - 3 x 5
     - 111.6 x 118.8 um
   * - pump, element, discriminator (redrawn cells)
     - 3
     - 3 x 4
     - 111.6 x 124.3 um
   * - element, pump, discriminator (redrawn cells)
     - 3
     - 3 x 5
     - 111.6 x 124.3 um

Three columns of units span 92.5 um, less than the pump's 101.3 um (and,
before the redraw, the delay element's 110.3 um), and the delay element's own
MIM blocks slots in every order. The first six floorplans were drawn at
commit 92a7396, the last three with the first redrawn cells at commit 57c01b6. The
goal needs the pump folded into two row pairs as well, with Ca and C1 at the
element's edge, so that a three-by-three array (about 9,200 um2 with the
channel and the ring) covers all three cells.

Transitions a period
--------------------

``bin/ludel transitions RAW`` counts, in a P1 period of a loop run, the
transitions of every node of the loop: a node passes from below 0.4 VDD to
above 0.6 VDD, or back, and each such excursion counts once, so a node that
hovers about mid-rail inside that band counts nothing. The supplies, the
bench's P1 and P2 and the inner nodes of device models are left out. Each
node belongs to the cell whose instance it is in, and the nets between the
cells and the loop's ports count as the loop's. The run must have every node
saved, which ``bin/ludel loopsim ... -raw 1`` and ``bin/ludel benchrun ...
-raw 1`` give. Its tests are in ``tests/transitions.test``.

The counts below are of the last complete P1 period of ten-period runs at
tt_27 and t_i = 100 us, from V_D = 1.131 V (periods that end in LEAD) and
1.139 V (LAG), before the redraw of the logic (commit 137ae2c) and after
(commit 731242c). The count files are ``doc/transitions_base_*.txt`` and
``doc/transitions_redrawn_*.txt``, each naming its run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - view
     - before
     - redrawn, LEAD
     - redrawn, LAG
     - limit
   * - schematic: transitions (nodes)
     - 136 (68)
     - 74 (37)
     - 76 (38)
     - at most 80
   * - schematic: accepted timepoints of the period
     - 2,542
     - 2,300
     - 2,232
     -
   * - signoff's flat extraction: transitions (nodes)
     - 136 (68)
     - 74 (37)
     - 76 (38)
     - at most 80
   * - extraction: accepted timepoints of the period
     - 1,336
     - 1,285
     - 1,242
     -

By cell on the extraction, the element went from 40 to 36 or 40, the
discriminator from 84 to 26, and the pump (4 or 2) and the nets between the
cells (8) stayed. The timepoints of a period fell far less than the
transitions, by 4 % to 7 % on the extraction, because most of a period's
timepoints go to each event's cluster of short steps, where ngspice cuts its
step from the maximum to picoseconds and grows it back, whatever the number
of nodes that switch in it. A timepoint costs about half as much, though,
since the loop has 171 MOS devices in place of 261 (Bench cost and the
sign-off time, The redrawn logic).

Sign-off and faults
-------------------

``ludel_loop`` is in the cell list of ``signoff/ludel.toml``. In the sign-off
run ``--only drawn`` on the layout of commit 92a7396 it passed DRC (the kit's
KLayout deck and Magic's full rules), LVS and extraction. LVS reads the loop's
netlist with the cells' own netlists below it. Two faults of the
specification guard the layout:

- ``cb_top_open`` (``tests/faults/cb_top_open.patch``) leaves out the met4 tab
  of the last Cb unit. LVS then fails with four MIM groups in the layout
  against three in the schematic and one top plate on a net of its own.
- ``guard_ring_removed`` (``tests/faults/guard_ring_removed.patch``) leaves
  out every layer of the ring. Its command is our rule script,
  ``layout/check_guard_ring build/gds/ludel_loop.gds ludel_loop``, which then
  reports no closed p-tap, li or met1 ring and exits 1.

Before they went into the configuration, each patch was applied to a copy of
the project with its build, the loop was drawn again, and signoff's LVS (for
``cb_top_open``) or the rule script (for ``guard_ring_removed``) failed as
above. The faults check of the CI run at commit b76dc40 caught both.

The rule script reads the GDS and passes only when one p-tap polygon, one li
polygon and one met1 polygon each enclose the bounding box of every MOS
(diffusion under poly) and every MIM (capm), each of them with a hole, the met1
carrying the label VSS and no other, and no point of the ring more than
2.5 um from a licon or an mcon. On the loop it finds 272 devices (261 MOS and
11 MIM). ``make guardring`` runs it in the test command, and
``tests/guard_ring.test`` holds it against small GDS files that the tests
write: a closed ring, a met1 gap of 0.14 um, a device one grid step outside,
a ring labelled VDD or both VSS and VDD, a side without licon, and a missing,
foreign or garbled file.

Wiring of VD
------------

The extraction of the loop in the same sign-off run puts 776.8 fF of wiring
on VD:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - to
     - fF
   * - VDD
     - 707.8
   * - VSS
     - 30.9
   * - IQ4
     - 14.3
   * - the element's CN, TB and X, the pump's PG and SP
     - 15.9
   * - all other nets, each below 0.8
     - 8.0

Most of the share to VDD is not wiring. Magic's extraction rules in the kit
count the met4 over each unit's top plate as met4 over the met3 bottom plate,
at 84.03 aF/um2 and 70.52 aF/um of edge. Over nine plates of 28.36 um of met4
that is 608 fF of area and 72 fF of edge, 680 fF, and the buses over the met3
between rows add the rest. In silicon the capm top plate lies between the two
and shields them. The extracted loop therefore carries about 4.4 % more Cb
than it has, and its gamma reads about 4 % low. The kit's files are not ours
to change, so ``miss:pex_mim_overlap`` names it. The switching nets each couple
less than 0.8 fF to VD.

The extracted loop
------------------

One lock run of 10 periods at t_i = 100 us at tt_27 ran on signoff's flat
extraction of the whole loop (``bin/ludel loopsim probe_lay2 1e-4 10 1.13455
-view layout``), with the bench's 50 nA into IBIAS and the loop run setting.
It started from V_D for t_d = 1.1 t_i by the sizing's delay law, as the study
of the run settings does. Two runs from the same start give the schematic and
the extracted cells under the schematic's top and Cb. The three ran side by
side at commit 92a7396, one core each.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - run
     - s a period
     - timepoints a period
     - t_d, period 9
     - V_D, period 9
   * - extracted loop (``-view layout``)
     - 7.97
     - 4,756
     - 99.990 us
     - 1.13142 V
   * - extracted cells (``-view extracted``)
     - 7.11
     - 4,560
     - 99.949 us
     - 1.13165 V
   * - schematic
     - 4.63
     - 3,778
     - 99.873 us
     - 1.13530 V

The sizing predicts a lock V_D of 1.131 V at tt_27 and 100 us. The extracted
loop ends 0.4 mV from it and 0.010 % from t_i, and the schematic run, which
started 2.1 % short and approaches from below, is still 4.3 mV above it. The
extracted loop started 8.6 % long, and its error fell by 0.63, 0.61 and 0.60
in its first periods, where the predicted gamma of LAG is 0.356 (a factor of
0.644). A period of the extracted loop costs 7.97 s, 6.6 times the budget of
1.2 s, which ``miss:loop_run_cost`` holds. The same three runs at commit
b76dc40, before IQ4's track moved, cost 6.64, 6.19 and 4.01 s a period for
4,746, 4,504 and 3,778 timepoints. The schematic's deck was the same in both,
so the wall times of the two sessions differ by about 15 % on this machine,
and the timepoints are the firmer figure.

Lock
----

The lock bench (``bin/ludel bench lock``) is a command bench of signoff. It
runs signoff's flat extraction of ``ludel_loop`` with 50 nA into IBIAS from an
ideal source, which stands in for the PTAT bias until ``ludel_top`` is built.
It reads the corner, t_i and Monte Carlo sample from signoff's variables, and
includes signoff's header and netlist in each of its decks, so every run sees
the models, temperature and seed that signoff set. A lock point runs in four
steps.

1. **DC search.** With P1 and P2 low, V_D is swept from 0.40 V to 1.80 V in
   70 mV steps, 21 operating points, and the drain current of the element's
   replica of Q4 (the PMOS pair whose gate is VD and whose drain is iq4) is
   read at each. The replica's drain sits on the pump's mirror input, as it
   does in the loop.
2. **Starts.** Each start asks for the current kd Ca Vdd / t_d at
   t_d = 1.1 t_i and at 0.9 t_i, with kd from the delay-law bench at that
   corner (``design/cell_figures.tsv``) and Ca at that corner. Its V_D is read
   off ln I against V_D through the three sweep points nearest the target. A
   target that the sweep does not bracket fails the run. The predicted lock
   V_D is never used as a start.
3. **Runs.** Each start runs 10 periods after an autozero of 0.5 t_i, with V_D
   and the latches set by ``.ic``. When its first period does not lie at least
   8 % of t_i on its own side, the start is placed again once, V_D moving by
   ln(wanted t_d / measured t_d) over the slope of ln I at the start, and its
   10 periods are run again.
4. **Readings.** For each start the bench prints ``error_pct``, the mean of
   abs(t_d - t_i)/t_i over periods 8 and 9, and ``vd_error_mv``, the mean of
   V_D over those two periods less LUDEL's predicted lock V_D at that corner
   and t_i, in absolute value. At 10 us it also prints ``idd_ua``, the mean
   current out of the supply over the same two periods, the bench's 50 nA
   included.

From 10 ms up the bench runs the high start alone and prints no
``vd_error_mv``, since no row reads V_D there. A lost DP1 edge, a failed
measure or a search that does not bracket its target fails the run with a
message that names the corner, t_i, sample and start. Each start's log line
also gives its first period, whether it was placed again, its timepoints and
its time, and a last line gives the cost of the search and of the transients.

Under Monte Carlo the search and the two runs are three ngspice runs of the
same netlist under the sample's seed. Each prints ``delvto`` of the first
replica device, the threshold shift that carries its mismatch, so the log of
every sample shows that all three saw the same sample.

The tests in ``tests/loopbench.test`` hold the lock reading on settling
sequences from both sides and just past and inside 5 %, the search against
the delay law's hand figure at tt_27 (1.7582 nA at 110 us, and 8.07 mV
between the two starts on a sweep whose current falls e-fold in 40 mV), the
placing rule at 8 %
on both sides, the V_D comparison above and below the prediction, and a
stand-in ngspice for a whole bench, a start placed again, a lost DP1 edge and
a missing variable.

CI form
~~~~~~~

The table gives each lock point of the CI form from the ``.ci/run`` of commit
c857435 on a clean clone, pinned to two cores: the error of each start over
periods 8 and 9, the lock V_D of each start less the prediction, the
prediction, and at 10 us the supply current of each start. Signoff ran each
point once and judged rows 1 and 5 and ``acc_lock_vd`` on that one run.

.. list-table::
   :header-rows: 1
   :widths: 12 8 18 20 14 28

   * - corner
     - t_i
     - error, high / low (%)
     - V_D less prediction, high / low (mV)
     - predicted V_D (V)
     - supply current, high / low (uA)
   * - tt_27
     - 1 us
     - 0.89 / 1.82
     - +1.0 / -0.4
     - 0.9168
     - 
   * - tt_27
     - 10 us
     - 0.36 / 0.56
     - +0.3 / -0.1
     - 1.0363
     - 0.428 / 0.425
   * - tt_27
     - 1 ms
     - 0.61 / 0.77
     - +0.3 / +0.3
     - 1.2135
     - 
   * - ss_m40
     - 1 us
     - 0.67 / 1.30
     - -0.1 / -1.0
     - 0.7541
     - 
   * - ss_m40
     - 10 us
     - 0.35 / 0.66
     - +1.1 / +0.7
     - 0.8651
     - 0.390 / 0.388
   * - ss_m40
     - 1 ms
     - 0.32 / 0.37
     - +0.5 / +0.5
     - 1.0369
     - 
   * - ff_85
     - 1 us
     - 0.74 / 1.71
     - +1.0 / -0.3
     - 1.0513
     - 
   * - ff_85
     - 10 us
     - 0.43 / 0.48
     - -0.2 / -0.6
     - 1.1723
     - 0.487 / 0.483
   * - ff_85
     - 1 ms
     - 0.81 / 1.18
     - +0.9 / +0.7
     - 1.3683
     - 

Row 1 holds with 1.82 % at worst against 5 %, and ``acc_lock_vd`` with
1.1 mV at worst against 20 mV. Every start's first period lay 8 % or more on
its own side but one: at ff_85 and 1 ms the high start read 7.27 % and was
placed again, 1.0 mV higher, after which it read 9.84 %.

The starts below t_i settle more slowly than those above it, and 1 us more
slowly than 10 us and 1 ms. At tt_27 and 1 us the error shrinks by about
0.76 a period from above and 0.81 from below, so 10 periods leave 0.8 % to
1.8 % of a 10 % start. The lock reading keeps that remainder, so it can only
overstate the error. At 1 ms both starts settle towards the same t_d, about
0.65 % short at tt_27 and about 1 % short at ff_85, where the sizing predicts
a static error of 1.33 % and 1.76 % from leakage and switching charge. The
prediction is the larger, as its leakage term counts ngspice's gmin at the
full junction voltage.

.. figure:: ludel_loop_lock.svg

   Error of each period of both starts at tt_27, 1 us and 1 ms, from the same
   CI run, drawn by ``bin/ludel lockpicture``.

Under mismatch the CI form runs 5 samples at tt_27 and 1 us. The search and
both runs of each sample printed the same ``delvto`` of the first replica
device (sample 1: 2.916 mV in all three), so each sample's three ngspice runs
saw one sample.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - sample
     - delvto of x149 (mV)
     - error, high / low (%)
     - V_D less prediction, high / low (mV)
     - placed again
   * - 1
     - 2.916
     - 1.17 / 1.45
     - +1.4 / +0.0
     - no
   * - 2
     - 0.885
     - 1.05 / 1.43
     - -1.0 / -2.3
     - no
   * - 3
     - 2.934
     - 0.95 / 1.82
     - +1.4 / -0.1
     - no
   * - 4
     - -0.512
     - 1.14 / 2.45
     - +0.6 / -1.4
     - high start
   * - 5
     - 1.059
     - 0.85 / 1.89
     - +0.9 / -0.6
     - no

Row 1 under mismatch holds with 2.45 % at worst.

The supply current at 10 us is 0.39 uA to 0.49 uA with the bench's 50 nA,
against 1.0 uA for row 5. The sizing predicts the loop without the PTAT at
0.394 uA at tt_27, 0.322 uA at ss_m40 and 0.488 uA at ff_85 (its total less
the PTAT's share), against measured means of 0.426 uA, 0.389 uA and 0.485 uA,
so the prediction is 8 % and 17 % low at the first two and 0.7 % high at
ff_85, where row 5's margin is least. Row 5 is
signed for the loop and its bias, and the bias here is an ideal source, so
its PTAT share is still to be measured on ``ludel_top`` (the pending row
``unbuilt:cell:ludel_top``). Signoff drops a pending row that no longer
fails, so row 5 is off the list of specification rows.

The stretch range did not lock. At 10 ms the high start read -10.07 % in its
first period, 8.99 ms where the law asked for 11 ms, and placed 6.7 mV higher
by the replica's slope it took 49.7 ms, a slope of ln t_d against V_D about
eight times the replica's, so the element's ramp there no longer follows the
replica's current. At 100 ms the start read -66.95 %, and placed again it
lost DP1 in period 4. Both runs fail with their messages, and signoff notes
the stretch row as not measured.

Release form
~~~~~~~~~~~~

The release form (``make release``) ran on a clean clone of commit c857435 on
six cores (``taskset -c 2-7``) beside the CI run, in 5,024 s. Its lock bench
ran every corner at four t_i, the stretch range at every corner and 30
samples at four t_i, 210 runs. The table gives each corner and t_i as the CI
form's does.

.. list-table::
   :header-rows: 1
   :widths: 12 8 18 20 14 28

   * - corner
     - t_i
     - error, high / low (%)
     - V_D less prediction, high / low (mV)
     - predicted V_D (V)
     - supply current, high / low (uA)
   * - tt_27
     - 1 us
     - 0.89 / 1.82
     - +1.0 / -0.4
     - 0.9168
     - 
   * - tt_27
     - 10 us
     - 0.36 / 0.56
     - +0.3 / -0.1
     - 1.0363
     - 0.428 / 0.425
   * - tt_27
     - 100 us
     - 0.06 / 0.24
     - +0.4 / +0.3
     - 1.1310
     - 
   * - tt_27
     - 1 ms
     - 0.61 / 0.77
     - +0.3 / +0.3
     - 1.2135
     - 
   * - tt_m40
     - 1 us
     - 0.58 / 1.33
     - +1.1 / +0.2
     - 0.7726
     - 
   * - tt_m40
     - 10 us
     - 0.32 / 0.64
     - +1.1 / +0.7
     - 0.8838
     - 0.384 / 0.382
   * - tt_m40
     - 100 us
     - 0.03 / 0.21
     - +0.6 / +0.5
     - 0.9790
     - 
   * - tt_m40
     - 1 ms
     - 0.38 / 0.44
     - +0.6 / +0.6
     - 1.0527
     - 
   * - tt_85
     - 1 us
     - 0.93 / 1.88
     - +1.2 / -0.4
     - 1.0314
     - 
   * - tt_85
     - 10 us
     - 0.46 / 0.54
     - -0.0 / -0.4
     - 1.1541
     - 0.473 / 0.470
   * - tt_85
     - 100 us
     - 0.17 / 0.34
     - +0.3 / +0.2
     - 1.2564
     - 
   * - tt_85
     - 1 ms
     - 0.67 / 1.09
     - +1.1 / +1.0
     - 1.3511
     - 
   * - ss_27
     - 1 us
     - 1.06 / 1.78
     - +0.6 / -0.9
     - 0.8966
     - 
   * - ss_27
     - 10 us
     - 0.37 / 0.63
     - +0.7 / +0.3
     - 1.0178
     - 0.429 / 0.426
   * - ss_27
     - 100 us
     - 0.08 / 0.25
     - +0.5 / +0.4
     - 1.1141
     - 
   * - ss_27
     - 1 ms
     - 0.51 / 0.68
     - +0.4 / +0.3
     - 1.1971
     - 
   * - ss_m40
     - 1 us
     - 0.67 / 1.30
     - -0.1 / -1.0
     - 0.7541
     - 
   * - ss_m40
     - 10 us
     - 0.35 / 0.66
     - +1.1 / +0.7
     - 0.8651
     - 0.390 / 0.388
   * - ss_m40
     - 100 us
     - 0.05 / 0.23
     - +0.5 / +0.5
     - 0.9620
     - 
   * - ss_m40
     - 1 ms
     - 0.32 / 0.37
     - +0.5 / +0.5
     - 1.0369
     - 
   * - ss_85
     - 1 us
     - 1.19 / 1.91
     - +1.1 / -0.7
     - 1.0112
     - 
   * - ss_85
     - 10 us
     - 0.46 / 0.62
     - +0.4 / -0.0
     - 1.1356
     - 0.468 / 0.465
   * - ss_85
     - 100 us
     - 0.17 / 0.37
     - +0.7 / +0.5
     - 1.2388
     - 
   * - ss_85
     - 1 ms
     - 0.56 / 1.01
     - +1.2 / +1.1
     - 1.3339
     - 
   * - ff_27
     - 1 us
     - 0.84 / 1.64
     - +1.2 / -0.1
     - 0.9370
     - 
   * - ff_27
     - 10 us
     - 0.32 / 0.50
     - +0.1 / -0.2
     - 1.0545
     - 0.434 / 0.431
   * - ff_27
     - 100 us
     - 0.04 / 0.25
     - +0.3 / +0.2
     - 1.1479
     - 
   * - ff_27
     - 1 ms
     - 0.72 / 0.86
     - +0.2 / +0.1
     - 1.2301
     - 
   * - ff_m40
     - 1 us
     - 0.52 / 1.33
     - +1.3 / +0.4
     - 0.7923
     - 
   * - ff_m40
     - 10 us
     - 0.27 / 0.65
     - +1.1 / +0.7
     - 0.9024
     - 0.380 / 0.378
   * - ff_m40
     - 100 us
     - 0.03 / 0.21
     - +0.6 / +0.6
     - 0.9959
     - 
   * - ff_m40
     - 1 ms
     - 0.45 / 0.51
     - +0.6 / +0.6
     - 1.0686
     - 
   * - ff_85
     - 1 us
     - 0.74 / 1.71
     - +1.0 / -0.3
     - 1.0513
     - 
   * - ff_85
     - 10 us
     - 0.43 / 0.48
     - -0.2 / -0.6
     - 1.1723
     - 0.487 / 0.483
   * - ff_85
     - 100 us
     - 0.11 / 0.33
     - +0.2 / +0.0
     - 1.2739
     - 
   * - ff_85
     - 1 ms
     - 0.81 / 1.18
     - +0.9 / +0.7
     - 1.3683
     - 
   * - sf_27
     - 1 us
     - 0.98 / 1.76
     - +0.9 / -0.6
     - 0.8732
     - 
   * - sf_27
     - 10 us
     - 0.37 / 0.64
     - +0.6 / +0.2
     - 0.9932
     - 0.424 / 0.422
   * - sf_27
     - 100 us
     - 0.06 / 0.26
     - +0.5 / +0.4
     - 1.0884
     - 
   * - sf_27
     - 1 ms
     - 0.54 / 0.71
     - +0.4 / +0.4
     - 1.1711
     - 
   * - sf_m40
     - 1 us
     - 0.59 / 1.35
     - +0.8 / -0.1
     - 0.7290
     - 
   * - sf_m40
     - 10 us
     - 0.27 / 0.69
     - +1.0 / +0.7
     - 0.8402
     - 0.381 / 0.379
   * - sf_m40
     - 100 us
     - 0.04 / 0.21
     - +0.6 / +0.5
     - 0.9358
     - 
   * - sf_m40
     - 1 ms
     - 0.31 / 0.38
     - +0.6 / +0.5
     - 1.0100
     - 
   * - sf_85
     - 1 us
     - 0.92 / 1.98
     - +1.1 / -0.6
     - 0.9883
     - 
   * - sf_85
     - 10 us
     - 0.46 / 0.59
     - +0.4 / -0.1
     - 1.1112
     - 0.472 / 0.469
   * - sf_85
     - 100 us
     - 0.16 / 0.38
     - +0.6 / +0.3
     - 1.2138
     - 
   * - sf_85
     - 1 ms
     - 0.62 / 1.02
     - +1.3 / +1.2
     - 1.3081
     - 
   * - fs_27
     - 1 us
     - 0.93 / 1.70
     - +0.9 / -0.4
     - 0.9598
     - 
   * - fs_27
     - 10 us
     - 0.37 / 0.50
     - +0.2 / -0.2
     - 1.0789
     - 0.430 / 0.428
   * - fs_27
     - 100 us
     - 0.04 / 0.24
     - +0.3 / +0.2
     - 1.1735
     - 
   * - fs_27
     - 1 ms
     - 0.67 / 0.81
     - +0.2 / +0.2
     - 1.2559
     - 
   * - fs_m40
     - 1 us
     - 0.60 / 1.28
     - +0.7 / -0.2
     - 0.8167
     - 
   * - fs_m40
     - 10 us
     - 0.37 / 0.70
     - +1.0 / +0.6
     - 0.9267
     - 0.388 / 0.385
   * - fs_m40
     - 100 us
     - 0.03 / 0.21
     - +0.6 / +0.5
     - 1.0215
     - 
   * - fs_m40
     - 1 ms
     - 0.45 / 0.50
     - +0.4 / +0.4
     - 1.0954
     - 
   * - fs_85
     - 1 us
     - 0.99 / 1.74
     - +1.1 / -0.4
     - 1.0740
     - 
   * - fs_85
     - 10 us
     - 0.44 / 0.51
     - -0.0 / -0.4
     - 1.1965
     - 0.475 / 0.472
   * - fs_85
     - 100 us
     - 0.11 / 0.36
     - +0.4 / +0.2
     - 1.2987
     - 
   * - fs_85
     - 1 ms
     - 0.74 / 1.14
     - +1.0 / +0.9
     - 1.3936
     - 

Row 1 holds at every corner and t_i, with 1.98 % at worst (sf_85, 1 us),
and ``acc_lock_vd`` with 1.3 mV at worst. Row 5 reads 0.378 uA to 0.487 uA.
Of the 120 sample runs, 115 meet row 1, the worst at 3.25 % (sample 21 at
1 us), and ``acc_lock_vd`` holds with 3.65 mV at worst. Five runs gave no
figure, so row 1 under mismatch is not met in the release form:

- Sample 6 fails at all four t_i. A reset follows every P1 edge within about
  10 ns, because the discriminator's QC latch sets as P1 rises although DP1
  is low, so the element never fires. The same deck at the reference setting
  (t_i/3000, chgtol 1e-16) does the same at 1 us, so this is a race of the
  logic under mismatch, not of the numerics.
- Sample 16 at 1 ms fires its first DP1 5.03 ms after the P1 edge from V_D
  for 1.1 t_i, and at the reference setting not by 6.5 ms.

The pending row ``ludel-release:spec:row1_lock_error_mc`` holds both, and the
logic's redraw, the next step, takes both samples as its cases. The stretch
range gave a figure in 8 of its 30 runs, each after the start was placed
again and each past 5 % (8.4 % at fs_85 and 10 ms, 44 % to 72 % at 100 ms);
the other 22 lost a period, as its pending row records.
