# Device tables

Empis sizes the sampler from tables of the kit's devices rather than from hand formulas, because at
0.7 V every switch works near threshold and its on-resistance, capacitance and leakage move with
the bias in ways that a square law does not follow. `make tables` (`tclsh bin/empis sweep`) runs one
ngspice deck for each device, length, corner and temperature and writes one table for each.

## Table format

A table is a tab-separated file `build/tables/DEVICE/Lum_CORNER_TEMPC.tsv`, for example
`build/tables/nfet_01v8_lvt/0.35um_fs_-40C.tsv`. It starts with a comment line, then a header line,
then one row for each grid point (1161 rows). Each device has tables at the corners tt, ss, ff, sf
and fs and at −40 °C, 27 °C and 85 °C:

| Device | Lengths |
|---|---|
| nfet_01v8_lvt | 0.35, 0.5 and 1 µm |
| pfet_01v8_lvt | 0.35, 0.5 and 1 µm |
| nfet_03v3_nvt | 0.5 and 0.9 µm |

The kit models the native device only from 0.5 µm to 0.908 µm, so its long table is at 0.9 µm
rather than 1 µm.

Every voltage is taken in the device's own sense. For the NMOS vgs_v is gate minus source and
vsb_v is source minus body. For the PMOS vgs_v is source minus gate and vsb_v is body minus source,
so a positive vgs_v turns either device on and a positive vsb_v is reverse body bias for either.

| Column | Unit | Contents |
|---|---|---|
| corner, temp_c, l_um, w_um | | the labels of the table, the same on every row |
| vin_v | V | source voltage: 0, 0.7 and 1.4 V |
| vgs_v | V | −0.70 V to 1.40 V in 0.05 V steps |
| vsb_v | V | 0, 0.1, 0.2, 0.35, 0.5, 0.6, 0.7, 0.85 and 1.0 V |
| ron_ohm_um | Ω·µm | W over the channel conductance at VDS = 0 |
| cgg_f_um | F/µm | gate capacitance, overlap included |
| cgb_f_um | F/µm | gate-to-body capacitance, −dQg/dVb |
| ioff_0v25_a_um | A/µm | drain current with 0.25 V across the channel |
| ioff_0v7_a_um | A/µm | drain current with 0.7 V across the channel |
| ioff_1v3_a_um | A/µm | drain current with 1.3 V across the channel |
| ioff_1v4_a_um | A/µm | drain current with 1.4 V across the channel |

The four drain voltages are the ones the sampler puts across a device. 0.25 V is the most that the
main switch sees in hold between the input and VCM, 0.7 V is the supply, 1.3 V is a boosted node
against its rail and 1.4 V is the doubler node at 2 VDD.

Every figure of the standard set is simulated on a 10 µm wide device and divided by its width.
Each device has drawn drain and source diffusion 0.29 µm long, ad = as = 0.29·W µm² and
pd = ps = 2·(W + 0.29) µm, which is the single-finger formula of the kit's xschem symbols. The
geometry is given because with no junction area the model falls back to a fixed saturation current
of 1e-14 A per junction, which would put a leakage floor into every table that no drawn device has.
The deck options are reltol = 1e-6, abstol = 1e-15 and gmin = 1e-18.

Ron comes from a 10 Hz AC run with 1 V AC on the drain, where the conductance is taken from the
source terminal current, so junction current is not in it. cgg is the imaginary part of the gate
current at 1 MHz with AC on the gate, divided by 2πf. cgb is the gate current at 1 MHz with AC on
the body. The leakage columns are the drain terminal current, channel and drawn junction together,
with the column's voltage from drain to source (source to drain for the PMOS) at the row's vgs and
vsb. Where vgs is an off bias this is the off-leakage, and where it is an on bias the same column
is the on-current.

Deep in cut-off both figures reach the rounding noise of the simulator, and the sweep records them
at a limit there:

| Figure | Limit | Recorded as |
|---|---|---|
| leakage | below 1e-16 A/µm | 1e-16 A/µm |
| Ron | conductance below 1e-21 S/µm | 1e21 Ω·µm |

The DC currents of a 10 µm device come in steps of 2^-55 A, so a leakage below 1e-16 A/µm is noise,
and so is an AC conductance below 1e-21 S/µm, even in its sign. A figure at a limit says only that
the device is below it. A value that is negative by more than its limit is a fault and stops the
deck.

The channel sees only terminal differences, so vin_v changes none of the figures. The sweep keeps
three source levels that span every node of the sampler and fails a deck whose figures differ by
more than 2 % between them (beyond the noise limits), which catches a bias source referred to
ground instead of the source.

The reader (`empis::table::lookup`) interpolates trilinearly in vin, vgs and vsb. It interpolates
ln(Ron) and ln(Ioff), because both move exponentially with vgs in weak inversion, and the two
capacitances linearly. A point outside the grid is refused with an error rather than extrapolated.

The sweep decks load only the FET part of the corner's section of the combined library
(`libs.tech/combined/sky130.lib.spice`): the parameter files, models_global and models_fet. The
full section also loads the bipolar, diode, resistor, capacitor, legacy and specialised-cell models
and costs about 6 s of parsing for every deck, and none of those models is used by a sweep. Every
direct run in this note loads the full `.lib` section instead, so it also checks that cut.

