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
Section 3.2.2, Figure 3.3), a bottom-plate switch driven from a small clock doubler, and five unit
MIM capacitors of Cs in an array shared by both halves. The array is centred along its rows, and
with an odd count the centroids of the two halves lie a fifth of a pitch apart across them. The sampling order (bottom-plate switch, then main
switch, then Cb recharge) is built into the block. The block is specified at VDD = 0.7 V and has
no tolerance below it: with VDD 5 % low (0.665 V) at −40 °C the main switch turns on later in
track and with less gate drive, and the extracted layout fails the settling row at ss_cold
(0.37 %), fs_cold (0.059 %) and sf_cold (0.049 %) and the phase_order row at ss_cold and sf_cold
(`signoff sim signoff/sampler.toml settle --at vdd=0.665` and the same for `boost`, commit acd12f7).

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
`.ci/run` checks that each is there and stops with the names of those that are missing, and it
takes `/opt/pdk` where `PDK_ROOT` is not set. It installs only Debian's tcl8.6 (where tcltest is
missing) and gnuplot-nox (where gnuplot is missing).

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

Besides the packages and checks of the Set-up section, `.ci/run` makes `$HOME/.xschem`, runs
`make test`, and prints the sweep times of the device tables (the standard set and the design
point's own tables), the run time of every bench from the sign-off logs and the open items of
`signoff/pending`.

A clean clone with an empty HOME took 3117 s under `taskset -c 0,1` (commit d2412ea, with crossing
runs on the other six cores for its first 20 minutes) and 1796 s on all eight cores (commit
fd1efaf), both ending with SIGNOFF OPEN. In core-minutes (wall time times the two cores, an upper
bound) the 2-core run is about 4 for the tables, 45 for the 16 thd runs, 7 for the other benches,
36 for the six faults and 12 for the sizing, netlists, layout, plots and tests.

## Status

The specification is `signoff/sampler.limits.toml`, a locked copy. Every row, cell, view, fault and
study that is not yet built or not yet met is listed, with its reason, in `signoff/pending`. No
release is cut while it holds a row.
