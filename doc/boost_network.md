# Boost network

Each half of the sampler boosts its main switch from a bootstrap capacitor Cb. The network around
it has three parts: the local clock drivers (PH1 and PH2 inverters, the NAND that drives TGC), a
clock doubler that makes GB (1.4 V in track) for the bottom-plate switches and the helper NMOS,
and in each half the Cb clamp, the connect PMOS, the helper, the discharge stack and the recharge
NOR. The boost_current row of the specification holds the average current that all of it draws
from VDD to 5 µA.

At fs and 85 °C the first sizing drew 6.52 µA. Almost all of the excess is subthreshold leakage
of pfet_01v8_lvt at L = 0.35 µm, which at that corner leaks about 0.2 µA to 0.4 µA per µm with
VSG = 0 and 0.7 V across (more per µm in narrow fingers). Every driver leaks for the half of the
period in which its output is low. The NMOS are no problem: nfet_01v8_lvt leaks under
0.05 nA/µm at 85 °C at every corner (device tables, `doc/device_tables.md`).

The difficulty is that the same PMOS make the edges of the switching sequence, and at sf and ss,
−40 °C, those PMOS are slow. At the end of track PH1 falls, INV1 raises P1B, DDOWN pulls GB down
(the bottom-plate switches open at GB = 0.75 V), INV4 raises PH1DB once GB is near 0.3 V, and
the discharge stack pulls the boosted gate G down. The main switch must be off 1 ns before PH2
reaches VDD/2 at the pin, 10 ns after PH1, while at ff and 85 °C it must still turn off at least
1 ns after the bottom-plate switch. The first sizing met the first of these by 1.06 ns at ss_cold.

## How the boost bench reads it

boost_current is the current drawn from the VDD pin, averaged over the 64 periods of the input
ramp. Charge that flows back into VDD (through the Cb clamp while the Cb top plate is above VDD)
is not credited, because a supply does not get it back. The bench prints the net average beside it
as `iavg_net_ua`. On the repaired block the two differ by 0.06 µA to 0.14 µA.

phase_order takes every switch where its gate-source voltage crosses 0.4 V, the PMOS with the
higher and the NMOS with the lower channel terminal as source. Cb reaches the gate through the
connect PMOS or through the helper NMOS (gate on GB), whichever conducts first, and the helper
is usually first by several ns. A switch taken as off must stay off: the main and bottom-plate
switches until PH2 crosses VDD/2 at the pin, the recharge switch until the end of track. A switch
that turns on again breaks the order, and the bench then reports a negative margin, minus the time
from its turning on again to that edge, so the row fails while the current and VGS figures of the
run stay readable.

## Where the current goes

`studies/boost_network/probe.tcl` runs the boost testbench with a 0 V source in the VDD lead of
every device of the extracted netlist and prints each device's average current, in track and in
hold, and the delays of the end-of-track and start-of-track chains. It also checks that the
devices add up to the current at the VDD pin. At fs_hot, on the extracted layout of the first
sizing (run P0: `probe.tcl -process fs -temp 85 -cap low` on the extracted netlist of run A0
below):

| Device | W/L (µm) | Average (µA) | In track (µA) | In hold (µA) | What it is |
|---|---|---|---|---|---|
| INV1_P (3 fingers) | 8/0.35 | 1.39 | 2.88 | 0.07 | leakage in track |
| INV2_P | 3/0.35 | 1.09 | 1.29 | 0.92 | doubler charge in track, leakage in hold |
| Cb clamps (12 fingers) | 2 × 16/1 | 1.07 | 0.13 | 1.89 | Cb recharge |
| INV7_P | 4/0.35 | 0.73 | 1.55 | 0.00 | leakage in track |
| NAND PMOS on PH1 | 3/0.35 | 0.67 | 1.29 | 0.13 | leakage in track |
| NAND PMOS on CDB | 3/0.35 | 0.44 | 0.82 | 0.11 | leakage in track |
| doubler clamp | 2/1 | 0.38 | −0.20 | 0.88 | CDT recharge |
| NOR PMOS on PH2B | 2 × 1.5/0.35 | 0.27 | 0.15 | 0.38 | RCH charge |
| INV3_P | 0.84/0.35 | 0.26 | 0.00 | 0.48 | leakage in hold |
| INV4_P | 6/0.35 | 0.14 | −0.04 | 0.30 | PH1DB charge |