### Other widths

A narrow device is not the 10 µm table scaled by its width. The kit's threshold shift for each
corner grows as 1/W in the device subcircuit, and the model is binned by width. For that reason
`tclsh bin/empis sweep -w UM` tabulates another drawn width, from 0.42 µm to 100 µm, with the same
drawn diffusion formula. Its tables go into a folder of their own, for example
`build/tables/pfet_01v8_lvt/w0.42um/0.35um_fs_85C.tsv`, and `empis::table::path` and
`empis::table::load_set` take the width as an optional last argument.

`make plots` builds the ten narrow tables that this note uses, one deck each:

| Device | L (µm) | W (µm) | Corners |
|---|---|---|---|
| pfet_01v8_lvt | 0.35 and 1 | 0.42 and 1 | fs 85 °C, sf −40 °C |
| nfet_01v8_lvt | 0.35 | 0.42 and 2 | fs −40 °C |

When `make` built the ten table targets one after another on this machine, each deck took 1.4 s
to 1.6 s by the sweep's own report, and the ten took 16.6 s of wall time under `/usr/bin/time`.
The sweep writes its timing file `sweep.time` into its `-out` folder, so the rule sweeps into
`build/plots/narrow_sweep` and copies each table into `build/tables`, which leaves the timing of
the standard set alone.

The table below is written by `tclsh studies/device_tables/narrow.tcl` (`make plots`) into
`build/plots/narrow.md`. It gives the clock-driver figures per µm of the narrow tables against the
10 µm table of the same length, with Ioff at VSG = 0 and fs 85 °C and Ion at VSG = 0.7 V and sf
−40 °C, both with 0.7 V across:

| L (µm) | W (µm) | Ioff, fs 85 °C | Against 10 µm | Ion, sf −40 °C | Against 10 µm | Ion/Ioff |
|---|---|---|---|---|---|---|
| 0.35 | 0.42 | 809 nA | 4.17 × | 1.86 µA | 1.04 × | 2.3 |
| 0.35 | 1 | 415 nA | 2.14 × | 1.97 µA | 1.10 × | 4.75 |
| 0.35 | 10 | 194 nA | 1.00 × | 1.79 µA | 1.00 × | 9.19 |
| 1 | 0.42 | 11.8 nA | 4.22 × | 68.3 nA | 1.33 × | 5.81 |
| 1 | 1 | 12.9 nA | 4.62 × | 128 nA | 2.48 × | 9.95 |
| 1 | 10 | 2.79 nA | 1.00 × | 51.5 nA | 1.00 × | 18.5 |

A narrow PMOS leaks two to five times the 10 µm figure per µm and gains much less drive, so its
Ion/Ioff falls to between a quarter and a half. At every width the L = 1 µm device keeps two to two
and a half times the Ion/Ioff of the L = 0.35 µm one. The same script gives the main switch NMOS at
fs −40 °C, its slowest corner, in kΩ·µm:

| W (µm) | Vin 0 V, VGS 0.6 V, VSB 0 V | Against 10 µm | Vin 0.6 V, VGS 0.595 V, VSB 0 V | Against 10 µm | Vin 0.6 V, VGS 0.595 V, VSB 0.6 V | Against 10 µm |
|---|---|---|---|---|---|---|
| 0.42 | 104.8 | 1.75 × | 118.8 | 1.75 × | 1748.5 | 1.91 × |
| 2 | 85.6 | 1.43 × | 97.3 | 1.43 × | 1461.9 | 1.60 × |
| 10 | 60.0 | 1.00 × | 67.9 | 1.00 × | 916.5 | 1.00 × |

The PMOS tables of the drawn width agree with direct operating points of the same devices on the
full `.lib` section to the digits shown (`tclsh studies/device_tables/direct_op.tcl`, last table of
its output):

| L (µm) | W (µm) | Figure | Table | Direct |
|---|---|---|---|---|
| 0.35 | 0.42 | Ioff, fs 85 °C | 809 nA | 809 nA |
| 0.35 | 0.42 | Ion, sf −40 °C | 1.86 µA | 1.86 µA |
| 0.35 | 1 | Ioff, fs 85 °C | 415 nA | 415 nA |
| 0.35 | 1 | Ion, sf −40 °C | 1.97 µA | 1.97 µA |
| 1 | 0.42 | Ioff, fs 85 °C | 11.8 nA | 11.8 nA |
| 1 | 0.42 | Ion, sf −40 °C | 68.3 nA | 68.3 nA |
| 1 | 1 | Ioff, fs 85 °C | 12.9 nA | 12.9 nA |
| 1 | 1 | Ion, sf −40 °C | 128 nA | 128 nA |

The narrow NMOS tables have no direct counterpart in that run. Width matters even above 10 µm near
threshold, as the transmission-gate comparison below shows for a 20 µm PMOS.

## Corner order of the main switch (DR-4)

