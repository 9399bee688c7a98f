Supply current of the loop's cells at 10 us
===========================================

Row 5 of the specification holds the mean supply current of the loop and its
bias to 1.0 uA at t_i = 10 us at every corner. The loop is not laid out yet,
so the supply budget of the sizing takes the currents of its three cells from
a bench on the extracted cells. The bench feeds the stretch row
``cells_supply`` of our own, which holds the sum of the three cells to 1.0 uA
and gates nothing; row 5 itself comes with the loop's top.

Bench
-----

``benches/cells_supply.sp`` wires ``ludel_delay``, ``ludel_disc`` and
``ludel_pump`` as in the loop, with the discriminator's MISS on the pump's
PULLIN. A bench source holds V_D in place of Cb. Each cell's VDD pin has a
1.8 V source of its own, so each current is read alone, and the 50 nA into
IBIAS comes from a fourth source. A 0 V source between the element's IQ4 and
the pump reads I_Q4.

A DC sweep of V_D from 0.6 V to 1.5 V in 10 mV steps, with the pump on IQ4 as
in the loop, finds the V_D at which I_Q4 is 18 nA. The bench then places I_Q4
at 17.90 nA to 17.98 nA, and t_d comes to 9.5 us to 12.6 us over the corners.
Each period thus has a LAG pulse of up to 2.6 us, or at ff_m40 and ff_27 a
LEAD pulse of up to 0.5 us, where a locked loop has only its dither.

