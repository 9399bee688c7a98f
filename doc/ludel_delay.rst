The delay element, ludel_delay
==============================

The delay element turns the rising edge of P1 into DP1 a time t_d later, with
t_d = Ca Vdd / I_in and I_in set by the loop's control voltage V_D. It holds the
current source of the loop and its replica Q4, which feeds the charge pump, in one
matched group. It is the first cell of ``ludel_loop`` and is drawn, checked and
extracted on its own.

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
     - leading pulse, whose rising edge starts a delay
   * - ``RST``
     - in
     - active high. It clears the P1 latch, ends the charge of V_I, lowers DP1
       and ARM and autozeroes V_I. The discriminator drives it once both edges
       have arrived. A pulse of 20 ns is enough.
   * - ``VD``
     - in
     - delay control voltage, on the gates of the current source and of Q4
   * - ``IBIAS``
     - in
     - bias current (50 nA nominal), sunk into an NMOS diode. It sets the floor
       of the first stage's tail, and the same node biases the other cells of the
       loop.
   * - ``IQ4``
     - out
     - drain of the replica Q4, which sources I_in into the pump's mirror
   * - ``DP1``
     - out
     - P1's rising edge delayed by t_d, high until a few gate delays after RST
   * - ``ARM``
     - out
     - high from an accepted P1 edge until RST, so the discriminator can count
       P2 only after a P1 edge
   * - ``MISS``
     - out
     - missing-edge flag, to the pump's ``PULLIN``; high from a P1 edge that
       finds the element still charging (t_d > 2 t_i) until it has fired

Operation
---------

The rising edge of P1 sets an edge-triggered latch (two NOR latches, master open
while P1 is low, so a P1 that is still high when RST ends does not start a new
delay). The master is armed by P1BD = NOR(P1, P1BB), which rises two gate
delays after P1 has fallen and falls one gate delay after P1 rises, so it arms
only after the slave's set input is held off by P1B (see Logic under the
leakage and race rules). While the latch is set and the element has not fired, the current source
charges V_I. P1 may fall at any time without effect, so the element does not
depend on the duty cycle of P1.

V_I carries Ca to the node X and C1 to ground. While the element is reset, a
switch ties V_I to the output of the first stage, which settles V_I at that
stage's trip point V_M, and X is high. When the latch is set, the switch opens
and X falls, so V_I steps down by Ca Vdd / (Ca + C1 + C_p). The current then
charges V_I back to V_M, where the first stage trips, DP1 rises and X rises
again. The step and the ramp see the same capacitance, so

   t_d = kd Ca Vdd / I_in,

independent of V_M and of C_p. kd holds what is left (the comparator's lag, the
parasitic coupling into V_I and the drain voltage of the source against that of
Q4). It is measured by the delay-law bench and used by every prediction of LUDEL.

The source current is steered and never switched off. Until the element is set,
and again once it has fired, a PMOS switch sends it to ground, so its drain stays
near 0.8 V and no charge is dumped into V_I at the start.

Three details came from simulation of the first draft.

- V_I leaks at 85 C. Minimum-length switches on V_I pulled kd at 1 ms down to
  0.18 at ff_85 on the schematic. The autozero switch is now a lone NMOS of
  L = 0.5 um, which is cut off by a negative gate-source voltage while V_I is
  charged, and the reset pull-down is two such devices in series.
- At -40 C the trip point V_M lies below the threshold of the gate that reads the
  first stage, so the element fired at once when the latch was set. That gate is
  now enabled by QBD, which falls slowly once ARM is set (it was QB delayed
  through two long-channel inverters until the logic was redrawn), and this
  gives V_I time to step down first.
- The first stage was starved by a fixed tail mirrored from IBIAS. With four
  tail units kd at 1 us was 1.157 on the extracted cell at tt_27, because the
  stage lags a fast ramp. Eight units (400 nA while the element is reset or near
  its trip point) brought it to 1.073 (both at ngspice's default reltol). That
  tail has since been replaced by one that follows I_in, as the next section
  describes.

First-stage tail
----------------

The first stage draws its tail current whenever V_I sits at its trip point, that
is for the whole autozero and near the end of each ramp. A fixed tail of 400 nA
made it most of the element's supply current at t_i = 10 us, and at the fast and
hot corners the PTAT bias raises it further. The tail now follows I_in instead.

- The two end units of the source group, the dummies of the first draft, are
  copy units (TC). Their gates are on V_D and their drains feed the node TB, so
  together they carry I_in, a copy of Q4's current.
- One NMOS unit (TD) takes that copy as a diode, and four tail units mirror it,
  so the mirrored tail is 4 I_in.
- Two units in series with their gates on IBIAS sit beside the tail and add a
  floor of about IBIAS / 2, 25 nA at the nominal bias.

The tail is then 4 I_in + IBIAS / 2 as drawn. The static tail current while V_I
is autozeroed, read on the extracted cell at tt_27, is below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - t_d
     - I_in
     - tail, 4 I_in + IBIAS / 2
     - tail in autozero, tt_27
   * - 1 us
     - 180 nA
     - 745 nA
     - 504 nA
   * - 10 us
     - 18 nA
     - 97 nA
     - 95 nA
   * - 100 us
     - 1.8 nA
     - 32 nA
     - 33 nA
   * - 1 ms
     - 180 pA
     - 26 nA
     - 26 nA

At 1 us the autozero current falls short of the mirrored value, because the
tail's drain sits near 0.1 V there. The fixed tail did the same (366 nA of its
400 nA).

