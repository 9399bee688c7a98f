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

Layout
------

``layout/ludel_disc.tcl`` draws the cell through the shared placing and
routing of ``layout/cell.tcl`` in two row pairs, with shared tracks and
aligned partners (the cell layout note). The lower pair holds the three clock
buffers and the flip-flops of DP1 and P2, the upper pair QC, the flag, the
reset and the outputs. Both rows of each pair keep the order of the gate
list, so each NMOS device starts under its PMOS partner. Two and three pairs
and four pairs were drawn. Two gave the least area, 85.47 um by 24.32 um
(2,079 um2 as Magic's box); three gave 68.27 um by 34.54 um and four
52.47 um by 42.16 um.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - first discriminator
     - flip-flop discriminator
   * - devices
     - 132
     - 154
   * - row pairs
     - 1
     - 2
   * - size
     - 197.4 um x 40.7 um
     - 85.5 um x 24.3 um
   * - area (signoff's ``ludel_disc.area_um2``)
     - 8,054 um2
     - 2,094 um2
   * - wiring capacitance
     - 858 fF
     - 472 fF

Benches
-------

Two plain decks run on the extracted cell at every corner.

``benches/disc.sp`` drives the discriminator alone with ideal P1, P2, DP1 and
ARM. DP1 and ARM fall 30 ns after the reset that the discriminator should
give, as the element's would. The first P2 edge of every run comes before any
P1 edge. Every run starts with the masters and slaves of the flip-flops
cleared by ``.ic``.

- Runs 1 to 4 place DP1 50 ns and 5 us before and after P2 at t_i = 10 us and
  measure the second period. The extra width of each pulse is its width less
  the spacing of the 50 % points of the two edges that made it.
- Runs 5 to 7 swallow a P1 edge (t_d = 2.5 t_i at t_i = 2 us) at P1 duties of
  10 %, 50 % and 90 %. The flag must rise within 20 ns of the swallowed edge
  and fall within 20 ns of DP1, no reset may come before DP1, and the flag
  and LAG must stay high from the swallowed edge and from P2 until DP1.

The bench's ARM rises 2 ns after P1 starts to rise, while P1 is still below
mid-rail. The element raises ARM several gate delays after P1 crosses its
first inverter, so the bench is harder on the flag than the loop is. This is
why the flag's master reads Q1 and Q2 and not ARM.

``benches/disc_clear.sp`` puts the extracted delay element under the
discriminator at t_i = 1 us, with V_D set for a Q4 current of 360 nA
(t_d near 0.5 us). Six runs start at full VDD from latch states set with
``.ic``, each at the three P1 duties. The third period must be an ordinary
cycle: DP1 once, one LEAD pulse whose width is the spacing of DP1 and P2
within 10 ns, one reset after P2, and neither LAG nor the flag.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - state
     - delay element
     - discriminator
   * - 1
     - fired, DP1 high
     - clear
   * - 2
     - fired, DP1 high
     - Q2 and F set
   * - 3
     - armed, V_I at 0 V
     - Q1 and QC set
   * - 4
     - idle
     - Q1 and F set
   * - 5
     - armed, V_I at 0 V
     - Q2 and F set
   * - 6
     - idle
     - the four masters set, the slaves clear

The clearing runs keep the maximum time step at 5 ns, which the first
discriminator needed. ``bin/ludel disc`` turns the measured edges into the
figures. Its evaluation is held against hand values in
``tests/pump_disc.test``.

Numerics
--------

On the schematic, the bench ``benches/disc.sp`` at ngspice's default chgtol
(1e-14 C) let master latches of the flip-flops flip with no edge near: at
tt_27 the flag's master set as P1 began to fall in the 90 % duty run, and at
ss_85 at a P2 edge. With chgtol 1e-16 C every run was right at tt_27, ff_m40,
ss_85 and ss_m40. The nodes of a schematic latch hold about 1 fF, so their
charge lies under the default chgtol, the second cause of lost periods that
the architecture names. On the extracted cell, whose nodes carry their wiring,
every run at the default chgtol was right at all 15 corners in both layouts
that were run (one row pair and two). The loop runs at schematic level keep
this hazard, and their setting is to be chosen against a reference run at
chgtol 1e-16 C.

Figures
-------

The figures below come from ``signoff run signoff/ludel.toml --only
drawn,spec`` at commit df8c3c9, on the extracted cells of the two-pair layout,
at all 15 corners. Each is a binding row of our own.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - figure
     - value
     - limit
   * - DRC, LVS, extraction
     - clean
     -
   * - extra width of LEAD at 50 ns and 5 us
     - 0.9 to 2.2 ns (sf_27)
     - at most 10 ns
   * - extra width of LAG at 50 ns and 5 us
     - 1.1 to 2.7 ns (ss_m40)
     - at most 10 ns
   * - width of RST
     - 27.7 ns (ff_m40) to 39.8 ns (ss_85)
     - at least 20 ns
   * - LEAD and LAG never high together
     - 1 at every corner
     - 1
   * - a P2 edge with no P1 edge before it gives no LAG
     - 1 at every corner
     - 1
   * - a swallowed P1 edge sets the flag and resets nothing, and DP1 clears it
     - 1 at every corner
     - 1
   * - the flag and LAG hold from the swallowed edge until DP1
     - 1 at every corner
     - 1
   * - discriminator and element clear within two P1 periods
     - 1 at every corner, 18 runs each
     - 1
   * - supply current on the cells' supply bench at 10 us
     - 70.5 nA (ff_m40) to 82.9 nA (ss_85); 81.9 nA at ff_85
     -

The first discriminator gave 0 to 1.9 ns of extra width, an RST of 154 ns to
228 ns, and drew 164 nA to 571 nA on the supply bench. The fault
``reset_on_every_p1`` takes the DP1 condition out of the master of QC by
removing the two devices of gate MC that DB drives. On the two-pair layout at
tt_27, ff_m40 and ss_85 it read 0 for both ``disc_flag_set`` and
``disc_flag_holds``, and its fault entry expects ``disc_flag_set`` to fail. A
first form of the patch tied those gates to VSS instead. The shared tracks
then drew a VSS track whose strap shorted three nets to VSS, which LVS found,
so ``layout/cell.tcl`` now refuses a track of VDD or VSS when tracks are
shared.