The leakage of INV1_P, INV7_P, the NAND and INV2_P and INV3_P adds up to about 3.8 µA. The rest,
about 2.7 µA, is charge.

## Attempts

A0 is `signoff sim` of the boost and settle benches on the extracted layout of commit 14c8bf0
(first sizing, corrected boost bench) at the six corners of the specification. Attempts A1 to A28
were run in the same way on copies of the tree with the listed sizes (and the PMOS finger limit of
the layout generator, 3 µm unless stated) before the chosen sizes were committed, by a script of
which `studies/boost_network/attempt.sh` is the committed form:

    bash studies/boost_network/attempt.sh FOLDER "inv7_p_w 5 inv7_p_l 0.4" 5.0

The committed script, run once on commit 692f946 with no overrides, gave every figure of A13 again
to the printed digits. boost_current is the drawn-current figure of the
corrected bench. The order column gives phase_order at ss_cold, at sf_cold and at ff_hot (where
the bottom-plate margin is least). Settling is the worst corner, which was sf_cold in every run.

| Run | Change against the row named | boost_current fs_hot (µA) | phase_order ss / sf / ff (ns) | settling (%) |
|---|---|---|---|---|
| A0 | first sizing, corrected bench | 6.52 | 1.06 / 1.67 / 1.52 | 0.00965 |
| A1 | A0 with L = 0.5 µm for the NAND PMOS, INV7_P and INV3_P (2 µm), NOR NMOS 0.84 µm | 5.34 | −0.73 / −9.34 / 1.60 | 0.0479 |
| A1a | A0, NAND PMOS at L = 0.5 µm only | 5.83 | 0.77 / 1.33 / 1.57 | 0.0131 |
| A1b | A0, INV7_P at L = 0.5 µm only | 5.98 | −0.41 / −9.00 / 1.53 | 0.0100 |
| A1c | A0, INV3_P 2/0.5 and NOR NMOS 0.84 µm only | 6.39 | −0.17 / −8.06 / 1.54 | 0.0089 |
| A2 | A0, Cb clamp 8/0.5 | 6.12 | 1.45 / 1.84 / 1.40 | 0.0030 |
| A3 | A2, connect PMOS 4/0.5 | 6.15 | 1.64 / 2.00 / 1.29 | 0.0033 |
| A4 | A3, NAND PMOS on PH1 2 µm, NAND PMOS on CDB 0.42/1 | 5.70 | 1.25 / 1.47 / 1.38 | 0.0092 |
| A5 | A4, PMOS fingers up to 5 µm | 5.26 | 1.48 / 1.25 / 1.29 | 0.0033 |
| A6 | A5, INV2_P 5/0.5 | 4.80 | 1.66 / 1.43 / 1.28 | 0.0132 |
| A7 | A5, doubler clamp L = 0.5 µm | 5.32 | 1.42 / 0.98 / 1.29 | 0.0060 |
| A8 | A7, doubler pull-up L = 0.5 µm | 5.23 | 1.57 / 1.20 / 1.27 | 0.0068 |
| A9 | A8 without INV7 (lower discharge device on P1B), INV1_P 9 µm | 4.74 | 0.62 / −0.28 / 1.28 | 0.0094 |
| A10 | A8, INV1_P, INV7_P, NAND PMOS and INV2_P at L = 0.4 µm, widths × 1.25 | 4.16 | 0.71 / −1.56 / 1.26 | 0.0059 |
| A11 | A8, the same four at L = 0.38 µm, widths × 1.1 | 4.44 | 1.27 / −0.11 / 1.26 | 0.0062 |
| A12 | A8, INV7_P 5/0.4 and INV2_P 4/0.4 | 4.69 | 1.83 / 1.10 / 1.27 | 0.0068 |
| A13 | A12, INV1_P 9 µm (chosen) | 4.72 | 2.02 / 1.21 / 1.26 | 0.0068 |

