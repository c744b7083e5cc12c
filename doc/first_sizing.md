# First sizing of the 0.7 V sampler

The first sizes of the block were calculated by hand from the equations of the plan, as corrected
by its design review, and then changed where the first transient runs showed that the hand
calculation left something out. `empis size` has since replaced both steps (`doc/sizing.md`), and
`designs/sampler_0v7/sizes.tcl` is now its output. This note keeps the hand numbers, so that the
change can be traced.

Every device figure below comes from a one-device ngspice operating point on the kit's models
(`libs.tech/combined/sky130.lib.spice`). The runs named "prototype" were transient runs of the
three benches on a netlist written from the same sizes before the xschem schematics existed. The
runs named `signoff sim` are repeatable from the project with the command given.

## Sampling capacitor

The in-band noise row asks for 20 µVrms differential after dividing the track-mode noise by the
OSR. For a differential pair of capacitors the sampled noise is 2kT/Cs, so

    Cs >= 2kT / (OSR * (20 uV)^2)

At 85 °C this is 2 × 1.381e-23 × 358.15 / (100 × 4e-10) = 0.247 pF, and Cs must meet it at the low
capacitor corner. We take four unit MIM capacitors of 6.75 µm × 6.75 µm for each half. The kit's
cap_mim_m3_1 adds 0.15 µm to each side at nominal (0.055 µm at the low corner) and has 2.0 fF/µm²
(1.78 fF/µm² low), so

| Corner | Unit | Cs (4 units) | Noise at 85 °C |
|---|---|---|---|
| nominal | 95.2 fF | 381 fF | 16.1 µVrms |
| cap low | 82.4 fF | 330 fF | 17.3 µVrms |

The switch adds no noise of its own in the sampled band (its noise is filtered by the same RC), so
the margin is about 13 % at the worst corner. The noise bench is not built yet, so this figure has
not been simulated.

## Main switch width

The track phase is 115 ns long. In the first prototype runs at fs and −40 °C the boosted gate
reached its final value about 15 ns after PH1 rose, so we budget 100 ns of settling. The settle
row asks for 0.01 % of the step, and we keep a factor of two in hand, so

    exp(-100 ns / tau) <= 5e-5,  tau <= 10.1 ns,  R <= 10.1 ns / 330 fF = 30.6 kOhm

with Cs at the low corner. The operating points at fs and −40 °C give, per micron of width:

| Device | Bias | Ron × W |
|---|---|---|
| main switch, body following the source | VGS 0.595 V, Vin 0.6 V or 0.1 V | 142 kΩ·µm |
| main switch, body on VSS | VGS 0.595 V, Vin 0.6 V | 2.2 MΩ·µm |
| bottom-plate switch, body on VSS | VGS 0.91 V (GB 1.26 V, VCM 0.35 V) | 5.2 kΩ·µm |

With a 3 µm bottom-plate switch (1.7 kΩ) the main switch needs at least 4.9 µm. The body on VSS
would need 77 µm, which is why the body follows the source (DR-1). Note that with the body
following, Ron does not change with the input at all, which is what keeps the THD low.

We draw the main switch at 10 µm in five fingers, twice the settling minimum, because the first
runs showed a second mechanism. When the bottom-plate switch opens, its channel charge splits
between VCM and the bottom plate, and the split depends on the impedance behind the plate, which is
Cs in series with the main switch. If the boosted VGS of the present period differs from the last
one, the pedestal differs too, and the settle bench sees it as an error. A lower Ron makes the
split less sensitive. In the prototype runs at sf and −40 °C (high capacitance) the settle error was
0.0101 % with 8 µm and a 12 µm clamp, and 0.0074 % with 10 µm and a 16 µm clamp.

## Bootstrap capacitor

Charge conservation on the boosted node gives (DR-1)

    VGS = (Cb * VDD - Cpg * Vin) / (Cb + Cp)

where Cp is all capacitance on the gate and top-plate node and Cpg the part of it that returns to a
fixed node. The target is 0.85·VDD = 0.595 V at the top of the input range (0.6 V) with Cb at the low
capacitor corner (DR-3). Estimating the capacitances from the device sizes (gate oxide 8.4 fF/µm²):

| Part | Cp | Cpg |
|---|---|---|
| main switch gate, 10 × 0.35 µm | 29 fF | |
| plate switch and track body switch gates | 4 fF | |
| NOR input, discharge and connect drains, helper source | 6 fF | 6 fF |
| hold clamp, gate-to-VDD overlap | 3 fF | 3 fF |
| total | 42 fF | 9 fF |

