Design review of the sampler plan
=================================

The plan of Empis and of the 0.7 V sampler was broken down into concrete failing cases before any
design work, and the plan was fixed. This table keeps each case with the fix that the project carries
and the run or test that shows the fix holds. Where that run belongs to a step that is not built yet,
the row says so, and the step is on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Cb was sized from VGS = VDD·Cb/(Cb+Cp). Charge conservation gives (Cb·VDD − Cpg·Vin)/(Cb+Cp),
       so at ss, −40 °C, Cb = 9·Cp and Vin = 0.6 V the boosted VGS is 0.60 V, not 0.63 V. With the
       body on VSS the switch then settles to about 0.4 % against 0.01 %.
     - serious
     - Cb is sized with the full expression (doc/first_sizing.md). The main switch, the plate switch
       and the track body switch sit in an isolated p-well that follows the input in track and
       returns to VSS in hold. At fs and −40 °C the body-following switch has 142 kΩ·µm against
       2.2 MΩ·µm with the body on VSS at Vin = 0.6 V.
     - settle bench at fs_cold and ss_cold, boost bench (``boost.vgs_min_v``) at every corner.
       ``tests/size.test`` size-3.1 to size-3.3: the charge balance of ``empis size`` solves the full
       expression, and VGS falls with the input by Cpg/(Cb+Cp) a volt. ``tests/predictions.test``
       predictions-1.7 to predictions-1.9: the VGS prediction at 0.1 V and 0.6 V and the sign of its
       slope against ngspice runs of the sized circuit. The 0.6 V case (by 0.05 mV) and the slope hold, the 0.1 V
       case is a listed miss (``tests/misses``) at −14.6 mV, and predictions-2.predict_vgs_double
       shows that a doubled prediction fails.
   * - DR-2
     - One 0.7 V gate delay at ss and −40 °C is 2 ns to 3.5 ns, as long as the gaps set at the pins,
       so the main switch could open before the bottom-plate switch and a late recharge could drain
       Cb while it is still across the gate.
     - serious
     - The delayed phase PH1DB is taken from the bottom-plate gate GB by an inverter, so the gate
       discharge cannot start before the bottom-plate switch is off, and the lower discharge
       transistor is released early by its own inverter (P1B2). The recharge gate RCH is
       NOR(PH2B, G), so it waits for PH2 and for the boosted gate to be low. The phase_order row
       holds every step to 1 ns.
     - boost bench (``boost.order_ns``) at every corner
   * - DR-3
     - The lock paired the slow cold corner with high capacitance, the best case for settling.
     - serious
     - Cb is sized at the low capacitor corner. fs_cold and ss_cold are signed off with low
       capacitance. One settle step ends at 0.6 V on the positive side.
     - settle bench at fs_cold and ss_cold. ``empis size`` takes Cb from the unit capacitor at the
       low corner (``tests/size.test`` size-4.1 and size-4.2: the corner that needs the larger Cb
       decides, in both orders) and the width over all three capacitor corners (size-5.1, size-5.2);
       ``tests/mim.test`` mim-7.2 holds the low-corner unit of the table to the kit's parameters.
   * - DR-4
     - For the lvt devices the corner names do not order the NMOS. fs at −40 °C is the slowest NMOS
       and was never run.
     - serious
     - Corners are chosen by device behaviour in the locked limits (fs_cold low capacitance, sf_cold
       high capacitance).
     - every bench runs at the six locked corners. The device tables show the ordering at every
       length, temperature and body bias: section "Corner order of the main switch" of the device
       tables note, written by ``studies/device_tables/corner_order.tcl`` in ``make plots``, with
       the corner picking tested in ``tests/studies.test`` (studies-5.*) and ``tests/table.test``
       (table-4.*).
   * - DR-5
     - The noise bench held bias on unlabelled Cb plate nets, so under a layout fault its sources
       would land on floating nodes and the run would stop on a singular matrix.
     - serious
     - Every net that a bench probes or holds is labelled on metal in the top cell: GP, GN, CBTP,
       CBBP, CBTN, CBBN, GB, PH1DB, TGC, RCHP and RCHN.
     - noise bench (``xschem/tb/noise.sch``) at every corner, on the extracted netlist: its hold
       sources sit only on CBTP, CBBP, CBTN, CBBN and GB, GB is held as well, and
       ``benches/noise.tcl`` refuses a run whose held state had not settled, whose switches are not
       on at the operating point, or whose spectrum falls within the decade from 1 kHz
       (``tests/noise.test`` noise-2.*). The ``cs_half_noise`` fault rebuilds the layout with half
       the Cs units and fails the noise row on the layout with its sources on the labelled nets,
       with no singular matrix. At tt the bench is held against 2kT/(OSR·Cs) by ``empis figures``
       (``tests/signed/figures.test`` figures-1.1).
   * - DR-6
     - A 0.42/0.35 µm pfet_01v8_lvt with 1.25 V across leaks 0.47 µA at fs and 85 °C, which drains
       Cb by about 0.3 V in one track phase.
     - serious
     - Every PMOS with a terminal on a boosted node (connect switch, hold clamp, doubler clamp and
       pull-up) has L = 0.5 µm, which leaks about 23 nA/µm at fs and 85 °C with 0.7 V across, 8.5
       times less than at 0.35 µm. The first sizing had L = 1 µm; the boost-network repair
       shortened them (cases B-1 to B-4 below). fs_hot is a signed-off corner.
     - boost bench at fs_hot (``boost_vgs`` 0.610 V, ``boost_current`` 4.72 µA on commit 692f946). The device tables carry the leakage at 0.25 V, 0.7 V, 1.3 V and
       1.4 V across the channel. ``tests/tables.test`` holds the PMOS leakage at fs and 85 °C
       against direct operating points (tables-6.4, tables-6.5) and the leakage of a 0.42 µm
       device (tables-10.2).
   * - DR-7
     - By the plan's own budget CI would take about 75 minutes on 2 cores.
     - serious
     - VGS, current and order figures come from the short boost bench. The thd bench runs with the
       coarsest step that stays within 0.5 dB of a 0.25 ns reference at fs_cold.
     - step study in doc/first_sizing.md, bench times printed by ``.ci/run``
   * - DR-8
     - Linear interpolation on a 50 mV VGS grid is 30 % off in Ron, and the VSB grid had no 0.6 V
       point.
     - minor
     - Interpolate ln(Ron) and ln(Ioff), add VSB = 0.6 V.
     - ``tests/table.test`` (table-3.2 to table-3.5: log interpolation exact on an exponential,
       below the linear mean), ``tests/tables.test`` (tables-4.1 to tables-4.4: Ron at VGS 0.425 V
       and VSB 0.6 V and 0.55 V at fs and −40 °C within 5 % of a direct run, where the grid
       neighbours and a linear interpolation miss). The VSB grid holds 0.6 V.
   * - DR-9
     - Reading the held voltage across Cs with both plates floating picks up part of the main
       switch's turn-off charge, which the integrator never sees.
     - minor
     - The benches read the sample as the charge moved into an ideal integrator during PH2.
     - thd, settle and boost benches
   * - DR-10
     - With the body on VSS a tracking model gives −76 dBc at ss and −40 °C, close to the thd row.
     - minor
     - The source-following body of DR-1.
     - thd bench at fs_cold and every other corner