The runs below were made on the way, in the same way, and did not lead to the chosen sizes. Each
names the run it started from and has that run's finger limit (3 µm for A14 and A15, 5 µm from
A16 on).

| Run | Change against the row named | boost_current fs_hot (µA) | phase_order ss / sf / ff (ns) | settling (%) |
|---|---|---|---|---|
| A14 | A0, clamp 6/0.5, connect PMOS 4/0.5, NAND PMOS on PH1 2 µm | 5.89 | 1.60 / 2.05 / 1.29 | 0.0056 |
| A15 | A4, INV1_P 6 µm and INV7_P 3 µm | 5.17 | 0.29 / 0.42 / 1.40 | 0.0038 |
| A16 | A6, INV3_P 1.5/0.5 | 4.76 | 1.14 / 0.87 / 1.32 | 1.73 |
| A17 | A6, INV7_P 3 µm | 4.76 | 1.68 / 1.43 / 1.28 | 0.0132 |
| A18 | A7, INV1_P 7 µm and INV7_P 3 µm | 5.24 | 1.12 / 0.73 / 1.31 | 0.0060 |
| A19 | A9, INV4_P 9 µm | 4.79 | 0.86 / −0.07 / 1.20 | 0.0092 |
| A20 | A9, INV1_P 10 µm and discharge devices 4 µm | 4.74 | 0.77 / 0.15 / 1.38 | 0.0094 |
| A21 | A8, INV2_N 6 µm and INV1_P 7 µm | 5.20 | 0.82 / 0.21 / 1.33 | 0.0064 |
| A22 | A8, doubler pull-up 1 µm wide, pull-down 5 µm, INV1_P 6 µm | 5.03 | −0.61 / −1.34 / 1.39 | 0.0170 |
| A23 | A8, INV3_P 0.42 µm, INV1_P 7 µm, INV7_P 3 µm, INV2_N 6 µm | 5.13 | −8.64 / −13.62 / 1.32 | 0.0059 |
| A24 | A10 at L = 0.42 µm | 3.94 | −0.06 / −3.65 / 1.26 | 0.0188 |
| A25 | A12, INV7_P and INV2_P at L = 0.42 µm, NAND PMOS on PH1 2.5/0.38 | 4.54 | 1.89 / 0.09 / 1.26 | 0.0065 |
| A26 | A12, INV1_P 9/0.37 | 4.49 | 1.52 / 0.37 / 1.26 | 0.0061 |
| A27 | A12, INV4_P 7.5 µm | 4.71 | 2.02 / 1.21 / 1.21 | 0.0067 |
| A28 | A13, INV4_P 7 µm | 4.74 | 2.15 / 1.28 / 1.21 | 0.0067 |

What the attempts show:

- Lengthening a driver that makes an edge of the sequence costs more at sf and −40 °C than the
  leakage it saves at fs and 85 °C. At L = 0.5 µm a pfet_01v8_lvt is 2.9 times weaker than at
  0.35 µm at ss and −40 °C, and weaker still at sf (A1, A1b, A1c). At 0.4 µm the leakage per
  µm is about half (INV7_P leaks 0.30 µA/µm in track at 4/0.35 µm in A8 and 0.14 µA/µm at
  5/0.4 µm in A13, probe runs at fs_hot), and the order at sf_cold still holds, which is where
  A12 and A13 sit. INV1_P, which starts the end-of-track chain, and the NAND PMOS on PH1, which must turn the
  connect PMOS off before the discharge starts, stay at 0.35 µm (A10, A11).