so Cb >= (0.595 × 42 fF + 0.6 × 9 fF) / (0.7 − 0.595) = 290 fF at the low corner, which is 3.5
units of 82.4 fF. The hand result is four units.

The prototype runs with four units gave a least VGS of 0.586 V at sf and −40 °C. The formula
assumes that Cb is back at VDD at the start of every track phase, and at that corner it was not.
The hold clamp is a PMOS with VSG = VDD, and at sf and −40 °C its threshold (L = 1 µm) is 0.68 V,
so it left Cb 43 mV short after a full hold phase. We doubled Cb to eight units and widened the
clamp to 16 µm, after which the least VGS was above 0.61 V at every corner in the prototype runs.

## Terminal voltages

The largest node voltage is the boosted gate, Vin + VGS. With the input driven rail to rail it
stays under VDD + VGS = 1.35 V. The doubled clock GB stays under 2·VDD = 1.4 V. No device terminal
pair can see more than 1.4 V, against the 1.8 V row. The stress bench that measures this is not
built yet.

## PMOS lengths

In the first sizing every PMOS with a terminal on a boosted node had L = 1 µm (DR-6): the connect
switch and the hold clamp (drain or source on CBT) and the doubler's clamp and pull-up (on CDT).
The boost-network repair moved all four to L = 0.5 µm and the hold clamp to 8 µm, for the reasons
and with the runs given in `doc/boost_network.md`.

## Clock chain and doubler

These were sized by transient runs of the boost bench, not by hand. The binding figure is the
phase_order row. The end of track is a race between the fast corner, where the main switch must
still open at least 1 ns after the bottom-plate switch, and the slow cold corners, where it must be
off 1 ns before PH2 reaches VDD/2 at the pin, 10 ns after PH1 fell. Every rising edge on that path
is driven by a PMOS, and at sf or ss and −40 °C an L = 0.35 µm pfet_01v8_lvt gives only 1.4 µA/µm
to 2.6 µA/µm at VSG = 0.7 V.

The schematic runs first suggested two extra inverters between GB and INV4 to keep 1 ns at ff and
85 °C. On the extracted layout they made the chain 8.8 ns long at ss and −40 °C, and the main switch
opened 2.9 ns after PH2, so they were taken out again. With INV4 driven from GB directly, the
extracted margin is 1.5 ns at ff_hot and 1.1 ns at ss_cold.

The lower discharge NMOS gets its own inverter from PH1 (INV7), so that INV1 drives only the
doubler and INV2. The NAND that drives the connect switches' gate (TGC) is 3 µm on both sides,
because with 1 µm it took 10 ns to lift TGC at ss and −40 °C, and the connect switch then fought
the discharge transistors and held the gate up until well after PH2.

The doubler capacitor is six units. With one unit, the load on GB held the doubled clock to 0.96 V
at fs and −40 °C, where the bottom-plate switch has a threshold of about 0.7 V with its source at
VCM, and the switch barely conducted. INV2, which drives the doubler's bottom plate, is 3 µm on
both sides for the same reason.

## What the extracted layout changed

The first hand sizes were tuned on the schematic netlist, which carries no junction or wiring
capacitance. Every figure in this section comes from `signoff sim signoff/sampler.toml boost` (or
`settle`) on the extracted layout of the size set named beside it. The extracted layout adds about 16 fF from each boosted gate and 17 fF from each Cb top
plate to fixed nodes, and 40 fF between the Cb plates. On the first extracted run the least boosted
VGS fell from 0.62 V to 0.42 V and the phase order failed by 4.4 ns at fs and −40 °C. The changes that
brought both rows back were:

| Size | Schematic tuning | After extraction |
|---|---|---|
| Cb units | 8 | 12 |
| plate switch | 1 µm | 4 µm |
| helper | 1 µm | 2 µm |
| discharge transistors | 3 µm | 5 µm |
| INV1 (n/p) | 2/6 µm | 3/8 µm |
| INV4 (n/p) | 1/3 µm | 2/6 µm |
| INV7 (n/p) | 1/2 µm | 2/4 µm |
| NAND (n/p) | 1/1 µm | 3/3 µm |
| doubler pull-down, units | 4 µm, 4 | 8 µm, 6 |
| NOR PMOS | 0.42 µm | 1.5 µm |
| recharge NMOS | 1 µm | 3 µm |

