Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan, and a second reading of the plan added case C1. The first transistor cut was then reviewed from its netlists and its start-up, noise and bench waveforms (F1 to F9), and the revised plan was reviewed again (V1 to V5, where V3 and V5 are F8 and F9). CI1 and CI2 are failures that CI met once the model's rows ran. Each finding is listed below with the fix in the circuit or the benches and the test or run that covers it. The rows and benches named here are those of ``signoff/iq_vref.toml`` and ``signoff/iq_crossings.toml`` unless another configuration is named.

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
     - The real-number model carries the kit's resistor TC as an option. With R2/R1 at 7.68 its estimate at fast_hot was 64.0 ppm/C, so R2/R1 is now 7.62, which balances the simulated TC against the estimate (design notes, TC with the resistors' temperature coefficient).
     - ``tc`` row at every corner (52.1 ppm/C worst, at slow_cold); the ``model`` bench prints ``tc_silicon_ppm`` (51.5 ppm/C worst, at fast_hot) in the clean-clone CI run at commit 9735a2c; the datasheet's silicon estimate.
   * - R7
     - M3's drain does not follow M1 and M2 over temperature, so a single mirror ratio misses the model agreement.
     - Blocks model_agreement
     - Mirror L is 10 um. The model takes the M2/M1 and M3/M1 ratios from ``iq_mirror`` block runs as functions of their drain voltages.
     - ``model_agreement`` row at every corner, 0.115 mV worst in the clean-clone CI run at commit 9735a2c.
   * - R8
     - The untrimmed sigma budget is spent by the input pair alone.
     - Costs margin
     - Resistors are 5.73 um wide in the core and the trim, the pair is 400 um2 a side, the mirror is 200 um2 a branch and the loads 160 um2. The 20 tc samples at tt give a sigma of 6.1 mV at 27 C in the clean-clone CI run at commit 9735a2c, inside the 10 mV budget.
     - ``tc_mismatch`` stretch row; ``trimmed`` row (20 samples at each corner, 3.23 mV worst) and ``ladder_trimmed`` row (5 samples at tt, 2.33 mV worst) in the same run.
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
   * - F1
     - The start-up chatters. HOLD toggles 8 to 16 times for 22 to 55 us after the ramp at every corner and both temperature ends, and the supply current peaks at 78 to 157 uA.
     - Latent failure, costs margin
     - A release latch holds HOLD low until the supply falls, the keeper and the injection are about 0.1 uA each, the comparator's load is a mirror leg fed from VG, and the VG pull stays on (design notes, start-up that chattered after release).
     - The ``startup`` bench prints ``hold_edges`` and ``idd_peak_ua``. Rows ``startup_edges`` (both temperature ends at every corner), ``startup_edges_mismatch`` (20 samples at slow_cold and fast_hot), ``startup_peak`` (60 uA), and ``edges_crossed`` and ``peak_crossed`` at the crossings. Measurement tests ``startup_chatter`` (ten edges) and ``startup_no_hold`` (no HOLD data fails).
   * - F2
     - The bench's ideal 100 pA sink pulls VREF to -0.22 V before the supply is up and forward-biases the trim switches' junctions.
     - Misleads verification
     - Every bench loads VREF with the gate of an nfet (w=10, l=1), as a regulator's input, and 1 pF of wiring (``benches/fixture.spice``).
     - Every bench of both configurations.
   * - F3
     - The noise row has 1.8% margin at fast_hot (58.9 of 60 uVrms), most of it from the first-stage loads.
     - Costs margin
     - Each first-stage load and fold-mirror device sits on a ``res_high_po`` source resistor, which divides its noise by 2.3 to 2.8, and the tail rose from 2 to 3 uA. The schematic reads 41.4 uVrms at fast_hot.
     - ``noise`` row at every corner; the per-device split before and after is in the design notes (amplifier noise).
   * - F4
     - The body-noise sources name schematic paths, which an extracted ``iq_core`` no longer has, so the run turns singular or the core's body noise drops out.
     - Blocks the noise row once drawn
     - The noise bench is a command bench (``benches/noise.py``) that writes the sources from ``$SIGNOFF_NETLIST`` with the extracted w and l.
     - The bench prints ``body_sources`` and ``xhigh_bodies`` and fails when they differ; ``tests/test_body_noise.py`` (schematic and extracted netlists, a body that cannot be placed, a leaf defined twice).
   * - F5
     - Row R2 of this table cited a planted fault that no configuration holds.
     - Misleads the record
     - Row R2 now names the measurement tests that cover it.
     - Reading of this table against the ``[[fault]]`` entries.
   * - F6
     - Only the start-up bench ran at the crossings.
     - Untested cases
     - ``make crossings`` runs every bench at ff with high resistors and ss with low resistors (both supply and temperature ends) and at fast_hot with 1.62 V.
     - ``make crossings``, outside CI, run at commits 40a6260 and 3879a72 (every limit met at every crossing point in both), with its results in the design notes (crossings, and the false state at zero supply that it found at ss with low resistors and 10 C); start-up rows of ``signoff/iq_crossings.toml`` at -40, 10 and 105 C in CI.
   * - F7
     - The top cell included every leaf, so a schematic copy could be simulated beside a drawn leaf's extraction.
     - Misleads verification once drawn
     - The decks include parent cells only.
     - The ``cells.spice`` of a ``vref`` run holds the three drawn leaves as extracted by Magic, once each (design notes, schematic copies of the drawn leaves).
   * - F8, V3
     - ngspice drops the TC of ``res_xhigh_po``, so the output time constants are about 18% longer at -40 C in silicon than simulated.
     - Costs margin, invisible in CI
     - Start-up at slow_cold and -40 C held to 425 us as simulated. The model's estimate with the resistor TC is 96.0 us for its filter pole (81.3 us as simulated) and 452 us for the start-up at slow_cold and -40 C, and the datasheet gives it beside the simulated figures.
     - Project row ``startup_cold`` (388.9 us); the ``model`` bench prints ``tau_silicon_m40c_us`` and ``startup_silicon_m40c_us``, clean-clone CI run at commit 9735a2c.
   * - F9, V5
     - CI time: 13 transients a ``tc`` run with 20 mismatch samples, the start-up samples, extraction and three more configurations.
     - Costs the 30 minute aim
     - The ``tc`` bench reads the trim tap on seven temperatures with refined peaks, and the configurations run side by side.
     - Project row ``tap_offset`` (VREF and tap within 5 uV); measurement tests for an unsettled tap and a coarse peak; README records the clean-clone time.
   * - V1
     - The ``trimmed`` row can pass on the model while the transistors miss, because only about 0.6 mV is left for model error.
     - Misleads verification
     - Model error budget of 0.5 mV at 27 C, and the ``ladder`` bench's best code on the transistors. The block runs draw other mismatch than the whole circuit of the same seed, so the model's and the transistors' picks are compared as populations (design notes, model and transistors on the same mismatch samples).
     - Project rows ``model_27c`` (0.089 mV worst) and ``ladder_trimmed`` (2.33 mV worst), clean-clone CI run at commit 9735a2c; planted fault ``trim_bottom_unit_length``, which the ``trimmed`` row catches.
   * - V2
     - With ``iq_core`` extracted the body-noise pairs sit on new nodes with no DC path.
     - Blocks the noise row once drawn
     - As F4.
     - As F4.
   * - V4
     - The loads' channel noise was bounded at 2qI, which would leave more current no way to reach 51 uVrms.
     - Costs margin
     - The noise was budgeted from ngspice's per-device split, as F3.
     - As F3.
   * - CI1
     - In the ``iq_trim`` block run, one code of one mismatch sample settled in the kit's negative-resistance state, so the ``trimmed`` row had no value for that sample.
     - Blocks the trimmed row
     - Every node of the trim string gets a nodeset at its share of TOP from the units' L/W (design notes, false state in the trim string's block run).
     - ``trimmed`` row, 60 samples, in the clean-clone CI run at commit 9735a2c; test ``trim string nodesets`` in ``tests/test_blocks.py``.
   * - CI2
     - A code change in the ``ladder`` transient could land the filter string in the kit's negative-resistance state, which left the planted fault ``trim_select_swapped`` with no value at slow_cold.
     - Misleads verification
     - The ``ladder`` bench sets ``chgtol`` to 1e-16 C, so the step control sees the femtofarad nodes of the resistor ends (design notes, filter string runaway at a code change).
     - Fault ``trim_select_swapped`` caught at all three corners (``trim_step_min`` -1.08 % worst) in the clean-clone CI run at commit 9735a2c, whose four ``ladder`` range and step rows equal, to four digits, those of the CI run at commit 40a6260.
