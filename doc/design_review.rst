Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan, and a second reading of the plan added case C1. Each finding is listed below with the fix in the circuit or the benches and the test or run that covers it. The rows and benches named here are those of ``signoff/iq_vref.toml`` and ``signoff/iq_crossings.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - An NMOS second stage holds VG to VSS above the dominant pole, so supply ripple lands on VSG of the mirror and PSRR at 10 kHz falls to 22 to 38 dB.
     - Blocks the psrr row
     - The first stage is referenced to VDD (folded pull-up) and drives a PMOS common-source second stage, with the Miller capacitor between them. Mirror L is 10 um.
     - ``psrr`` row at every corner; the ``psrr`` bench prints ``vg_track_10k_pct``.
   * - R2
     - A dead operating point passes the line, PSRR and noise rows, and a parked state can show a phase margin.
     - Misleads verification
     - Every bench starts from a supply-ramp transient or checks its operating point, and the measurement fails unless the supply current is above 21 uA and Vref within 30 mV of 0.600 V. The loop measure fails on a wrong low-frequency sign.
     - Measurement tests ``op_dead`` (dead operating point) and ``loop_flipped`` (wrong loop sign) in ``tests/test_measure.py``.
   * - R3
     - Below about 60% of the final current the PNPs are off and mismatch can steer the loop to zero, so a start-up that releases early leaves a dead core.
     - Blocks the startup row with mismatch
     - The start-up compares a tap of R2 with the same tap of a string of the same resistor carrying a quarter of the mirror current, so it releases at a fixed share of the final current (about 78% by hand calculation) at every corner, and it injects into V1 only while it holds.
     - Project row ``startup_mismatch`` (20 samples at slow_cold and fast_hot); the ``startup`` bench prints ``isu_release_na``.
   * - R4
     - A settling measure against the run's own final value passes a core parked at 0.2 V or a flat 0 V trace.
     - Misleads verification
     - The settling measure fails unless the final Vref is within 5% of 0.600 V and the last 10% of the run moves by under 0.1%.
     - Measurement tests ``settle_0v2`` and ``settle_flat0``.
   * - R5
     - At slow_cold, -40 C and 1.62 V the pair and its tail have no room with the inputs at VEB1.
     - Blocks the line row at slow_cold
     - The amplifier senses taps at 0.73 of R2 and R2', and its loads are lvt devices so that the pair also keeps its drain-source voltage at 105 C.
     - ``line`` row at both temperature ends; the ``line`` bench prints ``tail_vsd_min_v``.
   * - R6
     - The zero-TC ratio differs with and without the kit's resistor TC, which ngspice drops.
     - Costs TC margin
     - R2/R1 is 7.68, just under the simulated zero-TC ratio of 7.75 with the W0p68L0p68 unit, toward the ratio with the resistor TC. The estimate with that TC belongs to the model, which is not built yet.
     - ``tc`` row at every corner; the model rows are pending.
   * - R7
     - M3's drain does not follow M1 and M2 over temperature, so a single mirror ratio misses the model agreement.
     - Blocks model_agreement
     - Mirror L is 10 um. The model is to take the mirror ratio from an ``iq_mirror`` block run as a function of its drain voltages.
     - ``tc`` row; ``model_agreement`` is pending until the model exists.
   * - R8
     - The untrimmed sigma budget is spent by the input pair alone.
     - Costs margin
     - Resistors are 5.73 um wide in the core and the trim, the pair is 400 um2 a side, the mirror is 200 um2 a branch and the loads 160 um2. The 20 tc samples at tt give a sigma of 8.8 mV at 27 C, inside the 10 mV budget.
     - ``tc_mismatch`` stretch row; ``trimmed`` is pending until the model exists.
   * - R9
     - The W3p40L3p40 unit's flicker alone gives about 440 nV/rtHz at VREF at 1 kHz.
     - Costs margin on a stretch row
     - The W0p68L0p68 unit was chosen after the core-only comparison recorded in the design notes. Cf is 40.8 pF and Rf 1.42 MOhm.
     - ``noise`` bench prints ``en_1k_nv`` at every corner; ``benches/pnp_noise.sp``.
   * - C1
     - A start-up whose threshold follows the transistors while the final current follows the resistors never lets go with fast transistors and high resistors.
     - Blocks start-up at a crossing
     - The threshold is set by a resistor string of the core's resistor against a core tap, so it follows the resistors. The crossings ff with high resistors and ss with low resistors are run at both temperature and supply ends.
     - ``signoff/iq_crossings.toml``, rows ``startup_crossed``, ``release_crossed`` and ``vref_crossed``.
