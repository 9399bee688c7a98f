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
step (The adaptive delay loop, ludel_loop, Numerics), so the check runs at a maximum step of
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

The cell benches' steps
-----------------------

The cells were redrawn after ``disc_clear`` was given its maximum step of
5 ns, so the steps of the costly cell benches were chosen again. A step is
usable when every run is right, with each figure of the post command giving
the same verdict at every corner, and when each figure lies within 0.1 ns or
1 % (the larger) of a reference run at a fine step. The figures of
``disc_clear`` are 0 or 1, so its edge intervals in the data file were held to
the same rule: the element's delay, DP1 to LEAD, the LEAD width, P2 to RST and
the LEAD width less the spacing of DP1 and P2. The runs are copies of the
decks that signoff wrote at commit 1bb4290, with only the ``tran`` line
changed, run with ``ngspice -b`` under signoff's own ``.spiceinit``. The costs
are CPU time a corner, with two to four runs sharing two cores.

Only ``disc_clear`` costs more than 30 s a corner everywhere, 131 s at tt_27.
``cells_supply`` costs 25 s at tt_27 and 31 s at ss_m40, of which its DC
sweep takes about 6 s. ``disc`` costs 15 s, ``delay_law`` 9 s and ``pump``
7 s at tt_27.

.. list-table::
   :header-rows: 1
   :widths: 20 14 36 15 15

   * - bench
     - step
     - runs
     - worst deviation
     - cost a corner
   * - ``disc_clear``
     - 5 ns
     - right at 15 corners
     - 0.06 ns
     - 131 s
   * - ``disc_clear``
     - 10 ns
     - DP1 lost in one run at ff_85
     -
     - 113 s
   * - ``disc_clear``
     - 20 ns
     - right at the three tt corners
     - 6.0 ns
     - 107 s to 127 s
   * - ``cells_supply``
     - 50 ns
     - right at 15 corners
     - 0.09 %
     - 25 s to 31 s
   * - ``cells_supply``
     - 100 ns
     - a reset lost at sf_m40
     - 0.26 %
     - 19 s to 24 s
   * - ``cells_supply``
     - 200 ns
     - DP1 lost at eight corners
     -
     - 11 s to 18 s

The reference of ``disc_clear`` is a 0.5 ns step at tt_27, ff_85, sf_m40 and
ss_m40, the corners with the least margin of RST after P2, the largest LEAD
width error and the slowest latches. The reference of ``cells_supply`` is a
5 ns step at tt_27 and ss_m40. A 7 ns step of ``disc_clear`` was right at
ff_85 but cost 128 s there, too little saving to study further. Both benches
keep their steps.

The loop study found KLU and device bypass to cut the wall time by about a
third without moving the timepoints, so ``disc_clear`` was run again at 5 ns
with both at all 15 corners, four runs at a time on four cores. Every run was
right, every edge interval lay within 0.07 ns of signoff's run at the same
corner and within 0.06 ns of the 0.5 ns reference at its four corners, and
tt_27 took 98 s against 152 s for the same deck without them, run beside it.
``cells_supply`` run the same way was right at all 15 corners, every figure
within 0.1 % of signoff's run and of the 5 ns reference, and tt_27 took 19 s
against 26 s. Both benches now set KLU and bypass. So does ``disc``, whose
figures all stayed within 0.1 ns (their printed resolution) at all 15 corners
and whose tt_27 run took 12 s against 17 s. ``pump`` saved 0.9 s a corner,
but its charge intercepts moved by up to 0.045 fC (16 %), and ``delay_law``
took longer at tt_27 (11.3 s against 9.1 s), so those two benches keep the
default solver.

The setting of the loop runs
----------------------------

The loop runs of the project were chosen again for the redrawn logic by a
study of settings (``bin/ludel loopstudy``). Each run is the loop's schematic
netlist at tt_27 with 50 nA into IBIAS, 10 periods at one t_i from V_D for
t_d = 1.1 t_i by the sizing's delay law, one ngspice thread. Every setting is
held against a reference run from the same start under backward Euler at a
maximum step of t_i/3000 and chgtol 1e-16 C. A setting is usable only where
every period of every run is right (each P1 edge followed by a DP1 edge before
the next) and t_d of every period lies within 0.1 % of the reference's.