The copy units cost no area, and A and B keep the neighbours they had, so the
group needs no further dummies. The copies now sit at the group's edges, and an
edge error of a few percent only scales the tail. The floor sits beside the tail
and not in the diode, because adding current into an NMOS diode needs a PMOS
mirror (as the pump's pull-in does), while two NMOS units beside the tail give it
directly and draw only while the stage conducts.

The first plan was a tail of about twice I_in, which keeps the 400 nA of the
fixed tail at 1 us. It made kd at 1 us worse, 1.110 at tt_27 against 1.083. The
IBIAS diode of the fixed tail carried 50 nA on the gates of nine units, and near
the trip its node rose by about 10 mV and lifted the tail to 500 nA. The copy
diode carries more current and moves less. The ratios below were tried on the
extracted netlist of the fixed tail with the new devices added to it, at all 15
corners, with the supply probe described under Supply current.

.. list-table::
   :header-rows: 1
   :widths: 34 30 18 18

   * - tail
     - kd at 1 us, corners above 1.1
     - tail in autozero at 10 us, tt_27
     - supply at 10 us, tt_27
   * - fixed, 8 units of IBIAS
     - 1.078 to 1.138, 8
     - 366 nA
     - 382 nA
   * - 2 I_in + IBIAS / 2
     - 1.104 to 1.171, 15
     - 60 nA
     - 219 nA
   * - 2 I_in + IBIAS
     - 1.103 to 1.166, 15
     - 83 nA
     - 235 nA
   * - 2.67 I_in + IBIAS / 2
     - 1.094 to 1.147, 11
     - 72 nA
     - 228 nA
   * - 4 I_in + IBIAS / 2, 8 tail units over 2 diode units
     - 1.079 to 1.122, 5
     - 95 nA
     - 244 nA
   * - 4 I_in + IBIAS / 2, 4 tail units over 1 diode unit
     - 1.087 to 1.125, 7
     - 95 nA
     - 243 nA

We kept four tail units over one diode unit. The NMOS row of W 1 L 4 units sets
the cell's width, while the PMOS row ends near 64 um, so eight units over two
would have made the cell 133 um wide instead of 107 um for about 0.5 % of kd at
1 us.

A smaller tail raises the trip point V_M, because the stage's PMOS then needs a
smaller gate drive. At tt_27 V_M is 0.76 V with the fixed tail and 0.94 V at
1 ms with the new one (0.87 V and 1.08 V at ff_85). The charge that brings V_I
back to V_M does not depend on V_M only while every node coupled to V_I ends a
ramp where it started. The drain node CN of the source units starts near 0.4 V
to 0.5 V at these currents and ends at V_M, and the output of the first stage
starts at V_M and ends near VDD, so a higher V_M asks for more charge. On the
extracted cell this comes to about 2 % of kd for each 0.1 V of V_M, the
equivalent of 40 fF, and it raises kd at 100 us and 1 ms by 1 % to 6 %, most at
the hot corners. With the fixed tail V_M stayed put, and only the fall of CN's
starting level with I_in entered kd.

The gate that reads the first stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the smaller tail, the output S1 of the first stage falls slowly through the
gate that reads it, F = NOR(S1, QBD). In the supply probe at ff_85 (see Supply
current) S1 takes about 0.8 us to fall from 1.7 V to 0.9 V before F trips. All
that time the NMOS of F on S1 is fully on and holds F low, while the PMOS on S1
turns on and carries up to 20 uA from VDD to ground. Once F trips, X rises and
kicks V_I up. S1 then falls as fast as the tail lets it, and the current of F
dies away within about 0.1 us. We measured the current of each PMOS on VDD
through a 0 V source of its own. The PMOS pair of F drew 311 nA of the element's
765 nA at ff_85 and 88 nA of 331 nA at tt_27.

The two devices of F whose gates are on S1 now have roles of their own,
``read_p`` and ``read_n``. The PMOS is 0.84 / 0.2 um, and the NMOS keeps the
logic size of 0.42 / 0.15 um. The PMOS is the device that sets the current while
S1 falls, and the longer channel raises its threshold as well, so going from
0.15 um to 0.2 um cut the current of F by 2.4 times at ff_85.

Every change to this gate slows the element at 1 us, where the first stage
already lags the ramp (see Supply current). A longer device loads S1, and a
weaker PMOS lowers the trip of F, so that S1 has further to fall. The corner
that limits us is ss_m40. At 1 us the delay-law bench ended its run 1.285 us
after the P1 edge, just before its RST at 1.3 t_d. At ss_m40, where Ca is 14 %
above nominal, DP1 came 1.275 us after P1 with the gate at minimum length, so
10 ns were left. Both devices at L = 2 um, as first tried, delay DP1 there by
64 ns, past the end of the run, and the bench then reads nothing at that corner.
With the ports run to the cell's left edge for the loop (Cell layout in row
pairs, Ports at the left edge), the bench read nothing at ss_m40 in the CI
run at commit b76dc40. The bench now resets only after the first P1 edge, at
1.3 t_d as before, and ends its run 1.59 t_d after the second. Its deck at
that commit then put DP1 1.2855 us after P1 at ss_m40, 1.3 ns later than at
commit 1997f73, and gave the same edges and currents as the old deck, to the
last digit written, at every other point of ss_m40, tt_27 and ff_85. A first
try that moved the reset to 1.6 t_d lowered kd at 1 us by about 0.02 at every
corner, because V_I then has less time to autozero before the second edge, so
it was not kept. The same change first put IQ4's track beside X along its new
length to the edge, and the swing of X, through 2.5 fF, took 2.2 % off the mean
Q4 current that the bench reads, and as much off kd at 1 us and 100 us, while
t_d stayed within 0.1 %. IQ4 now lies between CN and VD, and the bench's
current at tt_27 and ss_m40 came back to within 0.5 % of commit 1997f73.
They also slow the rise of F itself, and the gate CH and the inverter that read
F then draw about 30 nA more at ff_85.

