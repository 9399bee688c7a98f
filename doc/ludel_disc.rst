The lead-lag discriminator, ludel_disc
======================================

The discriminator compares the delayed edge DP1 of the delay element with the
reference edge P2. It asserts LEAD from DP1 to P2 when DP1 comes first
(t_d < t_i) and LAG from P2 to DP1 when P2 comes first. Once both edges are
in, it resets the delay element and itself, in the manner of a
phase-frequency detector. It is plain static CMOS logic with no bias current,
so the two paths differ only by gate delays.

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
     - leading pulse; only its rising edge is used, to sample the state of
       the delay element and of the discriminator
   * - ``P2``
     - in
     - trailing pulse; its rising edge counts only while ``ARM`` is high
   * - ``DP1``
     - in
     - delayed edge from the delay element, high until ``RST``
   * - ``ARM``
     - in
     - from the delay element, high from an accepted P1 edge until ``RST``
   * - ``RST``
     - out
     - active high, to the delay element's ``RST``; a pulse of about 25 ns
       (see Figures) once both edges are in, or when a P1 edge finds DP1 high
   * - ``LEAD``
     - out
     - high from DP1 to P2 when DP1 comes first; raises V_D in the pump
   * - ``LAG``
     - out
     - high from P2 to DP1 when P2 comes first, and while ``MISS`` is high;
       lowers V_D in the pump
   * - ``MISS``
     - out
     - missing-edge flag, to the pump's ``PULLIN``; high from a P1 edge that
       finds P2 counted and DP1 not yet come, until DP1 arrives

Operation
---------

Every edge is taken by an edge-triggered flip-flop of the kind that the delay
element uses for P1: a master NOR latch that is armed while the clock is low,
a slave NOR latch that the master sets while the clock is high, and a clear
that acts on both. The master of a flip-flop is also cleared whenever its
qualifier is false, so it is armed only while the clock is low and the
qualifier holds. Four flip-flops hold the state.

.. list-table::
   :header-rows: 1
   :widths: 10 12 36 42

   * - output
     - clock
     - master armed while the clock is low and
     - cleared by
   * - Q1
     - DP1
     - always
     - RD
   * - Q2
     - P2
     - ARM is high
     - RD
   * - QC
     - P1
     - DP1 is high
     - RD
   * - F
     - P1
     - Q2 is set and Q1 is clear
     - DP1

Each clock has its own buffer: an inverter gives the clock's complement,
which lets the slave be set, and a NOR of the clock and its twice-inverted
copy arms the master. That arming signal rises two gate delays after the
clock has fallen and falls one gate delay after the clock rises. When the
clock falls, the slave's set is held off before the master arms, so a clock
that falls slowly cannot set the slave. When the clock rises, arming ends
before anything that the same edge causes can reach a master.

RST is Q1 and Q2, or QC. It drives the delay element directly. The same
signal runs through two inverters of L = 7 um and is squared up into RD,
which clears Q1, Q2 and QC together with their masters. Once Q1, Q2 and QC
have cleared, RST ends and RD follows one chain delay later. RST therefore
lasts for one delay of the chain plus the clearing, and each latch is cleared
by a level that holds until it has regenerated. A clock that is still high
when the clear ends sets nothing, because its master was cleared too and
arms again only once the clock has been low.

LEAD is Q1 and not Q2 and not F; LAG is Q2 and not Q1, or F. Both are held
off while RD is high. Each slave latch drops its complement before it raises
its output when it is set, and drops its output first when it is cleared, so
the two output gates break before they make and LEAD and LAG are never high
together. LEAD and LAG end on the edge that completes the pair, not on the
reset, so each pulse differs from its edge spacing only by the difference of
the two flip-flops' delays.

The missing-edge flag F is set by a P1 edge that finds Q2 set and Q1 clear,
that is, a P2 counted while the element was armed and no DP1 since. This is
the case of the architecture's missing edge (t_d > 2 t_i). Its master reads
the state that Q1 and Q2 held before the P1 edge, and not ARM, because the
element raises ARM a few gate delays after the same P1 edge. F holds LAG and
the pull-in until DP1 arrives and clears it; no reset comes before DP1,
because RST needs Q1 or QC, and both need DP1. A P1 edge that finds the
element armed but no P2 counted yet, which only a power-up state can give,
sets the flag one period later, once P2 has come.

A P1 edge does not reset the discriminator in the ordinary case, where both
edges of the previous period have come and the reset is long over. Every
other state clears within two P1 periods:

- DP1 high with no reset: the next P1 edge sets QC and resets the element.
  That P1 edge is lost, and the next one starts a clean period.
- Q1 set alone (a stale LEAD): LEAD lasts until the next P2 that follows an
  accepted P1 edge.
- Q2 set alone (a stale LAG): LAG lasts until the next DP1.
- F set: the flag holds LAG and the pull-in until DP1 arrives.
- A master set at power-up: the masters of Q2, QC and F clear at once
  unless their qualifier holds, and the master of Q1 is armed in the ordinary
  case anyway.

Schematic
---------

``xschem/ludel_disc.sch`` is drawn by ``xschem/ludel_disc.draw.tcl`` from a
gate list, one kit transistor symbol for each device, with each gate's
devices side by side and one titled row for each clock buffer, flip-flop, the
reset and the outputs. Instances are named by their gate, the device's side
and its input (``MCPB`` is the PMOS of gate MC on its second input).
``bin/ludel schematic ludel_disc`` then writes the sizes of the spec, as for
every cell. The cell has 154 devices: three clock buffers of 8, four
flip-flops of 20 to 22, the complement of ARM and the gate that reads Q2 and
Q1, the reset of 16 and the outputs of 22.

Sizes
-----

The sizes come from ``specs/ludel_disc.tcl`` through ``bin/ludel schematic``.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - role
     - W / L (um)
     - devices
   * - ``logic_p``, ``logic_n``
     - 0.84 / 0.25, 0.42 / 0.15
     - gates, latches and output inverters
   * - ``hold_p``, ``hold_n``
     - 0.42 / 5.5, 0.42 / 5.5
     - the two inverters of the reset chain

The logic PMOS devices are 0.25 um long. An off ``pfet_01v8`` of W = 0.84 um
leaks 27 nA at L = 0.15 um at ff_85 and about 5 pA at L = 0.25 um, and the
first discriminator drew 380 nA at ff_85 between events, almost all of it
that leakage.

The chain's length was chosen on the extracted cell, because the wiring of
the layout slows it. On the schematic at tt_27 the two inverters of L = 4 um
gave RST of 10 ns at ff_m40 and L = 6 um gave 21 ns. On the extracted cell in
two row pairs, ``signoff sim signoff/ludel.toml disc`` at all 15 corners gave
42.2 ns to 60.2 ns at L = 7 um, 27.7 ns to 39.8 ns at L = 5.5 um and 23.7 ns
to 33.9 ns at L = 5 um, the least at ff_m40 each time. We kept L = 5.5 um,
which leaves about 40 % above the 20 ns that the element needs at its fastest
corner, for the supply's crossings and for mismatch.
