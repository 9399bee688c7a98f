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
   * - ``P2``
     - in
     - trailing pulse; its rising edge counts only while ``ARM`` is high
   * - ``DP1``
     - in
     - delayed edge from the delay element, high from the element's firing
       until a few gate delays after ``RST``
   * - ``ARM``
     - in
     - from the delay element, high from an accepted P1 edge until ``RST``
   * - ``RST``
     - out
     - active high, to the delay element's ``RST``; a pulse of about 30 ns
       (see Figures) once both edges are in
   * - ``LEAD``
     - out
     - high from DP1 to P2 when DP1 comes first; raises V_D in the pump
   * - ``LAG``
     - out
     - high from P2 to DP1 when P2 comes first; lowers V_D in the pump

The discriminator takes no P1. The missing-edge flag, which needs the P1 edge,
is in the delay element (its port ``MISS``), and DP1 is a level that the
element holds until it is reset, so the discriminator needs no flip-flop of
its own for DP1.

Operation
---------

One edge-triggered flip-flop takes the P2 edge, of the kind that the delay
element uses for P1: a master NOR latch M2 that is armed while P2 is low, and
a slave NOR latch Q2 that the master sets while P2 is high. P2 has a buffer of
its own. PB is P2 inverted, PBB is P2 twice inverted, and PA = NOR(P2, PBB)
rises two gate delays after P2 has fallen and falls one gate delay after it
rises. The master is armed while PA and ARM are both high. The slave is set
by PBB and M2 in the same complex gate that holds it (Q2B = not (PBB and M2,
or Q2)), so no separate set node switches. When P2 falls, PBB holds off the
slave's set before PA arms the master, so a slow P2 edge cannot set the slave.
When P2 rises, PA falls before PBB can set anything.

The reset is a latch. RST rises once DP1 and Q2 are both high and then holds
itself while Q2 stays high (RSTB = not (Q2 and (DP1 or RST)), RST = not RSTB).
RST drives the delay element, which lowers ARM at once and DP1 a few gate
delays later, and it clears the master M2, which Q2 no longer needs. RSTB
also drives SN through a weak PMOS (0.42 / 6 um) into a MOS capacitor, so SN
rises slowly after RST rises. SN clears Q2, which regenerates on its own once
SN passes its trip. With Q2 clear RST ends, and SN is pulled down again
through an NMOS of L = 1 um, slowly enough that Q2 has regenerated first.
RST therefore lasts the rise of SN plus three gate delays, and every latch is
cleared by a level that holds until it has regenerated. A P2 that is still
high when the clear ends sets nothing, because the master was cleared before
Q2 and is armed again only once ARM has risen and P2 has been low.

A first redraw cleared M2 with SN as well. Under mismatch (the lock bench's
sample 2 at 1 us, tt_27) Q2 tripped first, SN fell before M2 had cleared, and
the master, still set while P2 was high, set Q2 again 2.6 ns later. LAG then
held until the next DP1 in every period, and the loop ran to V_D = 0.65 V with
a lock error of 97 %. With M2 cleared by RST the same sample locked at 2.1 %.

LEAD is DP1 and not Q2 (LEADB = NAND(Q2B, DP1) and an inverter). LAG is Q2
and not DP1 and not RST, one NOR of three inputs. The two read Q2 and DP1 in
opposite senses, so they are never high together. When Q2 is set, Q2B falls
before Q2 rises, and LAG needs DP1 low while LEAD needs it high. After the
reset, DP1 falls while Q2 is still set, and RST holds LAG off until Q2 has
cleared. LEAD needs no such term, because DP1 falls within a few gate delays
of RST and Q2 clears only after the rise of SN, about 30 ns later. LEAD and
LAG end on the edge that completes the pair, so each pulse differs from its
edge spacing only by the difference of the two paths' delays.

The missing edge (t_d > 2 t_i) is seen by the delay element, whose flag MISS
is set by a P1 edge that finds the element still charging. The discriminator
holds LAG through it anyway. Q2 was set by the P2 edge in between, and the
reset needs DP1, so LAG lasts from that P2 edge until DP1 comes, with the
pump's pull-in from the element's flag.

Every power-up state clears within two P1 periods:

- DP1 high with no reset: the element raises DP1 only while ARM is high, so
  the next P2 edge is counted, and RST follows at once. A stale LEAD lasts
  until that edge.
- Q2 set alone (a stale LAG): LAG lasts until the next DP1, which the next
  accepted P1 edge brings.
- RST high: it holds only while Q2 is high, and SN clears Q2.
- The master M2 set with ARM low: the next P2 edge sets Q2, a stale LAG that
  clears as above.