The design review (Design review of the sampler plan, DR-4) found that the lvt corner names do not
order the NMOS, and that fs is the slowest NMOS and sf the fastest. The tables bear this out at
every length, temperature and body bias at the boosted bias of the main switch (VGS = 0.6 V).
The table below is ron_ohm_um in kΩ·µm, written by `tclsh studies/device_tables/corner_order.tcl`
(`make plots`) into `build/plots/corner_order.md` and pasted here.

| L (µm) | Temperature | VSB (V) | tt | ss | ff | sf | fs | Slowest | Fastest |
|---|---|---|---|---|---|---|---|---|---|
| 0.35 | −40 °C | 0 | 28.2 | 46.7 | 18.4 | 15.7 | 60.0 | fs | sf |
| 0.35 | −40 °C | 0.6 | 235.4 | 517.5 | 115.4 | 84.9 | 772.3 | fs | sf |
| 0.35 | 85 °C | 0 | 17.6 | 23.1 | 13.8 | 12.9 | 25.8 | fs | sf |
| 0.35 | 85 °C | 0.6 | 51.6 | 78.9 | 35.3 | 30.7 | 95.7 | fs | sf |
| 0.5 | −40 °C | 0 | 29.9 | 44.8 | 21.2 | 18.8 | 54.2 | fs | sf |
| 0.5 | −40 °C | 0.6 | 200.0 | 394.4 | 108.6 | 86.2 | 536.9 | fs | sf |
| 0.5 | 85 °C | 0 | 21.0 | 26.3 | 17.2 | 16.3 | 28.7 | fs | sf |
| 0.5 | 85 °C | 0.6 | 56.2 | 80.8 | 40.6 | 36.5 | 93.9 | fs | sf |
| 1 | −40 °C | 0 | 35.8 | 47.8 | 27.9 | 25.7 | 54.2 | fs | sf |
| 1 | −40 °C | 0.6 | 212.7 | 364.9 | 131.0 | 109.3 | 464.9 | fs | sf |
| 1 | 85 °C | 0 | 31.7 | 37.3 | 27.4 | 26.2 | 39.6 | fs | sf |
| 1 | 85 °C | 0.6 | 78.7 | 104.1 | 61.3 | 56.4 | 116.8 | fs | sf |

The PMOS follows the same inversion. fs is the leakiest pfet_01v8_lvt at every length and at both
temperatures (ioff_0v7_a_um in A/µm at VSG = 0 and VSB = 0, same script):

| L (µm) | Temperature | tt | ss | ff | sf | fs | Leakiest |
|---|---|---|---|---|---|---|---|
| 0.35 | 85 °C | 1.16e-08 | 1.18e-09 | 8.61e-08 | 3.89e-10 | 1.94e-07 | fs |
| 0.35 | −40 °C | 1.09e-12 | 2.43e-14 | 4.86e-11 | 3.93e-15 | 3.29e-10 | fs |
| 0.5 | 85 °C | 9.92e-10 | 1.18e-10 | 7.34e-09 | 3.36e-11 | 2.27e-08 | fs |
| 0.5 | −40 °C | 2.67e-14 | 9.08e-16 | 7.79e-13 | 1.17e-16 | 7.18e-12 | fs |
| 1 | 85 °C | 1.19e-10 | 1.61e-11 | 8.09e-10 | 4.46e-12 | 2.79e-09 | fs |
| 1 | −40 °C | 3.74e-15 | 1.53e-16 | 9.07e-14 | 1e-16 | 8.27e-13 | fs |

The sf figure at L = 1 µm and −40 °C is the noise limit of the tables, so that device leaks less
than 1e-16 A/µm there.

So fs is a slow NMOS with a fast PMOS and sf the reverse, and the same holds for leakage: the
leakiest nfet_01v8_lvt at 85 °C is sf (clock-driver section), and so is the leakiest native device
(last section). Nothing in the tables contradicts DR-4. Two things qualify it. A circuit that
depends on both devices has its own worst corner: the transmission gate below is slowest at ss
−40 °C, not fs. And the Ron figures that the review quotes under DR-1 (142 kΩ·µm with the body
following and 2.2 MΩ·µm with the body on VSS, fs −40 °C, VGS 0.595 V, Vin 0.6 V) are about twice
what the 10 µm tables give at that bias (68 kΩ·µm and 0.92 MΩ·µm). The main switch is drawn as
five fingers of 2 µm, and the 2 µm table (section "Other widths") gives 97 kΩ·µm and 1.46 MΩ·µm, so
the width accounts for part of the gap. The rest, about 1.5 times with either body connection,
these tables do not explain.

## Transmission gate against the bootstrapped switch

A transmission gate at a low supply has an input range in which neither device is on, the
floating-switch problem of *Low-Voltage Low-Power Switched-Capacitor ΔΣ Modulator Design*,
Figure 3.2. The figure below shows it on SKY130 for a gate of nfet_01v8_lvt and pfet_01v8_lvt at
L = 0.35 µm with Wn = 10 µm and Wp = 2 Wn = 20 µm, at a 1.0 V and a 0.7 V supply. The gates are at
VDD and VSS and the bodies at VSS and VDD, so the NMOS sees VGS = VDD − Vin and VSB = Vin, and the
PMOS VSG = Vin and VBS = VDD − Vin. Beside it is the bootstrapped main switch (nfet_01v8_lvt,
W = 10 µm) at a constant VGS of 0.6 V, with its body following the source (VSB = 0) and with its
body on VSS (VSB = Vin).

