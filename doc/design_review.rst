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
     - every bench runs at the six locked corners. The sweep tables that show the ordering come with
       ``empis sweep`` (pending ``empis:sweep``).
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
     - boost bench at fs_hot. The off-leakage tables at 0.7 V and 1.3 V come with ``empis sweep``
       (pending ``empis:sweep``).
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
     - not built yet: table reader tests come with ``empis sweep`` (pending ``empis:sweep``).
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
