Review findings and their coverage
==================================

The design review of the plan found ten failing cases in the LUDEL
architecture, and the plan was changed for each of them. A second review,
raised in an issue, added four more cases, and the review of the revised plan
added five. The review of the loop benches' plan and the CI form added five
more. The plan was changed for every one of them. This note gives each case with its fix and the test or run that covers
it, and names the pending row in ``signoff/pending`` where that test waits on
a part not built yet.

The delay element as built
--------------------------

The delay element ``ludel_delay`` is built, and its schematic, layout, DRC, LVS
and extraction are clean in sign-off. It is edge-triggered. The rising edge of
P1 sets a static latch with an asynchronous reset (RST), and V_I keeps charging
until DP1 fires, whatever P1 does in the meantime. While the element is reset,
V_I is autozeroed to the trip point of the first stage. The output ARM is high
from an accepted P1 edge until RST.

Its delay-law bench ``benches/delay_law.sp`` runs on the extracted netlist at
all 15 corners. P1 runs at 10 % duty with t_d much longer than the P1 pulse.
The bench reports two figures:

- ``fires_late``, which feeds the binding row ``delay_fires_late``, met at all
  15 corners
- ``kd`` = t_d I_Q4 / (Ca Vdd), which feeds the stretch row ``delay_law``
  (0.9 to 1.1)

The lead-lag discriminator ``ludel_disc`` and the charge pump ``ludel_pump``
are built as cells of their own and are clean in DRC, LVS and extraction. Their
benches, ``benches/disc.sp``, ``benches/disc_clear.sp`` and
``benches/pump.sp``, run on the extracted cells at all 15 corners and feed
binding rows of our own (The lead-lag discriminator, ludel_disc, and The
charge pump, ludel_pump). LUDEL now sizes the loop from its equations, writes
its schematic and draws its layout, and ``bin/ludel check ludel_loop`` holds
the predictions against a schematic-level run (The adaptive delay loop,
ludel_loop).

The loop's layout is clean in DRC, LVS and extraction in sign-off. Signoff
holds row 6 (at most 15,000 um2) on the figure ``ludel_loop.area_um2``, which
reads 12,226 um2. Our rule script ``layout/check_guard_ring`` holds the guard
ring, run by ``make guardring``, with its cases in ``tests/guard_ring.test``
and the fault ``guard_ring_removed``. LVS holds the one connection of each Cb
top plate, with the fault ``cb_top_open``. The lock bench (``bin/ludel bench
lock``) runs on signoff's extraction of the loop and serves rows 1 and 5, the
V_D acceptance and the stretch range (The adaptive delay loop, ludel_loop,
Lock). The gamma, step, jitter and start-up benches are still to be built, so
the tests below that need them wait on a pending row.

Findings and coverage
---------------------

