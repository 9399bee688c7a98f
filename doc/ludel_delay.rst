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
     - bias current (50 nA nominal), sunk into an NMOS diode. The same node
       biases the other cells of the loop.
   * - ``IQ4``
     - out
     - drain of the replica Q4, which sources I_in into the pump's mirror
   * - ``DP1``
     - out
     - P1's rising edge delayed by t_d, high until RST
   * - ``ARM``
     - out
     - high from an accepted P1 edge until RST, so the discriminator can count
       P2 only after a P1 edge

Operation
---------

The rising edge of P1 sets an edge-triggered latch (two NOR latches, master open
while P1 is low, so a P1 that is still high when RST ends does not start a new
delay). The master is armed from P1B delayed by two inverters, so it arms only
after the slave's set input is already held off by P1B. While the latch is set and the element has not fired, the current source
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
  now enabled by QB delayed through two long-channel inverters, which gives V_I
  time to step down first.
- The first stage is starved by a tail mirrored from IBIAS. With four tail
  units kd at 1 us was 1.157 on the extracted cell at tt_27, because the stage
  lags a fast ramp. Eight units (400 nA while the element is reset or near its
  trip point) bring it to 1.073 (both at ngspice's default reltol).

Sizing
------

The sizes come from ``specs/ludel_delay.tcl`` and are written into
``xschem/ludel_delay.sch`` by ``bin/ludel schematic``. Each kit device in the
schematic carries a ``ludel_role``, and the spec sizes each role.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - role
     - W / L (um)
     - devices
   * - ``source``
     - 8 / 1
     - two units of the current source (A), two of Q4 (B) and two dummies, drawn
       as D A B B A D. The total W/L of 16 keeps I_in = 180 nA in weak inversion.
   * - ``watch_p``, ``watch_n``
     - 0.42 / 1
     - the first stage
   * - ``tail``
     - 1 / 4
     - eight tail units of the first stage and the IBIAS diode
   * - ``switch_n``
     - 0.42 / 0.5
     - autozero switch and the stacked V_I reset
   * - ``steer_p``
     - 0.42 / 0.15
     - the two steering switches of the source current
   * - ``delay_p``, ``delay_n``
     - 0.84 / 2, 0.42 / 2
     - the two inverters that delay QB
   * - ``logic_p``, ``logic_n``
     - 0.84 / 0.15, 0.42 / 0.15
     - latches and gates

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
routes on li1, met1 and met2. The GDS and the extracted netlist of the element
were compared before and after the routines moved into the shared file: the
flattened layers were equal under KLayout's XOR, and the extracted netlist was
byte-identical. The PMOS devices sit in one n-well row, the NMOS
devices in a row below, and each net has a met2 track in the channel between
them. The two MIMs sit over the channel. X and V_I are kept apart by the VSS
track between them. The cell is 110.4 um by 30.9 um.

Figures
-------

The figures below come from ``signoff run signoff/ludel.toml`` on the extracted
netlist of this issue's final layout, at all 15 corners.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - value
     - limit
   * - DRC, LVS, extraction
     - clean
     -
   * - area
     - 3427 um2
     -
   * - wiring capacitance
     - 390 fF
     -
   * - DP1 fires after P1 has fallen (P1 at 10 % duty)
     - 1 at every corner
     - 1
   * - DP1 fires once for each P1 edge, with P1 high past RST (90 % duty)
     - 1 at every corner
     - 1
   * - kd at t_d near 1 us
     - 1.078 to 1.139
     - 0.9 to 1.1 (stretch)
   * - kd at t_d near 100 us
     - 1.018 to 1.077
     - 0.9 to 1.1 (stretch)
   * - kd at t_d near 1 ms
     - 1.002 to 1.084
     - 0.9 to 1.1 (stretch)

The supply current was measured in a probe run at tt_27 on the extracted netlist,
with the delay-law deck's header, P1 every 20 us, RST 10 us after each P1 edge (as
the loop would give at t_i = 10 us) and V_D set for 18 nA. The element drew
0.38 uA from VDD, the 50 nA bias included. Most of it is the first stage's tail
while V_I is autozeroed, which row 5 (1 uA for the loop and its bias at 10 us)
will have to carry, so the tail is the first place to look when the loop's
current budget is closed.

kd is taken against Ca at each corner's MIM setting, which moves Ca by +14 % at
the high-cap corners and -13 % at the low ones. At 1 us kd misses the stretch
band at eight corners, worst at ff_85 (1.139), then sf_m40 (1.129) and ss_m40
(1.122). That case stays on the pending list as ``miss:delay_law``.

The excess at 1 us is the lag of the first stage. Near its trip point the net
current that pulls its output down is a small part of the tail current, so the
output follows the ramp of V_I late by roughly the square root of
2 (UT/kappa) C_S1 dV_S1 / (r I_tail), where r is the slope of the ramp. With
15 fF on the output, a 1 V swing, 0.5 V/us and 400 nA this is about 70 ns, and
the waveform at tt_27 shows 65 ns. Three attempts are recorded, each on the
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

A shorter lag needs more tail current, and the tail already takes most of the
element's supply current, so the miss stays until the loop's current budget is
known.

Delay-law bench
---------------

``benches/delay_law.sp`` finds, at each corner, the V_D that gives a Q4 current of
180 nA, 1.8 nA and 180 pA (t_d near 1 us, 100 us and 1 ms). At each point it runs
two periods of P1 at 10 % duty with RST 1.3 t_d after each P1 edge, and measures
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