- The Cb clamp's gate is on the boosted gate G, and at 16/1 it was the largest capacitance there.
  At 8/0.5 (A2) Cb recharges fully at sf_cold, where the 16/1 clamp left part of the deficit
  from one period to the next, and the settling error there fell from 0.0097 % to 0.0030 %. The
  gate also discharges faster, which widens the margin to PH2 at the slow corners and narrows the
  bottom-plate margin at ff_hot.
- The NAND PMOS on CDB only holds TGC high at the start of track until CDB rises, so it becomes a
  0.42/1 keeper (A4).
- Wider PMOS fingers leak less per µm at the same drive at fs and 85 °C (0.31 µA/µm at 2.67 µm,
  0.21 µA/µm at 5 µm, device tables at those widths), but drive about 20 % less per µm at sf and
  −40 °C (case B-3 of the review), and the order at sf_cold fell from 1.47 ns to 1.25 ns (A4
  against A5).
- The doubler clamp and pull-up at L = 1 µm left CDT short of VDD in hold at sf_cold and made GB
  rise slowly. At L = 0.5 µm they leak a few tens of nA at fs_hot (A7, A8).
- INV2_P charges the doubler capacitor at the start of track. At 5/0.5 the gate is boosted only
  about 100 ns into the track phase at sf_cold, which fails settling (A6). At 4/0.4 it does not.

## Result

The committed sizes are those of A13. Against the first sizing they are:

| Device | Before (W/L µm) | After (W/L µm) |
|---|---|---|
| Cb clamp, each half | 16/1 | 8/0.5 |
| connect PMOS, each half | 4/1 | 4/0.5 |
| doubler clamp | 2/1 | 2/0.5 |
| doubler pull-up | 2/1 | 2/0.5 |
| NAND PMOS on PH1 | 3/0.35 | 2/0.35 |
| NAND PMOS on CDB | 3/0.35 | 0.42/1 |
| INV1_P | 8/0.35 | 9/0.35 |
| INV7_P | 4/0.35 | 5/0.4 |
| INV2_P | 3/0.35 | 4/0.4 |
| PMOS finger limit of the layout | 3 µm | 5 µm |

Four PMOS on boosted nodes (Cb clamp, connect PMOS, doubler clamp and pull-up) now use
L = 0.5 µm instead of the 1 µm of the plan. At fs and 85 °C the Cb clamp leaks from the Cb top
plate into VDD during track and droops the boosted VGS by about 15 mV at the top of the input
range, which boost_vgs covers at every corner. The review of this change is in
`doc/design_review.rst`, section "Cases from the review of the boost-network repair".

The same probe on the repaired block (run P1, on the extracted netlist of commit 692f946 from
the crossing study) reads 4.72 µA drawn at fs_hot, of which the PH1 inverter INV1_P takes
1.15 µA, INV2_P 0.82 µA (0.45 µA of it leakage in hold), the Cb clamps 0.76 µA, the NAND PMOS on
PH1 0.46 µA, the doubler clamp 0.41 µA, INV7_P 0.33 µA and INV3_P 0.26 µA.

`signoff run signoff/sampler.toml` on commit 692f946, on this 8-core machine, gives these worst
figures over the six signed-off corners (extracted layout):

| Row | Limit | Worst | Corner |
|---|---|---|---|
| boost_current | at most 5 µA | 4.72 µA | fs_hot |
| boost_vgs | at least 0.56 V | 0.610 V | fs_hot |
| phase_order | at least 1 ns | 1.21 ns | sf_cold |
| settling | at most 0.01 % | 0.0068 % | sf_cold |
| thd | at most −70 dBc | −87.3 dBc | fs_cold |
| thd_mismatch | at most −70 dBc | −93.5 dBc | tt, sample 5 |
| area | at most 10000 µm² | 8942 µm² | |

