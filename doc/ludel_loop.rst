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

The LEAD error then shrinks as D[n] = (1 - gamma)^n D[0], which is the paper's
law. On the LAG side the paper's law is D[n] = D[0] / (1 + gamma)^n, but our
element keeps integrating while LAG lowers V_D, so the pulse of a period that
starts with the error D and the delay t_d = t_i + D lasts

   tau = (t_d / gamma) (1 - exp(-gamma D / t_d)),

and the next error is D - gamma tau, about (1 - gamma) of the last. LUDEL
implements all three laws (``ludel/loop.tcl``) and predicts the LAG side with
the element's law. V_D after n periods follows from the delays of each law. The
paper's equation 12 is the LEAD case; its printed LAG counterpart turns the
signs over and agrees with its own law only to first order, so LUDEL takes both
cases from the delays.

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
ratio of UT over the corners. A target of 0.30 at tt_27 left 0.183 at ss_85
and 1 us, below 0.2. The spec's target is 0.36, which places the span of
gamma in the middle of the window (RUN-SIZING-WINDOW).

Budgets
-------

The sizing computes at every corner and at every t_i of the spec the static
lock error from three terms:

- leakage, 2 I_leak t_i / (m kd Ca Vdd), with I_leak the pump bench's
  off-state current into VD at 1.8 nA, taken at the predicted V_D;
- switching charge, the pump bench's largest intercept over m kd Ca Vdd;
- discriminator skew, the discriminator bench's largest extra width over t_i.

The supply current at 10 us is the sum of these terms:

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
   * - cells
     - SUPPLY-TERMS

Until the PTAT is sized, IBIAS at a corner is 50 nA scaled from tt_27 by the
absolute temperature and by the kit's ``res_xhigh_po`` at the corner's
temperature and resistance setting, which gives 30 nA at ss_m40 and 76 nA at
ff_85. The area is the larger of the Cb array and the three cells with a
quarter for routing.

Predictions
-----------

PREDICTIONS

Check of the predictions
------------------------

CHECK
