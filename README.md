# LUDEL

LUDEL is a sizing tool for slow, clockless delay-matching loops on SKY130, with
delays t_d from 1 us to 1 ms and beyond. It is written in Tcl and drives ngspice,
xschem and Magic. The loop follows the adaptive delay system of Liu and Mead; its
blocks, `ludel_loop` and the PTAT bias `ludel_ptat`, are built cell by cell. The
cells built so far are the loop's delay element `ludel_delay`, its lead-lag
discriminator `ludel_disc` and its charge pump `ludel_pump`. LUDEL sizes the loop
from its equations, writes its schematic, draws its layout (the three cells under
the Cb array, inside a guard ring) and prints its predicted figures. The lock
bench runs signoff's extraction of the loop; the gamma, step, jitter and
start-up benches and the PTAT bias come next.

## Tools

LUDEL needs these tools on PATH, with the SKY130 kit (`sky130A`) under `PDK_ROOT`:

| tool | version | used for |
|---|---|---|
| ngspice | 45 | benches and, later, device extraction |
| xschem | 3.4 | schematics and their netlists |
| Magic | 8.3 | layout, with the kit's device generators |
| Netgen | 1.5 | LVS, inside signoff |
| KLayout | 0.30 | DRC, inside signoff; the guard-ring rule script and the layout picture (its Python module, `klayout`, in `python3` or `$PYTHON_EXE`) |
| Icarus Verilog | 13 | the behavioural model check (later) |
| tclsh, tcllib | 8.6, 2.0 | LUDEL itself and its tests (tcltest) |
| gnuplot | 6.0 (Debian's `gnuplot-nox`) | the lock bench's picture |
| signoff | 1.6 | the sign-off command |

`signoff run signoff/ludel.toml` is the project's sign-off. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is
on the list in `signoff/pending`, which holds every row, part and check not yet
met or built.

The specification is locked in two forms, which share the corners, the limits
and the cells' rows:

| form | command | loop rows |
|---|---|---|
| `ci` (default) | `signoff run signoff/ludel.toml`, run by `make test` and CI | each loop bench at tt_27 and two corners where the sizing puts its rows' extremes, the lock at 1 us, 10 us and 1 ms; the Monte Carlo as 5 fixed-seed samples at 1 us |
| `release` | `signoff run signoff/ludel.toml -D form=release`, run by `make release` outside CI | every loop row at all 15 corners; the 30-sample Monte Carlo at four t_i |

Each report names its form (`ludel-ci` or `ludel-release`). A release is cut only
by `signoff run signoff/ludel.toml -D form=release --release` ending in
`SIGNOFF PASS`, never from the CI form. A miss that only the release form shows
stands in `signoff/pending` as a row narrowed to `ludel-release`.

In both forms the loop rows are specified and measured with P1 and P2 driven
as square waves of period 2 t_i, P2 half a period after P1, the period that
the specification gives. Cb leaks between two P1 edges, so the leakage part of the lock error
grows in proportion to the P1 period; at ff_85 and t_i = 1 ms, where that part
is largest, a P1 period of 20 t_i fails row 1 (The adaptive delay loop,
ludel_loop, Budgets).

## Use

From the project root:

    make          # size, draw and netlist the cells, size the loop, print the figures
    make test     # unit tests, the build, the check of the predictions, the guard ring and the sign-off (CI form)
    make release  # the build and the sign-off in the release form, outside CI

`make` writes into `build/` and copies the extraction over `design/` and the
sized schematics and symbols over `xschem/`, so a changed spec or model shows up in the
diff. `make test` leaves the committed files alone, and signoff holds them to
the fresh build.

The commands behind `make` can be run one at a time:

    bin/ludel extract                 # kappa, UT, I0 and Id(Vgs) tables at every corner into build/design
    bin/ludel install devices         # the extraction over design/devices.tsv and design/idvg.tsv
    bin/ludel schematic ludel_delay   # spec sizes and the symbol into build/xschem, netlist into build/spice
    bin/ludel layout ludel_delay      # Magic layout into build/mag and build/gds
    bin/ludel figures ludel_delay     # design figures, with signed-off ones beside them
    bin/ludel install ludel_delay     # sized schematic and symbol over xschem/ludel_delay.sch and .sym
    bin/ludel pump FILE               # figures of the pump bench from its raw data
    bin/ludel disc FILE               # figures of a discriminator bench from its raw data
    bin/ludel supply FILE             # the cells' supply currents from the supply bench's raw data

The same commands take `ludel_disc` and `ludel_pump`. The loop has its own:

    bin/ludel size ludel_loop         # Cb, gamma and the budgets into build/design/ludel_loop.sizing
    bin/ludel schematic ludel_loop    # Cb into xschem/ludel_loop.sch (as build/xschem), netlist into build/spice
    bin/ludel layout ludel_loop       # the cells, Cb from the sizing and the guard ring into build/gds/ludel_loop.gds
    make guardring                    # layout/check_guard_ring on the loop's GDS
    layout/picture build/gds/ludel_loop.gds ludel_loop doc/ludel_loop_layout.png
                                      # the picture of the layout in the loop's note
    bin/ludel figures ludel_loop      # predictions at every corner, with the limit of each row
    bin/ludel check ludel_loop        # predictions against a schematic-level run at tt_27
    bin/ludel install ludel_loop      # sizing, schematic and symbol over the committed ones
    bin/ludel loopsim NAME "97e-6 126.1e-6" "4 40" VD_START
                                      # schematic run of the loop at tt_27, t_i stepped at a P1 edge
    bin/ludel loopsim NAME 1e-4 10 VD_START -view extracted
                                      # the same with signoff's extraction of the three cells
    bin/ludel loopsim NAME 1e-4 10 VD_START -view layout
                                      # the same on signoff's flat extraction of the whole loop
    bin/ludel loopsim NAME 1e-4 10 VD_START -raw 1
                                      # the same run with every node saved into loopsim.raw in its folder
    bin/ludel loopstudy -jobs 6       # every run setting of the study against its reference,
                                      # into build/study/loop_settings.tsv (about an hour on six cores)
    bin/ludel bench lock              # the lock bench, as signoff's command bench (it reads
                                      # SIGNOFF_CORNER, SIGNOFF_TI, SIGNOFF_SEED and the others)
    bin/ludel benchrun NAME CORNER TI VD_START PERIODS AUTOZERO [-steps N] [-chgtol C] [-klu 0|1] [-bypass 0|1] [-raw 0|1]
                                      # one run of signoff's flat extraction of the loop at a corner
                                      # (-raw 1: every node into run.raw in its folder)
    bin/ludel benchstudy -jobs 7 settings
                                      # the settings of the loop benches on the extracted loop,
                                      # into build/study/bench_settings.tsv
    bin/ludel benchstudy -jobs 7 autozero
                                      # the autozero before the first P1 edge, into build/study/bench_autozero.tsv
    bin/ludel lockpicture SVG LOG ... # the error of each period of both starts, from the lock
                                      # bench's logs (signoff's command.log of each run)
    bin/ludel transitions RAW [-period K] [-band B]
                                      # each node's transitions in the last (or K-th) complete P1
                                      # period of a run's raw file, by cell (doc/transitions_base_*.txt)
    bin/ludel cellfigures             # the cell benches' figures of the last signoff run
    bin/ludel install cellfigures     # ... over design/cell_figures.tsv, which the sizing reads

Loop runs take backward Euler at a maximum step of t_i/500, KLU and device
bypass unless told otherwise (`-steps`, `-method`, `-reltol`, `-chgtol`,
`-trtol`, `-klu`, `-bypass`), and stop at a count of timepoints rather than a
wall time. The loop benches on the extracted loop take the setting chosen on
it, with a chgtol and a step for each t_i, and an autozero of 0.5 t_i
(`doc/ci_budget.rst`, The setting of the loop benches).

`design/cell_figures.tsv` holds kd, the pump's slopes, intercepts and off-state
current, the discriminator's extra widths and the three cells' supply currents
at 10 us at every corner. Its first line
names the signoff run that made it, and it is made again whenever a cell
changes.

`.ci/run` installs the Debian packages LUDEL uses (tcl8.6, tcllib, make), checks
the versions of the tools above and runs `make test` with an empty HOME.

## Layout of the repository

| folder | holds |
|---|---|
| `bin/`, `ludel/` | the entry point and the Tcl package |
| `specs/` | the targets and sizes of each cell, and the devices to extract |
| `design/` | the extracted device parameters and Id(Vgs) tables, the cell bench figures and the loop sizing (generated) |
| `xschem/` | the schematics, with sizes written by `bin/ludel schematic` |
| `layout/` | the placing and routing that every cell shares (`cell.tcl`, with `top.tcl` for a cell made of our cells), the script and placement of each cell, the guard-ring rule script `check_guard_ring` and `picture` |
| `benches/` | ngspice decks |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes |
| `tests/` | tcltest files, `cases/`, `fixtures/` and `faults/` |

Notes on the design are in `doc/`: the device extraction in
`doc/device_extraction.rst`, the delay element in `doc/ludel_delay.rst`, the
discriminator in `doc/ludel_disc.rst`, the pump in `doc/ludel_pump.rst`, the
loop's equations, sizing, predictions and layout in `doc/ludel_loop.rst`,
the cost of a bench run and the projected sign-off time in `doc/ci_budget.rst`,
the supply current of the three cells at 10 us in `doc/cells_supply.rst`,
the placing and routing of cells in row pairs in `doc/layout.rst`,
and the findings of the design review in `doc/design_review.rst`.