Cases from the second reading of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The settle bench emptied Cs in every PH2, so the first sample after the step and the sample
       eight periods later were equally unsettled and their difference read about zero for any
       switch.
     - serious
     - The settle bench withholds the readout for the seven periods before the reference, so Cs
       keeps settling over eight track phases and the reference is fully settled. The first sample
       after the step still starts from an empty Cs, as in the integrator.
     - settle bench. A run with a deliberately small main switch shows the old and new readings
       side by side (doc/first_sizing.md, section "Settle bench").

Cases from the review of the device tables
------------------------------------------

The device-table section of the plan was changed before it was built: the source voltage vin is
kept at three levels only, the grid was widened, the native device is tabulated at 0.9 µm because
the kit models it only up to 0.908 µm, and the sweep loads only the FET part of the combined
library. The change was reviewed from the request and the plan alone, with short ngspice runs of
single devices at the worst corners. The review found the parts above sound (the FET-only load
gives the same figures, the vin levels agree within 0.6 %, log interpolation on the 0.05 V grid
errs by at most 4.2 %) and reported the four cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T-1
     - The charge-sharing equation with small-signal cgg (as Cp) and cgb (as Cpg) taken at the
       boosted bias reads the boosted VGS 24 mV to 25 mV low at fs and −40 °C (Cb 149 fF, Cs
       0.38 pF, Vin 0.1 V and 0.6 V, 0.601 V and 0.595 V against 0.626 V and 0.619 V from a
       transient), and with the body on VSS it gives the wrong sign of slope. cgb is no fixed-node
       capacitance once the body follows the input.
     - serious
     - None in the tables. The sizing equation must balance the gate charge along the path from
       hold to track, integrating cgb along VSB at the hold VGS and cgg along VGS at the track
       VSB, both from the existing columns. The review's version of this came within 3.7 mV with
       the right slope.
     - ``empis size`` balances the gate charge along that path (``node_charge`` in
       ``lib/empis/size.tcl``). ``tests/predictions.test`` predictions-1.7 to predictions-1.9 hold
       the result against ngspice at 0.1 V and 0.6 V with the body following (the 0.1 V case is a
       listed miss at −14.6 mV). The 0.35 V case and the body on VSS are not run.
   * - T-2
     - Per-µm figures at W = 10 µm misrepresent narrow devices. At fs and 85 °C a 0.42/0.35 µm
       pfet_01v8_lvt leaks 3.6 times what the 10 µm table gives per µm, and at fs and −40 °C a
       0.42 µm nfet_01v8_lvt has 1.56 times the table's Ron per µm.
     - serious
     - ``empis sweep -w`` tabulates a drawn width (0.42 µm to 100 µm) into its own folder. The
       standard set stays at 10 µm. The sizing step must take narrow devices from tables at their
       drawn width. ``empis size`` reads the main switch from tables at its finger width (2 µm), and
       the schematic now draws it as one finger repeated with m, as the layout draws it.
     - ``tests/tables.test`` tables-10.1 to tables-10.6: the ``-w 0.42`` tables within 5 % of
       direct runs at 0.42 µm, and the 10 µm table scaled to 0.42 µm shown to miss by more than a
       factor of 2 (PMOS leakage) and by 36 % (NMOS Ron).
   * - T-3
     - The kit's subcircuits default the drain and source areas to zero, and BSIM4 then takes a
       fixed 1e-14 A junction current. At ff and 85 °C the main switch in hold leaks 257 times what
       such a table gives, and at −40 °C every small leakage read 1.0e-15 A/µm.
     - minor
     - Every sweep device has the drawn diffusion of the kit's xschem symbols for one finger
       (ad = as = 0.29·W, pd = ps = 2·(W + 0.29)). The junction is not split into its own columns.
     - ``tests/tables.test`` tables-11.*: the table's leakage at VGS −0.7 V at fs and 85 °C within
       5 % of a run with the same diffusion and a factor of 437 above a run without it, and
       tables-6.9 to tables-6.12 where channel and junction each carry at least 20 %.
   * - T-4
     - The leakage at 0.7 V and 1.3 V does not match the nodes of the sampler. In hold the main
       switch sees at most 0.25 V between input and VCM (the native device at L = 0.5 µm leaks 2.9
       times less there than at 0.7 V), the lower-potential terminal acts as its source, and the
       doubler node puts 1.4 V across its off device, which no column held.
     - minor
     - Leakage columns at 0.25 V and 1.4 V were added beside 0.7 V and 1.3 V. The device table note
       takes the lower-potential terminal as the source for the hold leakage.
     - ``tests/tables.test`` tables-12.*: the 0.25 V column at the main switch's hold bias (ff,
       85 °C, Vin 0.1 V, top plate 0.35 V) for nfet_03v3_nvt and nfet_01v8_lvt and the 1.4 V
       column within 5 % of direct runs, with the top plate taken as source and the 0.7 V column
       shown to miss.