The trials below were run on the extracted netlist of the tail at commit
3ee8208, with the sizes of F edited in the netlist. A device that a row does not
name keeps its minimum length. The change of t_d is taken from a copy of the
delay-law bench whose RST comes at 1.5 t_d, so that a late DP1 is still seen.
The supply currents come from the supply probe in lock (see Supply current), run
with the 0 V sources in place, which moves them by up to 1 %.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - F, devices on S1 (W / L in um)
     - t_d at 1 us, ss_m40
     - supply at 10 us, ff_85
     - supply at 10 us, tt_27
   * - PMOS 0.84 / 0.15, NMOS 0.42 / 0.15
     - before this change
     - 765 nA
     - 333 nA
   * - PMOS 0.84 / 2, NMOS 0.42 / 2
     - +64 ns
     - 499 nA
     - 279 nA
   * - NMOS 0.42 / 2
     - +20 ns
     - 603 nA
     - 303 nA
   * - NMOS 0.42 / 0.5
     - +5 ns
     - 649 nA
     - 316 nA
   * - PMOS 0.84 / 0.18
     - +4 ns
     - 619 nA
     - 293 nA
   * - PMOS 0.84 / 0.2
     - +6.5 ns
     - 577 nA
     - 279 nA
   * - PMOS 0.84 / 0.25
     - +9.5 ns
     - 537 nA
     - 284 nA
   * - PMOS 0.84 / 0.3
     - +12 ns
     - 520 nA
     - 266 nA
   * - PMOS 0.84 / 0.3, NMOS 0.42 / 0.5
     - +17 ns
     - 493 nA
     - 278 nA
   * - PMOS of F on QBD 0.42 / 4, which does not load S1
     - +12.5 ns
     - 556 nA
     - 296 nA

We kept the PMOS at 0.84 / 0.2 um. It uses about 6 ns of the 10 ns at ss_m40 and
gives most of the cut of the longer trials. A long PMOS on QBD limits the
current without loading S1, but F then trips lower and the delay grows as much.
On the extracted cell of this change DP1 at ss_m40 comes 1.281 us after P1,
4 ns before the bench's run ends.

Logic under the leakage and race rules
--------------------------------------

Three changes bring the element's logic under the rules of the architecture's
Logic section. They were made together with the redrawn discriminator, whose
RST now lasts 28 ns to 40 ns instead of 150 ns to 230 ns.

- Every logic PMOS is 0.25 um long (``logic_p`` and ``read_p``). An off
  ``pfet_01v8`` of W = 0.84 um leaks 27 nA at L = 0.15 um at ff_85 and about
  5 pA at L = 0.25 um. The steering switches (``steer_p``, 0.42 / 0.15 um) stay
  at minimum length. They lie in the path of the source current, so an off
  switch can only pass part of I_in, never a current from VDD.
  LUDEL's spec reader refuses a logic PMOS role (``logic_p`` and ``read_p``
  of every cell, the pump's ``switch_p``) shorter than 0.25 um.
- The master is armed by NOR(P1, P1BB) instead of P1BB inverted (see The ARM
  probe below).
