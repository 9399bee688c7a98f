Bench cost and the sign-off time
================================

CI must end within 60 minutes on two cores. Most of that time will go into the
transient runs of the loop benches, so we measured one bench run on an extracted
netlist and projected the whole sign-off run of the LUDEL architecture from it.

Measured run
------------

The run is the delay-law bench at tt_27 on the extracted ``ludel_delay``, as
signoff wrote it (``build/signoff/ludel/spec/delay_law/tt_27/run.sp``, with the
project's ``reltol=1e-4``), run with ``ngspice -b`` pinned to one core of this
8-core machine. We timed the deck whole and two cut copies of it, one that stops
after the operating point and one that stops after the DC search for V_D. Each
was run eight times, and the table gives the medians.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - part
     - wall time
     - what it is
   * - model load and operating point
     - 0.45 s
     - 8 runs, 0.44 s to 0.55 s
   * - DC search of V_D
     - 0.30 s
     - 701 points, 0.3 V to 1.7 V
   * - four transients
     - 2.97 s
     - 7.6 periods of P1 and 5,332 timepoints in all
   * - whole run
     - 3.72 s
     - 8 runs, 3.67 s to 4.04 s

The signoff header loads the kit's model files one by one, which takes about
0.45 s. That is ten times less than the 5 s of the combined library that the
architecture assumed, so the model loads no longer matter. The transient costs
0.56 ms per timepoint for this cell (68 transistors, 2 MIMs and 231 coupling
capacitors). With the maximum step at t_d/200 a period of 2 t_d takes about 700
timepoints, or 0.39 s.

A coarser step saves less than one would hope. At t_d/50 the same deck took
3,100 timepoints and 2.42 s of transient (0.32 s a period), and kd moved by at
most 0.7 %. The tolerance costs more. At ngspice's default reltol of 1e-3 the
deck at t_d/50 took 1,639 timepoints and 1.73 s, but then the latch of the
element settled the wrong way in the 90 % duty run (see the delay element note),
so the project runs at 1e-4.

Projection for the sign-off run
-------------------------------

The loop with its PTAT bias will have about 170 devices, two and a half times this
cell, so we take 2.5 times the cost a period, about 0.8 s at t_i/50. Each run adds
0.5 s of model load and about 1 s of signoff's own work.

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 12 12

   * - bench
     - runs
     - periods per run
     - periods
     - core-s
   * - lock, 4 t_i and 2 stretch t_i at 15 corners
     - 90
     - 3 of trim, then 2 starts of 25
     - 4,770
     - 3,820
   * - lock under mismatch, 30 samples at 4 t_i
     - 120
     - 53
     - 6,360
     - 5,090
   * - step, both directions
     - 15
     - 15 of settling and 2 of 45
     - 1,575
     - 1,260
   * - jitter
     - 15
     - 200 at tt_27, 100 elsewhere
     - 1,600
     - 1,280
   * - pull-in
     - 15
     - 100
     - 1,500
     - 1,200
   * - PTAT
     - 15
     - none, about 2 s each
     -
     - 30
   * - faults, on the step bench
     - 30
     - 105
     - 3,150
     - 2,520
   * - load and signoff overhead
     - 300
     - 1.5 s each
     -
     - 450

The total is about 15,650 core-s, or 2 hours 10 minutes on two cores, against
60 minutes. DRC, LVS and extraction of the six cells add a few minutes (Magic
needs 2 to 3 minutes for the 16 pF MIM array). The bench plan of the
architecture therefore has to shrink by about 2.5 times before the loop benches
are written. The periods are where the time goes, and the largest items are
these.

- The lock rows under mismatch (6,360 periods). A trim close enough to start
  each sample 10 % off with fewer settling periods, or fewer averaged periods
  where the estimator allows it, cuts this row most.
- The two starts of every lock point, which the second review of the plan
  asks for. Each start must settle from 10 %, which at gamma = 0.3 takes 15
  periods to reach 0.05 %.
- The faults on the step bench (3,150 periods). A fault needs only to fail one
  corner, so it can be run at the corners where its row is weakest.

These figures are a projection. The cost per period of the loop is scaled from
this cell by its size, and the period counts follow the architecture and the
lock runs from both sides that the second review asks for. Each later issue
reports the measured CI time.

Measured CI time
----------------

``.ci/run`` on a fresh clone, pinned to two cores with ``taskset -c 0,1``, took
214 s in all once the delay element was built. The spec check (15 delay-law
runs) took 117 s and the fault check 86 s, and signoff ran them side by side.
Inside CI a delay-law run took 5 s to 26 s of wall time against 3.7 s alone on
a core, so the projection above should be read with signoff's own overhead and
the sharing of the two cores in mind.

The device extraction added about 12 s of ngspice runs to the build (five runs
of 3.7 s to 4.7 s, two at a time). The first run with it took 293 s, because
the fault's copy ran ``make build`` and so the extraction again, beside the
spec check. Its copy now runs ``make layout``, which remakes all that the patch
touches. ``.ci/run`` on a fresh clone at commit f4fd89c, pinned to two cores,
then took 242 s, with the spec check at 125 s and the fault check at 89 s.

The discriminator and the pump added three benches at every corner. Each was
timed alone on one core at tt_27 on the extracted cells:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - bench
     - time a corner
     - runs
   * - ``disc``
     - 22 s
     - seven transients of the discriminator alone, ideal inputs
   * - ``disc_clear``
     - 98 s
     - fifteen transients of the delay element and the discriminator, at a
       maximum step of 5 ns
   * - ``pump``
     - 15 s
     - six operating points and 24 transients of the pump

``disc_clear`` is the largest, about 1,500 core-s over the 15 corners. Its
cost is in the element's logic edges rather than in its length: halving t_i
and the simulated time from 12.5 us to 6.45 us took it from 113 s to 98 s. A
maximum step of 20 ns would have cost less, but the element's latches then
settled the wrong way in one run. These cell benches stand outside the period
budget above, which counts the loop benches alone.

``.ci/run`` on a fresh clone at commit 5e4b6de, with the discriminator and the
pump, pinned to two cores, took 1,295 s. The spec check took 1,163 s and the
fault check 92 s. The cell benches thus took CI from about 4 minutes to about
22, and ``disc_clear`` is most of it.

The loop at schematic level
---------------------------

``bin/ludel check ludel_loop`` gives the first measured cost a period of the
whole loop. Each run is the loop's schematic netlist with the three cells at
schematic level, the tt models and 50 nA into IBIAS, at a maximum step of
t_i/200 and reltol 1e-4, one ngspice thread.

With ngspice's default trapezoidal integration, and with gear of order 2, the
loop lost periods. In five of six runs of 20 or 44 periods, at maximum steps
from t_i/400 to t_i/3000, the element's firing or the DP1 edge fell inside one
accepted step of a few nanoseconds, and either the element's latches came out
reset instead of fired or the discriminator missed DP1. The same deck with
the extracted cells lost 3 of 6 periods at t_i/200. Tighter tolerances
(reltol 1e-5, trtol = 1, a smaller chgtol) did not help, and neither did
backward Euler at reltol 1e-3. Backward Euler (``method=gear maxord=1``) at
reltol 1e-4 ran every period of every run, and it agreed with gear at a
maximum step of t_i/3000 within 0.06 % on the periods that both ran. The loop
runs therefore use it.

A lock run at t_i/200 later lost a period to a latch that flipped inside one
step (``doc/ludel_loop.rst``, Numerics), so the check runs at a maximum step of
t_i/1000. Its three runs, side by side on an otherwise quiet machine of eight
cores, took 1,043 s for 94 periods: 11.1 s a period with the model load and
the operating point, 11.07 s without them. The load and operating point take
about 1.2 s a run. At t_i/200 the same runs had cost 7.3 s a period on a
loaded machine, and the cell benches' decks of the element alone cost about
0.4 s a period, so the loop's logic edges are where the time goes: about 4,000
timepoints a period at 2 ms each.

The check is part of ``make test`` and of the fault ``ut_for_ut_over_kappa``.
In CI on two cores the check's runs took 881 s of ngspice for 94 periods,
9.4 s a period, about 8 minutes of wall time. signoff gives a fault's copy
one core. A first CI run at commit 4af478b ran out of time there, because the
clean copy's runs did not find those of the build (their decks name the
project's folder) and both copies ran all three runs one after another. The
key of a run now leaves the folder out, and the check stops after the first
stage that fails, so the clean copy takes the build's results and the
patched copy runs the LEAD step alone, about 7 minutes on one core.

The period budget of the architecture counts 6,850 periods of the loop
benches at 0.8 s a period, 46 minutes on two cores. At the measured 11.1 s a
period the same periods take 76,000 core-s, about 10.6 hours on two cores,
and at t_i/200 about 6.9 hours. The extracted loop has more nodes and will
cost more. The loop benches as planned therefore cannot run in CI. The cost a
period has to fall about tenfold, or the periods, before the lock, step and
jitter benches are written. The places to look are the integration (the
trapezoidal rule at t_i/200 cost 2.7 s a period, but lost periods), the
events of a period (each logic edge costs some hundred timepoints), and the
periods each bench needs.
