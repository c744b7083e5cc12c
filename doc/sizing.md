# Sizing

`empis size` turns a design point into the sizes that the schematic, the layout and the benches
read. It reads the device tables, sizes Cs, Cb and the main switch, checks the terminal voltages,
and writes three files into its output folder (`build/sampler` for `make`):

    tclsh bin/empis size designs/sampler_0v7/design.tcl -tables build/tables -out build/sampler

| File | Contents |
|---|---|
| `sizes.tcl` | the `::size` array, computed and fixed sizes together |
| `predictions.tcl` | the `::prediction` array that `empis predict` holds against ngspice |
| `sizing.md` | each equation with the numbers that went in and came out, the corner that decided it and the margin |

The committed `designs/sampler_0v7/sizes.tcl` is a copy of the built one, and a `[[rebuilt]]` entry
of the sign-off holds the two equal, so a change in the tables or the equations shows in review. A
design point that no size can meet stops with the equation and the corner that failed, and no file
is written. One run takes about 25 s of one core.

## Design point

`design.tcl` holds two arrays. `::design` is the supply, clock, phases, input range, the targets of
the equations and the wiring allowance. `::fixed` holds the sizes that no equation computes: the
clock drivers, the doubler and the small devices of the boost network, as the boost-network repair
left them (`doc/boost_network.md`). The testbenches and the post-processors read their supply, VCM,
period and phase edges from the same file.

| Key | Value | Used by |
|---|---|---|
| noise_target_uvrms | 17 | Cs |
| vgs_target_fraction | 0.85 | Cb (0.85·VDD at the end of track, top of the input range) |
| settle_error, gate_rise_ns, tau_fraction | 1e-4, 7 ns, 0.83 | main switch width |
| main_finger_w | 2 µm | the main switch is drawn in whole fingers of this width |
| wire_gate_fixed_ff, wire_gate_follow_ff, wire_top_fixed_ff, wire_top_follow_ff, wire_out_ff | 17.6, 4.0, 18.6, 63.8, 59.8 fF | wiring allowance of Cb and the settling load |
| wire_clock_ff, wire_doubler_ff, wire_cdb_ff | 18.6, 75.5, 72.3 fF | wiring allowance of the driven clock nets, of GB with CDT, and of CDB, for the current estimate |
| finger_w_max (in `::fixed`) | 5 µm | widest finger that the layout draws, also the finger width of the leakage tables |

The noise target is the plan's 17 µVrms. At the kit's low capacitor corner a 6.75 µm unit is
82.4 fF, 13.4 % under its nominal 95.2 fF (the plan took 11 %), so 17 µVrms needs 4.15 units and
the sizing takes five. A first trial of five units (run eq1 below) read 0.023 % to 0.034 % on the
settle bench of that time, and the target was moved to 17.5 µVrms for four units. That reading
came from the bench and not from the circuit. Its reference sample was the readout of the period in
which the input steps back, and 0.146 fF from INP to BP on the five-unit layout couples 153 µV
into it (the first sizing note, section Settle bench). The mended bench reads five units at
0.0025 % at worst (sf_cold) on the extracted layout, and the block is 9660 µm², so the target is
back at 17 µVrms.

The wiring allowance is the capacitance that the schematic lacks. `studies/sizing/wiring.tcl`
reads it from an extracted netlist and sorts every parasitic capacitor of the boosted gate, the Cb
top plate and the Cs top plate by what sits at its other end: nets that keep their voltage from hold
to track (supplies, VCM, the inputs and the clocks), and nets that sit at VSS in hold and follow the
input in track (the Cb bottom plate, the switch body and the Cs top plate). The values in
`design.tcl` are the mean of the two halves of the sign-off extraction of commit 692f946. Most of
`wire_top_follow_ff` is one coupling of 63 fF between the two plates of Cb, which acts as more Cb.

The allowance of the driven nets comes from the same script, run on the sign-off extraction of
commit ec42c7f: `wire_clock_ff` is the mean total wiring of the seven clock nets that the block's
drivers charge from VDD every period (P1B, P1B2, PH2B, TGC, PH1DB, RCHP and RCHN, 14.2 fF to
24.5 fF each), `wire_doubler_ff` the wiring of GB and CDT together, and `wire_cdb_ff` the wiring of
CDB, most of which is the coupling of the Cd plates to each other and the bottom plate to the
substrate. Some couplings are in two keys (CDB to CDT is in both doubler keys), which makes the
estimate of the doubler err high (below, about 0.2 µA).

## Equations

Each equation is a procedure of `lib/empis/size.tcl`, and each takes its worst case from the
tables: every process and temperature of the kit, and for the width all three capacitor corners.

