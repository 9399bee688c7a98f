Device extraction
=================

Every prediction of the loop rests on the weak-inversion parameters of its
devices. These are kappa (the share of the gate voltage that reaches the
surface potential), UT and I0, in the law Id = I0 exp(kappa Vgs / UT)
(1 - exp(-Vds / UT)) of Liu and Mead (Continuous-Time Adaptive Delay System,
section II). ``bin/ludel extract`` measures them on the kit's models at each
of the 15 corners of the locked limits file. It writes them to
``design/devices.tsv``, with an Id(Vgs) table of each device in
``design/idvg.tsv``, for the predictions that leave weak inversion.

Devices
-------

The devices are listed in ``specs/devices.tcl``. A role either takes the size
of the same role in a cell's spec, so the extraction follows a change of that
cell, or gives its own size.

.. list-table::
   :header-rows: 1
   :widths: 16 18 10 56

   * - Role
     - Model
     - W/L (um)
     - Where it is used
   * - ``source``
     - ``pfet_01v8``
     - 8/1
     - The current source of the delay element and its replica Q4, gate on
       V_D, size from ``specs/ludel_delay.tcl``
   * - ``tail``
     - ``nfet_01v8``
     - 1/4
     - The NMOS mirror unit of IBIAS and of the delay element's first-stage
       tail, size from ``specs/ludel_delay.tcl``
   * - ``ptat_mirror``
     - ``pfet_01v8_lvt``
     - 8/4
     - The PMOS mirror of the PTAT bias, which is not drawn yet

For a role taken from a cell, the reader also checks that the cell's schematic
draws the role with the same model. Every size is checked against the bins of
the kit's model before anything runs, because ngspice names neither the device
nor the size when it finds no model.

Bench
-----

Each device sits alone with its source and bulk at 0 V. A PMOS has its gate and
drain below them, so every sweep source holds |Vgs| or |Vds| and the currents
of both kinds come out positive. There is one ngspice run for each process.
It loads ``libs.tech/combined/sky130.lib.spice`` once and sweeps the three
temperatures with ``option temp``. The five runs go in parallel, one ngspice
thread each, in one folder each under ``build/run/extract/``. They are written
as a job list (``jobs.mk``) that make runs with as many jobs as there are
cores, and each run prints a progress line when it ends.

For each device and temperature the run makes two DC sweeps:

- the gate sweep, |Vgs| from -0.2 V to vdd in 2 mV steps at |Vds| = vdd/2
- the drain sweep, |Vds| from 2 mV to 200 mV in 2 mV steps, with the gate at
  the steepest point of the gate sweep (``meas ... max_at`` on the local slope
  of ln Id)

The drain sweep runs at tens of picoamps. At ngspice's default abstol of 1 pA,
UT came out about 1 % lower than with a tighter solver, so the deck sets
abstol 1e-16, reltol 1e-6 and vntol 1e-9. A run three decades tighter changed
one figure in its fourth digit.

Fits
----

The gate sweep gives kappa/UT and I0. ngspice's gmin leaves a floor of about
0.9 pA at |Vds| = 0.9 V, and the slope falls again as the device leaves weak
inversion, so the local slope of ln Id has a peak. We take the run of points
around that peak whose local slope stays within 5 % of it. That run is weak
inversion as the data show it, and it must hold at least 20 points. A straight
line fitted to ln Id over that run gives the slope kappa/UT and the intercept
ln I0. I0 is the current of the device as drawn, extrapolated to Vgs = 0. The
run's current range and point count are written beside each result.

The drain sweep gives UT. We fit Id = Isat (1 - exp(-Vds / UT)) exp(c Vds),
where c takes up the lowering of the barrier by the drain. For each trial UT
the rest is a straight line in ln Id, so UT is scanned from 5 mV to 80 mV and
then refined by golden section. A best UT at either end of the scan is a fit
that did not converge. kappa is then the gate slope times UT.

The table gives |Vgs| at 41 currents, ten a decade from 100 pA to 1 uA,
interpolated in ln Id along the gate sweep at |Vds| = vdd/2. A sweep that
starts above 100 pA, never reaches 1 uA, or falls anywhere inside that range
is refused.

Results
-------