Transitions a period
--------------------

Every gate that switches in a period costs the loop benches time, so the
logic was redrawn to switch as few nodes as its function needs. The count is
``bin/ludel transitions`` on a loop run at tt_27 and t_i = 100 us: each node
that passes from below 0.4 VDD to above 0.6 VDD, or back, in the last complete
P1 period of a run of ten periods from V_D = 1.131 V, counts once. The flip-flop
discriminator was counted at commit 137ae2c
(``doc/transitions_base_extracted.txt``), the redrawn one at commit 731242c
(``doc/transitions_redrawn_extracted.txt``, and ``_lag`` from V_D = 1.139 V,
whose periods end in LAG pulses), both on signoff's flat extraction of the loop.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - nodes of the discriminator that switch
     - flip-flop discriminator, 84 transitions
     - redrawn, 26 transitions
   * - P1 buffer and the flip-flops of P1 (QC and the flag)
     - CB, CBB, CA, MBC, MC, MBF and six inner nodes
     - none (the discriminator takes no P1)
   * - DP1 buffer and the flip-flop of DP1 (Q1)
     - DB, DBB, DA, M1, S1, Q1, Q1B and three inner nodes
     - none
   * - P2 buffer and flip-flop
     - PB, PBB, PA, MB2, M2, S2, Q2, Q2B, ARMB and one inner node
     - PB, PBB, PA, MB2, M2, Q2, Q2B and one inner node
   * - reset (RST counts at the loop's level)
     - RB, RX, RXB, RD, RDB and two inner nodes
     - RSTB, and in LAG periods one inner node (SN rises to about half the
       supply and falls again, which the band of the count does not see)
   * - outputs (LEAD and LAG count at the loop's level)
     - LEADB and two inner nodes
     - LEADB in LEAD periods, its inner node, and two inner nodes of the LAG
       gate

The whole loop went from 136 transitions a period on 68 nodes to 74 (LEAD) and
76 (LAG) on the extraction, and from 136 to 74 and 76 on the schematic (The
adaptive delay loop, ludel_loop, Transitions a period). Most of what is left
in the discriminator is the P2 flip-flop, which any edge-triggered capture of
P2 needs, and the inner nodes of the stacked gates. Reordering the stack of
the reset's gate (Q2 next to the output) moved its inner node from the LEAD
periods to the LAG periods on the schematic, but did not remove it.

Schematic
---------

``xschem/ludel_disc.sch`` is drawn by ``xschem/ludel_disc.draw.tcl`` from a
gate list, one kit transistor symbol for each device, with each gate's devices
side by side and one titled row for the P2 buffer, the flip-flop, the reset and
the outputs. The kinds of gate (inverter, NAND, NOR, AOI, OAI and the slow
stage) are shared with the delay element's drawing in ``ludel/draw.tcl``.
Instances are named by their gate, the device's side and its input
(``MB2PB`` is the PMOS of gate MB2 on its second input). ``bin/ludel schematic
ludel_disc`` then writes the sizes of the spec, as for every cell. The cell
has 51 devices, against 154 in the flip-flop discriminator.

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
   * - ``slow_p``
     - 0.42 / 6
     - the PMOS that raises SN
   * - ``drop_n``
     - 0.42 / 1
     - the NMOS that lowers SN once Q2 has cleared
   * - ``load_n``
     - 4 / 4
     - the MOS capacitor on SN

The logic PMOS devices are 0.25 um long. An off ``pfet_01v8`` of W = 0.84 um
leaks 27 nA at L = 0.15 um at ff_85 and about 5 pA at L = 0.25 um.

The reset's length was set on a chain of the slow stage and a NOR latch alone,
at ff_m40, the fastest corner. The rise of SN to the latch's trip took 17.6 ns
with the PMOS at L = 4 um, 27.0 ns at 6 um and 36.8 ns at 8 um (46.0 ns at
ss_85 at 6 um). We kept L = 6 um, which with the gates after it and the
wiring of the layout gives the RST of the Figures, above the 20 ns that the
element needs.

Layout
------

``layout/ludel_disc.tcl`` draws the cell through the shared placing and
routing of ``layout/cell.tcl`` in one row pair, both rows in the order of the
gate list, so each NMOS device starts under its PMOS partner, with shared
tracks and aligned partners (the cell layout note). The cell is 54.56 um by
15.28 um, 839 um2 in signoff's ``ludel_disc.area_um2`` against 2,094 um2 for the
flip-flop discriminator.

Benches
-------

Two plain decks run on the extracted cells at every corner.

``benches/disc.sp`` holds two groups, each held low while the other runs. The
first is the discriminator alone with ideal P2, DP1 and ARM. DP1 and ARM fall
30 ns after the reset that the discriminator should give, as the element's
would. The second is the delay element under a discriminator of its own,
because the missing-edge flag is now the element's. The first P2 edge of every
run comes before any P1 edge, and every run starts with the flip-flops clear
by ``.ic``.

- Runs 1 to 4 (first group) place DP1 50 ns and 5 us before and after P2 at
  t_i = 10 us and measure the second period. The extra width of each pulse is
  its width less the spacing of the 50 % points of the two edges that made it.
- Runs 5 to 7 (second group) swallow a P1 edge at t_i = 2 us, with V_D set by
  a DC search for the Q4 current that gives t_d near 2.5 t_i, at P1 duties of
  10 %, 50 % and 90 %. The flag must rise within 20 ns of the swallowed edge
  and fall within 20 ns after DP1, no reset may come before DP1, and the flag
  and LAG must stay high from the swallowed edge and from P2 until DP1 starts
  to rise.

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
     - fired, DP1 high, MISS set
     - Q2 set
   * - 3
     - armed, V_I at 0 V
     - Q2 and RST set
   * - 4
     - idle, MISS and its master MF set
     - clear
   * - 5
     - armed, V_I at 0 V, MISS set
     - Q2 set
   * - 6
     - idle, the masters M and MF set
     - the master M2 set

The clearing runs keep the maximum time step at 5 ns. ``bin/ludel disc`` turns
the measured edges into the figures. Its evaluation is held against hand
values in ``tests/pump_disc.test``.

Numerics
--------

With the flip-flop discriminator, on the schematic, the bench
``benches/disc.sp`` at ngspice's default chgtol (1e-14 C) let master latches
of the flip-flops flip with no edge near: at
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
drawn,spec`` at commit 731242c, on the extracted cells, at all 15 corners,
beside those of the flip-flop discriminator at commit df8c3c9. Each is a
binding row of our own.

.. list-table::
   :header-rows: 1
   :widths: 40 22 22 16

   * - figure
     - flip-flop discriminator
     - redrawn
     - limit
   * - DRC, LVS, extraction
     - clean
     - clean
     -
   * - extra width of LEAD at 50 ns and 5 us
     - 0.9 to 2.2 ns (sf_27)
     - 0.2 to 1.5 ns (ss_m40)
     - at most 10 ns
   * - extra width of LAG at 50 ns and 5 us
     - 1.1 to 2.7 ns (ss_m40)
     - 1.0 to 2.4 ns (ss_m40)
     - at most 10 ns
   * - width of RST
     - 27.7 ns (ff_m40) to 39.8 ns (ss_85)
     - 36.5 ns (ff_m40) to 58.6 ns (ss_85)
     - at least 20 ns
   * - LEAD and LAG never high together
     - 1 at every corner
     - 1 at every corner
     - 1
   * - a P2 edge with no P1 edge before it gives no LAG
     - 1 at every corner
     - 1 at every corner
     - 1
   * - a swallowed P1 edge sets the flag and resets nothing, and DP1 clears it
     - 1 at every corner
     - 1 at every corner
     - 1
   * - the flag and LAG hold from the swallowed edge until DP1
     - 1 at every corner
     - 1 at every corner
     - 1
   * - discriminator and element clear within two P1 periods
     - 1 at every corner, 18 runs each
     - 1 at every corner, 18 runs each
     - 1
   * - supply current on the cells' supply bench at 10 us
     - 70.5 nA (ff_m40) to 82.9 nA (ss_85)
     - 27.2 nA (ff_m40) to 38.3 nA (ss_85)
     -
   * - area (signoff's ``ludel_disc.area_um2``)
     - 2,094 um2
     - 839 um2
     -

The swallow runs of the flip-flop discriminator drove it alone with ideal P1,
DP1 and ARM. Those of the redrawn one run the element under it, whose flag
they read. The fault ``lag_not_held_by_rst`` takes the two devices on RST
out of the LAG gate, so LAG = NOR(Q2B, DP1) pulses after every reset while Q2
clears, and its fault entry expects ``disc_clears`` to fail. In a copy with
the patch, ``signoff sim`` of the two benches at tt_27 and ff_m40 read 0 for
``disc_clears`` and met every other row. It replaces ``reset_on_every_p1``,
whose flip-flop QC the redraw removed. A first choice, the master of Q2
armed without ARM, could not be drawn: tying its ARM gates to VDD drew a VDD
track that the shared tracks refuse, and taking them out left ARM connected
to nothing in the cell.