**Cs** is 2kT/(OSR·vn²) at the hottest temperature, in whole units at the low capacitor corner. The
unit comes from the capacitor table of `empis sweep` (`doc/device_tables.md`).

**Cb** comes from the charge that the boosted node (gate and Cb top plate) keeps from hold to
track. In the form of the plan, VGS = (Cb·VDD − Cpg·Vin)/(Cb + Cp). The sizing does not use
small-signal capacitances, which read VGS about 25 mV low (case T-1 of the review table). It
integrates the tables' cgg and cgb along the path from hold to track for each device on the node:
for the main, plate and body switches the body first rises to the input at the hold VGS and then the
gate rises at VSB = 0. The connect PMOS hands the node the opposite of its gate charge, and the
clamp about half of its gate charge less the part on its body, because the model splits the channel
charge evenly at VDS = 0. The wiring allowance adds its share, and the clamp's off-current from the
leakage columns lowers VGS until the boost bench samples it, 2 ns before PH1 falls. Junction
capacitance is in no table (and not in the schematic netlist), and the helper and discharge
transistors, which add mostly junction, are left out. Cb is then the expression turned round at
the target, Cb = Q/(VDD − VGS). The corner that needs the most capacitance decides Cb, and its
capacitance is then rounded up to whole units. Picking the corner on whole units would let a tie
name the first corner in the kit's order, which may not be the one with the least margin.