The grid is backward Euler and the trapezoidal rule at maximum steps of
t_i/100, t_i/200 and t_i/500, chgtol of 1e-14 C (ngspice's default) and
1e-15 C, each with and without KLU and device bypass. Since no setting of it
came near the cost we wanted, two more grids were run, each with KLU and
bypass on: gear of order 2 at the same steps and chgtols, and backward Euler
at reltol 1e-3 and at a trtol of 20 and 50 (ngspice's default is 7). All runs
use reltol 1e-4 except where the table says otherwise.

Each cell gives the worst deviation of t_d from the reference over the 10
periods, the timepoints a period and the wall time a period with the model
load. The timepoints are ngspice's own count, which takes in the rejected
steps: in a run at 10 us (t_i/100, KLU and bypass) it gave 30,146 where the
output held 17,865 accepted points, and a run stopped by ``stop after 5000``
held 5,000 points against a count of 8,190. A lost period is named by the first period without its DP1 edge, and
"off" marks a run whose periods were all present but one of them lay more
than 0.1 % from the reference. The figures are those of one run of
``bin/ludel loopstudy -jobs 7`` at the code of this note's commit, seven runs
at a time on seven cores of this eight-core machine, so the wall times are
those of a busy machine. The same figures, with the iterations a period and
the message of each lost run, are in ``doc/loop_settings.tsv``, which that
run wrote. An earlier run of the same grid, whose decks differed only in the
count limit of each run, gave the same verdict, worst deviation, timepoints
and iterations for every one of the 248 runs.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - setting
     - t_i = 1 us
     - t_i = 10 us
     - t_i = 100 us
     - t_i = 1 ms
   * - reference: backward Euler, t_i/3000, chgtol 1e-16
     - 36,093, 54.6 s
     - 23,077, 37.9 s
     - 22,109, 35.8 s
     - 21,996, 37.6 s
   * - backward Euler, t_i/100, chgtol 1e-14
     - 0.072 %, 3,380, 6.5 s
     - 0.076 %, 3,007, 6.1 s
     - 0.016 %, 3,004, 6.4 s
     - off 0.693 %, 2,540, 5.2 s
   * - backward Euler, t_i/100, chgtol 1e-14, KLU
     - 0.075 %, 3,365, 5.2 s
     - 0.069 %, 3,011, 5.4 s
     - 0.012 %, 3,015, 5.1 s
     - lost, period 3
   * - backward Euler, t_i/100, chgtol 1e-14, bypass
     - 0.089 %, 3,381, 5.1 s
     - 0.052 %, 3,006, 4.9 s
     - 0.008 %, 3,015, 5.0 s
     - off 0.736 %, 2,547, 4.2 s
   * - backward Euler, t_i/100, chgtol 1e-14, KLU, bypass
     - 0.091 %, 3,356, 4.2 s
     - 0.051 %, 3,015, 4.0 s
     - 0.006 %, 3,005, 4.0 s
     - lost, period 1
   * - backward Euler, t_i/100, chgtol 1e-15
     - 0.015 %, 8,343, 15.8 s
     - 0.009 %, 8,047, 15.3 s
     - 0.005 %, 8,016, 14.3 s
     - lost, period 7
   * - backward Euler, t_i/100, chgtol 1e-15, KLU
     - 0.015 %, 8,352, 12.7 s
     - 0.013 %, 8,035, 12.5 s
     - 0.005 %, 8,007, 12.0 s
     - lost, period 5
   * - backward Euler, t_i/100, chgtol 1e-15, bypass
     - 0.026 %, 8,338, 13.1 s
     - 0.016 %, 8,052, 12.2 s
     - 0.011 %, 7,999, 11.7 s
     - lost, period 0
   * - backward Euler, t_i/100, chgtol 1e-15, KLU, bypass
     - 0.029 %, 8,336, 10.2 s
     - 0.017 %, 8,038, 10.0 s
     - 0.010 %, 8,004, 9.2 s
     - off 0.871 %, 6,730, 8.5 s
   * - backward Euler, t_i/200, chgtol 1e-14
     - off 0.100 %, 4,034, 7.7 s
     - 0.072 %, 3,237, 6.4 s
     - 0.017 %, 3,204, 6.4 s
     - off 0.128 %, 3,060, 6.4 s
   * - backward Euler, t_i/200, chgtol 1e-14, KLU
     - off 0.100 %, 4,029, 6.8 s
     - 0.092 %, 3,236, 5.6 s
     - 0.016 %, 3,192, 5.3 s
     - off 0.133 %, 3,094, 5.7 s
   * - backward Euler, t_i/200, chgtol 1e-14, bypass
     - off 0.108 %, 4,023, 6.3 s
     - 0.070 %, 3,230, 5.2 s
     - 0.011 %, 3,204, 5.0 s
     - 0.015 %, 3,152, 4.8 s
   * - backward Euler, t_i/200, chgtol 1e-14, KLU, bypass
     - off 0.116 %, 4,050, 5.5 s
     - 0.061 %, 3,231, 4.2 s
     - 0.010 %, 3,200, 4.0 s
     - off 0.123 %, 3,145, 3.9 s
   * - backward Euler, t_i/200, chgtol 1e-15
     - 0.016 %, 9,006, 16.7 s
     - 0.011 %, 8,280, 15.1 s
     - 0.004 %, 8,204, 14.2 s
     - 0.005 %, 8,165, 14.8 s
   * - backward Euler, t_i/200, chgtol 1e-15, KLU
     - 0.017 %, 9,008, 14.2 s
     - 0.011 %, 8,276, 12.8 s
     - 0.004 %, 8,206, 12.1 s
     - 0.005 %, 8,156, 12.4 s
   * - backward Euler, t_i/200, chgtol 1e-15, bypass
     - 0.025 %, 9,003, 13.3 s
     - 0.022 %, 8,287, 12.1 s
     - 0.011 %, 8,215, 11.5 s
     - 0.030 %, 8,154, 12.4 s
   * - backward Euler, t_i/200, chgtol 1e-15, KLU, bypass
     - 0.028 %, 8,994, 11.1 s
     - 0.018 %, 8,272, 10.0 s
     - 0.012 %, 8,181, 9.4 s
     - 0.026 %, 8,170, 9.6 s
   * - backward Euler, t_i/500, chgtol 1e-14
     - 0.049 %, 6,065, 10.2 s
     - 0.049 %, 3,948, 7.5 s
     - 0.027 %, 3,779, 6.8 s
     - 0.015 %, 3,750, 7.2 s
   * - backward Euler, t_i/500, chgtol 1e-14, KLU
     - 0.048 %, 6,070, 8.7 s
     - 0.048 %, 3,956, 6.6 s
     - 0.026 %, 3,790, 5.9 s
     - 0.012 %, 3,724, 5.8 s
   * - backward Euler, t_i/500, chgtol 1e-14, bypass
     - 0.070 %, 6,063, 7.9 s
     - 0.023 %, 3,965, 5.7 s
     - 0.009 %, 3,793, 5.4 s
     - off 0.154 %, 3,730, 5.7 s
   * - backward Euler, t_i/500, chgtol 1e-14, KLU, bypass
     - 0.071 %, 6,061, 6.0 s
     - 0.026 %, 3,956, 4.5 s
     - 0.012 %, 3,778, 4.2 s
     - 0.016 %, 3,766, 4.5 s
   * - backward Euler, t_i/500, chgtol 1e-15
     - 0.023 %, 11,019, 18.2 s
     - 0.017 %, 8,992, 16.5 s
     - 0.004 %, 8,790, 14.4 s
     - 0.005 %, 8,752, 16.2 s
   * - backward Euler, t_i/500, chgtol 1e-15, KLU
     - 0.023 %, 11,033, 15.9 s
     - 0.012 %, 8,979, 13.5 s
     - 0.004 %, 8,801, 11.9 s
     - 0.005 %, 8,780, 14.0 s
   * - backward Euler, t_i/500, chgtol 1e-15, bypass
     - off 0.100 %, 11,022, 15.0 s
     - 0.045 %, 8,982, 13.0 s
     - 0.011 %, 8,789, 11.9 s
     - 0.027 %, 8,744, 13.3 s
   * - backward Euler, t_i/500, chgtol 1e-15, KLU, bypass
     - off 0.104 %, 11,035, 12.1 s
     - 0.044 %, 8,971, 10.6 s
     - 0.011 %, 8,802, 9.4 s
     - 0.029 %, 8,768, 11.2 s
   * - trapezoidal, t_i/100, chgtol 1e-14
     - off 0.677 %, 1,040, 2.3 s
     - off 0.886 %, 604, 1.8 s
     - lost, period 2
     - off 0.892 %, 555, 1.7 s
   * - trapezoidal, t_i/100, chgtol 1e-14, KLU
     - off 0.593 %, 1,030, 2.0 s
     - lost, period 8
     - lost, period 2
     - off 0.892 %, 551, 1.5 s
   * - trapezoidal, t_i/100, chgtol 1e-14, bypass
     - off 0.761 %, 1,031, 1.9 s
     - lost, period 0
     - lost, period 0
     - off 0.897 %, 553, 1.4 s
   * - trapezoidal, t_i/100, chgtol 1e-14, KLU, bypass
     - off 0.978 %, 1,037, 1.5 s
     - off 0.870 %, 596, 1.2 s
     - lost, period 0
     - off 0.897 %, 552, 1.1 s
   * - trapezoidal, t_i/100, chgtol 1e-15
     - off 0.668 %, 1,473, 2.9 s
     - off 0.476 %, 1,051, 2.3 s
     - lost, period 3
     - lost, period 7
   * - trapezoidal, t_i/100, chgtol 1e-15, KLU
     - off 0.797 %, 1,504, 2.5 s
     - off 0.482 %, 1,047, 2.0 s
     - lost, period 4
     - lost, period 7
   * - trapezoidal, t_i/100, chgtol 1e-15, bypass
     - off 0.691 %, 1,489, 2.7 s
     - off 0.484 %, 1,053, 2.0 s
     - lost, period 7
     - lost, period 1
   * - trapezoidal, t_i/100, chgtol 1e-15, KLU, bypass
     - off 0.685 %, 1,474, 2.0 s
     - off 0.470 %, 1,051, 1.6 s
     - lost, period 2
     - lost, period 2
   * - trapezoidal, t_i/200, chgtol 1e-14
     - off 0.276 %, 1,729, 3.0 s
     - off 0.292 %, 843, 2.0 s
     - lost, period 2
     - off 0.339 %, 751, 2.4 s
   * - trapezoidal, t_i/200, chgtol 1e-14, KLU
     - off 0.369 %, 1,731, 2.5 s
     - off 0.318 %, 845, 1.8 s
     - lost, period 2
     - off 0.339 %, 757, 1.9 s
   * - trapezoidal, t_i/200, chgtol 1e-14, bypass
     - off 0.276 %, 1,725, 2.7 s
     - off 0.209 %, 839, 1.8 s
     - off 0.342 %, 771, 1.6 s
     - off 0.342 %, 752, 1.7 s
   * - trapezoidal, t_i/200, chgtol 1e-14, KLU, bypass
     - off 0.276 %, 1,722, 2.2 s
     - off 0.265 %, 836, 1.4 s
     - off 0.806 %, 772, 1.5 s
     - off 0.342 %, 749, 1.4 s
   * - trapezoidal, t_i/200, chgtol 1e-15
     - off 0.473 %, 2,196, 3.6 s
     - off 0.299 %, 1,255, 2.9 s
     - lost, period 2
     - lost, period 1
   * - trapezoidal, t_i/200, chgtol 1e-15, KLU
     - off 0.473 %, 2,180, 3.0 s
     - off 0.303 %, 1,270, 2.3 s
     - lost, period 2
     - lost, period 3
   * - trapezoidal, t_i/200, chgtol 1e-15, bypass
     - off 0.416 %, 2,179, 3.2 s
     - off 0.360 %, 1,264, 2.3 s
     - lost, period 8
     - off 0.310 %, 1,155, 1.9 s
   * - trapezoidal, t_i/200, chgtol 1e-15, KLU, bypass
     - off 0.431 %, 2,185, 2.6 s
     - off 0.348 %, 1,250, 1.9 s
     - lost, period 7
     - off 0.309 %, 1,160, 1.5 s
   * - trapezoidal, t_i/500, chgtol 1e-14
     - off 0.117 %, 3,820, 5.5 s
     - off 0.165 %, 1,582, 3.5 s
     - lost, period 7
     - off 0.144 %, 1,352, 2.7 s
   * - trapezoidal, t_i/500, chgtol 1e-14, KLU
     - off 0.117 %, 3,818, 4.8 s
     - off 0.105 %, 1,585, 3.0 s
     - lost, period 8
     - off 0.144 %, 1,356, 2.2 s
   * - trapezoidal, t_i/500, chgtol 1e-14, bypass
     - off 0.117 %, 3,820, 5.0 s
     - off 0.113 %, 1,578, 3.0 s
     - 0.097 %, 1,377, 2.5 s
     - off 0.145 %, 1,355, 2.3 s
   * - trapezoidal, t_i/500, chgtol 1e-14, KLU, bypass
     - off 0.118 %, 3,817, 4.1 s
     - 0.098 %, 1,588, 2.4 s
     - lost, period 6
     - off 0.145 %, 1,348, 1.8 s
   * - trapezoidal, t_i/500, chgtol 1e-15
     - 0.010 %, 4,331, 6.4 s
     - off 0.184 %, 1,998, 3.6 s
     - off 0.109 %, 1,794, 3.5 s
     - off 0.115 %, 1,779, 3.2 s
   * - trapezoidal, t_i/500, chgtol 1e-15, KLU
     - 0.010 %, 4,333, 5.4 s
     - off 0.184 %, 2,000, 3.2 s
     - off 0.109 %, 1,792, 2.9 s
     - lost, period 7
   * - trapezoidal, t_i/500, chgtol 1e-15, bypass
     - 0.071 %, 4,334, 5.5 s
     - off 0.163 %, 1,998, 3.2 s
     - off 0.119 %, 1,798, 2.9 s
     - off 0.108 %, 1,784, 2.9 s
   * - trapezoidal, t_i/500, chgtol 1e-15, KLU, bypass
     - 0.067 %, 4,333, 4.6 s
     - off 0.155 %, 2,003, 2.5 s
     - off 0.120 %, 1,796, 2.6 s
     - lost, period 5
   * - gear 2, t_i/100, chgtol 1e-14, KLU, bypass
     - off 0.658 %, 1,216, 1.6 s
     - off 0.746 %, 788, 1.2 s
     - lost, period 5
     - lost, period 1
   * - gear 2, t_i/100, chgtol 1e-15, KLU, bypass
     - off 0.725 %, 1,836, 2.2 s
     - lost, period 1
     - lost, period 5
     - off 0.635 %, 1,277, 1.8 s
   * - gear 2, t_i/200, chgtol 1e-14, KLU, bypass
     - off 0.411 %, 1,923, 2.1 s
     - lost, period 2
     - lost, period 1
     - lost, period 1
   * - gear 2, t_i/200, chgtol 1e-15, KLU, bypass
     - off 0.565 %, 2,588, 2.7 s
     - off 0.431 %, 1,612, 2.0 s
     - lost, period 5
     - lost, period 9
   * - gear 2, t_i/500, chgtol 1e-14, KLU, bypass
     - off 0.186 %, 4,038, 3.8 s
     - off 0.176 %, 1,782, 2.1 s
     - off 0.163 %, 1,546, 2.0 s
     - lost, period 3
   * - gear 2, t_i/500, chgtol 1e-15, KLU, bypass
     - off 0.206 %, 4,686, 4.5 s
     - 0.079 %, 2,466, 2.9 s
     - off 0.152 %, 2,124, 2.6 s
     - off 0.174 %, 2,081, 2.7 s
   * - backward Euler, t_i/100, chgtol 1e-14, KLU, bypass, reltol 1e-3
     - off 0.187 %, 1,369, 1.7 s
     - lost, period 1
     - lost, period 5
     - off 0.534 %, 811, 1.3 s
   * - backward Euler, t_i/200, chgtol 1e-14, KLU, bypass, reltol 1e-3
     - 0.026 %, 2,060, 2.1 s
     - off 0.529 %, 1,129, 1.5 s
     - lost, period 1
     - off 0.284 %, 1,010, 1.4 s
   * - backward Euler, t_i/500, chgtol 1e-14, KLU, bypass, reltol 1e-3
     - 0.063 %, 4,145, 3.7 s
     - off 0.647 %, 1,869, 2.1 s
     - off 0.980 %, 1,667, 2.5 s
     - off 1.320 %, 1,604, 2.0 s
   * - backward Euler, t_i/200, chgtol 1e-14, KLU, bypass, trtol 20
     - off 0.114 %, 2,808, 3.0 s
     - off 0.469 %, 1,886, 2.7 s
     - off 0.439 %, 1,790, 2.6 s
     - lost, period 3
   * - backward Euler, t_i/200, chgtol 1e-14, KLU, bypass, trtol 50
     - off 0.140 %, 2,210, 2.3 s
     - off 0.455 %, 1,257, 1.9 s
     - lost, period 9
     - lost, period 2
   * - backward Euler, t_i/500, chgtol 1e-14, KLU, bypass, trtol 20
     - 0.080 %, 4,884, 4.6 s
     - 0.027 %, 2,722, 3.6 s
     - off 0.165 %, 2,424, 3.2 s
     - off 0.176 %, 2,282, 2.7 s
   * - backward Euler, t_i/500, chgtol 1e-14, KLU, bypass, trtol 50
     - 0.065 %, 4,284, 3.9 s
     - off 0.190 %, 2,040, 2.7 s
     - off 0.153 %, 1,772, 2.3 s
     - off 0.213 %, 1,747, 2.1 s

The study shows the following.

- The trapezoidal rule is never usable. It is 0.1 % to 1 % off at every t_i
  and step, and it loses periods at 10 us, 100 us and 1 ms even on the
  redrawn logic. Gear of order 2 is no better.
- Backward Euler at t_i/100 or t_i/200 loses periods or is off at 1 ms. The
  probe of one lost run (t_i/100, KLU and bypass) found the element's master
  latch flipped with its inputs still, while V_I ramped under a 10 us step
  (The adaptive delay loop, ludel_loop, Numerics).
- chgtol 1e-15 C keeps every period of backward Euler right at t_i/200 and
  t_i/500, but doubles the timepoints.
- reltol 1e-3 and trtol 20 or 50 cut the timepoints by a third to a half, but
  t_d moves by 0.15 % to 1 %.
- Against the same setting without them, KLU cut the wall time to 0.85 and
  bypass to 0.82 (medians over the runs that both finished), and the two
  together to 0.66, without more timepoints.

The cheapest usable setting, and the one every loop run now takes, is
backward Euler at t_i/500 with chgtol 1e-14 C, KLU and device bypass: 6.0 s,
4.5 s, 4.2 s and 4.5 s a period at 1 us, 10 us, 100 us and 1 ms, 0.07 % from
the reference at worst.

Where the time goes
~~~~~~~~~~~~~~~~~~~

At the chosen setting a period costs about 3,800 timepoints at 10 us to 1 ms
and 6,100 at 1 us, rejected steps included, of which the maximum step forces
1,000. The rest sit on the logic edges. In a run at 10 us (t_i/100, KLU and
bypass), 310 accepted points of a period fell in the 10 ns of the P1 rising
edge, at steps of 3 ps to 20 ps, and about 500 in the 10 ns where P1 falls
and P2 rises. Backward Euler's
error estimate at reltol 1e-4 sets these steps, which is why reltol and trtol
are the settings that move them, and why they also move t_d.

Today's loop against the new one
--------------------------------

Today's loop is the cells of commit 43f1880 under that commit's own
``bin/ludel loopsim`` at backward Euler t_i/1000 without KLU or bypass. The
new loop is the redrawn cells at the chosen setting. Both ran 10 periods from
the same V_D at each t_i, one core each, at the same time on this machine
with the other cores loaded.

.. list-table::
   :header-rows: 1
   :widths: 16 24 24 16 20

   * - t_i
     - today's loop, s a period
     - new loop, s a period
     - ratio
     - t_d of period 9, today / new
   * - 1 us
     - 15.25
     - 7.10
     - 0.47
     - 0.9929 / 0.9924 us
   * - 10 us
     - 10.04
     - 5.31
     - 0.53
     - 9.9798 / 9.9815 us
   * - 100 us
     - 9.26
     - 5.05
     - 0.54
     - 99.866 / 99.873 us
   * - 1 ms
     - 9.86
     - 5.32
     - 0.54
     - 991.35 / 991.33 us

The new loop costs about half of today's a period, not the fifth we set out
to reach, and it is 2.5 to 3.6 times the 2 s a period we wanted at schematic
level. Three attempts are recorded above: the grid of integration, step,
chgtol, KLU and bypass; gear of order 2 and reltol 1e-3; and trtol. Each
cheaper setting either lost a period or moved t_d by more than 0.1 %. The
cost is listed as a miss in the pending list with its best figure.

The extracted cells in the loop
-------------------------------

``bin/ludel loopsim NAME ... -view extracted`` wires signoff's extraction of
each cell (the netlists of ``signoff run --only drawn``) as the loop's
schematic does, with Cb as its MIM units and 50 nA into IBIAS, and runs it
at the chosen setting. One run of 10 periods each at 100 us and 1 us, on a
loaded machine, from the same V_D as the study:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - t_i
     - extracted, s a period
     - timepoints a period
     - t_d of period 9, extracted
     - t_d of period 9, schematic
   * - 100 us
     - 6.94
     - 4,632
     - 99.945 us
     - 99.873 us
   * - 1 us
     - 8.84
     - 6,920
     - 1.0050 us
     - 0.9924 us

This is the first figure of the extracted loop's cost, not a sign-off
figure. It is six to seven times the architecture's budget of 1.2 s a period.
From the same V_D the first period of the extracted loop was 8.8 % long at
100 us and 8.5 % long at 1 us, where the schematic's was 2.1 % and 4.0 %
short. The kd of the two views of the element say the same (at 1 us, 1.101
extracted and 0.972 for the schematic, from the check's run below). The
extracted loop therefore still had 0.5 % of its start error left at 1 us
after 10 periods, and the two t_d of period 9 are not yet a comparison of
lock points.

With the loop's own layout drawn, ``-view layout`` runs signoff's flat
extraction of the whole loop, with its wiring between the cells and under Cb.
At 100 us from the same V_D it cost 7.97 s a period (4,756 timepoints), against
7.11 s (4,560) for the extracted cells under the schematic's top in a run side
by side with it, and 4.63 s (3,778) for the schematic, at commit 92a7396. The
whole loop thus adds 4 % of timepoints to the extracted cells, and its period
is 6.6 times the budget. The schematic's run cost 4.01 s a period in an
earlier session with the same deck, so wall times on this machine vary by
about 15 % between sessions. The run and its t_d and V_D are in The adaptive delay loop,
ludel_loop (The extracted loop).

The check at the new setting
----------------------------

``bin/ludel check ludel_loop`` now runs at the chosen setting. Each step run
also stops after the periods that the check reads, 2 to settle and the 10
that the gamma fit and the t_d comparison take, where it had run the 40 of
the step row and read only the first 10. Pinned to two cores of the loaded
machine, the check passed at tt_27 with 94 periods in 418 s of ngspice
(4.44 s a period, against 9.4 s a period in CI at t_i/1000), and then with
the shorter steps in 60 s of wall time, its lock run taken from the first.
The figures were the same in both: lock V_D 0.6 mV from the prediction, and
gamma 0.3299 (LEAD) and 0.3187 (LAG) against 0.3289 and 0.321 predicted.

The setting of the loop benches
-------------------------------

The loop benches run signoff's flat extraction of ``ludel_loop``, so their
setting was chosen again on that netlist (``bin/ludel benchstudy settings``).
Each run is the extracted loop with 50 nA into IBIAS at a corner of the lock
bench's CI form (tt_27, ss_m40 and ff_85), 10 periods from V_D for
t_d = 1.1 t_i by the sizing's delay law, one ngspice thread, with the model
files of signoff's header at that corner. Every setting is held against a
reference from the same start under backward Euler at t_i/3000, chgtol
1e-16 C, without KLU or bypass. The grid is backward Euler with KLU and
bypass at chgtol 1e-14, 1e-13 and 1e-12 C and maximum steps of t_i/300,
t_i/500 and t_i/1000, at t_i of 1 us, 10 us, 100 us and 1 ms (the lock rows)
and 10 ms (the first point of the stretch range). As before, a setting is
usable at a t_i only where every period of the run at each of the three
corners is right and t_d of every period lies within 0.1 % of the
reference's. The step may differ by t_i, but one chgtol serves every t_i.

The figures are those of one study at commit 3fc81d4's code, seven runs at
a time on seven cores of this eight-core machine. Its 150 runs are in
``doc/bench_settings.tsv``, which the study wrote. The table gives, at each
t_i, the worst deviation over the three corners (or the first corner that
lost a period or lay off), and the mean timepoints and wall time a period over
the three corners. Timepoints are ngspice's count, rejected steps included,
and they are the firmer figure, since the wall times are those of a busy
machine.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - setting
     - 1 us
     - 10 us
     - 100 us
     - 1 ms
     - 10 ms
   * - reference
     - 27,732, 68.4 s
     - 28,675, 67.4 s
     - 28,819, 70.2 s
     - 28,626, 70.2 s
     - 28,423, 64.7 s
   * - chgtol 1e-14, t_i/500 (the earlier setting)
     - 0.049 %, 4,582, 7.6 s
     - 0.052 %, 4,704, 7.5 s
     - 0.035 %, 4,743, 7.6 s
     - 0.012 %, 4,796, 7.7 s
     - off 0.195 %
   * - chgtol 1e-13, t_i/300
     - off 0.142 %
     - off 0.107 %
     - 0.071 %, 1,866, 3.1 s
     - lost (ss_m40, ff_85)
     - off 0.404 %
   * - chgtol 1e-13, t_i/500
     - off 0.104 % (ff_85)
     - 0.072 %, 2,192, 3.6 s
     - 0.045 %, 2,255, 3.6 s
     - lost (ss_m40)
     - off 0.189 %
   * - chgtol 1e-13, t_i/1000
     - 0.068 %, 3,004, 4.5 s
     - 0.045 %, 3,184, 4.5 s
     - 0.026 %, 3,268, 4.5 s
     - 0.050 %, 3,324, 5.1 s
     - off 0.135 %
   * - chgtol 1e-12, t_i/1000
     - off 0.145 %
     - 0.057 %, 2,342, 3.0 s
     - off 0.118 % (ff_85)
     - lost at all three
     - off 9.99 %

The rows of chgtol 1e-14 at t_i/300 and t_i/1000 and of chgtol 1e-12 at
t_i/300 and t_i/500 are in the TSV. Chgtol 1e-12 lost periods at 100 us and
1 ms at every step, and chgtol 1e-14 at t_i/300 lost one at 1 ms at tt_27 and
ss_m40. On the study alone, the cheapest chgtol usable at every t_i is 1e-13,
with a maximum step of t_i/1000 at 1 us and 1 ms, t_i/500 at 10 us and t_i/300
at 100 us, a mean of 2,597 timepoints a period against 4,706 at the earlier
setting. That is what ``bin/ludel benchstudy settings`` prints.

The first CI run of the lock bench at that setting (commit 3fc81d4) lost a
period at 1 ms at ss_m40 (period 7) and ff_85 (period 5), from the bench's own
starts, in both cases where t_d had come within 0.5 % of t_i. The run at ff_85
lost the same period again when its deck was run alone. The same deck without
device bypass, or at chgtol 1e-14 at t_i/500 or t_i/1000, or at 1e-15, kept
every period, and their t_d agreed within 0.02 %. So chgtol 1e-13 lost periods
at 1 ms at all three of its steps, in the study or in the bench, and it is not
taken there. The setting of the loop benches (``ludel::loopbench::setting``)
is therefore:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - t_i
     - chgtol
     - maximum step
     - worst deviation
     - timepoints a period
   * - 1 us
     - 1e-13
     - t_i/1000
     - 0.068 %
     - 3,004
   * - 10 us
     - 1e-13
     - t_i/500
     - 0.072 %
     - 2,192
   * - 100 us
     - 1e-13
     - t_i/300
     - 0.071 %
     - 1,866
   * - 1 ms, and 10 ms and 100 ms
     - 1e-14
     - t_i/500
     - 0.012 %
     - 4,796

Its mean over the four t_i is 2,965 timepoints a period, 0.63 of the earlier
setting. Chgtol 1e-12 was right at 10 us at t_i/500 and t_i/1000, but it lost
periods at 100 us and 1 ms, so it is taken nowhere. At 10 us it would save about
860 timepoints a period, about 80 core-s in CI. No setting of the grid is
usable at 10 ms, where even chgtol 1e-14 at t_i/1000 lies 0.14 % from the
reference at ss_m40 and t_i/500 lies 0.20 % at tt_27, and 100 ms was not
studied. The stretch range therefore runs at the setting of 1 ms, and its
figures carry that uncertainty, which its pending row states.

The margins are thin in places. At 1 us the chosen t_i/1000 lies 0.068 % from
the reference, and t_i/500 was 0.0996 % at ss_m40 and 0.104 % at ff_85. Why a
larger chgtol holds at all is not known. ngspice applies chgtol to each charge
state, and a latch node of tens of femtofarads holds only 18 to 90 fC. The
setting is usable only at the t_i and corners where it was held, and the
release form's twelve other corners rest on these three.

The check of the predictions keeps its own setting (t_i/500, chgtol 1e-14),
since it runs the schematic. Its three runs at chgtol 1e-13 were held against
references from the same start (``bin/ludel loopsim ... -chgtol 1e-13``). The
step down to 67.9 us lost period 5, where DP1 came after the next P1 edge, and
the lock run at 100 us lay 0.22 % from its reference in period 0 and 0.15 %
in period 9.

The autozero
~~~~~~~~~~~~

Every loop bench run starts from its operating point with V_D and the latches
set by ``.ic``, so the element needs no long autozero before the first P1
edge. ``bin/ludel benchstudy autozero`` ran the extracted loop at the three
corners at 1 us and 1 ms for two periods from the same start, at chgtol
1e-13 and t_i/1000 (at 1 ms the study's first choice, before the lost periods
above), with an autozero of 0.5, 1, 2 and 4 t_i, and held the first period
against a run with the fixed 50 us autozero of the earlier loop runs. The
table is ``doc/bench_autozero.tsv``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - autozero
     - 1 us, worst
     - 1 us, timepoints a run
     - 1 ms, worst
     - 1 ms, timepoints a run
   * - 50 us
     - reference
     - 55,946
     - reference
     - 6,578
   * - 0.5 t_i
     - 0.006 %
     - 6,469
     - 0.084 %
     - 7,056
   * - 1 t_i
     - 0.005 %
     - 6,977
     - off 0.176 %
     - 7,549
   * - 2 t_i
     - 0.007 %
     - 7,991
     - off 0.361 %
     - 8,525
   * - 4 t_i
     - 0.006 %
     - 9,961
     - off 0.731 %
     - 10,526

At 1 us every length is right, and the 50 us autozero costs about 50,000
timepoints a run more than 0.5 t_i, the worth of 17 periods. At 1 ms a longer
autozero moves the first period, but not through the element. V_D leaks
during the autozero: at tt_27 it fell from 1.21682 V at the first P1 edge
after 50 us to 1.21661 V after 4 ms, about 0.8 pA on Cb, and the first t_d fell
by 0.58 %, as the 27 per volt of the source's gain gives for 0.21 mV. Only
0.5 t_i is right at both t_i and every corner, so every loop bench run takes
an autozero of 0.5 t_i (``ludel::loopbench::autozero``). The check's runs,
at t_i of 68 us to 126 us, keep their 50 us, which is 0.4 to 0.74 t_i.

The lock bench in CI
~~~~~~~~~~~~~~~~~~~~

The ``.ci/run`` of commit c857435 on a clean clone, pinned to two cores
(``taskset -c 0,1``) with an empty HOME, ended green in 2,602 s, while the
release form ran on the other six cores. Its parts were:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - part
     - wall time
   * - packages, unit tests (383 cases), build, the check of the predictions (34 periods, 145 s of ngspice), the guard ring, DRC, LVS and extraction
     - 182 s
   * - signoff's spec group: the cell benches at 15 corners and the lock bench
     - 2,145 s
   * - signoff's faults group (5 faults)
     - 275 s
   * - whole run
     - 2,602 s

The spec group took 1,670 s in the clean-clone run of commit de541d2 on this
machine, so the lock bench added about 475 s of wall time. Its own work,
from the cost line that every lock run prints and the times of its files,
was:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - part
     - runs
     - periods
     - core-s
   * - transients of the lock points and samples, model loads and autozeros included
     - 30
     - 300
     - 1,413
   * - DC searches, 21 operating points and a model load each
     - 16
     - 
     - about 30
   * - stretch runs at 10 ms and 100 ms, which lost a period
     - 4
     - 40
     - about 240
   * - the bench's own Tcl and signoff's work around each run
     - 16
     - 
     - about 1 a run
   * - lock bench in all
     - 
     - 340
     - about 1,700

Of the 300 periods, 280 are the lock points' and samples' (9 points and 5
samples, two starts of 10 each), and 20 are the two starts placed again. A
period cost 4.2 s at 1 us (170 periods), 3.5 s at 10 us (60) and 7.4 s at
1 ms (70), model load and autozero included, on two busy cores. The
autozero of 0.5 t_i adds 250 to 500 maximum steps to a run, about a tenth of
a period, and each model load about 0.5 s. Against the plan's budget of
30 minutes of CI for the loop benches (3,600 core-s), the lock bench used
about 1,700 core-s for the plan's 300 periods, 5.7 core-s a period with all
its overheads, against the plan's price of 1.9 s a period at 10 us and above
and 3.8 s at 1 us. The gamma, step, jitter and start-up benches do not fit
in the remaining 1,900 core-s at this cost, which is why the logic's cost a
period comes next.

The redrawn logic
-----------------

The logic of the delay element and the discriminator was redrawn to switch
as few nodes a period as its function needs (the two cells' notes and The
adaptive delay loop, ludel_loop, Transitions a period). On signoff's flat
extraction at tt_27 and 100 us the loop went from 136 node transitions a
period to 74 (periods that end in LEAD) and 76 (LAG), within the 80 of the
plan, and the loop from 261 MOS devices to 171.

Cost a period
~~~~~~~~~~~~~

Each loop ran 10 periods at tt_27 from the same V_D (the study's start for
t_d = 1.1 t_i) with an autozero of 0.5 t_i, through ``bin/ludel benchrun`` at
the same setting, the loop before the redraw (the build of commit 137ae2c,
whose cells are those of commit de541d2) beside the redrawn one (the build of
commit 09171a4). The six runs of the first three rows ran at once, one a core
on cores 2 to 7, and the 1 ms runs four at once, after the settings study
had ended. The seconds are ngspice's for the
transient, and the timepoints its count with the rejected steps.

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 30

   * - t_i
     - setting
     - before: timepoints, seconds a period
     - redrawn: timepoints, seconds a period
   * - 1 us
     - chgtol 1e-13, t_i/1000
     - 3,010, 4.9 s
     - 2,843, 2.4 s
   * - 10 us
     - chgtol 1e-13, t_i/500
     - 2,194, 3.9 s
     - 2,070, 2.2 s
   * - 100 us
     - chgtol 1e-13, t_i/300
     - 1,879, 3.6 s
     - 1,740, 2.2 s
   * - 1 ms
     - chgtol 1e-14, t_i/500
     - 4,798, 7.6 s
     - 3,926, 3.5 s
   * - 1 ms
     - chgtol 1e-14, t_i/300
     - lost period 0
     - 3,534, 3.3 s

A period takes 5 % to 18 % fewer timepoints and about half the seconds. The
timepoints fall little because most of them go to each event's cluster of
short steps, whatever the number of nodes that switch in it, while a
timepoint costs about half as much on the smaller netlist. In the CI run below
the lock bench's runs at 1 us took 47.1 s and 35.5 s for ten periods against
54.8 s and 54.0 s in the CI run of commit 137ae2c, both beside other runs on
the machine's other cores, so the saving there was smaller than on the
dedicated cores above.

The setting again
~~~~~~~~~~~~~~~~~

``bin/ludel benchstudy settings`` ran again on the redrawn extracted loop,
with the grid, corners, start and reference of The setting of the loop
benches above, at the four t_i of the lock rows. Its 120 runs, on the loop of
commit 731242c, are in ``doc/bench_settings.tsv``. An earlier study on the
first redrawn loop (commit 57c01b6, before the changes of commit 731242c to
the P2 flip-flop, SN and DP1's buffer) also ran 10 ms, and its table is the
same file at commit 500e962. The cheapest usable points at each t_i (mean
timepoints a period over the three corners, worst deviation from the
reference):

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - t_i
     - cheapest usable
     - next
     - taken
   * - 1 us
     - chgtol 1e-13, t_i/1000: 2,836, 0.059 %
     - chgtol 1e-14, t_i/300: 3,313, 0.086 %
     - chgtol 1e-13, t_i/1000, as before
   * - 10 us
     - chgtol 1e-12, t_i/500: 1,314, 0.093 %
     - chgtol 1e-13, t_i/500: 2,061, 0.071 %
     - chgtol 1e-13, t_i/500, as before
   * - 100 us
     - chgtol 1e-13, t_i/300: 1,732, 0.069 %
     - chgtol 1e-13, t_i/500: 2,134, 0.041 %
     - chgtol 1e-13, t_i/300, as before
   * - 1 ms
     - chgtol 1e-14, t_i/300: 3,567, 0.009 %
     - chgtol 1e-14, t_i/500: 3,973, 0.011 %
     - chgtol 1e-14, t_i/300, was t_i/500
   * - 10 ms (first redrawn loop)
     - chgtol 1e-14, t_i/1000: 4,959, 0.033 %
     - none
     - chgtol 1e-14, t_i/1000, was that of 1 ms

The point of 1 ms moves to t_i/300, which the loop before the redraw lost a
period at (the last row of the cost table), and 10 ms takes a point of its
own, usable at all three corners on the first redrawn loop, where before no
setting of the grid held at 10 ms. Chgtol 1e-12 at t_i/500 held at 10 us at
the three corners, as it did on the loop before the redraw, but it lost
periods at 100 us and 1 ms at every step, and chgtol 1e-13 lost periods in the
lock bench's own runs at 1 ms where the study had held it (commit 3fc81d4), so
it is not taken at 10 us. It would save about 750 timepoints a period there,
and it stays to be tried in the lock bench's runs. What the study prints as
its cheapest (one chgtol for every t_i, 1e-14 at t_i/300) is dearer than the
points taken.

The rest of CI
~~~~~~~~~~~~~~

The ``.ci/run`` of commit 09171a4 on a clean clone, pinned to two cores with an
empty HOME, took 2,600 s, while the settings study and other runs used the
other six cores. It ended red, because the first form of one fault's patch
could not be drawn (The lead-lag discriminator, ludel_disc, Figures); the
times of its parts are these, from its logs and the times of signoff's files.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - part
     - commit 09171a4
     - commit 137ae2c
   * - packages, unit tests (423 cases), build, the check of the predictions, the guard ring
     - 204 s
     - 263 s
   * - DRC, LVS and extraction
     - about 30 s
     - about 30 s
   * - the lock bench, 16 runs
     - 937 s
     -
   * - the cell benches at 15 corners
     - 1,288 s
     -
   * - the faults group (5 faults)
     - 181 s
     - 294 s
   * - whole run
     - 2,600 s
     - 3,246 s

The rest of CI, everything but the lock bench, took about 1,700 s, or 28
minutes, against the plan's 25 (``miss:ci_rest_time``). The cell benches' runs,
summed over the corners, took (in core-s, against the CI run of commit
137ae2c):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - bench
     - redrawn cells
     - before
   * - ``delay_law``
     - 323
     - 133
   * - ``disc``
     - 879
     - 185
   * - ``disc_clear``
     - 1,062
     - 2,399
   * - ``pump``
     - 121
     - 182
   * - ``cells_supply``
     - 142
     - 435
   * - all five
     - 2,527
     - 3,334

``disc_clear`` fell to less than half, but ``disc`` grew almost five times,
because its swallow runs now carry the delay element, whose flag they read,
at a maximum step of 5 ns, and both groups of the deck are simulated in every
run. The swallow runs in a deck of their own, and a step for them and for
``disc_clear`` chosen under the rule of the loop runs' setting study, are the
next levers. No cell bench's step was changed in this redraw.