Cases from the review of the boost-network repair
-------------------------------------------------

The boost network was changed to meet the boost_current row (``doc/boost_network.md``). Four PMOS
on boosted nodes now use L = 0.5 µm where the plan asked for 1 µm or more, and several drivers
were resized. The change was reviewed twice from the request and the plan alone, with
schematic-level ngspice runs at the worst corners. The first review was given an early form of
the change (clamp, connect PMOS, NAND, INV2_P at 5/0.5, 5 µm fingers) and, by an error in the
hand-over, a netlist of the present block that carried the sizes of attempt A1 rather than the
landed ones. Its current figures for the present block (3.90 µA at fs and 85 °C on a schematic
with estimated wiring) are therefore not those of the landed block. The second review was given
the landed and the final netlists.

The first review found the clamp droop (15 mV at fs, 85 °C, 0.6 V input, against 0.064 V of
margin to the boost_vgs row), the turn-off of the clamp and connect PMOS, the Cb recharge at sf
and ss, −40 °C, the peak terminal voltages (1.37 V at most) and the quarter-Cb fault to hold, and
reported the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B-1
     - INV2_P at 5/0.5 µm delays the start of track at sf and −40 °C: CDB crosses mid-swing at
       33.8 ns instead of 4.4 ns and the gate is boosted only about 60 ns into the track phase,
       leaving half the settling time.
     - serious
     - Not built. INV2_P is 4/0.4 µm. On the extracted layout the 5/0.5 form read 0.0132 % of
       settling at sf_cold (attempt A6).
     - settle bench at sf_cold (``settling``), attempt A6 in ``doc/boost_network.md``
   * - B-2
     - The early form saves about 0.74 µA at fs and 85 °C, short of the 1.5 µA that the row
       needs.
     - serious
     - The doubler clamp and pull-up go to L = 0.5 µm, INV7_P to 5/0.4 µm and INV2_P to 4/0.4 µm,
       and INV1_P to 9 µm to keep the order at sf_cold. The extracted layout then draws 4.72 µA at
       fs_hot (attempt A13).
     - boost bench at fs_hot (``boost_current``)
   * - B-3
     - Wider PMOS fingers drive 21 % less per µm at sf and −40 °C and 14 % less at ss and −40 °C
       (2.67 µm against 5 µm), so the 5 µm limit slows the end-of-track chain where it is slowest.
     - minor
     - Kept for the leakage it saves (0.44 µA at fs_hot, A4 against A5). INV1_P is 9 µm instead
       of 8 µm to win the time back.
     - boost bench at sf_cold (``phase_order``, 1.21 ns in A13)
   * - B-4
     - With 0.2 V thresholds the main switch of the present block turns off 2.7 ns after PH2
       reaches VDD/2 at sf and −40 °C, and with 0.5 V thresholds the bottom-plate margin at ff and
       85 °C is 0.88 ns.
     - minor
     - None. The specification takes each switch at 0.4 V, where the extracted layout reads
       1.21 ns at sf_cold and 1.26 ns at ff_hot (A13).
     - boost bench at every corner (``phase_order``)

