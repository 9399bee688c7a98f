The lead-lag discriminator, ludel_disc
======================================

The discriminator compares the delayed edge DP1 of the delay element with the
reference edge P2. It asserts LEAD from DP1 to P2 when DP1 comes first
(t_d < t_i) and LAG from P2 to DP1 when P2 comes first. Once both edges are
in, it resets the delay element and itself. It is plain CMOS logic with no
bias current, so the two paths differ only by gate delays.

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
       the delay element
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
     - active high, to the delay element's ``RST``; a pulse of 150 ns to
       230 ns once both edges are in, or when a P1 edge finds DP1 high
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
       finds ARM high and DP1 low until DP1 arrives

Operation
---------

Each of the three inputs P1, P2 and DP1 has an edge detector, a minimum
inverter followed by two inverters of L = 2 um, whose output is the inverted
input delayed by a few nanoseconds. A three-input NAND of the input, its
delayed inverse and a qualifier gives a low pulse on the rising edge only.

- The DP1 and P2 pulses are qualified by ARM and set the latches Q1 and Q2.
  Both paths are drawn alike, so their delays match.
- The P1 pulse with DP1 high sets the latch QC. This is the self-clearing
  case of a power-up state with DP1 high and no reset.
- The P1 pulse with ARM high and DP1 low sets the missing-edge latch F. ARM
  enters this gate through two inverters of L = 8 um (ARMD), because the
  element raises ARM about 1 ns after the same P1 edge, inside the pulse.

RST is Q1 and Q2, or QC. It runs through five inverters of L = 8 um and is
squared up by two minimum inverters into RD and RDB, which clear Q1, Q2 and QC
at once. RST therefore lasts for the delay of the chain, 150 ns to 230 ns over
the corners, and the latches stay cleared for the same time after it ends. F is cleared by
DP1 or by RD, so it holds through every reset that comes before DP1.

LEAD is Q1 and not Q2 and not F; LAG is Q2 and not Q1, or F. The two output
gates lock each other out, so LEAD and LAG are never high together, and both
take RDB as an input, so neither can glitch while the latches clear. The
first draft without that input showed a 1.6 ns LAG pulse 200 ns after each
reset, when the slow edge of the chain released Q1 before Q2. LEAD and LAG
end on the edge that completes the pair, not on the reset, so each pulse is
longer than its edge spacing by about one gate delay.

A P1 edge does not reset the discriminator in the ordinary case, where both
edges of the previous period have come and the reset is long over. Every
other state clears within two P1 periods:

- DP1 high with no reset: the next P1 edge sets QC and resets the element.
  That P1 edge is lost, and the next one starts a clean period.
- Q1 set alone (a stale LEAD): LEAD lasts until the next P2 that follows an
  accepted P1 edge.
- Q2 set alone (a stale LAG): LAG lasts until the next DP1.
- F set: the flag holds LAG and the pull-in until DP1 arrives.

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
     - 0.84 / 0.15, 0.42 / 0.15
     - gates, latches and output inverters
   * - ``edge_p``, ``edge_n``
     - 0.84 / 2, 0.42 / 2
     - the delayed inverters of the three edge detectors
   * - ``hold_p``, ``hold_n``
     - 0.84 / 8, 0.42 / 8
     - the reset chain and the two inverters of ARMD

Layout
------

``layout/ludel_disc.tcl`` draws the cell from the shared placing and routing
of ``layout/cell.tcl``. ``layout/ludel_disc.place.tcl`` orders both rows by
signal path, so each NMOS device sits under its PMOS partner. The cell is
197.4 um by 40.7 um. It holds 132 devices in one row pair, which is longer
than the loop's area budget will allow. The redrawn discriminator will be
placed in two or more row pairs, as the cell layout note describes (Placement of
several pairs). Trial folds of this first cell into two and three pairs, with
their sizes and wiring capacitance, are in that note (Trial on the first
discriminator).

Benches
-------

Two plain decks run on the extracted cell at every corner.

``benches/disc.sp`` drives the discriminator alone with ideal P1, P2, DP1 and
ARM. DP1 and ARM fall 30 ns after the reset that the discriminator should
give, as the element's would. The first P2 edge of every run comes before any
P1 edge.

- Runs 1 to 4 place DP1 50 ns and 5 us before and after P2 at t_i = 10 us and
  measure the second period. The extra width of each pulse is its width less
  the spacing of the 50 % points of the two edges that made it.
- Runs 5 to 7 swallow a P1 edge (t_d = 2.5 t_i at t_i = 2 us) at P1 duties of
  10 %, 50 % and 90 %. The flag must rise within 20 ns of the swallowed edge
  and fall within 20 ns of DP1, no reset may come before DP1, and the flag
  and LAG must stay high from the swallowed edge and from P2 until DP1.

``benches/disc_clear.sp`` puts the extracted delay element under the
discriminator at t_i = 1 us, with V_D set for a Q4 current of 360 nA
(t_d near 0.5 us). Five runs start at full VDD from latch states set with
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

The clearing runs keep the maximum time step at 5 ns. At 20 ns the element's
latches settled the wrong way in state 5 at 50 % duty (tt_27), and the run
failed for a reason that a 0.5 ns step did not show.

``bin/ludel disc`` turns the measured edges into the figures. Its evaluation
is held against hand values in ``tests/pump_disc.test``.

Figures
-------

The figures below come from ``signoff run signoff/ludel.toml`` on the
extracted cells of this issue's final layout, at all 15 corners. Each is a
binding row of our own.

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
     - 858 fF
     -
   * - extra width of LEAD at 50 ns and 5 us
     - 0.6 to 1.9 ns (fs_85)
     - at most 10 ns
   * - extra width of LAG at 50 ns and 5 us
     - 0 to 0.7 ns (sf_m40)
     - at most 10 ns
   * - width of RST
     - 154 ns (ff_m40) to 228 ns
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
     - 1 at every corner, 15 runs each
     - 1

The first sign-off run of the bench left the latches to the operating point,
which at ss_m40 and three other corners chose the missing-edge latch set. LAG
was then high before the first P1 edge, and the P2-first and flag rows read 0.
The deck now starts from cleared latches; the states of power-up are the
subject of ``benches/disc_clear.sp``.
