namespace eval ludel {
    variable root ""
    variable usage {usage: bin/ludel COMMAND ...
  schematic CELL     write the spec's sizes into xschem/CELL.sch (as build/xschem/CELL.sch) and netlist it;
                     ludel_loop takes its sizes from build/design/ludel_loop.sizing
  layout CELL        draw CELL with Magic from its netlist into build/mag and build/gds
  figures CELL       print the design figures of CELL (ludel_delay) or the predictions (ludel_loop)
  check ludel_loop   hold the loop's predictions against a schematic-level run at tt_27
  size ludel_loop    size the loop from specs/ludel_loop.tcl into build/design/ludel_loop.sizing
  cellfigures        the cell benches' figures of the last signoff run into build/design/cell_figures.tsv
  delaylaw FILE      turn the raw data of the delay-law bench into its figures
  pump FILE          turn the raw data of the pump bench into its figures
  disc FILE          turn the raw data of a discriminator bench into its figures
  supply FILE        turn the raw data of the cells' supply bench into their mean currents
  loopsim NAME TI_LIST PERIODS_LIST VD_START [-steps N] [-method euler|gear|trap] [-reltol R]
          [-chgtol C] [-trtol T] [-klu 0|1] [-bypass 0|1] [-view schematic|extracted|layout]
          [-raw 0|1]
                     simulate the loop at tt_27 from V_D = VD_START, with t_i stepping through
                     TI_LIST for PERIODS_LIST periods each, in build/run/loopsim_NAME; the cells
                     are their schematics or signoff's extraction; -raw 1 saves every node into
                     loopsim.raw there
  loopstudy [-jobs N] [TI ...]
                     run the loop at tt_27 under every setting of the study's grid and against a
                     reference, into build/study/loop_settings.tsv, and name the cheapest usable
  bench lock         the lock bench of the extracted loop, as signoff's command bench: a DC search of
                     the replica current, then 10 periods from each start
  benchrun NAME CORNER TI VD_START PERIODS AUTOZERO [-steps N] [-chgtol C] [-klu 0|1] [-bypass 0|1]
          [-raw 0|1]
                     one run of signoff's flat extraction of the loop at a corner, into
                     build/run/benchrun_NAME; -raw 1 saves every node into run.raw there
  benchstudy [-jobs N] settings|autozero
                     the settings or the autozero of the loop benches against their references, on the
                     extracted loop at the lock bench's CI corners, into build/study/bench_KIND.tsv
  lockpicture SVG LOG ...
                     the error of each period of both starts of the lock bench's logs, drawn by gnuplot
  transitions RAW [-period K] [-band B]
                     the transitions of each node of a loop run's raw file in one period of P1 (the
                     last complete one, or the K-th), by cell; a node switches when it passes through
                     the band VDD (0.5 - B) to VDD (0.5 + B), B 0.1 unless given
  extract [--runs process|corner]
                     kappa, UT, I0 and the Id(Vgs) table of each device of specs/devices.tcl at
                     every corner, into build/design; one ngspice run a process (or a corner)
  install NAME       copy a cell's sized schematic and symbol from build/xschem over the committed ones,
                     (NAME devices) the extraction from build/design over design/, or (NAME
                     cellfigures) the cell benches' figures}
}

# signoff writes each form of the lock into its own folder. The cells' rows are
# the same in both forms, so their figures are read from the CI form's run.
proc ludel::signoff_folder {} {
    return [file join $ludel::root build signoff ludel-ci]
}

proc ludel::fail {message} {
    return -code error -errorcode LUDEL $message
}

proc ludel::progress {message} {
    puts stderr "ludel: $message"
    flush stderr
}

proc ludel::main {root argv} {
    variable usage
    set ludel::root $root
    set command [lindex $argv 0]
    set args [lrange $argv 1 end]
    set table {
        schematic {1 ludel::schematic::run}
        layout    {1 ludel::layout::run}
        figures   {1 ludel::figures}
        size      {1 ludel::loop::size}
        check     {1 ludel::loop::check}
        cellfigures {0 ludel::loop::cellfigures}
        delaylaw  {1 ludel::bench::delaylaw}
        pump      {1 ludel::bench::pump}
        disc      {1 ludel::bench::disc}
        supply    {1 ludel::bench::supply}
        extract   {{0 2} ludel::extract::run}
        loopsim   {{4 6 8 10 12 14 16 18 20 22} ludel::loopsim::command}
        loopstudy {{0 1 2 3 4 5 6} ludel::loopsim::study}
        bench     {1 ludel::loopbench::command}
        benchrun  {{6 8 10 12 14 16} ludel::loopbench::benchrun}
        benchstudy {{1 2 3} ludel::loopbench::study}
        lockpicture {{2 3 4 5 6 7 8 9} ludel::loopbench::picture}
        transitions {{1 3 5} ludel::transitions::command}
        install   {1 ludel::install}
    }
    if {$command in {"" help -h --help}} {
        puts $usage
        return [expr {$command eq "" ? 2 : 0}]
    }
    if {![dict exists $table $command]} {
        puts stderr "ludel: unknown command '$command'\n$usage"
        return 2
    }
    lassign [dict get $table $command] count handler
    if {[llength $args] ni $count} {
        puts stderr "ludel: $command takes [join $count { or }] argument(s)\n$usage"
        return 2
    }
    if {[catch {{*}$handler {*}$args} result options]} {
        if {[dict get $options -errorcode] eq "LUDEL"} {
            puts stderr "ludel: $result"
            return 1
        }
        puts stderr "ludel: internal error: [dict get $options -errorinfo]"
        return 3
    }
    return 0
}

proc ludel::figures {cell} {
    if {$cell eq "ludel_loop"} {
        ludel::loop::figures
    } else {
        ludel::delay::figures $cell
    }
}

proc ludel::install {name} {
    if {$name eq "devices"} {
        ludel::extract::install
    } elseif {$name eq "cellfigures"} {
        ludel::loop::install_figures
    } elseif {$name eq "ludel_loop"} {
        ludel::loop::install_sizing
        ludel::schematic::install $name
    } else {
        ludel::schematic::install $name
    }
}
