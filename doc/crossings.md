# Crossing corners

Six corners are signed off on every landing (`signoff/sampler.limits.toml`). They pair each
process corner with the temperature and capacitor corner that the devices make worst, so they
leave out the crossings: a process corner at the other temperature, or with the other capacitor
corner. sky130 moves resistors and capacitors together, so "high" below is res and cap high. The
crossings were run once, outside CI, on the extracted layout of the repaired boost network
(commit 692f946):

    make netlist benches layout
    signoff sim studies/crossings/crossings.toml boost
    signoff sim studies/crossings/crossings.toml settle
    signoff sim studies/crossings/crossings.toml thd --corner sf_cold_low

`studies/crossings/crossings.toml` holds the same benches as the sign-off configuration and adds
ten corners to the six of the specification. Three of the crossings at −40 °C (ss and fs with
low capacitors, sf with high) are signed-off corners themselves. The six signed-off corners were
run again in the same invocation and are listed with the crossings.

## Figures

boost_current, boost_vgs and phase_order come from the boost bench, settling from the settle
bench. The last four columns are the least margins of the switching sequence, in ns: bottom-plate
switch off before the main switch, main switch off before PH2 reaches VDD/2, main switch off
before the Cb recharge, and Cb recharge off before Cb reaches the gate.

| Corner | Process, °C, R and C | boost_current (µA) | boost_vgs (V) | phase_order (ns) | settling (%) | bottom to main | main to PH2 | main to recharge | recharge to connection |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 27, nominal | 2.38 | 0.638 | 1.88 | 0.00032 | 1.88 | 6.70 | 11.58 | 8.18 |
| fs_cold | fs, −40, low | 2.36 | 0.632 | 3.17 | 0.00117 | 3.17 | 4.79 | 14.98 | 4.45 |
| ss_cold | ss, −40, low | 2.16 | 0.630 | 2.02 | 0.00161 | 4.47 | 2.02 | 16.64 | 4.67 |
| ff_hot | ff, 85, low | 3.51 | 0.622 | 1.26 | 0.00036 | 1.26 | 7.80 | 10.45 | 9.13 |
| fs_hot | fs, 85, low | 4.72 | 0.610 | 1.95 | 0.00088 | 1.95 | 6.77 | 11.02 | 7.29 |
| sf_cold | sf, −40, high | 2.13 | 0.632 | 1.21 | 0.00680 | 4.78 | 1.21 | 13.55 | 7.44 |
| ss_cold_high | ss, −40, high | 2.18 | 0.644 | 1.90 | 0.00165 | 4.55 | 1.90 | 16.52 | 4.63 |
| fs_cold_high | fs, −40, high | 2.39 | 0.646 | 3.25 | 0.00047 | 3.25 | 4.66 | 14.83 | 4.44 |
| sf_cold_low | sf, −40, low | 2.11 | 0.620 | 1.27 | 0.00647 | 4.75 | 1.27 | 13.59 | 7.45 |
| ff_hot_high | ff, 85, high | 3.55 | 0.638 | 1.29 | 0.00029 | 1.29 | 7.74 | 10.38 | 9.12 |
| fs_hot_high | fs, 85, high | 4.76 | 0.629 | 2.01 | 0.00032 | 2.01 | 6.68 | 10.89 | 7.28 |
| sf_hot_high | sf, 85, high | 2.38 | 0.643 | 1.63 | 0.00055 | 1.63 | 6.99 | 11.25 | 8.83 |
| ss_hot_high | ss, 85, high | 2.44 | 0.644 | 2.21 | 0.00025 | 2.21 | 6.18 | 12.37 | 7.36 |
| ss_hot_low | ss, 85, low | 2.41 | 0.629 | 2.16 | 0.00025 | 2.16 | 6.25 | 12.46 | 7.38 |
| tt_cold | tt, −40, nominal | 2.23 | 0.639 | 2.51 | 0.00078 | 2.51 | 5.55 | 12.67 | 7.54 |
| tt_hot | tt, 85, nominal | 2.65 | 0.637 | 1.64 | 0.00024 | 1.64 | 7.14 | 11.05 | 8.49 |

## Least margins

| Row | Limit | Worst signed-off corner | Worst crossing | Margin at the worst crossing |
|---|---|---|---|---|
| boost_current | at most 5 µA | 4.72 µA, fs_hot | 4.76 µA, fs_hot_high | 4.7 % |
| boost_vgs | at least 0.56 V | 0.610 V, fs_hot | 0.620 V, sf_cold_low | 11 % |
| phase_order | at least 1 ns | 1.21 ns, sf_cold | 1.27 ns, sf_cold_low | 27 % |
| settling | at most 0.01 % | 0.0068 %, sf_cold | 0.0065 %, sf_cold_low | 35 % |
| thd | at most −70 dBc | −87.3 dBc, fs_cold | −109.5 dBc, sf_cold_low (the only crossing run) | 39.5 dB |

No row misses at any crossing, so no crossing is added as a signed-off corner. The high
capacitor corner draws slightly more boost current at fs and 85 °C than the low one (4.76 µA
against 4.72 µA), because the larger Cb and doubler capacitor take more charge per period, so
fs_hot_high is the crossing with the least boost_current margin. The sf corners at −40 °C are the
tightest for the order and for settling, whichever the capacitor corner, because the PMOS there
are slowest.

