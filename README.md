# Empis

Empis sizes bootstrapped sampling networks on SKY130 at reduced supply. At 0.7 V a sampling switch
is a large-signal device whose overdrive, body effect and on-resistance all move with the input, so
Empis treats it as one: it tabulates the kit's devices with ngspice, sizes the network from those
tables, writes the xschem netlist and the Magic layout from the same sized values, and hands the
result to the sign-off command.

The first block is the differential input sampler of a 0.7 V switched-capacitor delta-sigma front
end (4 MHz clock, 20 kHz band, OSR 100), the input of the second-order single-loop
input-feedforward loop of the thesis, Section 4.2 (Figure 4.1). Each half has an nfet_01v8_lvt
main switch in an isolated p-well whose body follows the input during track, a bootstrap capacitor
that is recharged to VDD in hold and placed between gate and input in track (the thesis,
Section 3.2.2, Figure 3.3), a bottom-plate switch driven from a small clock doubler, and four unit
MIM capacitors of Cs in a common-centroid array. The sampling order (bottom-plate switch, then main
switch, then Cb recharge) is built into the block.

## Set-up

On a fresh machine these two commands do all the set-up and the work:

    make          # sizes, netlists, layout, GDS and LEF of the default design point, then signoff run
    make test     # the project's own tests, then signoff run on what was just built

`make` runs the flow for `designs/sampler_0v7` and ends with `signoff run signoff/sampler.toml`.
`make DESIGN=FOLDER` runs it for another design point (a folder with its own `design.tcl`).
`make test` builds the device tables (`make tables`), runs `tclsh tests/all.tcl` (its last line
counts `N passed, N failed`), then the same sign-off, and last the tests of `tests/signed`
(`tclsh tests/all.tcl signed`, or `make signed`), which hold the sizing's noise and current
predictions against the figures of the sign-off that has just run. CI runs `bash .ci/run`, which
calls `make test` and prints the bench times and the open items of `signoff/pending`.

The two commands expect the machine to have ngspice, xschem, Magic, netgen, KLayout, GNU make,
tclsh, the `signoff` command and sky130A under `$PDK_ROOT`. They are not installed by the project.
`.ci/run` checks that each is there and stops with the names of those that are missing. It installs
only Debian's tcl8.6 (where tcltest is missing) and gnuplot-nox (where gnuplot is missing).

## Results

`signoff run` leaves its report in `build/signoff/sampler/`: `report.json` holds the verdict and
every figure, and `spec/table.md` the table of every specification row at every corner, with each
run's deck and log beside it. One bench can be run again without the rest of the sign-off, for
example after a change of sizes:

    make netlist benches layout
    signoff sim signoff/sampler.toml boost --corner fs_hot     # extracted layout, one corner
    signoff sim signoff/sampler.toml settle --schematic        # schematic netlist, every corner