![Ron against input](figures/tgate.png)

The figure is drawn by `make plots` from `build/plots/tgate.dat`, which
`studies/device_tables/tgate.tcl` writes from the tables, and `make figures` copies it into
`doc/figures/`. The committed PNG files in `doc/figures/` are generated this way and are not edited
by hand. The slowest corner is picked by the script as the corner and temperature with the largest
peak Ron at 0.7 V, which is ss −40 °C. The peaks from the tables (`build/plots/tgate.md`, pasted):

| Corner | Supply | Peak Ron | At Vin |
|---|---|---|---|
| tt 27 °C | 1.0 V | 7.1 kΩ | 0.460 V |
| tt 27 °C | 0.7 V | 94.5 kΩ | 0.280 V |
| ss −40 °C | 1.0 V | 355 kΩ | 0.490 V |
| ss −40 °C | 0.7 V | 26.5 MΩ | 0.330 V |

At 1.0 V and tt the gate is a usable switch, at worst 7.1 kΩ. At 0.7 V its peak rises to 94.5 kΩ
at tt and to 26.5 MΩ at ss −40 °C, where the gate is open for practical purposes in the middle of
the input range. The bootstrapped switch at the same width has 1.98 kΩ at tt and 4.67 kΩ at ss
−40 °C whatever the input, as long as its body follows the source. With its body on VSS it rises to
10.7 kΩ at tt and 78 kΩ at ss −40 °C at Vin = 0.7 V, and this input dependence is the distortion
that the source-following body removes.

The table curve is checked against a direct DC sweep of a real gate, one ngspice deck for each
corner with the full `.lib` section, the drawn diffusion of the sweep on every device and both
supplies in its control loop. Two copies of the gate
share the swept input, one with +0.5 mV and one with −0.5 mV across it, and Ron is 1 mV over the
difference of their currents, so the weak-inversion curvature cancels. `tests/tgate.test` holds
five inputs of each supply to 5 %, at tt 27 °C and at the slowest corner. It also checks that a
table curve built with the NMOS and PMOS tables swapped, with the PMOS at half its width, or with
the NMOS at twice its width misses at one or more of those inputs. The figures below come from
`tclsh studies/device_tables/tgate_direct.tcl -at "tt 27" -at "ss -40"`:

| Corner | Supply | Vin (V) | Table | Direct | Error | 5 % limit |
|---|---|---|---|---|---|---|
| tt 27 °C | 1.0 V | 0.10 | 381 Ω | 381 Ω | -0.0% | inside |
| tt 27 °C | 1.0 V | 0.30 | 1.18 kΩ | 1.18 kΩ | +0.2% | inside |
| tt 27 °C | 1.0 V | 0.50 | 5.54 kΩ | 5.51 kΩ | +0.6% | inside |
| tt 27 °C | 1.0 V | 0.70 | 1.2 kΩ | 1.2 kΩ | +0.3% | inside |
| tt 27 °C | 1.0 V | 0.90 | 590 Ω | 589 Ω | +0.2% | inside |
| tt 27 °C | 0.7 V | 0.07 | 1.66 kΩ | 1.62 kΩ | +2.2% | inside |
| tt 27 °C | 0.7 V | 0.21 | 25.1 kΩ | 24.8 kΩ | +1.3% | inside |
| tt 27 °C | 0.7 V | 0.35 | 36.3 kΩ | 35.9 kΩ | +1.1% | inside |
| tt 27 °C | 0.7 V | 0.49 | 4.23 kΩ | 4.16 kΩ | +1.5% | inside |
| tt 27 °C | 0.7 V | 0.63 | 1.44 kΩ | 1.43 kΩ | +0.8% | inside |
| ss −40 °C | 1.0 V | 0.10 | 343 Ω | 343 Ω | -0.0% | inside |
| ss −40 °C | 1.0 V | 0.30 | 1.96 kΩ | 1.95 kΩ | +0.4% | inside |
| ss −40 °C | 1.0 V | 0.50 | 355 kΩ | 346 kΩ | +2.5% | inside |
| ss −40 °C | 1.0 V | 0.70 | 5.07 kΩ | 4.95 kΩ | +2.4% | inside |
| ss −40 °C | 1.0 V | 0.90 | 827 Ω | 821 Ω | +0.7% | inside |
| ss −40 °C | 0.7 V | 0.07 | 3.46 kΩ | 3.34 kΩ | +3.7% | inside |
| ss −40 °C | 0.7 V | 0.21 | 288 kΩ | 285 kΩ | +1.0% | inside |
| ss −40 °C | 0.7 V | 0.35 | 21.1 MΩ | 20.3 MΩ | +4.3% | inside |
| ss −40 °C | 0.7 V | 0.49 | 201 kΩ | 192 kΩ | +4.7% | inside |
| ss −40 °C | 0.7 V | 0.63 | 7.87 kΩ | 7.53 kΩ | +4.4% | inside |