The second review found the clamp droop (14.3 mV at fs and 85 °C, 0.6 V input, ending track at
0.631 V), the droop of CDT through the doubler clamp (15.7 mV, GB still 1.21 V), GB at sf and ss,
−40 °C (1.27 V, higher than before), the main switch off before PH2 at sf and −40 °C (3.4 ns on
its schematic), the recharge path off before Cb reaches the gate, start-up from VDD = 0 and the
peak terminal voltages (1.57 V on the discharge device, 1.39 V on the connect PMOS) to hold, and
reported the cases below. Its current estimate for the changed block on the extracted layout
(about 5.3 µA, scaled from a schematic figure) is not borne out: the extracted layout draws
4.72 µA at fs_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B-5
     - The smaller clamp gate and the faster INV1 take about 0.18 ns from the bottom-plate margin
       at ff and 85 °C: 0.997 ns on the schematic with estimated wiring (1.18 ns before), against
       the 1 ns of the phase_order row.
     - serious
     - None in the sizes. On the extracted layout the margin is 1.26 ns at ff_hot and 1.29 ns at
       the crossing ff_hot_high (commit 692f946), so the row holds with 26 % to spare where it is
       signed off. A schematic-level order check would read this case as a failure.
     - boost bench at ff_hot (``phase_order``), ``doc/crossings.md``
   * - B-6
     - If the start of the Cb recharge is taken at the hold clamp (gate on G) rather than at the
       recharge NMOS, it follows the main switch's turn-off by only 0.04 ns to 0.56 ns at ff and
       85 °C, because the clamp turns on once G has fallen another 0.13 V to 0.16 V. This held
       before the change too (0.15 ns to 0.33 ns).
     - minor
     - None. The clamp is timed by G itself, as in the thesis's bootstrapped switch (Section 3.2.2,
       Figure 3.3), and only lifts the Cb top plate to VDD while the bottom plate floats, so the
       sample is not touched. The boost bench takes the recharge at the recharge NMOS (RCH), which
       turns on 9.4 ns after the main switch. The specification's row does not name the device,
       so this reading is the project's. It is an open point of the closing note of this change.
     - boost bench (``main_recharge`` margin, 10.4 ns at ff_hot on commit 692f946)