The design target of 20 % margin on settling and phase_order holds at every signed-off corner and
at every crossing (`doc/crossings.md`). boost_current has 5.6 % of margin at fs_hot and 4.7 % at
the crossing fs_hot_high. These are the figures of the hand sizes. With the sizes of `empis size`
(a 4 µm main switch and ten Cb units, `doc/sizing.md`) boost_current has 7.4 % of margin, but the
bottom-plate step of phase_order falls to 1.16 ns at ff_hot, 16 % over the row.

## Order margin on the schematic

The boost-network note sets a design target of 20 % over each row, so the switching sequence
should hold 1.2 ns. With five Cs units it holds 1.19 ns on the extracted layout (bottom-plate step
at ff_hot) and 0.65 ns on the schematic (ff_hot, and 0.91 ns at tt and 0.95 ns at fs_hot), where
the row's 1 ns is missed (review case R-1). We tried to widen the bottom-plate step by sizing in
the runs below. Each is `boost` of `signoff sim` on the schematic and on the extraction of a copy
of the five-unit tree (the sizes of `empis size` with the plan's 17 µVrms, run r6) with the sizes
named, made by a script that did what `studies/boost_network/attempt.sh` now does without its
settle runs. The committed script itself was not run for these rows. The schematic column is the
bottom-plate margin at ff_hot, the others are figures of the extracted layout.

| Run | Change | Schematic, ff_hot (ns) | Extracted, least (ns) | main_ph2 ss_cold / sf_cold (ns) | boost_current fs_hot (µA) |
|---|---|---|---|---|---|
| B0 (r6) | none | 0.652 | 1.194 (ff_hot) | 2.127 / 1.290 | 4.68 |
| B1 | discharge devices 3 µm, INV4 10/3 µm | 0.785 | not run | not run | not run |
| B2 | discharge devices 2.5 µm, INV4 12/4 µm | 0.880 | 1.149 (ss_cold, recharge_connect) | 1.369 / 1.671 | 4.78 |
| B3 | B2, doubler pull-down 4 µm | 0.996 | −0.196 (ss_cold) | −0.196 / 1.511 | 4.71 |
| B5 | B2, INV4_N 8 µm | 0.929 | 1.251 (ss_cold) | 1.251 / 1.810 | 4.85 |
| B6 | INV4 12/4 µm only | 0.630 | 1.059 (ff_hot) | 2.490 / 1.604 | 4.86 |
| B7 | discharge devices 2 µm, INV4 15/5 µm | 1.026 | 0.578 (ss_cold) | 0.578 / 1.521 | 4.83 |
| B8 | B2, INV2_N 6 µm | 0.882 | 1.091 (ss_cold) | 1.091 / 1.347 | 4.79 |

No run reaches 1.2 ns on the schematic, and every run that gains on the schematic loses at the
cold corners of the layout. The bottom-plate step at ff_hot is the time from GB − VCM falling
through 0.4 V to the gate discharge, and every delay that can be added there (a weaker discharge
stack, a lower INV4 threshold, a slower GB) grows two to four times at ss_cold and sf_cold, where
the main switch must still be off 1.2 ns before PH2. On the layout the end-of-track chain carries
about twice the load of the schematic (24.5 fF of wiring on PH1DB and 25 fF on each boosted gate,
against about 12 fF and 25 fF of gates), so sf_cold has only 0.09 ns of room over 1.2 ns while
ff_hot on the schematic needs 0.55 ns more. A stronger INV4 buys time at the cold corners, but it
loads GB and costs 0.1 µA to 0.2 µA of boost current, and it moves the start-of-track margin at
ss_cold to 1.1 ns. A repair has to take the slow PMOS edges out of the path that times the main
switch at the cold corners, for example with less wiring on PH1DB and the gates, or a discharge
that waits on GB through a threshold set by an NMOS. Both change the plan's layout or topology and
need their own review first, so the committed sizes stay as they are and R-1 stays open.