**The main switch width** follows from the settling budget. The track window is 115 − 7 = 108 ns,
0.01 % needs 9.21 time constants, so τ must stay under 11.73 ns, and we design for 0.83 of that,
9.73 ns. For each corner, capacitor corner and five input levels, Ron is read from the 2 µm table
at the start VGS of the charge balance with the body following the source (VSB = 0), and
τ = (Ron_main + Ron_bottom)·(Cs + Cout). The bottom-plate switch is read at the doubled clock,
2·Cd·VDD/(Cd + Cg + the doubler's wiring allowance). The width grows from one finger until the
width needed, with the Cb that its own gate charge needs, fits. A width that only grows cannot cycle between two finger counts, which the
first version of the loop did (4 µm with 10 Cb units wanted 2 µm, and 2 µm with 9 units wanted 4).

**The boost current** is estimated at fs and 85 °C with the low capacitor corner, the sign-off's
fs_hot. fs is the leakiest pfet_01v8_lvt of the tables at every length, and leakage is half of
the estimate. The review of this change moved the estimate to the high capacitor corner and read
4.553 µA, 1 % more, because Cb and Cd are larger there. It has two kinds of
part. The first is the charge that each period draws from VDD, times the clock frequency: the Cb
recharge, (Cb + its fixed wiring)·(VDD − VGS) averaged over the input range, the doubler, which
draws Cd·(2·VDD − GB) twice (once when INV2 lifts the bottom plate of Cd and once when the doubler
clamp refills it), and the gates and wiring of every net that a driver lifts to VDD once a
period. The second is the off-current of every device that is off with VDD across it, for the
part of the period in which it is off (track, hold, PH2 or the two gaps between the phases). It
is read from tables at the device's own finger width and length, because a narrow PMOS leaks up
to four times the 10 µm figure per µm (`doc/device_tables.md`). On the 10 µm tables the leakage
of the default point came to 1.65 µA, against 2.18 µA on the finger tables. Junction capacitance
is in no table and is left out, and so are stacks of two devices that are both off. The charge
of the gates on the boosted node and on GB is paid for by Cb and Cd, so those gates are not
counted again.

**Terminal voltages** are bounded statically. Each net has a range (supplies and VCM at their
value, the boosted gate and the Cb top plate up to VDD plus the largest start VGS over the corners,
the doubled clock and the doubler node up to 2·VDD, every other net from VSS to VDD), and each
terminal pair of each device of the schematic is bounded by its two ranges. The check fails above
`vmax_v` (1.8 V). The device list of the sizing is held equal to the schematic netlist by a test.

## Result for the 0.7 V sampler

`empis size` of the design point gives five units of Cs, ten of Cb and a main switch of 4 µm in
two fingers, against 4, 12 and 10 µm in five fingers of the hand sizes. The decisions are printed
in `build/sampler/sizing.md`:

| Size | Hand | Sized | Decided at | Margin |
|---|---|---|---|---|
| cs_units | 4 | 5 | 85 °C, cap low | 15.5 µVrms against the 17 µVrms target |
| cb_units | 12 | 10 | fs 85 °C, cap low, 0.6 V | 0.602 V at the end of track against 0.595 V |
| main_w | 10 µm, 5 fingers | 4 µm, 2 fingers | fs −40 °C, cap low, 0.6 V | τ 6.74 ns against 9.73 ns |

Until the bench repairs the design point had four units of Cs for a target of 17.5 µVrms, and the
table below and the predictions of the next section were made with four units (τ 5.56 ns). Of
the predictions only τ depends on Cs, and a run of `empis predict` on the five-unit build gives
the other rows again to the printed digits.

The hand sizes drew the main switch at twice its settling width for a pedestal mechanism that the
first prototype runs showed (`doc/first_sizing.md`). On the repaired boost network that mechanism
is gone. On the extracted layout a narrower switch settles better and draws less current, because
its gate takes less charge from Cb. These runs were made with `studies/boost_network/attempt.sh`
on copies of commit 8d40857 with the sizes named, boost and settle at the six corners; THD was
not run:

| Run | Sizes | boost_current fs_hot (µA) | boost_vgs least (V) | phase_order least (ns) | settling worst (%) |
|---|---|---|---|---|---|
| A13 (committed) | Cs 4, Cb 12, 10 µm | 4.72 | 0.610 | 1.21 (sf_cold) | 0.0068 (sf_cold) |
| w4 | Cs 4, Cb 12, 4 µm | 4.64 | 0.617 | 1.17 (ff_hot) | 0.0052 (sf_cold) |
| w6 | Cs 4, Cb 12, 6 µm | 4.67 | 0.615 | 1.21 (ff_hot) | 0.0060 (sf_cold) |
| w8 | Cs 4, Cb 12, 8 µm | 4.70 | 0.613 | 1.23 (ff_hot) | 0.0062 (sf_cold) |
| eq1 | Cs 5, Cb 10, 4 µm | 4.68 | 0.602 | 1.19 (ff_hot) | 0.034 (fs_cold, bench of that time) |
| eq2 (sized) | Cs 4, Cb 10, 4 µm | 4.63 | 0.603 | 1.16 (ff_hot) | 0.0043 (sf_cold) |

The least phase_order margin moves to the bottom-plate step at ff_hot as the main switch narrows,
because its gate discharges faster.

The sign-off of the sized block with five Cs units on its extracted layout (`signoff run` on the
working tree of the bench repairs, before its commit, with the sizes committed there) met every
measured row. The four-unit block (clean-clone `.ci/run` of commit 1833263, with the settle
bench of that time) is beside it:

| Row | Worst, five units | Corner | Worst, four units | Limit |
|---|---|---|---|---|
| thd | −91.0 dBc | fs_cold | −90.15 dBc | ≤ −70 dBc |
| thd_mismatch | −97.3 dBc | tt sample 2 | −96.0 dBc | ≤ −70 dBc |
| settling | 0.0025 % | sf_cold | 0.0043 % | ≤ 0.01 % |
| noise | 13.6 µVrms | ff_hot | 15.2 µVrms | ≤ 20 µVrms |
| boost_current | 4.68 µA | fs_hot | 4.63 µA | ≤ 5 µA |
| boost_vgs | 0.602 V | fs_hot | 0.603 V | ≥ 0.56 V |
| phase_order | 1.19 ns | ff_hot | 1.16 ns | ≥ 1 ns |
| area | 9660 µm² | | 8942 µm² | ≤ 10000 µm² |

The fifth unit costs 1 % of boost current margin (6.4 % against 7.4 %), which was not traced to
a device. The hand sizes gave −87.3 dBc, 0.0068 %,
4.72 µA, 0.610 V and 1.21 ns on the same rows. The terminal_voltage row has no bench yet.

## Predictions against ngspice

`empis predict` runs the schematic netlist with the wiring allowance added as bench capacitors, at
the corner that decided each prediction, with DC inputs for Ron and VGS and a step in hold for τ.
Ron is 1/gds of the main switch 10 ns before PH1 falls, and VGS is V(GP) − V(INP) 2 ns before it.
τ is a log-linear fit of V(INP) − V(SP) down to 0.02 % of its step, from the time when the gate has
risen and the body of the main switch is back within 1 mV of the input. The gate's rise lifts the
body about 0.2 V above the input, and it takes 10 ns to 15 ns to come back, during which Ron is
lower than the settled Ron that the equation uses. A fit that began before that read 4.04 ns, with
halves of 3.37 ns and 4.57 ns, against 4.70 ns for the settled decay. The τ run uses reltol 1e-6,
so that 0.02 % of the step is well above the solver's error. The bounds are 20 % for Ron and τ and
10 mV for VGS, with the sign of the VGS slope. The allowance includes the doubler's wiring on GB,
because the width equation reads the bottom-plate switch at the doubled clock that this wiring
lowers. From a run of `empis predict` on the build of commit ed24f25,
beside the figures of the run before that allowance was added to the doubled clock (commit
ec42c7f, with Ron of the bottom-plate switch 0.97 kΩ instead of 2.17 kΩ in the τ prediction):

| Figure | Corner | Input | Predicted | ngspice | Error | Before |
|---|---|---|---|---|---|---|
| Ron | fs −40 °C, cap low | 0.1 V | 6.87 kΩ | 5.82 kΩ | +18.0 % | +9.4 % |
| Ron | fs −40 °C, cap low | 0.225 V | 7.68 kΩ | 6.61 kΩ | +16.1 % | +7.1 % |
| Ron | fs −40 °C, cap low | 0.35 V | 8.90 kΩ | 7.56 kΩ | +17.7 % | +8.1 % |
| Ron | fs −40 °C, cap low | 0.475 V | 10.38 kΩ | 8.70 kΩ | +19.3 % | +9.0 % |
| Ron | fs −40 °C, cap low | 0.6 V | 12.11 kΩ | 10.09 kΩ | +20.1 %, miss | +9.3 % |
| τ | fs −40 °C, cap low | VCM to 0.6 V | 5.56 ns | 5.05 ns | +10.0 % | +8.3 % |
| τ, five Cs units | fs −40 °C, cap low | VCM to 0.6 V | 6.74 ns | 6.18 ns | +9.0 % | |
| VGS | fs 85 °C, cap low | 0.1 V | 641.1 mV | 660.9 mV | −19.8 mV, miss | −14.6 mV, miss |
| VGS | fs 85 °C, cap low | 0.6 V | 601.7 mV | 617.5 mV | −15.8 mV, miss | −9.95 mV |
| VGS slope | fs 85 °C, cap low | 0.1 V to 0.6 V | −39.4 mV | −43.4 mV | same sign | same sign |

With the wiring on GB in the run, GB sits about 50 mV lower, and the boosted VGS of the main
switch reads 5 mV to 6 mV higher. We checked this on the VGS deck at 0.6 V: 617.6 mV with the
allowance and 611.7 mV without it, and 619.5 mV with the helper NMOS (gate on GB) narrowed from
2 µm to 0.42 µm, so the helper accounts for little of it. The cause is not traced, and the charge
balance has no term that moves with GB. Ron falls with it. Both predictions now err on the safe
side by more than their bounds (three listed misses in `tests/misses`): the sized switch is wider
and Cb larger than the run needs.

The known cause of the older VGS error is the clamp: it still conducts from VDD while the gate
rises at the start of track. An ngspice run of the VGS deck at 0.6 V with a 0 V source in the
clamp's VDD lead measured 10.3 fC into the node in the first 5 ns of track at 85 °C (5.0 fC at
−40 °C), about 10 mV of VGS, and then 14.9 fC out over the rest of track, the droop that the
sizing models. The charge balance has no timing, so this race is left out, which makes the sized
Cb larger than it needs to be rather than smaller. Below 0.25 V across the clamp, the leakage is
taken from the first two columns with their log slope (DIBL), which brought the 0.1 V case from
−16.6 mV to −14.6 mV before the wiring on GB was added.