Cases from the review of the sizing step
----------------------------------------

``empis size`` changed the sizes of the block: the main switch from 10 µm in five fingers to 4 µm
in two, Cb from 12 to 10 units, the noise target from 17 µVrms to 17.5 µVrms with Cs at four
units, and the schematic's main switch to one finger repeated with m. The change was reviewed
after it was built, from the request, the plan and a description of the change, with ngspice runs
of the schematic and of extracted layouts that the review built from the project's generator. Each
case names the review's own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - The narrower main switch's gate discharges faster, so the bottom-plate margin of the
       switching sequence shrinks. On the schematic the boost bench misses the phase_order row at
       tt (0.906 ns), ff_hot (0.651 ns) and fs_hot (0.952 ns), and at seven of ten crossings; the
       hand sizes read 1.030, 0.747 and 1.131 ns there. On the extracted layout the row holds, at
       1.161 ns at ff_hot (1.261 ns with the hand sizes) and at least 1.161 ns over the six
       corners, ten crossings and ten mismatch samples at ff_hot. A slower discharge (2 µm) with a
       weaker INV4 PMOS (3 µm) passes on the schematic but fails the other edge on its layout
       (main switch off −0.651 ns before PH2 at ss_cold).
     - serious
     - Not fixed. The margin is 16 %, under the 20 % design target of the boost-network note, and
       it rests on gate wiring that the sizing does not size. Eight sizing runs of the bench
       repairs (B0 to B8 of the boost-network note, section "Order margin on the schematic") found
       no sizes that reach 1.2 ns on the schematic without losing the cold corners of the layout.
       A repair needs a change of the layout's wiring or of the discharge topology, with its own
       review. Open point.
     - boost bench on the extracted layout at every corner (``phase_order``), the runs B0 to B8,
       the crossing study
   * - R-2
     - THD with the 4 µm switch at the slow cold corner.
     - none found
     - Extracted: −90.2 dBc at fs_cold, −103.8 dBc at sf_cold. On the schematic the hand sizes miss
       the thd row at ff_hot (−61.1 dBc) and the sized block reads −81.8 dBc.
     - thd bench at every corner
   * - R-3
     - thd_mismatch of a two-finger switch.
     - none found
     - Extracted −99.4 dBc to −96.0 dBc at tt and −103.7 dBc to −100.8 dBc at ff_hot.
     - thd bench with ten mismatch samples
   * - R-4
     - boost_vgs and boost_current at fs and 85 °C with Cb at ten units.
     - minor
     - Extracted fs_hot: 0.603 V and 4.63 µA (hand sizes 0.610 V and 4.72 µA); at fs 85 °C cap high
       4.67 µA and 0.623 V. The current is set by leakage and was thin before the change.
     - boost bench at fs_hot; the boost-current prediction is pending (``empis:prediction``)
   * - R-5
     - The worst settling is at sf −40 °C (0.0043 %), eleven times the fs −40 °C figure that the
       width equation decides on. Tau there is a few ns, so the residual is a memory from one
       period to the next that the tau equation cannot see.
     - none found
     - The sizing note says that the tau margin is not the settling margin.
     - settle bench at sf_cold
   * - R-6
     - A Cs of five units reads 0.034 % on the settle bench of the extracted layout (six units
       0.030 %, four 0.00037 %), only on the step that ends at 0.6 V, while its schematic reads
       0.00042 % and LVS passes. In the extraction the coupling from the Cs bottom plates to the
       Cb bottom plates rises from 0.19 fF (four units) to 2.19 fF (five).
     - minor
     - Fixed in the bench repairs. The reading came from the bench, whose reference was the
       readout of the period in which the input steps back: 0.146 fF from INP to BP (and INN to BN)
       on the five-unit layout couples 153 µV into it (case S-12 below). The mended settle bench
       leaves out the rows of the step periods and reads five units at 0.00253 % at worst
       (sf_cold, run r6), so the noise target is back at 17 µVrms with five units.
     - ``tests/settle.test`` settle-7.7 and settle-7.8, the settle bench at every corner
   * - R-7
     - Noise of four units at the low capacitor corner and 85 °C.
     - none found
     - 17.32 µVrms by 2kT/(Cs·OSR) with 329.7 fF; the unit is 13.4 % low, not 11 %.
     - ``tests/size.test`` size-2.1 (hand calculation); the noise bench is pending
   * - R-8
     - The schematic's W = 10 µm, nf = 5 read 3.65 kΩ against 4.73 kΩ for five 2 µm fingers at fs
       −40 °C and VGS 0.628 V; at the sized 4 µm, W = 4, nf = 2 and W = 2, m = 2 agree within
       0.1 %.
     - minor
     - The schematic draws one finger repeated with m, as the layout does. A check of the
       schematic against the extracted Ron of the main switch is not built.
     - ``tests/predict.test`` predict-4.9 (width W·m, fingers nf·m)
   * - R-9
     - The quarter-Cb fault at three units: extracted boost_vgs 0.447 V at fs_hot, THD −32.6 dBc at
       fs_cold and −73.5 dBc at fs_hot.
     - none found
     - The two faults rely on fs_hot (VGS) and the cold corners (THD), which both run.
     - signoff faults ``cb_quarter_vgs`` and ``cb_quarter_thd``
   * - R-10
     - Terminal voltage: a rail-to-rail run of the review's own at sf_cold peaks at 1.343 V.
     - none found
     - ``empis size`` bounds every pair at 1.40 V.
     - ``tests/size.test`` size-6.*; the stress bench is pending
   * - R-11
     - Area: 8942 µm² for the hand and the sized block; Cs of five units 9660 µm², six 10231 µm².
     - none found
     - 
     - area row
   * - R-12
     - The VGS prediction at 0.1 V misses by −14.6 mV.
     - minor
     - Listed miss; the clamp's conduction at the start of track is left out of the balance.
     - ``tests/predictions.test`` predictions-1.7 (``tests/misses``)