The thd bench was run at sf_cold_low, the crossing with the least phase_order and settling
margins. It read −109.5 dBc, and −104.2 dBc at the worst of its ten mismatch samples (the bench
runs them at every corner of this configuration). The other crossings were not run with the thd
bench.

## The sized block

The boost and settle benches were run again at all sixteen corners on the extracted layout of the
sizes of `empis size` (4 µm main switch, ten Cb units, `doc/sizing.md`), built from commit 48a64e3
with the same two commands. The thd bench was not run at the crossings this time.

| Row | Worst signed-off | Worst crossing | Margin of the worst |
|---|---|---|---|
| boost_current | 4.63 µA, fs_hot | 4.67 µA, fs_hot_high | 6.6 % |
| boost_vgs | 0.603 V, fs_hot | 0.621 V, sf_cold_low | 7.7 % |
| phase_order | 1.16 ns, ff_hot | 1.18 ns, ff_hot_high | 16 % |
| settling | 0.0043 %, sf_cold | 0.0038 %, sf_cold_low | 57 % |

No row misses at any crossing. The least phase_order margin has moved from the main switch's
turn-off before PH2 at sf_cold to the bottom-plate step at ff_hot, because the narrower switch's
gate discharges faster (review case R-1 of `doc/design_review.rst`).

## Noise

The noise bench (`doc/noise.md`) was run at all sixteen corners on the extracted layout of the
same sizes, with `signoff sim studies/crossings/crossings.toml noise`, on the working tree that
became commits ed24f25 to bdad1d7:

| Corner | inband_uvrms (µVrms) | Corner | inband_uvrms (µVrms) |
|---|---|---|---|
| ff_hot | 15.21 | ss_hot_high | 13.38 |
| ss_hot_low | 15.14 | fs_hot_high | 13.34 |
| fs_hot | 15.09 | tt | 12.95 |
| tt_hot | 14.25 | sf_cold_low | 12.06 |
| sf_hot_high | 13.45 | ss_cold | 11.82 |
| ff_hot_high | 13.43 | fs_cold | 11.75 |
| tt_cold | 11.22 | sf_cold | 10.66 |
| ss_cold_high | 10.47 | fs_cold_high | 10.42 |

The worst corner is the signed-off ff_hot, 24 % under the row. The noise follows temperature and
the capacitor corner alone, within 0.5 µVrms across the processes, as kT/C says.

## Five Cs units and the mended settle bench

With five Cs units and the settle bench that transfers in every period (the bench repairs), the
boost and settle benches were run again at all sixteen corners on the extracted layout, and the
boost bench on the schematic, with `signoff sim studies/crossings/crossings.toml boost`, the same
with `settle`, and `boost --schematic`, on commit d2412ea. The thd bench was not run at the
crossings.

| Corner | boost_current (µA) | boost_vgs (V) | phase_order (ns) | settling (%) | phase_order, schematic (ns) |
|---|---|---|---|---|---|
| tt | 2.34 | 0.634 | 1.78 | 0.000039 | 0.905 |
| fs_cold | 2.32 | 0.627 | 2.98 | 0.00011 | 1.41 |
| ss_cold | 2.13 | 0.625 | 2.13 | 0.00010 | 2.21 |
| ff_hot | 3.46 | 0.617 | 1.19 | 0.00026 | 0.652 |
| fs_hot | 4.68 | 0.602 | 1.82 | 0.0017 | 0.952 |
| sf_cold | 2.11 | 0.632 | 1.29 | 0.0025 | 2.58 |
| ss_cold_high | 2.15 | 0.640 | 2.02 | 0.00019 | 2.22 |
| fs_cold_high | 2.35 | 0.642 | 3.05 | 0.000085 | 1.42 |
| sf_cold_low | 2.09 | 0.619 | 1.35 | 0.0019 | 2.58 |
| ff_hot_high | 3.50 | 0.634 | 1.22 | 0.00018 | 0.657 |
| fs_hot_high | 4.72 | 0.622 | 1.87 | 0.0010 | 0.969 |
| sf_hot_high | 2.34 | 0.640 | 1.58 | 0.000027 | 0.824 |
| ss_hot_high | 2.39 | 0.641 | 2.10 | 0.000049 | 1.06 |
| ss_hot_low | 2.36 | 0.625 | 2.06 | 0.000057 | 1.06 |
| tt_cold | 2.20 | 0.634 | 2.40 | 0.000046 | 1.19 |
| tt_hot | 2.60 | 0.633 | 1.56 | 0.000069 | 0.813 |

| Row | Worst signed-off | Worst crossing | Margin of the worst |
|---|---|---|---|
| boost_current | 4.68 µA, fs_hot | 4.72 µA, fs_hot_high | 5.6 % |
| boost_vgs | 0.602 V, fs_hot | 0.619 V, sf_cold_low | 7.5 % |
| phase_order | 1.19 ns, ff_hot | 1.22 ns, ff_hot_high | 19 % |
| settling | 0.0025 %, sf_cold | 0.0019 %, sf_cold_low | 75 % |

No row misses at any corner on the extracted layout, so no crossing becomes a signed-off corner.
The least phase_order margin is the bottom-plate step at ff_hot, and the main switch's turn-off
before PH2 at sf_cold follows at 1.29 ns. On the schematic the bottom-plate step misses the row's
1 ns at three signed-off corners and four crossings (ff_hot_high, fs_hot_high, sf_hot_high and
tt_hot), and is under 1.2 ns at ten of the sixteen corners (review case R-1).