`signoff sim` prints every figure that the bench prints and leaves its runs in
`build/signoff/sampler.sim.BENCH/`. It is not a sign-off.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, every specification row at every corner, the faults. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`. |
| ngspice | every simulation (one thread a run) |
| xschem | schematics, symbols and testbenches, netlisted in batch mode |
| Magic | the layout generator and the GDS and LEF writers |
| netgen, KLayout | LVS and DRC, called by `signoff` |
| tclsh 8.6 with tcltest | Empis itself, the post-processors and the test suite |
| gnuplot (Debian's gnuplot-nox) | plots of the device tables (`make plots`) |

The kit is sky130A under `$PDK_ROOT`. xschem needs `$HOME/.xschem` to exist, which the Makefile
creates.

## Layout of the repository

| Path | Contents |
|---|---|
| `bin/empis`, `lib/empis/` | the Empis command and its Tcl package (`empis sweep`, `empis size`, `empis predict`, `empis figures`) |
| `designs/sampler_0v7/` | the design point (`design.tcl`) and its committed sizes (`sizes.tcl`) |
| `xschem/` | `bootstrap_switch` and `sampler` schematics and symbols, `xschemrc` |
| `xschem/tb/` | the testbenches (`thd`, `boost`, `settle`, `noise`) |
| `benches/` | Tcl post-processors that the testbenches call |
| `layout/sampler.tcl` | Magic generator of the sampler layout |
| `signoff/` | `sampler.toml`, the locked `sampler.limits.toml` and `pending` |
| `studies/device_tables/` | scripts of the device-table note: data, gnuplot files, direct ngspice runs (`make plots`) |
| `studies/boost_network/` | the supply-current probe and the sizing-attempt runner of the boost-network note |
| `studies/crossings/` | the configuration of the crossing-corner study, run outside CI |
| `doc/` | first sizing, device tables (`doc/device_tables.md`, plots in `doc/figures/` from `make figures`), boost network, sizing, track-mode noise, crossing corners, design review table |
| `tests/` | `tcltest` suite (`all.tcl`), own inputs in `tests/cases/`, planted patches in `tests/faults/`, and in `tests/signed/` the tests that read the last sign-off |

Everything built goes into `build/`, which is never committed.

## Device tables

    tclsh bin/empis sweep                      # every table into build/tables
    tclsh bin/empis sweep -device nfet_01v8_lvt -l 0.35 -corner fs -temp -40 -out DIR
    tclsh bin/empis sweep -device pfet_01v8_lvt -l 0.35 -w 0.42 -corner fs -temp 85
    tclsh bin/empis sweep -help

`empis sweep` runs one ngspice deck for each device, length, corner and temperature and writes a
table of Ron, gate capacitance and leakage per um of width against VGS and body bias, at W = 10 um
unless `-w` asks for a drawn width. The format, and what the tables show, are in
`doc/device_tables.md`. Besides the standard set, a design point needs the main switch at its
finger width and the clock drivers and boost devices at theirs, for the current estimate.
`empis size DESIGN -sweeps` lists those tables as `empis sweep` options, and `make tables` sweeps
them into `build/tables/point/` and copies them beside the standard set.

## Sizing

    tclsh bin/empis size designs/sampler_0v7/design.tcl -out build/sampler
    tclsh bin/empis predict -design build/sampler/design.tcl -sizing build/sampler \
        -netlist build/netlist/sampler.spice -out build/predict

`empis size` sizes Cs, Cb and the main switch of a design point from the device tables, checks the
terminal voltages, estimates the boost supply current and writes `sizes.tcl`, `predictions.tcl`
and `sizing.md`. The Makefile builds
`build/sampler/sizes.tcl` with it, and the sign-off holds the committed
`designs/sampler_0v7/sizes.tcl` equal to it. `empis predict` runs ngspice on the sized schematic
at the corner of each prediction and holds Ron, the settling time constant and the boosted VGS to
their bounds. The design point (`design.tcl`) is also the one source of supply, VCM, clock and
phases for the testbenches and their post-processors, which read `build/sampler/design.tcl` (or
the file that `EMPIS_DESIGN` names). The equations and their results are in `doc/sizing.md`.

    tclsh bin/empis figures       # after signoff run

`empis figures` holds the kT/C noise and boost-current predictions against the noise and
boost_current rows of the last sign-off, and the noise at tt against 2kT/(OSR·Cs), the noise
within 20 % and the current within 10 %. The noise bench and its hand figure are described in `doc/noise.md`.

Tests that fail today stay in the suite and are listed, with their figure and reason, in
`tests/misses`. `tests/all.tcl` counts them as misses and fails when a listed test passes.

## CI

`.ci/run` installs tcl8.6 and gnuplot-nox where they are missing, makes `$HOME/.xschem`, runs
`make test`, and prints the sweep times of the device tables (the standard set and the design
point's own tables), the run time of every bench from the sign-off logs and the open items of
`signoff/pending`.

A clean clone of commit c5a379a (the noise bench, the current estimate and `empis figures`), run
with an empty HOME under `taskset -c 0,1`, took 2690 s (45 minutes) and exited 0 with SIGNOFF OPEN.
The device tables took 78.5 s and the design point's tables 21 s, the 1003 tests and the plots
came before the sign-off, the sign-off rows 1429 s and the five faults 868 s, and the three tests
of `tests/signed` ran last. Of the bench run time the 16 thd runs took 2507 s at two at a time,
boost 179 s and settle 143 s for six runs each, and the noise bench 11 s for its six runs. A
review helper ran short ngspice jobs on the other six cores for part of that time. In
core-minutes (wall time times the two cores, an upper bound) the flow is about 3 for the tables,
42 for the thd runs, 6 for the other benches, 29 for the faults and 11 for the sizing, netlists,
layout, plots and tests. The commits after c5a379a add one planted sizing to `tests/signed`,
about half a minute on two cores, and were not timed on two cores.

A clean clone of commit 1833263 (the block as `empis size` sizes it), run with an empty HOME under
`taskset -c 0,1`, took 2546 s (42 minutes): device tables 96 s and the finger tables 11 s, 885
tests, sign-off rows 1323 s, faults 892 s (each quarter-Cb fault now builds its own device tables
in its copy), and the 16 thd runs 2277 s of run time at two at a time (boost 191 s, settle 151 s
for six runs each and one fault run). A clean clone of the same commit on the other six cores
(`taskset -c 2-7`) ran at the same time and took 1666 s, so the two shared the machine's memory
and caches; the 2-core figure is not from an idle machine. In core-minutes (wall time times the two cores, an upper
bound) the flow is about 4 for the tables, 38 for the thd runs, 6 for the boost and settle runs,
30 for the faults and 10 for the sizing, netlists, layout, plots and tests before the sign-off.

A clean clone of commit 0f2b2dd (the repaired boost network), run with an empty HOME under
`taskset -c 0,1` with nothing else running on the machine, took 2679 s (45 minutes): device tables
73 s, sign-off rows 1594 s, faults 954 s, and the 16 thd runs 2778 s of run time at two at a time
(boost 229 s, settle 163 s for six runs each). The same clone on all 8 cores took 1060 s.

An earlier clean clone, of commit 78c3f32, took 5338 s (89 minutes) under `taskset -c 0,1` on an
otherwise idle 8-core machine, against the 60-minute limit. Of that, the device tables
took 122 s, the sign-off rows 3261 s and the faults 1848 s. The thd bench dominates: its 16 runs
sum to 5761 s of run time at two runs at a time, and the cb_quarter_thd fault adds six more. An
earlier run of commit ba94c6d (the sweep, before its tests and plots) took 5423 s in the same way,
but with other simulations on the remaining six cores. Why one thd run takes about 174 s on
0f2b2dd against about 360 s on 78c3f32 has not been traced; the boost network and its layout are
the only circuit change between them.

## Status

The specification is `signoff/sampler.limits.toml`, a locked copy. Every row, cell, view, fault and
study that is not yet built or not yet met is listed, with its reason, in `signoff/pending`. No
release is cut while it holds a row.