The wider PMOS are what costs the boost_current row at fs and 85 °C, where an L = 0.35 µm
pfet_01v8_lvt leaks 0.42 µA/µm with VSG = 0 (0.095 µA/µm at L = 0.5 µm, 0.013 µA/µm at
L = 1 µm). About 24 µm of driver PMOS is off during track, so leakage alone is close to the 5 µA row
there. Longer PMOS don't help at the same speed, because at sf and −40 °C their drive falls almost as
fast as their leakage. Two series PMOS of twice the width halve the leakage at fs and 85 °C but also
lose 20 % of drive at sf and −40 °C. The row stayed open with this sizing. It was met later by the
boost-network repair (`doc/boost_network.md`), which changed the drivers and the doubler and
leaves the table above as a record of the first sizing only.

The last two lines of the table were found on the sf_cold settling, which read 0.0152 % with the
other sizes of the table. At sf and −40 °C the NOR that releases the recharge rose through two
0.42 µm PMOS in series and took about 45 ns, so the bottom plate of Cb floated for much of the hold
phase and Cb was not back at VDD when track began. With a 1.5 µm NOR the settle error fell to
0.0114 % and the least boosted VGS at sf_cold rose from 0.571 V to 0.597 V, and the wider recharge
NMOS brought the settle error to 0.0097 %. A wider hold clamp did not help: 20 µm gave 0.023 % at ss
and −40 °C against 0.0080 % with 16 µm (both with ten Cb units), because its gate adds to the
boosted node.

## Step limit of the thd bench

The thd bench covers 1040 clock periods, so it dominates the run time of the sign-off. Each bench
sets its step limit as a count of points per clock period. For the thd bench we compared counts
against a 0.25 ns reference at fs_cold on the extracted layout of the committed sizes, with
reltol = 1e-4, with up to four of these runs sharing an 8-core machine:

| Method | Points per period | Step limit | THD | From the reference | Run time |
|---|---|---|---|---|---|
| gear | 1000 | 0.25 ns | −88.00 dBc | reference | 547 s |
| gear | 125 | 2 ns | −88.01 dBc | 0.01 dB | 247 s |
| gear | 62 | 4 ns | −87.97 dBc | 0.03 dB | 221 s |
| gear | 31 | 8 ns | −88.03 dBc | 0.03 dB | 207 s |
| gear | 16 | 15.6 ns | −88.34 dBc | 0.34 dB | 205 s |
| trap | 1000 | 0.25 ns | −88.73 dBc | reference | 528 s |
| trap | 250 | 1 ns | −89.11 dBc | 0.38 dB | 239 s |
| trap | 125 | 2 ns | −88.55 dBc | 0.18 dB | 201 s |

The bench uses gear with 31 points per period. Below about 60 points the time no longer falls,
because nearly every time point then sits on a switching edge rather than on the step limit. Sixteen
points also stays inside 0.5 dB, but it saves 1 % of the run and uses most of the 0.5 dB, so we
stopped at 31. The two methods differ by 0.7 dB at the reference step, which is small against the
thd row. With reltol = 1e-3 an earlier layout read 3.6 dB off its reltol = 1e-4 value, so the
tolerance stays at 1e-4.

An earlier study on the layout with ten Cb units gave the same picture (gear, −89.64 dBc at 0.25 ns
and −89.78 dBc at 2 ns). The time of every bench run in CI is printed by `.ci/run` from the
sign-off logs.

Before these runs the thd deck stopped at a few periods with "Timestep too small" (a step of
6e-22 s) at the start of the readout. The transfer then began at 126 ns into the period, where PH2's
rising edge also ends. We take the cause to be two breakpoints from different sources that land a
rounding error apart. With the transfer moved to 127 ns, clear of every clock edge, the runs above
complete.

## Settle bench

The integrator empties Cs in every PH2, so every track phase starts from an empty capacitor, and
the settle bench does the same: its ideal readout transfers the charge of Cs in every period. The
error of a step then has two parts, and the bench adds their magnitudes.

The first is the step memory, the part of the first sample after the step that depends on the
samples before it (charge left on Cb, the body or the plates). It is the first sample against a
sample seven periods later at the same input. The two samples before that reference must agree
with it within a millionth of the step, or the bench fails, so the reference is one that the
integrator reaches and not a sample that is still moving. The input steps at 0.72 of the period,
during the transfer of rows 8, 17 and 24, and the charge that the step couples into the readout of
its own period lands in those rows. They are not used.