The figures below are from ``design/devices.tsv`` as committed, which
``bin/ludel extract`` wrote in the timing runs described under Cost. All six
of those runs wrote the same files.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 24 24

   * - Role
     - kappa
     - UT over kT/q
     - Weak-inversion run
     - Points in the run
   * - ``source``
     - 0.712 to 0.748
     - 0.985 to 1.012
     - 8 pA to 1.4 nA
     - 40 to 97
   * - ``tail``
     - 0.606 to 0.628
     - 0.919 to 0.958
     - 12 pA to 2.6 nA
     - 71 to 125
   * - ``ptat_mirror``
     - 0.648 to 0.725
     - 0.963 to 1.110
     - 9 pA to 1.2 nA
     - 47 to 105

At tt_27 the source gives kappa 0.7318 and UT 25.48 mV, so UT/kappa is
34.8 mV. The delay-law bench of the delay element reads about 35.6 mV of V_D
per e-fold of current (about 82 mV per decade), at currents closer to those of
the loop (Tool notes, ngspice, where the figure is labelled per decade).

kappa hardly moves with process, since the corners shift the threshold and
leave the slope. It moves with temperature by up to 0.08 for the lvt device.
The weak-inversion run ends near 1 nA for every device. The loop's source runs
at 90 pA to 90 nA a unit over t_i = 1 ms to 1 us, so above about 1 nA its
predictions must use the table, not the exponential.

Checks
------

Each result is held against a second source before anything is written. A
failure stops the command and names the device, the corner and both values.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Check
     - Band
     - What it catches
   * - UT against kT/q at the corner's temperature
     - 0.85 to 1.15
     - A factor of 2, or UT/kappa (1.33 to 1.65 times UT here) reported as UT
   * - The swing read off the ends of the weak-inversion run against
       ln 10 UT/kappa from the reported figures
     - 0.9 to 1.1
     - A kappa or UT wrong by a factor of 2, or one used for the other

The tests in ``tests/extract.test`` run in ``make test``. They hold every built
row against kT/q worked out in the test from the corner's temperature, and
against its swing. They also try each band just inside and just outside both
of its ends.

Two further sources hold the method itself:

- Synthetic data. A pure exponential is given back exactly (kappa, I0 and UT
  within 0.01 %). An EKV device, Is ln^2(1 + exp((kappa Vgs - Vt) / 2 UT)), over
  a 0.9 pA floor gives back UT within 0.1 % and kappa 3.4 % low. The EKV slope
  reaches kappa/UT only far below the specific current, and the floor stops the
  run at about 13 pA. This is a bias of the method, and the kit's kappa will
  read low by a similar share.
- A second simulation. Behavioural NMOS and PMOS with the EKV law and a 1 TOhm
  drain leak replace the kit's models in the same deck, run and fits. They give
  UT 25.859 mV against 25.865 mV, and kappa 0.5796 against 0.6 and 0.7246
  against 0.75, both 3.4 % low as the synthetic case predicts. This also checks
  the polarity of the PMOS bench.

Bad input stops the command before it writes anything. This covers a device
LUDEL does not extract, a size with no model in the kit, a kit that is not
installed, a cell role drawn with another model, an ngspice error or time-out,
a sweep file cut short or garbled, a missing bias or end line, too few
weak-inversion points and a drain fit that does not converge. The outputs go
to a temporary name and are renamed only once every device at every corner
has passed.

Cost
----

The extraction loads the models once for each process and sweeps the three
temperatures inside that run. ``bin/ludel extract --runs corner`` makes one
run a corner instead, with the same deck and fits, for comparison. We timed
both on 22 December 2026 with ``taskset -c 0,1``, so with two workers, three
times each in turn.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Runs
     - ngspice runs
     - ngspice part
     - Whole command
   * - one a process (5)
     - 3.4 s to 5.3 s each
     - 10.7 s, 11.4 s, 13.9 s
     - 13.3 s, 14.1 s, 16.9 s
   * - one a corner (15)
     - 3.4 s to 5.2 s each
     - 30.3 s, 32.8 s, 33.6 s
     - 33.0 s, 35.4 s, 36.1 s

The model load is nearly the whole cost of a run, so one load a process is
2.9 times faster in its ngspice part and 2.5 times faster whole (medians).
About 3 s of the whole is the fits in Tcl. Both ways wrote identical files.