The direct curves peak at 6.98 kΩ (Vin 0.46 V) and 92.7 kΩ (0.28 V) at tt, and at 346 kΩ (0.50 V)
and 25.8 MΩ (0.33 V) at ss −40 °C, for 1.0 V and 0.7 V. Every point is inside 5 %, but the ss
−40 °C points at 0.7 V use most of it. The table reads high there for two reasons. The 20 µm PMOS
of the gate is a little faster than the 10 µm PMOS of the table: with `-wp 10` added to the command
above, both the gate and its table curve have a 10 µm PMOS, and at ss −40 °C and 0.7 V the errors
fall to +0.5 % at 0.35 V, +1.5 % at 0.49 V and +2.3 % at 0.63 V. What remains is interpolation
between grid points across a weak-inversion exponential, largest at 0.07 V (+3.7 %), where the
NMOS carries the current and vsb lies between the 0 V and 0.1 V rows.

## Clock drivers

The boost_current row misses at fs 85 °C (6.42 µA against 5 µA), and the cause is the driver
PMOS: about 24 µm of L = 0.35 µm pfet_01v8_lvt is held off during track. The repair has to cut the
off-leakage at fs 85 °C without losing the drive at the slow cold corners, where the phase_order
row is set. The table below, written by `tclsh studies/device_tables/drivers.tcl` (`make plots`)
into `build/plots/drivers.md`, gives the off-leakage at VGS = 0 and the on-current at |VGS| = 0.7 V,
both with 0.7 V across and per µm of the 10 µm tables. The figure of merit is the on-current at the
weaker cold corner over the off-leakage at fs 85 °C. Ron is in kΩ·µm, and the last column is the
gate capacitance of the weaker corner for each µA of its drive.

