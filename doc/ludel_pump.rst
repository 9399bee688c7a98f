The charge pump, ludel_pump
===========================

The pump turns each LEAD or LAG pulse of the discriminator into a charge on
V_D. Q4 in the delay element is a copy of the element's current source, so
its current I_Q4 = I_in enters the pump at ``IQ4``. The pump mirrors it to a
sink (LAG lowers V_D, so the delay shortens) and, through a PMOS mirror, to a
source (LEAD raises V_D). The Q5:Q6 ratio m scales both, so a pulse of width
w moves m I_Q4 w and the charge per period follows the error in t_d.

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
   * - ``IQ4``
     - in
     - current from Q4 of the delay element, into the Q5 diode stack
   * - ``VD``
     - in/out
     - the loop's control voltage on Cb; one NMOS drain and one PMOS drain
       touch it
   * - ``LEAD``
     - in
     - active high; sources m I_Q4 into VD
   * - ``LAG``
     - in
     - active high; sinks m I_Q4 from VD
   * - ``PULLIN``
     - in
     - active high, from the discriminator's ``MISS``; adds a fifth of
       IBIAS (10 nA) to the Q5 diode, so the sink carries it too
   * - ``IBIAS``
     - in
     - bias node of the delay element's NMOS diode (50 nA); gates only

Design
------

Every branch of the NMOS mirror is a stack of two units (W = 1.2 um,
L = 4.8 um): the Q5 diode, the Q6 sink and two Q7 stacks that feed the PMOS
mirror at twice the current. The stacks share one common-centroid row with a
unit at each end. Stacking gives the sink a low output conductance without a
bias: a single sink device of L = 8 um to 16 um showed a LAG slope of 1.13 to
1.16 at 1.8 nA and V_D = 1.4 V on the schematic, and the stack shows 1.00 to
1.08 extracted. The PMOS mirror is P8, two units of
W = 4 um, L = 4 um, as a diode at 2 I_Q4, with the single unit P9 between
them as the source.

The switches sit at the sources of the two output devices. On LAG, SN (the
source of the Q6 stack) goes to VSS, and otherwise to VDD. On LEAD, SP (the
source of P9) goes to VDD, and otherwise to VSS. An off branch is thus held
reverse-biased, and no switch current can reach VD. Exactly one NMOS drain
(Q6D) and one PMOS drain (P9) touch VD. The widths of these drains are set so
that the junction leakage of the NMOS side, the drain and the node inside
the Q6 stack, is balanced at 85 C by that of P9.

A source switch swings the source of its output device by 1.8 V, and the
output device's channel forms and vanishes with it. Its gate charge kicks the
mirror gate, IQ4 or PG, which recovers only slowly through the diode. At
180 nA this cost 4 fC on LAG and 3.4 fC on LEAD, twice the 1.8 fC limit. The
end units of the two mirror rows take that charge back. DUN1 has its channel
on LAG and DUN2 one end of it, and DUP1 and DUP2 each have one end of their
channel on LEADB. Their channels form when those of Q6 and P9 vanish and the
other way round. The switching nets are routed on the outer tracks of the
channel, away from IQ4 and PG (``track_order`` in the placement file).

The pull-in current is a copy of IBIAS through five units of the element's
tail device in series, switched at its foot by PULLIN, and mirrored by a
PMOS pair into the Q5 diode. While PULLIN is low the PMOS diode's gate is
held at VDD, so nothing leaks into IQ4.

Sizes
-----

The sizes come from ``specs/ludel_pump.tcl`` through ``bin/ludel schematic``,
which also checks that the schematic draws the unit counts that m and
``pullin_units`` imply.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - role
     - W / L (um)
     - devices
   * - ``mirror_n``
     - 1.2 / 4.8
     - Q5, Q6 and Q7 stacks and the two end units
   * - ``mirror_p``
     - 4 / 4
     - P8, P9 and the two end units
   * - ``switch_n``, ``switch_p``
     - 0.42 / 0.15, 0.42 / 0.25
     - source switches, pull-in switches
   * - ``logic_p``, ``logic_n``
     - 0.84 / 0.25, 0.42 / 0.15
     - the LEAD inverter

The PMOS switches and the logic PMOS are 0.25 um long, as every logic PMOS of
the loop is, because an off PMOS of 0.15 um leaks tens of nanoamperes at
ff_85. In the sign-off run at commit df8c3c9 every binding row of the pump
held at all 15 corners, and its supply current at t_i = 10 us on the cells'
supply bench was 37.7 nA to 41.1 nA (38.4 nA at ff_85, 41.5 nA before).
   * - ``bias_n``
     - 1 / 4
     - the pull-in copy of IBIAS, five in series
   * - ``pullin_p``
     - 1 / 4
     - the pull-in mirror and its end units

Layout
------

