Bench cost and the sign-off time
================================

CI must end within 60 minutes on two cores. Most of that time will go into the
transient runs of the loop benches, so we measured one bench run on an extracted
netlist and projected the whole sign-off run of the LUDEL architecture from it.

Measured run
------------

The run is the delay-law bench at tt_27 on the extracted ``ludel_delay``, as
signoff wrote it (``build/signoff/ludel/spec/delay_law/tt_27/run.sp``), run with
``ngspice -b`` on one core of this 8-core machine. We timed the deck whole and two
cut copies of it, one that stops after the operating point and one that stops
after the DC search for V_D. Each was run eight times, and the table gives the
medians.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - part
     - wall time
     - what it is
   * - model load and operating point
     - 0.51 s
     - 8 runs, 0.40 s to 0.77 s
   * - DC search of V_D
     - 0.32 s
     - 701 points, 0.3 V to 1.7 V
   * - three transients
     - 1.75 s
     - 5.95 periods of P1 and 2,971 timepoints in all
   * - whole run
     - 2.58 s
     - 8 runs, 2.46 s to 3.69 s

The signoff header loads the kit's model files one by one, which takes about
0.5 s. That is ten times less than the 5 s of the combined library that the
architecture assumed, so the model loads no longer matter. The transient costs
0.59 ms per timepoint for this cell (62 devices and 254 coupling capacitors).
With the maximum step at t_d/200 a period of 2 t_d takes about 500 timepoints,
or 0.29 s.

The step matters more than anything else. The same run at t_d/50 gave kd within
0.6 % of the t_d/200 run at every point, and at t_d/20 within 2.5 % (tt_27, same
deck). The loop benches will measure errors of a few per cent, so their step
must be checked the same way before it is set.

Projection for the sign-off run
-------------------------------

The loop with its PTAT bias will have about 150 devices, two and a half times this
cell, so we take 1.5 ms per timepoint. At a maximum step of t_i/50 a period then
takes about 130 timepoints and 0.2 s. Each run adds 0.5 s of model load and about
1 s of signoff's own work.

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
     - 950
   * - lock under mismatch, 30 samples at 4 t_i
     - 120
     - 53
     - 6,360
     - 1,270
   * - step, both directions
     - 15
     - 15 of settling and 2 of 45
     - 1,575
     - 315
   * - jitter
     - 15
     - 200 at tt_27, 100 elsewhere
     - 1,600
     - 320
   * - pull-in
     - 15
     - 100
     - 1,500
     - 300
   * - PTAT
     - 15
     - none, about 2 s each
     -
     - 30
   * - faults, on the step bench
     - 30
     - 105
     - 3,150
     - 630
   * - load and signoff overhead
     - 300
     - 1.5 s each
     -
     - 450

The total is about 4,270 core-s, or 36 minutes on two cores. DRC, LVS and
extraction of the six cells add a few minutes (Magic needs 2 to 3 minutes for
the 16 pF MIM array), and the build and unit tests less than a minute. That
gives about 41 minutes. At the t_i/200 step of the delay-law bench the same runs
would take about two hours, so the loop benches need the coarser step, and the
Monte Carlo row is where periods are best saved (a closer trim shortens every
settling).

These figures are a projection. The cost per timepoint of the loop is scaled
from this cell by its size, and the period counts follow the architecture and
the second review's lock runs from both sides. Each later issue reports the
measured CI time.

Measured CI time
----------------

``.ci/run`` on a fresh clone, pinned to two cores with ``taskset -c 0,1``, took
111 s in all for this issue, of which the spec check (15 delay-law runs) took
94 s.