The latches start cleared (``.ic`` on the element's Q and QB and on the
discriminator's Q1, Q2, QC and F with their complements), and the element
autozeroes for 50 us before the first P1 edge. P1 has a period of 20 us with
10 ns edges and is high for 10 us, and P2 rises as P1 falls. Periods 1 and 2
settle. Periods 3 and 4, each from a P1 edge to the next, are measured: the
mean current of each of the four sources, the number of DP1 edges and of
resets, t_d and I_Q4.

``bin/ludel supply`` averages the two periods and prints the current of each
cell and of the bias source in nA, the sum of the three cells in uA
(``idd_cells_ua``, the row's figure) and t_d. It fails on a missing, empty,
cut or garbled file, on a missing or repeated period, and on a period without
exactly one DP1 edge and one reset, so a period that misfired never reads as
a current. The reset count caught misfires in which DP1 still came (see
Numerics). The cases of the command are in ``tests/supply.test``.

The latches start cleared, and since the redrawn discriminator the masters of
its flip-flops are cleared too (``.ic`` on M1, M2, MC and MF).

The bench leaves out two currents. The pump's LEAD and LAG charge flows into
the V_D source, where in the loop it flows through Cb to VDD, and its mean is
zero in lock. The charge of the P1 and P2 inputs comes from their sources,
which lie outside the loop.

Numerics
--------

The trials below were made at tt_27 on the netlists of the sign-off run, with
signoff's start-up file (``ngbehavior=hsa``) and ``reltol=1e-4``. The
reference has a maximum step of 1 ns. Timepoints are the better measure of
cost, as the machine was shared.

.. list-table::
   :header-rows: 1
   :widths: 22 9 8 23 11 9 9 9

   * - integration
     - step
     - trtol
     - edges in periods 3 and 4
     - timepoints
     - element, nA
     - disc, nA
     - pump, nA
   * - trapezoidal (reference)
     - 1 ns
     - 1
     - right
     - 133,503
     - 390.8
     - 175.2
     - 38.16
   * - trapezoidal
     - 50 ns
     - 7
     - no DP1 and no reset in either
     - 3,636
     -
     -
     -
   * - trapezoidal
     - 50 ns
     - 1
     - right
     - 7,963
     - 391.5
     - 175.2
     - 38.16
   * - trapezoidal
     - 100 ns
     - 1
     - right
     - 6,723
     - 393.0
     - 175.2
     - 38.16
   * - trapezoidal
     - 200 ns
     - 1
     - right
     - 6,101
     - 393.6
     - 175.2
     - 38.16
   * - gear, second order
     - 50 ns
     - 7
     - no reset in period 3, no DP1 in period 4
     - 4,935
     -
     -
     -
   * - backward Euler
     - 50 ns
     - 7
     - right
     - 23,650
     - 392.4
     - 175.9
     - 38.18

Earlier trials in ngspice's own mode, whose transients gave the same currents
within 0.03 %, showed the same pattern. At the default trtol, trapezoidal
integration was right at 5 ns and 10 ns, lost a reset and a DP1 edge at 20 ns
and both DP1 edges at 50 ns, and gear lost every reset at 20 ns and at
50 ns.

The bench runs trapezoidal integration at trtol=1 and a maximum step of
t_i/200 (50 ns). Its currents lie within 0.2 % of the reference. trtol=1
shortens the steps where the LTE estimate grows, which is on the edges, and
leaves the ramps at the maximum step. Coarser steps save few timepoints,
because at 50 ns about 900 of the 1,300 of a period already fall on edges,
and they move the element's current by 0.6 % to 0.7 %. Backward Euler gets the
edges right at three times the timepoints.

Cost
----

Under ``ngbehavior=hsa`` a point of the DC sweep takes about 60 Newton
iterations, against about 3 in ngspice's own mode. The first version of the
deck swept 701 points (0.3 V to 1.7 V in 2 mV, as the delay-law bench does),
which took 40 s of its 56 s at tt_27, against 1 s without the mode. The
transient was the same in both modes. The sweep now has 91 points and takes
about 3 s.

The bench alone at tt_27, as ``signoff sim`` runs it, took 25 s and 27 s of
wall time, 24 s to 27 s of CPU. About 17 s of that is the transient. At all 15
corners on three cores it took 153 s of wall time and 391 s of CPU, 26 s a
corner, a quarter of the 98 s of ``disc_clear``.

The sign-off run of the spec group took 920 s of wall time on four cores
(3,183 s of CPU) for all five cell benches. Each run of this bench there took
23 s to 71 s of wall time, as the machine was loaded by other work.

Figures
-------

The figures come from ``signoff run signoff/ludel.toml --only drawn,spec`` at
commit df8c3c9, on the extracted cells, at all 15 corners. That run has the
redrawn discriminator and the element and pump with every logic PMOS at
L = 0.25 um. The bias source gives its 50 nA at every corner, and the three
cells draw 0.292 uA to 0.412 uA, so the stretch row holds at every corner. The
last column gives the three cells in the run at commit 5a36a7a, with the first
discriminator and the logic PMOS at L = 0.15 um.

.. list-table:: Mean currents over periods 3 and 4
   :header-rows: 1
   :widths: 11 9 9 12 11 10 14 14

   * - corner
     - V_D, V
     - t_d, us
     - element, nA
     - disc, nA
     - pump, nA
     - three cells, uA
     - at 5a36a7a, uA
   * - tt_27
     - 1.041
     - 10.99
     - 227.4
     - 78.3
     - 38.22
     - 0.344
     - 0.546
   * - tt_m40
     - 0.888
     - 10.81
     - 188.6
     - 75.8
     - 37.81
     - 0.302
     - 0.470
   * - tt_85
     - 1.160
     - 11.25
     - 267.4
     - 81.8
     - 38.49
     - 0.388
     - 0.714
   * - ss_m40
     - 0.875
     - 12.24
     - 174.6
     - 79.2
     - 37.71
     - 0.291
     - 0.451
   * - ss_27
     - 1.028
     - 12.34
     - 208.9
     - 80.7
     - 38.11
     - 0.328
     - 0.503
   * - ss_85
     - 1.147
     - 12.60
     - 244.5
     - 83.0
     - 38.31
     - 0.366
     - 0.581
   * - ff_m40
     - 0.901
     - 9.50
     - 202.1
     - 70.5
     - 41.05
     - 0.314
     - 0.501
   * - ff_27
     - 1.054
     - 9.81
     - 247.2
     - 73.4
     - 40.41
     - 0.361
     - 0.641
   * - ff_85
     - 1.173
     - 10.08
     - 292.1
     - 81.9
     - 38.41
     - 0.412
     - 1.214
   * - sf_m40
     - 0.845
     - 10.93
     - 185.7
     - 74.8
     - 37.70
     - 0.298
     - 0.460
   * - sf_27
     - 0.998
     - 10.94
     - 225.9
     - 77.2
     - 38.10
     - 0.341
     - 0.530
   * - sf_85
     - 1.117
     - 11.16
     - 267.2
     - 81.4
     - 38.34
     - 0.387
     - 0.628
   * - fs_m40
     - 0.931
     - 10.81
     - 190.9
     - 77.2
     - 37.93
     - 0.306
     - 0.480
   * - fs_27
     - 1.084
     - 11.15
     - 227.1
     - 79.3
     - 38.13
     - 0.344
     - 0.577
   * - fs_85
     - 1.203
     - 11.41
     - 265.7
     - 82.3
     - 38.55
     - 0.387
     - 1.000

Where the current goes
----------------------

A probe run at tt_27 with the waveforms written, on the netlists and
numerics of the run at commit 329a798, splits each cell's charge of a period
(20 us). The gate F has since been changed, which cut its share.

- The element takes 7.8 pC. 3.0 pC is its steady 150 nA between events: the
  tail of about 95 nA and three copies of I_in (the source, the tail's copy
  and Q4, whose current the pump sinks). 2.3 pC flows in the 0.4 us before
  DP1, while S1 falls slowly through the gate F, as the delay element note
  describes under Supply current. About 1.7 pC flows while RST is high: for
  its 190 ns V_I and S1 sit near 0.1 V and 0.16 V, so the reset pull-down of
  V_I takes the current of the first stage's PMOS through the autozero
  switch, about 9 uA. The element's RST port needs only 20 ns.
- The discriminator takes 3.5 pC, almost all on edges: 1.9 pC from DP1 to
  the end of RST, 0.7 pC in the 0.3 us after it, while the slow chain of the
  reset recovers, 0.6 pC at P2's edge and 0.3 pC at P1's. Its leakage is
  3.5 nA.
- The pump's 38 nA is the steady 2 I_Q4 of its PMOS mirror diode.

With an ideal RST of 20 ns the delay element note's second probe read 281 nA
for the element at tt_27 (331 nA with IBIAS); under the discriminator it draws
392 nA, and the 170 ns by which the reset exceeds 20 ns account for about
75 nA of the difference.

At ff_85 the cells' steady currents dominate: 380 nA in the discriminator,
which is leakage, and 292 nA in the element. The discriminator's leakage
alone is thus 38 % of the row 5 limit, before the element, the pump and the
bias. At the hot fast corners the budget therefore needs less leakage in the
logic as well as the element's levers: a shorter RST, and the gate F.

The parts of the ff_85 current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizing's supply prediction at 10 us for ff_85 fell from 1.447 uA to
0.646 uA (``design/ludel_loop.sizing`` made from the cell figures of commit
5a36a7a and of commit df8c3c9). The bias and the estimate of the PTAT are the
same in both, 76 nA and 157 nA.

- The discriminator fell from 571 nA to 82 nA. Its 380 nA of leakage went with
  the PMOS at L = 0.25 um, and its events with the 28 ns to 40 ns reset, the
  flip-flops in place of the edge detectors and the shorter wiring of the
  folded cell (474 fF against 858 fF).
- The element fell from 602 nA to 292 nA. The sizing's parts of it are the
  tail, 109 nA, the source and Q4, 36 nA, and the pump's feed, 36 nA; the
  remaining 111 nA is leakage and the charge of the period's events, the
  reset, the fall of S1 and the long inverters that delay QB. The bench does
  not split those three.
- The pump fell from 42 nA to 38 nA, its two copies of I_Q4.

The leakage of the logic is no longer measured apart. The architecture's
leakage table gives about 5 pA for an off PMOS of 0.84 / 0.25 um and 13 pA for
an off NMOS of 0.42 / 0.15 um at ff_85, so the logic of the three cells, about
200 devices, leaks a few nanoamperes, against about 520 nA before.
