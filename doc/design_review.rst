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
     - settle bench at fs_cold and ss_cold, boost bench (``boost.vgs_min_v``) at every corner. The
       10 mV VGS prediction test comes with the sizing equations (pending ``empis:prediction``).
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
     - settle bench at fs_cold and ss_cold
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
     - the labels are in the layout now. The noise bench and the cs_half_noise fault are not built
       yet (pending ``sampler:spec:noise``, ``faults:cs_half_noise``).
   * - DR-6
     - A 0.42/0.35 µm pfet_01v8_lvt with 1.25 V across leaks 0.47 µA at fs and 85 °C, which drains
       Cb by about 0.3 V in one track phase.
     - serious
     - Every PMOS with a terminal on a boosted node (connect switch, hold clamp, doubler clamp and
       pull-up) has L = 1 µm. fs_hot is a signed-off corner.
     - boost bench at fs_hot. The device tables carry the leakage at 0.25 V, 0.7 V, 1.3 V and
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
     - not built yet: the VGS prediction test of the sizing step, at Vin 0.1 V, 0.35 V and 0.6 V in
       both body modes (pending ``empis:sizing``, ``empis:prediction``).
   * - T-2
     - Per-µm figures at W = 10 µm misrepresent narrow devices. At fs and 85 °C a 0.42/0.35 µm
       pfet_01v8_lvt leaks 3.6 times what the 10 µm table gives per µm, and at fs and −40 °C a
       0.42 µm nfet_01v8_lvt has 1.56 times the table's Ron per µm.
     - serious
     - ``empis sweep -w`` tabulates a drawn width (0.42 µm to 100 µm) into its own folder. The
       standard set stays at 10 µm. The sizing step must take narrow devices from tables at their
       drawn width.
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