- The gate that reads S1 regenerates. It is now F = not (S1 and CH, or QBD),
  where CH = NOR(QB, F) is the gate that drives X. As F starts to rise, CH
  falls and takes S1 out of the gate, so F snaps high however slowly S1
  falls. In the delay-law bench at fs_85 (90 % duty run) the plain NOR with
  its PMOS at L = 0.25 um sat near mid-rail for tens of nanoseconds, because
  the starved first stage drags S1 through F's trip, and DP1 crossed
  mid-rail twice 4 ns apart, so ``delay_single_fire`` failed there. The
  regenerative gate also ends the crowbar current of F as soon as it trips.
- DP1 is NOR(DPB, QB), so it falls as soon as the element is reset. During
  RST the autozero switch and the reset pull-down bring S1 low while QBD is
  still low, and F rose again for a few nanoseconds. With the inverter that
  drove DP1 before, that pulse reached DP1, and the cells' supply bench at
  sf_27 counted two DP1 edges in a period.

The ARM probe
~~~~~~~~~~~~~

The check of the predictions saw, in the 90 % duty run of the delay-law deck
on the element's schematic at tt_27, ARM rise at P1's falling edge (182 us)
instead of at the next rising edge (202 us), and a second delay of 0.78 of the
first. In probe runs of that deck on the first element, ARM rose at 182 us at
the check's settings and also with chgtol 1e-15 or 1e-16 and under gear
integration, and at 202 us with a finer maximum step or reltol 1e-5. A result
that moves with the step alone pointed at a race that the numerics decide.

A second probe drives the element's schematic alone: RST clears it while P1 is
high, and P1 then falls with an edge of 10 ns or 1 us, at chgtol 1e-16 and a
maximum step of 50 ps. It reads the time from P1B crossing mid-rail, which holds
off the slave's set SS, to the master's arming input P1BD crossing mid-rail,
and the highest SS during the edge.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - first element, 10 ns edge
     - first element, 1 us edge
     - NOR(P1, P1BB), 10 ns edge
     - NOR(P1, P1BB), 1 us edge
   * - tt_27
     - 0.13 ns, 53 mV
     - -0.39 ns, 280 mV
     - 0.37 ns, 22 mV
     - 2.2 ns, 21 mV
   * - ff_m40
     - 0.09 ns, 49 mV
     - -2.6 ns, 311 mV
     - 0.34 ns, 18 mV
     - 1.8 ns, 17 mV
   * - ss_85
     - 0.18 ns, 56 mV
     - 1.5 ns, 298 mV
     - 0.42 ns, 26 mV
     - 2.4 ns, 27 mV
   * - sf_m40
     - 0.07 ns, 49 mV
     - -6.1 ns, 142 mV
     - 0.36 ns, 18 mV
     - 2.5 ns, 12 mV
   * - fs_85
     - 0.20 ns, 53 mV
     - 5.4 ns, 492 mV
     - 0.39 ns, 22 mV
     - 3.2 ns, 35 mV