``layout/ludel_pump.tcl`` draws the cell from the shared ``layout/cell.tcl``.
The NMOS row holds the mirror group ``DUN1 Q7AD Q5D Q6D Q7BD Q7BS Q6S Q5S
Q7AS DUN2``, in which each stack's two units sit at equal distances from the
centre. The PMOS row holds ``DUP1 P8A P9 P8B DUP2`` and the pull-in mirror
``DUP3 PBA PIA PIB PBB DUP4``. The cell is 101.0 um by 19.6 um.

Bench
-----

``benches/pump.sp`` holds V_D with a bench source at 0.4 V, 0.9 V and 1.4 V
and drives IQ4 with 180 nA and with 1.8 nA. IBIAS comes from 50 nA into an
NMOS diode like the element's. For each direction it gives one pulse of each
of two widths, 50 ns and 500 ns at 180 nA, 5 us and 50 us at 1.8 nA. The
charge of a pulse is the integral of the current into VD from 10 ns before
the pulse to 2 us after it (50 us at 1.8 nA), less the baseline current just
before the pulse times that window. ``bin/ludel pump`` fits the line through
the two charges of each direction: the slope over m I_Q4 and the intercept
are the figures, with the sense that LEAD raises V_D and LAG lowers it. The
off-state current is the current into VD at the operating point with both
inputs low.

The deck runs with ``method=gear``. With trapezoidal integration, the charge
of one 5 us pulse at 1.8 nA moved from 9.2 fC to 12.0 fC when the maximum
step was written as 1e-7 instead of 100n. Gear gave 9.179, 9.179 and
9.175 fC at steps of 100 ns, 100 ns and 10 ns.

The slope and intercept are held against a hand calculation in
``tests/pump_disc.test``, where the pump is replaced by forced currents and a
known charge on each rising edge.

Off-state current at 180 nA
---------------------------

The off-state current with 1.8 nA into IQ4 meets the 1.8 pA limit at every
corner. With 180 nA it does not at the hot corners and V_D = 1.4 V, where it
is a row of its own (``pump_off_180n``, stretch) and a listed miss. There P9
is in moderate inversion (PG near 0.8 V), and with SP pulled to VSS it
conducts in reverse from VD. The reverse current of a device in weak
inversion is exp(-(VDD - V_D) / UT) of its on-current, 0.4 pA at 85 C, but
only a W/L of 16 or more would keep 180 nA in weak inversion, and the drain
of such a device leaks more than the limit at 85 C by itself. In the loop,
I_Q4 = 180 nA comes with V_D near 1.0 V, where this current is below 1 pA;
the leakage term of the lock error matters at 1 ms, where I_Q4 is 180 pA.

Three attempts were made on the schematic. The off-state currents are
operating points at all 15 corners, and the charge of the third is a
transient at tt_27.

.. list-table::
   :header-rows: 1
   :widths: 46 30 24

   * - attempt
     - worst off-state current at 180 nA
     - kept
   * - P9 as W/L of 2/0.5, 4/1 and 2/2 um in place of 4/4
     - 9.4, 6.9 and 23.7 pA, and W = 4 breaks the 1.8 pA limit at 1.8 nA
     - no
   * - NMOS and PMOS cascodes on IBIAS and a derived bias, with wide
       mirror devices (W = 16 and 32 um) below them
     - 32 pA at tt_85, from the junction leakage of the wide drains
     - no
   * - the same cascodes with small devices, their gates switched off with
       the branch and the node below each cascode held
     - 1.3 pA, but switching the cascode gates and the held nodes made a
       50 ns LEAD pulse at 180 nA move 22 fC in place of 9 fC
     - no

Figures
-------

The figures below come from ``signoff run signoff/ludel.toml`` on the
extracted cell of this issue's final layout, at all 15 corners. Each is a
binding row of our own but the last, which is a stretch row.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - value
     - limit
   * - DRC, LVS, extraction
     - clean
     -
   * - wiring capacitance
     - 206 fF
     -
   * - slope of LEAD charge over m I_Q4
     - 0.944 (sf_m40) to 1.055
     - 0.9 to 1.1
   * - slope of LAG charge over m I_Q4
     - 0.978 to 1.080 (sf_m40)
     - 0.9 to 1.1
   * - charge of a LEAD pulse beyond m I_Q4 w
     - at most 0.35 fC (sf_27)
     - at most 1.8 fC
   * - charge of a LAG pulse beyond m I_Q4 w
     - at most 0.79 fC (ss_85)
     - at most 1.8 fC
   * - off-state current into VD, 1.8 nA into IQ4
     - at most 1.28 pA (tt_27)
     - at most 1.8 pA
   * - off-state current into VD, 180 nA into IQ4
     - at most 14.6 pA (ss_85, V_D = 1.4 V)
     - at most 1.8 pA (stretch, missed)
