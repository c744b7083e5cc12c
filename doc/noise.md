# Track-mode noise

The noise row of the specification holds the in-band sampled noise of the differential sample to
20 µVrms. We take it as the plan defines it: the noise of the differential voltage across the two
Cs in track, integrated over frequency and divided by the OSR of the design point. A sampled
thermal noise folds evenly into the Nyquist band, so dividing the total power by the OSR gives
the part that lands in the signal band.

## The testbench

`xschem/tb/noise.sch` drives both inputs at VCM and runs the clocks for four periods and a half,
so that the transient stops in the middle of a track phase. At that point it reads the voltage
across each Cb (CBTP to CBBP, CBTN to CBBN) and on the doubled clock GB, and also reads the same
three voltages one period earlier. The DC operating point has no way to know that the gates are
boosted, because the boosted node and the doubler node are floating capacitor nodes. The bench
therefore holds the three voltages with testbench sources for the operating point and the
`.noise` run. Each source sits behind a resistor that is 1e15 Ω during the transient, so it does
nothing there, and that is altered to 1 Ω before `op`. The resistors are marked `noisy=0`. PH1 is
given a DC value of VDD, so the operating point is in track, and PH2 and the transfer switches
are off.

The sources connect only to nets that are labelled in the top cell of the layout (CBTP, CBBP,
CBTN, CBBN and GB), so they land on the same nets in the extracted netlist and under a layout
fault. This is case DR-5 of the design review.

`.noise` runs on the differential output (V(SP) − V(BP)) − (V(SN) − V(BN)), formed by two ideal
VCVS in the testbench, from 1 kHz to 100 GHz at 20 points a decade. `benches/noise.tcl` integrates
the spectrum, taking each segment as a power law between its two points, and reports

| Figure | Meaning |
|---|---|
| `inband_uvrms` | square root of the total noise power divided by the OSR, the row's figure |
| `total_uvrms` | square root of the total noise power from 1 kHz to 100 GHz |

It refuses a run in which the bench did not see track mode: a Cb or GB voltage that moved by more
than 1 mV over the period before it was held, a main switch or bottom-plate switch with less than
0.4 V of VGS at the operating point, a spectrum that moves by more than 1 % from 1 kHz to 10 kHz
(the track pole must sit far above the band), and a spectrum that is not 40 dB below its plateau
at 100 GHz. `tests/noise.test` holds the integral to the closed form of a one-pole spectrum and
of power-law spectra, and tests each of these checks just inside and just past its limit.

One run takes about 1.2 s of ngspice on the schematic and about 3 s on the extracted netlist.

## Results

Sign-off of the sized block, with five Cs units, on its extracted layout (`signoff run` on the
working tree of the bench repairs, before its commit):

| Corner | inband_uvrms (µVrms) | Held Cb (V), positive half | Held GB (V) |
|---|---|---|---|
| tt | 11.61 | 0.649 | 1.240 |
| fs_cold | 10.53 | 0.645 | 1.218 |
| ss_cold | 10.59 | 0.642 | 1.229 |
| ff_hot | 13.64 | 0.641 | 1.200 |
| fs_hot | 13.54 | 0.638 | 1.186 |
| sf_cold | 9.56 | 0.648 | 1.227 |

The worst corner is ff_hot at 13.6 µVrms, 32 % under the row. The two hot corners with low
capacitors are the worst, as kT/C says. With four units (commits ed24f25 to bdad1d7) the same
corners read 10.66 µVrms to 15.21 µVrms. On the schematic netlist of four units they read 11.2 to
16.2 µVrms (`signoff sim signoff/sampler.toml noise --schematic`), about 7 % higher than on the
layout.

## Hand figure and prediction

At tt the sign-off figure is held against 2kT/(OSR·Cs) with the drawn Cs, five units of 95.2 fF
(the unit of the capacitor table at the nominal corner), 476.1 fF. That gives 13.19 µVrms
against the 11.61 µVrms of the bench, so the bench reads 12 % low. `empis size` predicts the noise
at 85 °C and the low capacitor corner from the same expression with the drawn Cs at that corner,
15.49 µVrms. `empis figures` holds it against the sign-off figure at every signed-off corner at
85 °C with low capacitors, ff_hot and fs_hot, and the hand figure against tt, each within 20 %:

| What | Corner | Prediction | Sign-off | Error |
|---|---|---|---|---|
| kT/C noise | ff_hot | 15.49 µVrms | 13.64 µVrms | +13.5 % |
| kT/C noise | fs_hot | 15.49 µVrms | 13.54 µVrms | +14.4 % |
| 2kT/(OSR·Cs), drawn Cs | tt | 13.19 µVrms | 11.61 µVrms | +13.6 % |

These are the figures of `empis figures` after the sign-off above.

A factor of two in the prediction, planted by `tests/faults/predict_noise_double.patch`, fails
the comparison (`tests/signed/figures.test`).

The 12 % is not a margin. The review of this change (case R2-1 of the design review table) found
two causes, each with its own ngspice runs:

- The kit's nfet_01v8_lvt model gives less channel noise at VDS = 0 than 4kT·gds, 0.79 to 0.90
  of it in power on one 3/0.35 µm device at the biases of the main and bottom-plate switches.
  kT/C through such a switch reads 0.93 to 0.94 of kT/C through a resistor. This is what the kit
  predicts, and the bench reports it as it is.
- The voltage across Cs, which the plan's definition of the row integrates, leaves out the
  charge on the parasitics of BP (about 55 fF to VSS, to BN and to other nets on the layout),
  which the integrator receives with the sample. The review measured the noise of the charge
  that the bottom-plate switches put on the BP nodes, referred to the input by the charge gain of
  the sampler (399.9 fF at tt): 14.17, 16.86 and 16.72 µVrms at tt, ff_hot and fs_hot, 9 % to
  11 % above the bench.

So the figure that the integrator sees is about 10 % above the row's figure, and the four-unit
prediction (17.32 µVrms) was about 3 % above that at ff_hot, not 14 %. The review's runs were made
with four units and were not repeated with five. The row is met by the sampled-charge
figure too, with 16 % to spare at ff_hot. The bench still measures the row as the plan defines
it. A bench figure taken from the transferred charge is not built here, and is an open point of
this change.

## Halved Cs

The fault `cs_half_noise` plants a Cs equation that hands on two units instead of five, and
rebuilds the sizes, the netlists, the benches and the layout from it. The noise row must then
fail at some corner. In the sign-off run above it read 14.97 µVrms to 21.34 µVrms, past the row
at ff_hot (21.34 µVrms) and fs_hot (21.14 µVrms), so the fault was caught. Its run had its hold sources on the
labelled nets of the rebuilt layout and stopped on no error.