| Device | L (µm) | Ioff, fs 85 °C | Leakiest at 85 °C | Ion, ss −40 °C | Ron, ss −40 °C | Ion, sf −40 °C | Ron, sf −40 °C | Weaker | Ion/Ioff | Cgg per µA (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| pfet_01v8_lvt | 0.35 | 194 nA | fs, 194 nA | 3.02 µA | 54.6 | 1.79 µA | 93.4 | sf | 9.19 | 0.65 |
| pfet_01v8_lvt | 0.5 | 22.7 nA | fs, 22.7 nA | 665 nA | 157.3 | 275 nA | 372.7 | sf | 12.1 | 4.46 |
| pfet_01v8_lvt | 1 | 2.79 nA | fs, 2.79 nA | 147 nA | 415.1 | 51.5 nA | 1029.9 | sf | 18.5 | 43.44 |
| nfet_01v8_lvt | 0.35 | 6.92 pA | sf, 40.6 pA | 7.01 µA | 10.5 | 16.4 µA | 6.0 | ss | 1.01e+06 | 0.38 |
| nfet_01v8_lvt | 0.5 | 6.98 pA | sf, 35.2 pA | 6.43 µA | 12.2 | 13.1 µA | 7.8 | ss | 9.2e+05 | 0.58 |
| nfet_01v8_lvt | 1 | 4.72 pA | sf, 20.6 pA | 4.8 µA | 17.2 | 8.3 µA | 12.3 | ss | 1.02e+06 | 1.52 |

![Off-leakage against drive](figures/drivers.png)

The figure is drawn by `make plots` from `build/plots/drivers.dat` (same script).

The tables have no node between two devices, so the stacks come from
`tclsh studies/device_tables/direct_op.tcl`, which runs operating points on the full `.lib`
section at fs 85 °C (gates off) and at ss and sf −40 °C (gates on), one deck for each. Both devices
of a stack are 10 µm wide with the drawn diffusion of the sweep, the PMOS bodies are on VDD and the
NMOS bodies on VSS, and the figures are per µm of each device's width. The single devices of the
same run agree with the tables to the digits shown.

| Device | L (µm) | Arrangement | Ioff, fs 85 °C | Middle node | Ion, ss −40 °C | Ion, sf −40 °C | Ion/Ioff | Weaker corner |
|---|---|---|---|---|---|---|---|---|
| pfet_01v8_lvt | 0.35 | single | 194 nA | - | 3.02 µA | 1.79 µA | 9.19 | sf |
| pfet_01v8_lvt | 0.35 | stack of 2 | 50.8 nA | 0.635 V | 971 nA | 505 nA | 9.95 | sf |
| pfet_01v8_lvt | 0.5 | single | 22.7 nA | - | 665 nA | 275 nA | 12.1 | sf |
| pfet_01v8_lvt | 0.5 | stack of 2 | 7.1 nA | 0.652 V | 230 nA | 86.3 nA | 12.2 | sf |
| pfet_01v8_lvt | 1 | single | 2.79 nA | - | 147 nA | 51.5 nA | 18.5 | sf |
| pfet_01v8_lvt | 1 | stack of 2 | 1.19 nA | 0.667 V | 62.8 nA | 22.1 nA | 18.6 | sf |
| nfet_01v8_lvt | 0.35 | single | 6.92 pA | - | 7.01 µA | 16.4 µA | 1.01e+06 | ss |
| nfet_01v8_lvt | 0.35 | stack of 2 | 3.52 pA | 0.025 V | 3.04 µA | 7.25 µA | 8.63e+05 | ss |
| nfet_01v8_lvt | 0.5 | single | 6.98 pA | - | 6.43 µA | 13.1 µA | 9.2e+05 | ss |
| nfet_01v8_lvt | 0.5 | stack of 2 | 3.63 pA | 0.024 V | 2.84 µA | 5.87 µA | 7.84e+05 | ss |
| nfet_01v8_lvt | 1 | single | 4.72 pA | - | 4.8 µA | 8.3 µA | 1.02e+06 | ss |
| nfet_01v8_lvt | 1 | stack of 2 | 2.66 pA | 0.021 V | 2.24 µA | 3.92 µA | 8.42e+05 | ss |

At equal drive at sf −40 °C the off-leakage at fs 85 °C scales as the inverse of Ion/Ioff. Against
a single L = 0.35 µm PMOS, a stack of two L = 0.35 µm devices keeps 92 % of the leakage, a single
L = 0.5 µm device 76 % and a single L = 1 µm device 50 %. A stack buys little here. Held off, its
middle node sits at 0.635 V, which gives the lower device 65 mV of reverse VSG and of body bias and
cuts the leakage per µm by 3.8 times, but turned on, the two devices in series lose 3.5 times the
drive, so the ratio hardly moves. A stack at L = 0.5 µm or 1 µm is no better than the single device
of that length.

The real drivers are 0.84 µm to 8 µm wide (`designs/sampler_0v7/sizes.tcl`), all at L = 0.35 µm.
The same run has a single PMOS at each of their widths, and at 0.42 µm and 1 µm, the widths of the
narrow tables. The table below holds them against the 10 µm table:

| W (µm) | Ioff, fs 85 °C | Against the table | Ion, sf −40 °C | Against the table | Ion/Ioff |
|---|---|---|---|---|---|
| 0.42 | 809 nA | 4.17 × | 1.86 µA | 1.04 × | 2.3 |
| 0.84 | 465 nA | 2.39 × | 1.97 µA | 1.10 × | 4.24 |
| 1 | 415 nA | 2.14 × | 1.97 µA | 1.10 × | 4.75 |
| 1.5 | 359 nA | 1.85 × | 2.13 µA | 1.20 × | 5.94 |
| 3 | 306 nA | 1.58 × | 2.31 µA | 1.30 × | 7.56 |
| 4 | 248 nA | 1.28 × | 2 µA | 1.12 × | 8.09 |
| 6 | 202 nA | 1.04 × | 1.77 µA | 0.99 × | 8.78 |
| 8 | 195 nA | 1.00 × | 1.77 µA | 0.99 × | 9.05 |
| 10 | 194 nA | 1.00 × | 1.79 µA | 1.00 × | 9.19 |

Drivers of 4 µm and more leak within 1.3 times the 10 µm figure per µm, and the 0.84 µm to 3 µm
ones 1.6 to 2.4 times. Their drive per µm moves much less, so a narrow driver is also a worse
trade of drive for leakage. We have not worked out which drivers are off during track, so the
corrected total of the 24 µm is not given here.

For the next repair this favours a longer single PMOS over a stack. The row needs 1.42 µA less. At
the 10 µm figure the 24 µm of drivers hold 4.7 µA, so the cut is about 30 % of their leakage at the
same drive, which L = 1 µm gives and L = 0.5 µm and the L = 0.35 µm stack do not. The narrow tables
keep that advantage at 0.42 µm and 1 µm wide (section "Other widths"). The price is gate
capacitance: for each µA of drive at sf −40 °C, L = 1 µm needs 43 fF of gate against 0.65 fF at
0.35 µm, and that load falls on the stage before.

These figures differ from three statements in *First sizing of the 0.7 V sampler*, section "What
the extracted layout changed". It quotes 0.42 µA/µm for an L = 0.35 µm PMOS at fs 85 °C, where the
10 µm table gives 0.194 µA/µm (the direct run gives 0.36 µA/µm at 1.5 µm and 0.465 µA/µm at
0.84 µm). It says that longer PMOS do not help at the same speed, where the tables give twice the
Ion/Ioff at L = 1 µm. And it says that two series PMOS of twice the width halve the leakage but
lose 20 % of drive, where the direct run gives 52 % of the leakage and 56 % of the drive. That note
does not give the widths of its runs, so we have not traced the difference.

The NMOS is not the problem. It leaks 6.9 pA/µm at fs 85 °C and 41 pA/µm at sf 85 °C, its leakiest
corner, more than three orders of magnitude below the PMOS. Its stacks do worse than its single
devices (Ion/Ioff 8.6e5 against 1.0e6 at L = 0.35 µm).

## Native device in hold

The native device (nfet_03v3_nvt) is a candidate for the hold-phase switch, in place of the main
switch. In hold the main switch has its gate and body on VSS, one side at the held input Vin and
the other on the top plate of Cs, near VCM = 0.35 V. The lower of the two sides acts as the source:

| Input | Source | vgs | vsb | VDS |
|---|---|---|---|---|
| Vin below VCM | the input | −Vin | Vin | 0.35 V − Vin |
| Vin above VCM | the top plate | −0.35 V | 0.35 V | Vin − 0.35 V |

For the input range of 0.1 V to 0.6 V the drain-source voltage is therefore at most 0.25 V, which
the ioff_0v25_a_um column holds exactly at Vin = 0.1 V and 0.6 V. Between them the hold VDS (0.15 V
at 0.2 V and 0.5 V, 0.05 V at 0.3 V and 0.4 V) is not a column, and we do not extrapolate in VDS.
The figure there is the 0.25 V column at the hold's own source bias, which is an upper bound because
the leakage rises with VDS. It is marked ≤ in the table, which `tclsh
studies/device_tables/native.tcl` (`make plots`) writes into `build/plots/native.md`. The figures
are in A/µm at 85 °C, with the lvt NMOS beside the native device for scale:

| Device | L (µm) | Corner | 0.1 V | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V |
|---|---|---|---|---|---|---|---|---|
| nfet_03v3_nvt | 0.5 | tt | 4.31e-06 | ≤ 9.65e-07 | ≤ 1.39e-07 | ≤ 4.58e-08 | ≤ 4.58e-08 | 4.58e-08 |
| nfet_03v3_nvt | 0.5 | ss | 2.36e-06 | ≤ 4.25e-07 | ≤ 4.96e-08 | ≤ 1.51e-08 | ≤ 1.51e-08 | 1.51e-08 |
| nfet_03v3_nvt | 0.5 | ff | 7.43e-06 | ≤ 2.04e-06 | ≤ 3.73e-07 | ≤ 1.35e-07 | ≤ 1.35e-07 | 1.35e-07 |
| nfet_03v3_nvt | 0.5 | sf | 8.93e-06 | ≤ 2.54e-06 | ≤ 4.71e-07 | ≤ 1.7e-07 | ≤ 1.7e-07 | 1.7e-07 |
| nfet_03v3_nvt | 0.5 | fs | 1.83e-06 | ≤ 3.22e-07 | ≤ 3.8e-08 | ≤ 1.18e-08 | ≤ 1.18e-08 | 1.18e-08 |
| nfet_03v3_nvt | 0.9 | tt | 7.99e-08 | ≤ 4.28e-09 | ≤ 1.59e-10 | ≤ 2.9e-11 | ≤ 2.9e-11 | 2.9e-11 |
| nfet_03v3_nvt | 0.9 | ss | 4.1e-08 | ≤ 1.94e-09 | ≤ 6.93e-11 | ≤ 1.26e-11 | ≤ 1.26e-11 | 1.26e-11 |
| nfet_03v3_nvt | 0.9 | ff | 1.5e-07 | ≤ 9.23e-09 | ≤ 3.63e-10 | ≤ 6.68e-11 | ≤ 6.68e-11 | 6.68e-11 |
| nfet_03v3_nvt | 0.9 | sf | 2.79e-07 | ≤ 2.03e-08 | ≤ 8.7e-10 | ≤ 1.63e-10 | ≤ 1.63e-10 | 1.63e-10 |
| nfet_03v3_nvt | 0.9 | fs | 1.95e-08 | ≤ 8.25e-10 | ≤ 2.85e-11 | ≤ 5.18e-12 | ≤ 5.18e-12 | 5.18e-12 |
| nfet_01v8_lvt | 0.35 | tt | 1.11e-12 | ≤ 4.7e-13 | ≤ 4.39e-13 | ≤ 4.37e-13 | ≤ 4.37e-13 | 4.37e-13 |
| nfet_01v8_lvt | 0.35 | ss | 7.86e-13 | ≤ 4.54e-13 | ≤ 4.38e-13 | ≤ 4.37e-13 | ≤ 4.37e-13 | 4.37e-13 |
| nfet_01v8_lvt | 0.35 | ff | 1.72e-12 | ≤ 5.01e-13 | ≤ 4.4e-13 | ≤ 4.38e-13 | ≤ 4.38e-13 | 4.38e-13 |
| nfet_01v8_lvt | 0.35 | sf | 2.13e-12 | ≤ 5.22e-13 | ≤ 4.42e-13 | ≤ 4.38e-13 | ≤ 4.38e-13 | 4.38e-13 |
| nfet_01v8_lvt | 0.35 | fs | 7.02e-13 | ≤ 4.5e-13 | ≤ 4.38e-13 | ≤ 4.37e-13 | ≤ 4.37e-13 | 4.37e-13 |

![Hold leakage of the native device](figures/native.png)

The figure is drawn by `make plots` from `build/plots/native.dat` (same script), with tt solid and
the leakiest corner dashed. The dots mark the two inputs where the column is the hold VDS.

sf is the leakiest corner of all three devices at 0.1 V. With a threshold near zero, the native
device at L = 0.5 µm is still conducting in hold at a low input, 8.9 µA/µm at sf and 0.1 V, and
above VCM it stays at 0.17 µA/µm at sf, because there the top plate is the source and the gate sits
only 0.35 V below it. At L = 0.9 µm the same figures are 0.28 µA/µm and 0.16 nA/µm. The lvt NMOS
leaks 2.1 pA/µm at sf and 0.1 V, and from 0.3 V on its figure is about 0.44 pA/µm at every corner.
That is the drain junction: at the point of Vin = 0.6 V with the gate taken to −0.7 V the same
script gives 0.44 pA/µm at tt, and 19 pA/µm and 0.087 pA/µm for the two native devices.

Note that above VCM the drain is the input side, so the figure holds the junction of the input,
which the input source supplies, and not the junction of the top plate. That matters only where
the junction is a large part of the figure, that is for the lvt NMOS. These numbers are the first
input to the native-device study, which has not been run.

## MIM unit capacitor

Every capacitor of the sampler (Cs, Cb and the doubler capacitor) is built from square
cap_mim_m3_1 units, so the sizing needs the capacitance of one unit of side `unit_w` at each
capacitor corner. The sweep measures it rather than reading the kit's expressions, and writes
`build/tables/cap_mim_m3_1.tsv`. After its comment line and header there is one row for each
corner and side:

| Column | Unit | Contents |
|---|---|---|
| cap_corner | | nom, low or high |
| side_um | µm | side of the square unit (W = L): 4, 8 and 12 µm |
| c_f | F | capacitance of one unit |

There is one deck for each corner, in its own run folder (`build/tables/run/cap_mim_m3_1_nom` and
so on). The nominal deck loads the tt section of the combined library, the low deck the ll section
and the high deck the hh section, each cut to its parameter files, models_global and
models_capacitors in the same way as the FET decks. Each unit sits on its own source with 1 V AC,
and its capacitance is the imaginary part of the source current at 1 MHz divided by 2πf. The table
is written only when all three decks have been read, so a failed corner leaves no table. The three
decks run with the others in `make tables` and count in its progress line and in `sweep.time`,
which now gives tables and decks apart, for example `121 tables from 123 decks`.
`tclsh bin/empis sweep -device cap_mim_m3_1` builds this table alone. The FET options `-l`, `-w`,
`-corner` and `-temp` are refused with it, and given without `-device` they leave it out.

The kit models a square unit as C = ca·(s + dw)², so the square root of C is a straight line in the
side. `empis::table::mim_unit` fits that line through the sides of a corner by least squares and
returns its square at the side asked for. It refuses a table in which any unit lies more than 0.1 %
from the fit, and a side outside the tabulated 4 µm to 12 µm. The sweep run below gave these units
at the side of the current layout (6.75 µm), with the kit's parameters for comparison:

| Corner | Library section | ca (fF/µm²) | dw (µm) | Unit of 6.75 µm |
|---|---|---|---|---|
| nom | tt | 2.00 | 0.15 | 95.22 fF |
| low | ll | 1.78 | 0.055 | 82.43 fF |
| high | hh | 2.23 | 0.245 | 109.11 fF |

ca and dw are sw_cap_mim_ca and sw_cap_mim_dw of the parameter files parameters_cap_nom,
parameters_cap_low and parameters_cap_high with corner_factor = 1. The hand values
ca·(6.75 µm + dw)² agree with the table to the digits shown (for example 2 fF/µm² × 6.9² µm² =
95.22 fF). The values come from `tclsh bin/empis sweep -jobs 3 -out build/tables` on this 8-core
machine while other simulations shared it, which printed

    empis sweep: 121 tables from 123 decks in build/tables, 79.9 s wall, 2.53 core-minutes of ngspice, 3 jobs

Each capacitor deck took 0.1 s by the sweep's report, and about 0.01 s when ngspice ran one alone,
so the three add nothing that shows against the FET decks.

## Build

`make tables` runs the 123 decks of the standard set (120 FET decks and three capacitor decks), at
most one a core, and then the 15 decks of the main switch at its finger width (`-w 2`) into
`build/tables/finger`, whose tables it copies beside the others. Each sweep prints its
wall time and the CPU time of its ngspice processes (read from `/proc`) and writes the same line to
`sweep.time` in its output folder, and `.ci/run` prints both. On this 8-core machine, with the sweep held to
six cores by `taskset -c 2-7 make tables plots`, the line read:

    empis sweep: 120 tables in build/tables, 63.7 s wall, 3.87 core-minutes of ngspice, 6 jobs

so the tables cost about 4 core-minutes (the lines below were printed before the capacitor decks
and the finger sweep were added). A clean clone run of `.ci/run` held to two cores
(`taskset -c 0,1`, commit 78c3f32, otherwise idle machine) printed

    empis sweep: 120 tables in build/tables, 122.4 s wall, 3.56 core-minutes of ngspice, 2 jobs

so the tables take about 2 minutes on a 2-core machine. `make plots` adds its
ten narrow decks, the direct runs and gnuplot, 38 s of wall time in the same run. A deck costs 1.5 s
to 3 s, most of it the 1161 AC points, each with its own operating point.