Cases from the review of the noise bench and the current estimate
-----------------------------------------------------------------

This change added the noise bench, the boost-current estimate of ``empis size`` with its tables at
each device's finger width and the wiring allowance of the driven nets, the doubler's wiring in
the doubled clock of the width equation and of ``empis predict``, and ``empis figures``. It was
reviewed after it was built, by a helper given the request, the plan and a description of the
change, with its own ngspice runs of the schematic and of copies of the sign-off's extracted
decks. The review found the hold topology of the noise bench sound (1e6 H in series with the
holds, which leaves Cb and GB floating above 1 kHz, gave the same figure to the printed digits),
the noise above 100 GHz negligible (0.11 % to 10 THz), the held state insensitive (a Cb held 100 mV
low moved the figure by 2.2 %), and the clock-net allowance equal to the extraction's mean.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The noise bench reads 14 % to 19 % under the noise of the charge that the integrator
       receives. With Cs cut to three units in copies of the ff_hot and fs_hot decks, kT/C with the
       drawn Cs is 19.98 µVrms and the bench passes with 17.21 and 17.08 µVrms, while the noise of
       the charge put on BP by the bottom-plate switches, referred to the input, is 19.62 and
       19.49 µVrms. On the committed sizes that figure is 14.17, 16.86 and 16.72 µVrms at tt,
       ff_hot and fs_hot against the bench's 12.95, 15.21 and 15.09. The causes are the kit's
       channel noise at VDS = 0 (0.79 to 0.90 of 4kT·gds) and the BP parasitics, which the voltage
       across Cs leaves out.
     - serious
     - Not fixed. The bench measures the row as the plan defines it, and the row holds on the
       charge figure too (16.86 µVrms at ff_hot). The statement that the bench's 12 % under kT/C
       was a safe-side margin was withdrawn from the documents (``doc/noise.md``). A bench figure
       taken from the transferred charge is an open point of this change.
     - none yet: the charge figure comes from the review's runs only
   * - R2-2
     - The current check passed a factor of two in one part of the estimate: the doubler drawn
       once (4.039 µA against 4.632 µA, −12.8 %) and the leakage of INV1_P counted twice
       (5.448 µA, above the 5 µA row, +17.6 %) both passed the 20 % bound.
     - minor
     - The current is held to 10 % (the estimate agrees within 2.7 %). A planted patch that doubles
       INV1_P's leakage alone must fail. The doubler drawn once (−12.8 % in the review's run) is
       past the new bound as well, but is not planted.
     - ``tests/signed/figures.test`` figures-2.predict_leak_part_double, ``tests/figures.test``
       figures-4.6
   * - R2-3
     - The doubler's wiring allowance lumps all the wiring of GB and CDT to VSS, where 30.8 fF of
       it (CDT to CDB) sits beside Cd and 8.3 fF (GB to CDB) rises with CDB, and the formula leaves
       out the doubler clamp's gate and the junctions on GB and CDT. At fs −40 °C, cap low, it
       gives GB 1.174 V where the extracted layout holds 1.219 V, so the width equation's
       bottom-plate Ron is 34 % high (39 % at ss −40 °C), and the τ deck of ``empis predict`` runs
       at 1.124 V, 95 mV under the layout.
     - minor
     - Not fixed in this change. The sizes do not move (τ 5.56 ns, 47 % of the bound), and the
       error is on the safe side for settling. The three prediction misses of ``tests/misses``
       (predictions-1.5, 1.7 and 1.8) were measured at this GB. The doubler model is an open point
       of this change.
     - ``tests/misses``, the noise bench's held GB on the layout (``doc/noise.md``)