Each prediction also has a planted patch in `tests/faults/` that doubles it, and
`tests/predictions.test` shows that each patched run prints twice the prediction of the built
design against the same ngspice figure and fails its comparison, with the sizes unchanged.
Doubling the whole VGS says little about a 10 mV bound, so one more patch doubles the charge that
the boosted node hands to the gates and wiring on it inside the charge balance. It moves the two
VGS predictions by −35.9 mV and −67.3 mV (605.2 mV and 534.4 mV against 660.9 mV and 617.5 mV of
ngspice). A doubled gate charge of the main switch alone moves them by only −5.0 mV and −5.8 mV,
which the bound cannot see, and it is not planted.

Ron is predicted at the VGS of the time at which `empis predict` reads it, 10 ns before PH1 falls,
after the clamp's leakage has drooped the gate over the track phase. At fs −40 °C, where Ron is
decided, the droop is 3 µV to 5 µV, so this moved the Ron predictions by 0.01 %. `empis predict`
also holds every sized value of the netlist (W, L and m of each device, the Cs, Cb and Cd units)
against `sizes.tcl` before any run, so a netlist drawn with other sizes stops with the value named.

## Predictions against the sign-off

The kT/C noise and the boost current are held against the sign-off's own benches on the extracted
layout, not against runs of `empis predict`. `empis figures` reads the noise and boost_current rows
of the last `signoff run` (`spec/values.csv`) and compares each prediction at every signed-off
corner that matches its corner: the noise at 85 °C with low capacitors (ff_hot and fs_hot, since
kT/C does not depend on the process) and the current at fs, 85 °C, low (fs_hot). It also holds the
noise at tt against 2kT/(OSR·Cs) with the drawn Cs. `make test` runs it after the sign-off in
`tests/signed/figures.test`, which also plants `predict_noise_double.patch`,
`predict_current_double.patch` and `predict_leak_part_double.patch` and requires each to fail.
The bounds are 20 % for the noise and 10 % for the current. From the sign-off run of the working
tree that became commits ed24f25 to bdad1d7, on the extracted layout of the committed sizes:

| What | Corner | Prediction | Sign-off | Error |
|---|---|---|---|---|
| kT/C noise | ff_hot | 17.32 µVrms | 15.21 µVrms | +13.9 % |
| kT/C noise | fs_hot | 17.32 µVrms | 15.09 µVrms | +14.7 % |
| boost current | fs_hot | 4.507 µA | 4.632 µA | −2.7 % |
| 2kT/(OSR·Cs), drawn Cs 380.9 fF | tt | 14.75 µVrms | 12.95 µVrms | +13.9 % |

The noise bench reads 14 % under kT/C with the drawn Cs. Review case R2-1 traced this to the
kit's channel noise at VDS = 0 and to the BP parasitics that the voltage across Cs leaves out, so
the charge that the integrator receives is about 10 % noisier than the bench figure
(`doc/noise.md`). The current is held to 10 %, not 20 %, because a factor of two in its largest
part alone moves the total by about 18 % (review case R2-2); `predict_leak_part_double.patch`
plants that and must fail. The parts of the current estimate are printed in
`build/sampler/sizing.md`, largest first. For the default point they are:

| Part | Current (µA) | What it is |
|---|---|---|
| leakage of INV1_P | 0.940 | the PH1 inverter's PMOS, off through track, 2.04 µA while off |
| doubler | 0.938 | Cd 494.6 fF gives 117 fC a period to GB at 1.163 V, drawn twice |
| Cb recharge | 0.474 | 59 fC a period in each half |
| wiring of the clock nets | 0.365 | seven nets of 18.6 fF |
| leakage of NANDP1, INV2_P, INV7_P, INV3_P, CONN, NORP1, DUP | 1.238 | each off for its part of the period |
| wiring of CDB | 0.202 | 72.3 fF |
| gates of the clock nets | 0.347 | seven nets |
| leakage of the NMOS and the keeper | 0.002 | |
| total | 4.507 | 2.327 µA of charge and 2.180 µA of leakage |

The supply-current probe of the boost-network note (`studies/boost_network/probe.tcl` at fs
85 °C, cap low, on the same extraction) splits the 4.63 µA of the pin by device. It agrees with
the estimate to within 10 % for INV1_P (1.15 µA against 1.04 µA of leakage and P1B charge) and
for the Cb clamps (0.67 µA against 0.62 µA of recharge and connect leakage). It reads more than
the estimate for NANDP1 (0.46 µA against 0.37 µA of leakage and TGC charge), where the drain
junctions that no table holds would add to the estimate (not measured), and less for the doubler
(INV2_P and the doubler clamp together 1.23 µA against 1.40 µA for the doubler, the wiring and
gates of CDB and INV2_P's leakage), where the couplings between CDB and CDT sit in two
allowances.

The schematic used to draw the main switch as W = 10 µm with nf = 5, while the layout draws five
2 µm transistors. The kit's threshold shift depends on the instance width, so the two are not the
same device: at fs and −40 °C, VGS 0.66 V, the nf form read 2.28 kΩ and five 2 µm fingers 2.87 kΩ.
The schematic now draws one finger repeated with m (W = 2, m = 5 for the hand sizes), which reads
the same as the five fingers. At the sized 4 µm the two forms agree within 0.1 % (review case
R-8).

The width equation decides at fs −40 °C, but the worst settling of the extracted block is at sf
−40 °C (0.0043 %), where τ is a few ns. That residual is a memory from one period to the next that
the τ equation cannot see, so the τ margin is not the settling margin (review case R-5). The
narrower switch also takes margin from the switching sequence: the bottom-plate step at ff_hot is
1.16 ns on the extracted layout, 16 % over the row and under the 20 % design target of the
boost-network note, and on the schematic it misses the row (review case R-1).

## Other design points

`tests/cases/sampler_0v8/design.tcl` is a design point of the tests at 0.8 V and 2 MHz.
`tests/size.test` sizes it and checks that the sizes move as the equations say.