With P1BD = P1BB inverted, the master armed a tenth of a nanosecond after the
hold-off at 10 ns edges, and before it at 1 us edges at three corners, where SS
rose to 0.14 V to 0.49 V while the master set. It is therefore a race in the
element, which the step and tolerance of a run only decide one way or the
other. With the master armed by NOR(P1, P1BB), arming follows the hold-off by
0.34 ns to 0.42 ns at 10 ns edges and 1.8 ns to 3.2 ns at 1 us edges, and SS
stays below 35 mV. ARM stayed below 0.2 mV in every run of the probe. The case
stays in the check of the predictions: ``bin/ludel check ludel_loop`` fails
unless the 90 % duty run of the element's schematic gives one DP1 and one ARM
edge at each P1 rising edge (the bench's ``single_fire``).

Logic at few transitions a period
---------------------------------

Every node of the logic that switches in a period costs the loop benches
time, so the element's logic was redrawn to switch only the nodes its
function needs. The schematic is now drawn by ``xschem/ludel_delay.draw.tcl``
from a gate list and a list of the analog parts, with the gate kinds of
``ludel/draw.tcl`` that the discriminator's drawing shares. The changes are
these.

- The slave of the P1 flip-flop is set inside the complex gate that holds it,
  QB = not (P1BB and M, or ARM), and its other node is the port ARM itself.
  The slave's set node SS and the inverter that drove ARM are gone. The
  slave is set by P1BB, P1 twice inverted, which falls when P1 falls before
  P1BD arms the master, as SS did.
- The gate that reads S1 is enabled by QBD, one slow node: a long NMOS
  (0.42 / 15 um) lowers it into a small MOS capacitor once ARM is set, and a
  logic PMOS raises it at once when ARM falls. The gate that reads S1 is a
  latch with CH and regenerates by itself, so QBD needs no stage after it.
  The two inverters of L = 2 um that delayed QB switched twice each in a
  period, slowly. On a chain of the stage alone QBD crossed mid-rail 2.9 ns
  after ARM at ff_m40 and 6.5 ns at ss_85, against 2.4 ns and 3.2 ns through
  the two inverters.
- DP1 is the gate that reads S1 (F) through two inverters, and the gate that
  lowered DP1 with QB is gone, so DP1 falls two gate delays after QBD rises.
  A first redraw took DP1 from F directly. The port's load then slowed F
  while S1 fell, DP1 crept up before F regenerated, and kd at 1 us rose by
  0.03 to 0.05 at every corner (1.176 at ff_85 in the sign-off run at
  commit 50a413d), so the inverters came back at four transitions a period.
- The missing-edge flag moved here from the discriminator, which then needs
  no P1 at all. Its master MF is armed while P1BD is high and the element
  charges (CH). The next P1 edge sets MISS through P1BB, and X clears both
  once the element has fired. In lock the master switches only
  in periods whose P1 falls before DP1 (those that end in LAG), because P1
  falls at t_i.

Transitions a period, counted by ``bin/ludel transitions`` on signoff's flat
extraction of the loop at tt_27 and t_i = 100 us (the discriminator's note,
Transitions a period, gives the runs):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - nodes of the element that switch
     - before (commit 137ae2c), 40 transitions
     - redrawn, 36 (LEAD) or 40 (LAG) transitions
   * - P1 buffer
     - P1B, P1BB, P1BD
     - P1B, P1BB, P1BD
   * - P1 flip-flop
     - M, SS, Q, QB and four inner nodes
     - M, QB and two inner nodes (ARM counts at the loop's level)
   * - enable of the gate that reads S1
     - QBM, QBD
     - QBD
   * - firing, charge and outputs (DP1 counts at the loop's level)
     - F, CH, X, DPB and three inner nodes
     - F, CH, X, DPB and two inner nodes
   * - first stage
     - S1, V_I
     - S1, V_I, and TAIL in the LEAD run
   * - missing-edge flag
     - in the discriminator
     - one inner node; in LAG periods also MF, MFB and a second inner node

Sizing
------

The sizes come from ``specs/ludel_delay.tcl`` and are written into
``xschem/ludel_delay.sch`` by ``bin/ludel schematic``. Each kit device in the
schematic carries a ``ludel_role``, and the spec sizes each role. The spec also
counts the units of the first stage's tail (``tail_units``, ``diode_units`` and
``floor_units``), and the writer refuses a schematic whose TAIL, TD and TF
instances differ from those counts or that has other than two TC units.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - role
     - W / L (um)
     - devices
   * - ``source``
     - 8 / 1
     - two units of the current source (A), two of Q4 (B) and two copy units of
       the tail (TC), drawn as TC A B B A TC. The total W/L of 16 keeps
       I_in = 180 nA in weak inversion.
   * - ``watch_p``, ``watch_n``
     - 0.42 / 1
     - the first stage
   * - ``tail``
     - 1 / 4
     - four tail units of the first stage, their diode, the two floor units in
       series and the IBIAS diode
   * - ``switch_n``
     - 0.42 / 0.5
     - autozero switch and the stacked V_I reset
   * - ``steer_p``
     - 0.42 / 0.15
     - the two steering switches of the source current
   * - ``slow_n``
     - 0.42 / 15
     - the NMOS that lowers QBD once ARM is set
   * - ``load_n``
     - 1 / 1
     - the MOS capacitor on QBD
   * - ``logic_p``, ``logic_n``
     - 0.84 / 0.25, 0.42 / 0.15
     - latches and gates
   * - ``read_p``, ``read_n``
     - 0.84 / 0.25, 0.42 / 0.15
     - the two devices of F whose gates are on S1. They keep roles of their
       own, so the PMOS can be drawn longer than the logic (see First-stage
       tail).

Ca is 100 fF and C1 is 250 fF, so the step of V_I is 0.51 V. Each is a square
``cap_mim_m3_1`` with V_I on its top plate. Its side is found from the kit's MIM
model, 2 fF/um2 times (side + 0.15 um) squared, plus 0.237 fF per um of edge.
The edge term is the coupling from the top plate to the bottom plate that
Magic's extraction adds. It was fitted to the extraction of this cell, where it
came to 6.5 fF on Ca (``signoff extract`` at the commit that added the term).

Layout
------

``layout/ludel_delay.tcl`` runs the placing and routing that every cell shares,
``layout/cell.tcl``. It reads the sized netlist and
``layout/ludel_delay.place.tcl``, draws every device with Magic's generators and
routes on li1, met1 and met2. The cell has two row pairs. The lower holds the
logic, in the order of the gate list. The upper holds the first stage, the
switches, the current source group and the two MIMs over its channel, with X
and V_I kept apart by the VSS track between them. The copy units of the tail
sit at the ends of the source group, and the NMOS row ends with the floor stack
around the IBIAS diode and the four tail units around their diode. With the
redrawn logic in one row pair, the cell was 127.8 um wide, which made the loop
wider than its Cb array, so the logic took a row pair of its own. The cell is
81.94 um by 43.64 um (3,590 um2 in signoff's ``ludel_delay.area_um2``), against
110.3 um by 32.9 um in one row pair before the redraw.

Figures
-------

The figures below come from ``signoff run signoff/ludel.toml --only
drawn,spec,rebuilt,faults`` at all 15 corners, each on its own extracted
netlist. The tail that follows I_in was run at commit 3ee8208, and the longer
PMOS of F (see First-stage tail) at commit 3510c56. Those of the fixed tail come
from the full sign-off run of the fixed tail.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - figure
     - fixed tail
     - tail following I_in
     - PMOS of F at L = 0.2 um
     - limit
   * - DRC, LVS, extraction
     - clean
     - clean
     - clean
     -
   * - area
     - 3427 um2
     - 3362 um2
     - 3363 um2
     -
   * - wiring capacitance
     - 390 fF
     - 394 fF
     - 394 fF
     -
   * - DP1 fires after P1 has fallen (P1 at 10 % duty)
     - 1 at every corner
     - 1 at every corner
     - 1 at every corner
     - 1
   * - DP1 fires once for each P1 edge, with P1 high past RST (90 % duty)
     - 1 at every corner
     - 1 at every corner
     - 1 at every corner
     - 1
   * - kd at t_d near 1 us
     - 1.078 to 1.139
     - 1.090 to 1.128
     - 1.094 to 1.133
     - 0.9 to 1.1 (stretch)
   * - kd at t_d near 100 us
     - 1.018 to 1.077
     - 1.045 to 1.135
     - 1.043 to 1.137
     - 0.9 to 1.1 (stretch)
   * - kd at t_d near 1 ms
     - 1.002 to 1.084
     - 1.018 to 1.135
     - 1.020 to 1.135
     - 0.9 to 1.1 (stretch)

Both runs of the tail that follows I_in passed the discriminator's clearing rows
(``disc_clears`` and ``disc_clear_exclusive``), which run this element under the
discriminator, at every corner. The run at commit 3510c56 passed every other
row of the discriminator and of the pump at every corner too, and the faults
``level_set_latch`` and ``reset_on_every_p1`` were caught. The fault
``ut_for_ut_over_kappa`` of the loop sizing failed in that run. Its check of the
predictions stopped with an error when the faulted loop let DP1 come after the
next P1 edge, instead of reporting a failed prediction. It stops the same way
with the gate at minimum length.

kd per corner in the sign-off run at commit df8c3c9, with the logic under the
leakage and race rules, read from each corner's log of the delay-law bench, is
below. Against the figures of commit 5a36a7a kd moved by at most 0.009 at any
corner and t_i. At 1 us it lies between 1.095 (ss_85) and 1.135 (sf_m40), above
1.1 at fourteen corners; at 100 us and 1 ms it reaches 1.131 and 1.128 at ff_85.
The fires-late and single-fire rows held at all 15 corners in that run.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - kd at 1 us
     - kd at 100 us
     - kd at 1 ms
   * - tt_27
     - 1.101
     - 1.076
     - 1.062
   * - tt_m40
     - 1.121
     - 1.047
     - 1.026
   * - tt_85
     - 1.106
     - 1.106
     - 1.099
   * - ss_m40
     - 1.130
     - 1.045
     - 1.018
   * - ss_27
     - 1.102
     - 1.063
     - 1.045
   * - ss_85
     - 1.095
     - 1.090
     - 1.076
   * - ff_m40
     - 1.115
     - 1.059
     - 1.037
   * - ff_27
     - 1.107
     - 1.096
     - 1.082
   * - ff_85
     - 1.128
     - 1.131
     - 1.128
   * - sf_m40
     - 1.135
     - 1.050
     - 1.016
   * - sf_27
     - 1.110
     - 1.061
     - 1.042
   * - sf_85
     - 1.105
     - 1.091
     - 1.097
   * - fs_m40
     - 1.110
     - 1.063
     - 1.041
   * - fs_27
     - 1.104
     - 1.093
     - 1.082
   * - fs_85
     - 1.117
     - 1.127
     - 1.116

With the redrawn logic
~~~~~~~~~~~~~~~~~~~~~~

The sign-off run ``--only drawn,spec`` at commit 731242c, on the cell in two
row pairs, passed DRC, LVS and extraction, and the fires-late and single-fire
rows held at all 15 corners. kd moved against commit df8c3c9 as below (least
and greatest over the 15 corners, the corner of the greatest in parentheses).

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - kd at t_d near
     - commit df8c3c9
     - redrawn, commit 731242c
   * - 1 us
     - 1.095 to 1.135 (sf_m40)
     - 1.128 to 1.175 (ff_85)
   * - 100 us
     - 1.045 to 1.131 (ff_85)
     - 1.034 to 1.118 (ff_85)
   * - 1 ms
     - 1.016 to 1.128 (ff_85)
     - 0.992 to 1.113 (ff_85)

kd at 1 us rose by 0.03 to 0.05 at every corner, and it lies above 1.1 at all
15 (``miss:delay_law``). The first redraw, with DP1 taken from F directly, gave
1.176 at ff_85 and the final one with the two inverters 1.175, so DP1's drive
is not the cause. What else moved it (the cell's new floorplan, the new
enable, the load of the flag's gates on CH and X) was not separated. The
loop takes kd from the delay-law bench at every corner, so its predictions
follow. The element draws 198 nA (ss_m40) to 345 nA (ff_85) on the cells'
supply bench at 10 us in that run, against 174.6 nA (ss_m40) to 292.1 nA (ff_85) before
(tt_27: 258.9 nA against 227.4 nA), and the three cells together 0.270 uA to
0.421 uA.

Supply current
--------------

The supply current was measured in a probe run on the extracted netlist of each
design, at all 15 corners with the corner headers of the sign-off benches. For
the longer PMOS of F it is the netlist that the sign-off run at commit 3510c56
extracted. P1 comes every 20 us at 50 % duty, V_D is set for I_Q4 = 18 nA as at
t_i = 10 us, and 50 nA flows into IBIAS. The first probe resets the element 10
us after each P1 edge, as the earlier tt_27 probe did. At 18 nA t_d is 9.1 us to
10.0 us at the ff corners and 10.4 us to 12.5 us elsewhere, so in the first
probe the element fires only at ff_m40 and ff_27, and at ff_85 with the fixed
tail. The second probe resets it 0.3 us after DP1, or 10.3 us after P1 where DP1
comes earlier, so it fires every period as in lock. The figures are the mean
current from VDD over four periods, IBIAS included, and the mean current of the
first stage, which is its tail.

.. list-table:: RST 10 us after each P1 edge, mean currents in nA
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - fixed tail, VDD
     - fixed tail, stage
     - tail following I_in, VDD
     - tail following I_in, stage
   * - tt_27
     - 382
     - 235
     - 243
     - 77
   * - tt_m40
     - 267
     - 123
     - 220
     - 58
   * - tt_85
     - 472
     - 294
     - 288
     - 92
   * - ss_m40
     - 222
     - 79
     - 208
     - 46
   * - ss_27
     - 325
     - 183
     - 230
     - 68
   * - ss_85
     - 399
     - 251
     - 254
     - 85
   * - ff_m40
     - 349
     - 173
     - 314
     - 66
   * - ff_27
     - 512
     - 268
     - 451
     - 85
   * - ff_85
     - 788
     - 323
     - 673
     - 96
   * - sf_m40
     - 251
     - 109
     - 217
     - 56
   * - sf_27
     - 371
     - 226
     - 241
     - 76
   * - sf_85
     - 444
     - 288
     - 265
     - 91
   * - fs_m40
     - 281
     - 138
     - 222
     - 59
   * - fs_27
     - 395
     - 242
     - 251
     - 79
   * - fs_85
     - 561
     - 297
     - 371
     - 92

.. list-table:: RST 0.3 us after DP1, mean currents in nA
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - corner
     - fixed tail, VDD
     - fixed tail, stage
     - tail following I_in, VDD
     - tail following I_in, stage
     - PMOS of F at L = 0.2 um, VDD
   * - tt_27
     - 435
     - 232
     - 331
     - 77
     - 279
   * - tt_m40
     - 279
     - 122
     - 258
     - 58
     - 230
   * - tt_85
     - 562
     - 291
     - 456
     - 92
     - 361
   * - ss_m40
     - 227
     - 75
     - 220
     - 46
     - 215
   * - ss_27
     - 352
     - 177
     - 273
     - 68
     - 249
   * - ss_85
     - 453
     - 247
     - 356
     - 85
     - 296
   * - ff_m40
     - 347
     - 168
     - 319
     - 65
     - 253
   * - ff_27
     - 507
     - 262
     - 447
     - 84
     - 335
   * - ff_85
     - 812
     - 318
     - 765
     - 96
     - 577
   * - sf_m40
     - 263
     - 108
     - 254
     - 55
     - 229
   * - sf_27
     - 407
     - 222
     - 333
     - 76
     - 289
   * - sf_85
     - 519
     - 285
     - 424
     - 91
     - 350
   * - fs_m40
     - 299
     - 135
     - 259
     - 59
     - 235
   * - fs_27
     - 458
     - 238
     - 342
     - 79
     - 284
   * - fs_85
     - 680
     - 295
     - 543
     - 92
     - 431

The stage's own current falls by 1.6 to 3.4 times, to 46 nA to 96 nA. In the
first probe the element's supply current falls by 36 % at tt_27 and by 15 % at
ff_85. In the second, where it fires every period, the tail alone cut it by
24 % at tt_27 and by only 6 % at ff_85. The smaller tail brings S1 down slowly
through the gate that reads it, F = NOR(S1, QBD), and that gate conducts from
VDD to ground meanwhile (see First-stage tail).

With the PMOS of F on S1 at L = 0.2 um, the element draws 279 nA at tt_27 and
577 nA at ff_85 in the second probe, 16 % and 25 % less than with the tail
alone, and 215 nA to 577 nA over the corners. The current of the first stage is
unchanged. F itself now draws 128 nA at ff_85 and 34 nA at tt_27, against
311 nA and 88 nA before. t_d at 10 us is up to 0.6 % longer. The first probe
was not repeated. At ff_85 the rest of the 577 nA is the first stage (about
115 nA), the source units with Q4 and the copy units (54 nA), IBIAS (50 nA) and
about 230 nA in the other gates, of which the leakage of the logic is about
140 nA.

kd is taken against Ca at each corner's MIM setting, which moves Ca by +14 % at
the high-cap corners and -13 % at the low ones. With the tail that follows
I_in, kd at 1 us missed the stretch band at nine corners, worst at sf_m40
(1.128), then ss_m40 and ff_85 (1.122). The worst corner improved on the fixed
tail's 1.139 at ff_85, but tt_27 rose from 1.083 to 1.095. At 100 us and 1 ms
kd missed the band at tt_85, ff_85 and fs_85, worst at ff_85 (1.135 at both),
because the smaller tail raises V_M (see First-stage tail).

The longer PMOS of F adds 0.4 % to 0.6 % to kd at 1 us. kd at 1 us now misses
the band at twelve corners, worst at sf_m40 (1.133), then ff_85 (1.128) and
ss_m40 (1.127), and tt_27 reads 1.100. At 100 us it misses at five corners and
at 1 ms at three, worst at ff_85 (1.137 and 1.135). The pending row
``miss:delay_law`` still describes the fixed tail and has not been widened.

The excess at 1 us is the lag of the first stage. Near its trip point the net
current that pulls its output down is a small part of the tail current, so the
output follows the ramp of V_I late by roughly the square root of
2 (UT/kappa) C_S1 dV_S1 / (r I_tail), where r is the slope of the ramp. With
15 fF on the output, a 1 V swing, 0.5 V/us and 400 nA this is about 70 ns, and
the waveform at tt_27 shows 65 ns. The attempts below were each made on the
extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 46 30 24

   * - attempt
     - kd at 1 us
     - kept
   * - tail of the first stage from 4 to 8 units
     - 1.157 to 1.073 at tt_27 (default reltol)
     - yes
   * - gate after the first stage skewed to trip higher
     - 1.078 at tt_27, 1.121 at ss_m40 (default reltol)
     - no, no gain
   * - tail from 8 to 12 units
     - 1.078 at tt_27, 1.077 at ff_85, 1.122 at sf_m40
     - no, 50 % more tail current for a part of the excess
   * - tail following I_in, 4 I_in + IBIAS / 2
     - 1.095 at tt_27, 1.122 at ff_85, 1.128 at sf_m40
     - yes, for the supply current at 10 us
   * - PMOS of F on S1 from L = 0.15 um to 0.2 um
     - 1.100 at tt_27, 1.128 at ff_85, 1.133 at sf_m40
     - yes, for the supply current at 10 us

A tail that follows I_in makes a larger tail at 1 us cheap at 10 us, but kd at
1 us fell only from 1.095 to 1.086 at tt_27 as the tail went from 2.67 to 4
times I_in (see First-stage tail), so the miss at 1 us stays.

Delay-law bench
---------------

``benches/delay_law.sp`` finds, at each corner, the V_D that gives a Q4 current of
180 nA, 1.8 nA and 180 pA (t_d near 1 us, 100 us and 1 ms). At each point it runs
two periods of P1 at 10 % duty with RST 1.3 t_d after the first P1 edge, and measures
the second. A last run at 100 us holds P1 high for 90 % of the period, so RST
comes while P1 is still high. DP1 must then rise once for each P1 edge, and the
second delay must be within 20 % of the first (``single_fire``). The fault
``level_set_latch`` sets the latch from the level of P1, and this row catches it.

Every run uses ``reltol=1e-4``. At ngspice's default of 1e-3 the 90 % duty run
at tt_27 let the latch settle the wrong way inside one 3 ns time step on the
falling edge of P1, so the element restarted 20 us early. ``trtol=1`` and
``method=gear`` gave the right result as well (second delay over first, 0.997
and 1.000, against 1.001 at reltol 1e-4 and 0.805 at the default). ``bin/ludel delaylaw`` turns the measured edges and the mean Q4 current
into ``kd`` and ``fires_late``. The chain is held against a hand calculation in
``tests/flow.test``, where the source and Q4 are replaced by a forced exponential
current.
