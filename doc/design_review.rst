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
     - Every bench now simulates the kit's resistor TC (T1), and R2/R1 is centred on it at 8.15 (T3).
     - ``tc`` and ``tc_restored`` rows at every corner with the TC restored.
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
     - The bench prints ``body_sources`` and ``xhigh_bodies`` and fails when they differ; ``tests/test_poly_body.py`` (schematic and extracted netlists, a body that cannot be placed, a leaf defined twice).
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
     - Every bench now simulates the TC (T1), so the time constants at -40 C are simulated with the kit's TC, and the bypass switch takes the filter out of the start-up (I5).
     - Rows ``filter_tau``, ``startup_cold`` and ``startup_fast`` at every corner with the TC restored; the ``model`` bench prints ``tau_model_m40c_us`` and ``startup_model_m40c_us``.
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

Second phase
------------

The plan for the work beyond the specification was reviewed by one reviewer who had the specification, the locked limits, the plan, the cells and the measured results (P1 to P5). Runs with a brown-out bench, a slow-ramp bench and the kit's resistor TC put back checked what the reviewer could only estimate (B1, B2, T1 to T3, N1). The pieces of work that followed were read together for faults between them (I1 to I5). Rows whose work is not built yet say so. The figures named here come from the runs given in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Box TC is the end-to-end slope wherever Vref is monotonic in temperature, so a curvature branch lowers neither end of a monotonic corner.
     - Blocks the curvature budgets
     - The branch is to be judged by its bow, and box TC is set by centring and by the corner spread, which is taken apart element by element (design notes, TC spread by corner element).
     - Not built yet: the bow row belongs to the curvature branch. The ``tc`` bench prints ``bow_mv`` and ``slope_ppm`` at every corner today, and the project row ``tc_restored`` holds the box TC.
   * - P2
     - The trim search would compare the filtered tap while Cf holds VREF at the previous code.
     - Blocks the trimmed figure of the search
     - A sense tree of its own on the R3 string, loaded only by the comparator.
     - Not built yet: the trim search.
   * - P3
     - A brown-out leaves the start-up released, and the restart rests on the VG pull alone. A slow dip below 1.62 V at -40 C can leave VREF at a false low level, which only a power cycle clears.
     - Latent failure
     - A current-loss detector that re-arms the start-up, as EN low does.
     - Not built yet: enable and re-arm.
   * - P4
     - EN low would leave about 2.3 uA flowing in static paths.
     - Blocks the EN-low budget
     - EN opens every static path.
     - Not built yet: enable and re-arm.
   * - P5
     - At 10 MHz the search would read a compliant comparator before it resolves.
     - Blocks the search at 10 MHz
     - A fixed wait a trial and a comparator decision within 350 ns.
     - Not built yet: the trim search.
   * - B1
     - A dip to 0.9 V for 20 us restarts the core on the VG pull alone, with no HOLD edge at slow_cold and oscillation at fast_hot.
     - Latent, costs start-up time
     - As P3, with the bypass closed again on re-arm.
     - Not built yet: enable and re-arm. The bypass of ``iq_settle`` stays open until the supply is lost.
   * - B2
     - On a 1 ms supply ramp HOLD falls while the core is still dead.
     - Latent failure on slow ramps
     - HOLD held until the core current is good.
     - Not built yet: enable and re-arm.
   * - T1
     - The tc row was met only because ngspice drops the TC of every ``res_xhigh_po`` body. With it back, fast_hot read 70.5 ppm/C and the start-up at slow_cold and -40 C 455.9 us, and the model's silicon estimate was 14 to 19 ppm/C low.
     - Blocks the tc and start-up rows in silicon
     - Every bench and every block run puts the kit's tc1, tc2 and dtemp back on each body, written by ``scripts/poly_body.py`` from the simulated netlist with a count check, and the noise sources carry the same TC. The core was centred again on it, the model follows the restored circuit, and the bypass switch shortens the start-up.
     - Each run prints ``tc_bodies`` against ``xhigh_bodies`` and fails when they differ; ``tests/test_poly_body.py`` (lone resistor at -40, 25 and 105 C at the typical and high resistor corners, with a missing and a doubled TC shown to fail); rows ``tc``, ``tc_restored``, ``startup_fast``, ``model_agreement`` and ``model_27c`` at every corner.
   * - T2
     - With the TC restored the bow is convex, the opposite of ngspice's view without it, so a branch sized on that view would double the bow.
     - Blocks the curvature item
     - The branch is to be sized on the restored circuit. Halving Q1's current density took out most of the bow's hot-end bend along with the resistor share of the spread (design notes, TC spread by corner element).
     - Not built yet: the bow row belongs to the curvature branch. The ``tc`` bench prints ``bow_mv`` at every corner with the TC restored.
   * - T3
     - Making R1 longer moves every corner's slope but not their spread of about 37 ppm/C, so centring alone leaves about 21 ppm/C.
     - Budgets that do not bind
     - The spread was taken apart by corner element (``make spread``). Its largest design share, the excess VEB of Q1 at its current density, was halved with two Q1 units and sixteen Q2, and R2/R1 was centred at 8.15.
     - Project row ``tc_restored`` (at most 20 ppm/C at every corner); the share table in the design notes.
   * - N1
     - The stretch row ``spot_noise`` is missed by about 2x at every corner, with no attempt recorded.
     - Stretch row missed
     - The noise work: the split by block, the floor from the equations, five recorded attempts (sense taps at 13/15, a PNP ratio of 16, the amplifier's first stage, 5/20 mirror units, Rf against Cf), integrated noise at most 30 uVrms.
     - Project row ``noise_low`` (at most 30 uVrms at every corner, met). The stretch row ``spot_noise`` is printed as missed, at 322 to 338 nV/rtHz against 604 to 650 before. The split, the floor and the attempts are in the design notes (Output noise).
   * - I1
     - A box-TC row of 30 ppm/C would be met by centring alone and leave the spread untouched.
     - Budget that does not bind
     - The row is 20 ppm/C at every corner, which centring alone misses.
     - Project row ``tc_restored``; the spread's shares in the design notes.
   * - I2
     - A bypass switch leaking 50 pA at 105 C would put 50 to 70 uV on VREF that no tc or bow figure sees.
     - Misleads verification
     - The switch is one 1/0.15 ``nfet_01v8``, off with about -0.6 V of VGS. The ``tc`` bench also reads VREF at 105 C.
     - Project rows ``bypass_leak`` (``leak`` bench, at most 10 pA at fast_hot) and ``hot_offset`` (VREF minus the tap at 105 C, at most 20 uV).
   * - I3
     - The first noise split left the amplifier's ``res_high_po`` resistors out and did not add up.
     - Misleads the noise work
     - A split that must add up to the total within 1%.
     - The ``noise`` bench prints the split at 1 kHz by block (``split_*_nv``, the amplifier's resistors as their own block) at every corner, and fails unless the blocks' root sum square is within 1% of ngspice's total at every frequency (``split_closure_pct``). The split cases of ``tests/test_measure.py`` show that a missing generator fails.
   * - I4
     - The noise work could leave its 34 uA supply ceiling to a later pending row.
     - Order of work
     - 34 uA at tt is a ceiling on every noise attempt.
     - Project row ``iq_ceiling`` (at most 34 uA at tt), which gates CI and is never pending. Every attempt's supply current at tt is in the design notes (Output noise, Attempts).
   * - I5
     - A timer of twice the core's settling would open the bypass while VREF is still 3% short, and the open filter would then take about 145 us.
     - Blocks the start-up row if built to the rule
     - The timer covers at least twice the time VREF takes, through the closed switch, to come within 0.1% of the tap, measured at slow_cold, -40 C and high cap (85 us, timer 193 us).
     - Project rows ``bypass_cover`` (at least 2), ``bypass_step`` (at most 0.2 mV), ``startup_fast`` and ``startup_fast_mismatch`` (at most 100 us); the ``startup`` bench prints VREF minus the tap before the opening.
   * - L1
     - The loop bench left OUT unloaded and read 85 to 94 deg, against 57 to 71 deg with its load.
     - Misleads verification
     - Series voltage and shunt current injection at the loaded cut.
     - Rows ``loop_pm`` and ``loop_ends`` (``signoff/iq_loop.toml``); test ``loop_loaded_cut_known_answer``.