Cases from the bench repairs
----------------------------

This change made the settle bench transfer in every period and add the residual at the end of
track, took the start-of-track paths of the boost bench as on from before PH2 falls, picked the
Cb corner before rounding, closed smaller holes in the prediction tests and returned Cs to five
units. The first three cases were found by reading the benches and the sizing. The settle bench
change was reviewed after it was written and before the sign-off, by a helper given the request,
the plan and a description of the change, with 21 ngspice runs of its own on copies of the
five-unit extracted deck (run r6), mostly at sf_cold. Those are cases S-1 to S-13. The review did
not run the schematic deck, signoff, the test suite or the thd bench, and ran the ±0.25 V, quarter
width and long-hold cases only at sf_cold, tt and fs_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The settle bench took its reference after withheld transfers, with Cs unemptied and SP and BP
       floating for several hold phases, a state the integrator never reaches. On the schematic at
       sf_cold it read 0.00196 %, where a transfer in every period shows a step memory of
       0.00078 %. Of the 11 µV it read, 6.6 µV was the offset of the reference state, which with the
       other sign would have cancelled a real error.
     - serious
     - Transfer in every period. The reference is a sample seven periods after the step, and the
       two samples before it must agree with it within a millionth of the step. The residual
       (V(INP) − V(VCM)) − (V(SP) − V(BP)) at the end of track is added to the memory, both as
       magnitudes. The rows of the periods in which the input steps are not used.
     - ``tests/settle.test`` settle-7.1 to settle-7.8 (offsets of each sign, a sample still
       moving), settle-2.4 to settle-2.7, settle-3.4 and settle-3.5, ``tests/design.test``
       design-settle-residual, fault ``slow_track_settling``
   * - R3-2
     - The boost bench looked for the connect and helper paths only as a rising crossing after PH2
       falls. A connect PMOS on from 2.5 ns before PH2 falls read order_ns 2, as a clean record
       does, because the later helper crossing was taken, and a path on all through hold was
       missed the same way.
     - serious
     - A path that conducts as PH2 falls is taken as on from its last rise through 0.4 V in that
       hold phase, or from the PH2 rise where it conducted all through hold.
     - ``tests/boost.test`` boost-7.10 to boost-7.16
   * - R3-3
     - ``empis size`` picked the corner that decides Cb on whole units. With 780 fF needed at tt
       27 °C and 800 fF at fs 85 °C, both nine units, tt 27 °C was named, and the VGS prediction
       moved to a corner with more margin.
     - minor
     - The corner is picked on the capacitance before rounding.
     - ``tests/size.test`` size-4.4 and size-4.5 (both orders)
   * - R3-4
     - VDD 5 % low (0.665 V), extracted: settling 0.37 % at ss_cold, phase_order −4.3 ns at
       sf_cold.
     - serious
     - None. The block is specified at 0.7 V only (README).
     - ``signoff sim`` settle and boost ``--at vdd=0.665``, commit acd12f7
   * - S-1
     - Sense of the bottom-plate term. The tracking current flows from INP through the main
       switch, Cs and the bottom-plate switch into VCM, so both drops have the same sign in a half.
       Against the charge that the readout received, the sum of the drops holds (1708 µV against
       1778 µV for a main switch at an eighth of its width) and their difference does not (180 µV).
     - none found
     - The residual adds the two drops.
     - ``tests/design.test`` design-settle-residual, fault ``slow_track_settling``
   * - S-2
     - No test held the sense of the residual. One main-switch finger with 0.42 µm bottom-plate
       switches reads 0.0133 % at sf_cold with the sum and about 0.003 % with the difference.
     - minor
     - A planted fault of the sign-off draws a single main-switch finger and 0.42 µm bottom-plate
       switches and must fail the settling row.
     - fault ``slow_track_settling``
   * - S-3
     - A slow switch. With the main switch at a quarter of its width the bench reads 0.0262 % at
       sf_cold (memory alone 0.00063 %) and 6.15 % at fs_cold.
     - none found
     - 
     - the review's runs main4_sf and main4_fs
   * - S-4
     - At sf_cold the boosted gate reaches 90 % of its VGS 45 ns into track, so the track window is
       about 70 ns, not the 108 ns that the width equation takes from ``gate_rise_ns``. The
       settling margin is large there (τ 2.27 ns).
     - minor
     - Not fixed in this change. The gate rise time is to be computed by the sizing.
     - none yet
   * - S-5
     - sf_cold reads the worst settling only through the memory. fs_cold has the least margin on
       the track (τ 4.98 ns), and the quarter-width switch fails there by far the most.
     - minor
     - The first sizing note names both corners.
     - the settle bench at both corners
   * - S-6
     - Reading at the PH1 edge against the bottom-plate opening. Tracking goes on until the opening,
       so the PH1 edge over-reads the track's share (0.0241 % against 0.0083 % delivered for the
       quarter-width switch). At the 0.4 V crossing of GB − VCM the residual moves from 36 µV to
       145 µV within 0.5 ns at zero input.
     - none found
     - The residual is read at the PH1 edge.
     - ``tests/settle.test`` settle-1.2 and settle-1.3
   * - S-7
     - The charge that the end-of-track edges move is not exactly linear in the input. Against
       half of the ±0.5 V samples, ±0.25 V steps are off by 19.7 µV at fs_cold (0.0039 % of
       0.5 V), 9.4 µV at tt and 2.0 µV at sf_cold. The settling row counts none of it.
     - minor
     - Not fixed. It is distortion of the sampling edges, which the thd row holds (−90 dBc or
       better at the cold corners), and it is under the settling limit. A step pair of ±0.25 V in
       the bench would bound it. Open point.
     - none in the settling row
   * - S-8
     - ``opening_residual_pct`` carried the residual at zero input, 100 µV at fs_cold against an odd
       part of 3.75 µV.
     - minor
     - It is taken against the same reading in the settled period before the step.
     - ``tests/settle.test`` settle-1.4
   * - S-9
     - The settled check against solver error and slow decay. Rows 14 and 15 agree with row 16
       within 6e-10 of the step at reltol 1e-4, reltol 1e-5 moves the figure from 0.002535 % to
       0.002551 %, and a 41-period hold shows no drift.
     - none found
     - 
     - the review's runs reltol5_sf and long_sf
   * - S-10
     - A memory that falls by 1 % a period passes the settled check with up to about 0.005 %
       hidden.
     - minor
     - Not fixed. No such memory showed in 10 µs at sf_cold. Open point.
     - the review's run long_sf
   * - S-11
     - The five-unit figure of 0.00253 % at sf_cold. It reruns to 0.002535 %, nearly all memory that
       scales with the step. Its residual part is the leakage of the ideal readout switches.
     - none found
     - 
     - the review's runs base_sf and roff_sf
   * - S-12
     - The old bench's 0.034 % for five units. The old deck on the five-unit layout reads 0.0338 %
       at fs_cold on the upward step only, whose reference is the transfer in which the input
       steps back.
     - none found
     - See R-6.
     - ``tests/settle.test`` settle-7.7 and settle-7.8
   * - S-13
     - A comment of the design point named a document by file name.
     - minor
     - It names the document by title and section.
     - none