Rows R1 to R10 are the findings of the design review of the plan, with the
severity it gave. Rows S1 to S4 are the cases of the second review of the
plan, graded here on the same scale. Rows R11 to R15 are the findings of the
review of the revised plan, rows R16 to R20 those of the review of the
logic rules and the two forms of the lock, and rows R21 to R25 those of the
review of the loop benches' plan and the CI form, each with its severity.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Row
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
   * - R1
     - P1 falls as P2 rises. An element that charged only while P1 was high
       could not fire DP1 for t_d > t_i, so LAG never came, and the
       missing-edge pull-down overshot.
     - serious
     - The delay element is edge-triggered and charges until DP1 fires. The
       discriminator resets after both DP1 and P2, not on the fall of P1. The
       missing-edge pull-down acts only for t_d > 2 t_i.
     - The element is covered by row ``delay_fires_late``. The
       discriminator's bench covers its reset after both edges and the
       missing edge at P1 duties of 10 %, 50 % and 90 % (rows
       ``disc_lag_width``, ``disc_flag_set``, ``disc_flag_holds``). Lock runs
       from the lag side and the step bench's down step wait on
       ``ludel:spec:row1_lock_error`` and ``ludel:spec:row3_step_error``.
   * - R2
     - Gmin and floating off switches leak onto V_D. At ff_85 and
       t_i = 1 ms this gives a lock error of about 13 %.
     - serious
     - The pump has one NMOS and one PMOS drain on V_D, pulls its off branches
       to the opposite rail and uses Q_loop = 180 fC. In the delay element,
       minimum-length switches on V_I pulled kd at 1 ms down to 0.18 (ff_85,
       schematic). The V_I switches are therefore NMOS only with L = 0.5 um,
       and the reset pull-down is stacked.
     - The delay-law bench at 1 ms covers V_I (kd of 1.001 to 1.084 over the
       15 corners). The pump bench measures the off-state current into VD at
       every corner (row ``pump_off``, 1.8 pA with 1.8 nA into IQ4; at
       180 nA the stretch row ``pump_off_180n`` and ``miss:pump_off_180n``).
       The leakage budget and the lock error at ff_85, fs_85 and sf_85 for
       t_i = 1 ms wait on ``unbuilt:step:loop_sizing`` and
       ``ludel:spec:row1_lock_error``.
   * - R3
     - A plain deck cannot start V_D at the corner's prediction, and a 20 mV
       start error still leaves 5 % to 12 % after 10 periods. The loop cell
       alone also lacks the PTAT that row 5 counts.
     - serious
     - Lock benches are ``command`` benches on ``ludel_top`` (loop and PTAT).
       Each run trims V_D open-loop, settles below 0.05 % and averages the
       last 10 periods.
     - Waits on ``ludel:spec:row1_lock_error`` and
       ``unbuilt:cell:ludel_top``.
   * - R4
     - The build had no ``noise`` step, so the injected noise was missing or
       stale. A 20-period window spreads the rms by 16 %, and the prediction
       left out the loop factor.
     - serious
     - ``noise`` is part of the build order. Windows are at least 200 periods
       at tt_27 and 100 elsewhere. The loop factor is part of the prediction.
     - Waits on ``unbuilt:step:noise_budget`` and
       ``ludel:spec:row4_jitter``.
   * - R5
     - The CI budget counted only model loads. With the transients, about 300
       runs take 40 to 80 minutes on two cores.
     - serious
     - Bench lengths follow a measured run cost. The time step is tied to
       t_i, the trim shortens settling, the Monte Carlo runs at tt_27 only and
       the faults use the step row.
     - The first issue timed one extracted run. ``doc/ci_budget.rst`` gives
       the measured cost and the projection of the sign-off run for two
       cores.
   * - R6
     - With a long ``pfet_01v8`` mirror the PTAT stack needs about 1.77 V at
       ss_m40. The core then settles at a few nA, and a start-up that waits
       only for conduction accepts it.
     - serious
     - The mirror uses ``pfet_01v8_lvt``. LUDEL prints the stack at every
       corner at 1.62 V with 100 mV of margin, and the start-up releases only
       at the operating point.
     - The stack print waits on ``unbuilt:cell:ludel_ptat`` and
       ``unbuilt:step:ptat_sizing``. The PTAT run at ss_m40 and 1.62 V waits
       on ``unbuilt:study:crossings``.
   * - R7
     - The element keeps integrating during LAG, so the LAG error shrinks by
       about (1 - gamma) a period, not 1/(1 + gamma). A model built on the
       paper's law drifts from ngspice.
     - moderate
     - LUDEL implements both laws and uses the element's law in its
       predictions and in the Verilog model. Gamma is fitted for each
       direction, and rows 2a and 2b use the LEAD fit.
     - Tcltest cases hold the element's LAG law against a fixed-step
       integration of the element and the pump, and show that the paper's law
       misses it by the second period (``loop-lag-law-element-integrated``,
       ``loop-lag-law-paper-integrated``); each direction's fit gives back a
       known gamma (``loop-fit-lead``, ``loop-fit-lag``). ``bin/ludel check
       ludel_loop`` fits each direction of a schematic-level run at tt_27.
       The Verilog model waits on ``unbuilt:check:verilog_model``.
   * - R8
     - The gamma floor assumed a 30 % start error, but the down step starts at
       42.9 %. A sizing with gamma = 0.07 would pass and leave 2.9 %.
     - moderate
     - The floor comes from the true start error of each direction at every
       corner, which gives 0.082.
     - ``loop-step-floor`` computes the floor as 0.082, ``loop-step-left``
       shows that 0.075 leaves more than 2 % after 40 periods and 0.09 less,
       and ``loop-window-floor`` refuses a gamma at the floor.
   * - R9
     - At 1 us on the fast and hot corners the current leaves weak inversion.
       A single exponential then puts V_D at least 21 mV off, beyond the 20 mV
       limit.
     - moderate
     - V_D and the local gain are predicted from the swept Id(Vsg) table of
       the chosen device at each corner.
     - ``loop-table-dropped`` finds every other point of the tt_27 table from
       its neighbours within 1 mV, and ``loop-table-gain-low`` and
       ``loop-table-gain-falls`` hold the local gain to kappa/UT at the
       table's low end. The check of the predictions holds the lock V_D of a
       schematic-level run at tt_27 to 20 mV. The row ``acc_lock_vd`` at every
       corner waits on ``ludel:spec:acc_lock_vd``.
   * - R10
     - A tool that uses UT in place of UT/kappa predicts gamma = 0.2 while the
       loop has 0.14. Row 2a then reads about 0.70, which is its limit, so the
       row cannot be relied on to catch the fault.
     - moderate
     - A test of our own holds the predicted gamma, step trajectory and lock
       V_D against a schematic run at tt within 10 %.
     - The fault ``ut_for_ut_over_kappa`` (``tests/faults/``), whose command
       is ``bin/ludel check ludel_loop``: the check of the predicted gamma of
       each direction, t_d of the first 10 periods after each step and the
       lock V_D against a schematic-level run at tt_27, each within 10 %
       (20 mV for V_D).
   * - S1
     - A P2 edge with no P1 before it (P2 first at power-up, or a swallowed
       P1) pairs each P2 with the DP1 of the next period. LAG then holds V_D
       low and the loop does not lock.
     - serious
     - The discriminator counts P2 only once the element has accepted a P1
       edge (ARM) and disarms at each reset.
     - Rows ``disc_p2_first`` (a P2 edge before any P1 edge gives no LAG) and
       ``disc_flag_set`` (a swallowed P1 edge), at P1 duties of 10 %, 50 % and
       90 %.
   * - S2
     - The lock bench trims V_D to the answer before it closes the loop. A pump
       with an 80 ns dead zone (8 % at 1 us), or no pump at all, would then
       pass row 1 at 1 us and 10 us.
     - serious
     - Each lock run starts 10 % off the trimmed V_D, once on each side,
       settles until successive windows agree and reports the worse error.
       The Monte Carlo samples start the same way.
     - Waits on ``ludel:spec:row1_lock_error`` and
       ``ludel:spec:row1_lock_error_mc``.
   * - S3
     - The loop can power up with DP1 high. No rising DP1 edge follows, so the
       missing-edge flag pulls V_D to VSS and stays set. A 10 us supply ramp
       at tt_27 on the schematic of ``ludel_delay`` (RST low, P1 running)
       left DP1 high through nine P1 edges.
     - serious
     - The loop clears itself. A P1 edge that finds DP1 high resets the
       element and the discriminator; a P1 edge that finds ARM high and DP1
       low sets the missing-edge flag and resets nothing.
     - Row ``disc_clears``: the extracted element and discriminator clear
       within two P1 periods from five latch states set with ``.ic`` at full
       VDD, DP1 high among them, at three P1 duties. Start-up after supply
       ramps waits on ``ludel:spec:acc_startup``.
   * - S4
     - Ngspice adds no device noise in a transient, so a jitter bench that
       injects only the predicted terms cannot show a missing one. A starved
       first stage with 1 mV rms on the 0.9 V ramp would raise the figure to
       about 0.16 % against 0.11 % predicted (ratio 1.46).
     - moderate
     - The injected noise is set from the ``.noise`` share of each transistor
       of the extracted loop and bias, independent of the terms kept in the
       prediction.
     - Waits on ``unbuilt:step:noise_budget`` and
       ``ludel:spec:row4_jitter``.
   * - R11
     - The period budget does not close at 0.8 s a period: the faults, jitter
       settling and two-start pull-in come to about 8,000 periods, 53 minutes
       of benches before the Magic builds.
     - serious
     - Recounted at 6,850 periods: stretch lock points run one start, Monte
       Carlo starts 8 periods, jitter elsewhere than tt_27 40 periods, and
       benches stop once their figure is decided. No row, corner, t_i or
       sample is dropped.
     - The CI time on two cores in every closing note (``doc/ci_budget.rst``
       has the runs). The loop's cost a period waits on
       ``unbuilt:step:loop_sizing``.
   * - R12
     - A reset at every P1 edge that finds the discriminator set cuts the
       missing-edge flag to one 20 ns reset. Pull-in from V_D near VDD then
       takes over 30,000 periods, and only a stretch row would see it.
     - serious
     - Only a P1 edge that finds DP1 high resets; ARM high with DP1 low sets
       the flag and resets nothing. The binding row ``acc_startup`` replaces
       the stretch pull-in row.
     - Rows ``disc_flag_holds`` (the flag and LAG stay high from the swallowed
       edge until DP1) and ``disc_clears``. ``acc_startup`` waits on
       ``ludel:spec:acc_startup``.
   * - R13
     - A jitter window that starts at the trim keeps its start transient: a
       start 1 mV off at tt_27 reads 0.29 % against 0.113 % predicted.
     - serious
     - The jitter bench discards 10 settling periods before its window.
     - Waits on ``ludel:spec:row4_jitter`` and ``ludel:spec:acc_jitter_match``,
       with the estimator's test on a settling sequence with noise.
   * - R14
     - A lock start placed from k_d on a bench bias can land inside the 5 %
       band, so a pump that ignores short pulses reads 4.2 % while the loop
       rests 7 % short.
     - serious
     - Each start's first-period error is read, and a start within 8 % on its
       own side is placed again once from the measured slope of ln t_d
       against V_D.
     - Waits on ``ludel:spec:row1_lock_error``, with a lock-bench case on a
       copy of the pump with a planted dead band.
   * - R15
     - At a gamma near the floor of 0.082 the lock reading keeps 4.8 % of its
       start error, so a sound loop reads above 5 %.
     - moderate
     - The gamma window has a floor of 0.2 at every corner, which LUDEL
       checks.
     - ``loop-window-low`` refuses gamma = 0.19, ``loop-window-inside``
       accepts 0.21 and 0.49 and ``loop-window-high`` refuses 0.5.
       ``bin/ludel size ludel_loop`` applies the window at every corner, t_i
       and direction.
   * - R16
     - CI runs past 60 minutes even at the budgeted cost a period: the step
       bench was counted at 84 periods a corner instead of 88, jitter away
       from tt_27 at 40 periods instead of 60, and neither the start search
       of each run nor five Magic builds of the MIM array were counted.
     - serious
     - The plan recounts 1,862 CI periods at 1.2 s a period, about 5 s of
       overhead a run and five builds of the loop layout, about 29 minutes of
       loop benches, and asks the cell benches and the rest to come down to
       20 minutes.
     - Each issue's closing note gives the measured CI time on two cores.
       The table of the loop runs' cost a period against a reference is in
       Bench cost and the sign-off time (The setting of the loop runs). The
       cheapest setting that keeps every period right costs 4.2 s to 6.0 s a
       period at schematic level and 6.9 s on the extracted cells at 100 us,
       against the 1.2 s budget, so the budget does not close yet. The miss
       ``miss:loop_run_cost`` holds it. The extracted loop's own run costs
       6.6 to 8.0 s a period at 100 us (The adaptive delay loop, ludel_loop, The
       extracted loop). Magic draws the loop's layout with its MIM array in
       about 2 s, not the 2 to 3 minutes counted.
   * - R17
     - The logic rules do not cure the lost period that was traced: a latch
       node of about 2 fF flipped 1.6 us after P2 under backward Euler at
       t_i/200, because its charge lies under chgtol (10 fC).
     - serious
     - Two causes are named, a race within one step and a node under chgtol.
       The cost budget is counted with the chgtol and step that keep every
       period right, against a reference at chgtol 1e-16 C.
     - The redrawn discriminator showed the second cause at schematic level
       (The lead-lag discriminator, ludel_disc, Numerics). The setting table of the loop
       runs, at four t_i against the reference, found the element's master
       latch flipping in the same way at t_i/100 and t_i/200 at 1 ms, and
       no lost period at t_i/500, which every loop run now takes.
   * - R18
     - A release can be cut on the CI form, which judges the loop rows at a
       few corners and 5 samples, and no report says which form made it.
     - serious
     - The configuration is named ``ludel-$form``; a release is cut only with
       ``-D form=release --release``; a miss of the release form alone is a
       pending row narrowed to ``ludel-release``.
     - ``signoff/ludel.toml`` includes ``signoff/ludel.$form.toml`` and is
       named ``ludel-$form``; the README gives the release command, and
       ``make release`` runs the release form. The first release-form run
       belongs to the first review with loop benches.
   * - R19
     - The CI corners missed the extremes of the sizing: jitter is greatest
       at ff_m40 and least at ss_85, and ss_m40 has the largest
       strong-inversion correction of V_D.
     - moderate
     - The CI form holds jitter at tt_27, ss_85 and ff_m40, rows 1 and 5 and
       the V_D acceptance at ss_m40 too, and the step rows where gamma and
       the static error are greatest and least.
     - The locked ``signoff/ludel.ci.toml``, compared by ``signoff lock`` in
       every sign-off run. The rows themselves wait on their pending rows.
   * - R20
     - "Most of the supply at ff_85 is leakage" was false: leakage was about
       0.52 uA of the predicted 1.45 uA, and without it ff_85 still predicted
       0.93 uA against the 0.7 uA budget.
     - moderate
     - The plan gives the parts of the ff_85 current and names the reset's
       length, the slow chains and the gate that reads S1 as levers of the
       same rank as leakage.
     - The cells' supply bench at 15 corners after the redraw, with the
       parts of the ff_85 current in ``doc/cells_supply.rst``.
   * - R21
     - The gamma fits stop when the error changes sign, so ``cb_quarter``
       (gamma 1.28 to 1.63) crashes the bench instead of failing row 2b, and
       a sound loop whose static error lies past zero can stop the same way.
     - serious
     - The gamma bench fits each direction with a free offset for the static
       error, takes each period's law from the sign of its error, searches
       gamma up to 2.5, and prints a failing gamma where no law fits.
     - Waits on the gamma bench (``ludel:spec:row2a_gamma_match``,
       ``ludel:spec:row2b_gamma`` and ``unbuilt:fault:cb_quarter``): tcltest
       cases of both fits at gamma 1.44 with alternating signs and at 0.41
       with static errors of +0.3 % and -0.3 %, and the ``cb_quarter`` run
       failing row 2b at the three CI corners.
   * - R22
     - The step bench's 50 % stop fires on a sound loop started at the
       predicted V_D, which also uses the prediction as a start.
     - serious
     - The gamma and step benches start from the delay-law search at 97 us,
       as the lock bench does, and their stops are armed only after the step
       and once the error has grown over two periods in a row.
     - The start search is built with the lock bench (``bin/ludel bench
       lock``). ``loopbench-search-hand`` and ``loopbench-search-sides`` hold
       it against the delay law's hand figure at tt_27, and the lock bench
       compares the prediction with the lock V_D without using it. The step
       runs started 13 mV and 16 mV high and the stop rule's cases wait on
       the step bench (``ludel:spec:row3_step_error``).
   * - R23
     - A run that stops early prints a figure that passes: the start-up run
       stopped at 50 printed 50, and a step run that lost DP1 after settling
       printed its last error.
     - serious
     - A run that stops before its figure is decided prints a value that
       fails its row: 51 for the start-up run, 100 % for a lost DP1.
     - The lock bench fails its run on a lost DP1 edge, naming the corner,
       t_i and start (``loopbench-bench-lost``). The step and start-up
       figures and the fault ``reset_on_every_p1`` against
       ``acc_startup`` wait on their benches (``ludel:spec:row3_step_error``,
       ``ludel:spec:acc_startup``).
   * - R24
     - The CI hour does not close: the budget left out the overheads of each
       run, priced 1 us at a step that the 0.1 % rule rejects, and the work
       that cuts the cost a period came last. The plan's reason why a larger
       chgtol held on the extracted loop was wrong.
     - serious
     - The budget counts each run's overheads and prices 1 us at a step that
       meets the rule; the logic's cost a period and the rest of CI come
       before the gamma and step benches; why a larger chgtol held is stated
       as not known.
     - The settings study on the extracted loop at the lock bench's three CI
       corners and at 1 us, 100 us and 1 ms (Bench cost and the sign-off
       time, The setting of the loop benches), and the measured CI time in
       each closing note. The logic's transitions a period wait on the next
       step (``miss:loop_run_cost``).
   * - R25
     - The jitter bench's trnoise neither repeats nor is priced, so rows 4,
       ``acc_jitter_match`` and ``stretch_jitter`` would change between runs
       of one commit.
     - serious
     - Noise is injected as sequences that repeat for ``SIGNOFF_SEED``, with a
       noise step as coarse as the bandwidth allows; the setting is checked
       with a noise-free jitter run; the bench is priced from a measured run.
     - Waits on the jitter bench (``ludel:spec:row4_jitter``,
       ``ludel:spec:acc_jitter_match``, ``unbuilt:step:noise_budget``).
   * - R26
     - No note named the lock rows' P1 period, and V_D per e-fold was given
       per decade.
     - moderate
     - The loop's note and README give the period, 2 t_i, and the leakage
       term for any period.
     - None; documents only.