| Row of settle.dat | Sample |
|---|---|
| 7 | settled, zero input |
| 9 | first after the +0.5 V step (0.6 V on the positive side) |
| 16 | settled, +0.5 V (rows 14 and 15 must agree with it) |
| 23 | settled, zero input |
| 25 | first after the −0.5 V step (0.1 V on the positive side) |
| 32 | settled, −0.5 V (rows 30 and 31 must agree with it) |

The second is the exponential residual of the track, which both samples of the memory share and
which the memory therefore cannot see. It is the voltage that Cs has not yet taken from the input,
(V(INP) − V(VCM)) − (V(SP) − V(BP)), differential over both halves, read where PH1 starts to fall in
the first track after the step and divided by the differential input. The tracking current drops
voltage across the main switch and the bottom-plate switch in the same sense, so the two drops add:
the residual is (V(INP) − V(SP)) + (V(BP) − V(VCM)) on each half. The deck writes it with GB − VCM
and the input to `settle_edge.dat` at full resolution.

The residual is read at the PH1 edge and not later, because the end-of-track edges then move
charge onto the plates. At the 0.4 V crossing of GB − VCM, where the boost bench takes the
bottom-plate switch as open, the residual of the schematic reads 0.02 % to 0.04 % at tt and the
cold corners, of opposite sign for the two steps, and it moves by about 100 µV in the 0.5 ns after that
crossing (review case S-6 of the bench repairs). The
bench prints it as `opening_residual_pct`, against the same reading in the settled period before
the step, and does not count it. Its part that is not linear in the input is distortion, which the
thd row holds.

The bench was checked against a slow switch (review case S-3 of the bench repairs): with the
main switch at a quarter of its width, on the five-unit extracted layout at sf_cold, it reads
0.0262 %, of which the memory alone is 0.00063 %. The two parts have different worst corners. The
memory is largest at sf_cold, while the track itself has the least margin at fs_cold (τ 4.98 ns
against 2.27 ns at sf_cold, case S-5), where the same slow switch reads 6.15 %. The sign-off
plants a slow track as the fault `slow_track_settling` (`tests/faults/slow_track.patch`: one 2 µm
main-switch finger and 0.42 µm bottom-plate switches). In the sign-off of the five-unit block it
read 0.28 % at fs_cold, 0.39 % at ss_cold, 0.11 % at fs_hot and 0.015 % at sf_cold, past the row, and
0.0045 % at tt and 0.0006 % at ff_hot.

On the four-unit block (the sizes of commit fd1efaf), in `signoff sim` runs of each bench on
copies of that commit (the old bench's extracted figures are those of its clean-clone CI):

| Corner | Old bench, schematic (%) | Mended bench, schematic (%) | Old bench, extracted (%) | Mended bench, extracted (%) |
|---|---|---|---|---|
| tt | 0.00033 | 0.000030 | 0.00015 | 0.000038 |
| fs_cold | 0.00054 | 0.000059 | 0.00037 | 0.000095 |
| ss_cold | 0.0011 | 0.00020 | 0.00058 | 0.00016 |
| ff_hot | 0.00047 | 0.00013 | 0.00021 | 0.00026 |
| fs_hot | 0.00039 | 0.00066 | 0.00032 | 0.0017 |
| sf_cold | 0.0020 | 0.00080 | 0.0043 | 0.0034 |

The mended bench reads more than the old one at ff_hot and fs_hot, where nearly all of its figure
is the residual at the end of track (0.0017 % at fs_hot on the layout, with a memory under
0.000001 %). That residual stands in every period as a drop across the switches, which we take
to be leakage at 85 °C (not traced), and the old bench's two samples shared it. At sf_cold nearly
all of the figure is memory.

The old bench withheld the transfer in the seven periods before each reference, so Cs kept
settling, unemptied and with SP and BP floating, through several hold phases. That state never
occurs in the integrator. At sf_cold on the schematic its reference carried 6.6 µV of its own, which
the old bench read as error. On the five-unit layout the old bench read 0.023 % to 0.034 % on the
upward step (run eq1 of the sizing note), because its reference is the transfer during which the
input steps back: 0.146 fF from INP to BP on that layout couples 153 µV into it.
