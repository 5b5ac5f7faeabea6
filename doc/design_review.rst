Design review findings
======================

This is our table of the cases found in the Design review of the plan, in its Second review and in its Review of the first cells, of the five findings W1 to W5 of the review of the work up to e6f7806, of the three cases T5 to T7 of its Third review, of the cases V1 to V9 of its Fourth review, of the findings F1 and F2 of its Fifth review, and of the cases L1 to L5 of its Sixth review. Ten cases are our own, G1 from duiprimkit architecture, section 6, D1 from the first random draw of the primitives, P1 from the passive primitives, A1 and P2 from the sweep's rows, B1 and B2 from the first runs of the stage's benches, B3 and B4 from the power bench's hold study, and B5 from the unchecked RF current of the stage's rppd.
The review's minor findings carry no IDs of their own, so they are numbered M1 to M10 here in the review's order.
Each row names the test, run or check that covers the case now, or else the key in signoff/pending that holds it open until that test exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - At the first point of the stability sweep the input port sees an open behind the on-chip DC block, so mu there is rounding noise.
       A lossless output network also keeps mu just below the specification's limit over decades.
     - serious
     - Each bench network ends at its 50 ohm port in a shunt inductor with its DC resistance.
       mu is computed in the deck in double precision, and a point where ``1 - |S11|^2`` or ``1 - |S22|^2`` between the networks lies within 1e-9 of zero fails the bench (finding V2).
       Two unit cases go with it, a DC-blocked port that must fail and a lossy unilateral two-port whose mu is ``1/|S22|``.
     - test_dc_blocked_port_fails, test_bench_shunt_inductor_gives_the_blocked_port_a_dc_path and test_lossy_unilateral_two_port in tests/test_stability_deck.py, which run benches/stability.sp with stand-ins for the stage, and the margin cases of tests/test_stability_post.py.
       test_mu_agrees_with_scikit_rf in the same file compares the deck's mu with scikit-rf's reading of the Touchstone files.
       The row on the laid-out stage is held by ``pa_stage:spec:stability``.
   * - R2
     - The fault fingers_removed_300 runs the ladder on a faulted layout.
       The first plan read the stress peaks in the same deck from inner cell nets, which signoff does not allow under a fault, so the run would stop with an error and the fault could never be caught.
     - serious
     - Stress has its own bench, and the ladder reads only RFOUT and the supply.
       Each fault is run once outside CI before its pending row is removed.
     - The fault fingers_removed_300 in signoff/pa_stage.toml, which ``make test`` runs on the extracted layout of the faulted stage, and test_ladder_reads_only_the_load_and_the_supplies in tests/test_benches.py.
   * - R3
     - A choke whose Q is modelled as one series resistor carries the whole drain current, and its DC drop takes the headroom of code 111 at the slow corner.
     - serious
     - Every bench inductor is L with a series ``Rs = w0 L / (3 Q)`` and a parallel Rp, chosen for Q = 10 at 2.4 GHz.
       Its DC resistance is then a third of its loss at frequency.
     - test_inductor_quality_is_ten_with_a_third_of_its_loss_at_dc and test_inductor_model_in_ngspice in tests/test_benches.py, and test_decks_share_networks_and_stage, which holds every bench to the same inductor model.
   * - R4
     - A stage with a negative input resistance at the fast corner passed the mu row only through the loss of the bench's inductors.
     - serious
     - The stage must be stable through its own on-chip network.
       The stretch row stability_bare judges the bare extracted stage between ideal bias tees.
       The specification does not bind it, so the row stability_bare_binding of our own configuration does, once it held at every corner on the hybrid (finding V7).
     - The stretch row stability_bare and the row stability_bare_binding of benches/stability.sp on the schematic in ``make test``, with the network of Design notes for the power cells and the primitives, section Stability network, and test_bare_stage_on_extracted_cells_is_stable in tests/test_stage.py on the hybrid.
       The rows on the laid-out stage are held by ``unbuilt:row:stability_bare`` and ``pa_stage:spec:stability``.
   * - R5
     - In a reduced stage only class AB bias reached the P1dB row at the slow corner, and the same bias overstressed the LV drain and an off cell's HV device at the fast corner.
     - serious
     - The sizing study runs before the stage is laid out and judges the slow P1dB and the fast stress together.
       The way a cell is switched is left to the study.
       If no point meets both, the design notes give the numbers and the stress rows stay pending with the attempts recorded.
     - The sizing study of the design notes, whose point meets the power and stress rows on the schematic at every corner, with the slow P1dB 1.394 dB and the LV peak 0.295 V within their limits.
       The rows on the laid-out stage are held by ``pa_stage:spec:p1db_111``, ``pa_stage:spec:lv_stress`` and ``pa_stage:spec:hv_stress``.
   * - R6
     - The first HV stress limit lay above the HV model card's safe-operating limits, so an overstressed off HV device in code 110 at the fast corner could pass.
       The process specification's higher rating holds only for longer gates.
     - serious
     - Both stress rows take the model cards' limits, 1.6 V for the LV device and 3.0 V for the HV device.
     - signoff's lock check, item lock of ``signoff run signoff/pa_stage.toml``, which holds signoff/pa_stage.limits.toml equal to the locked specification.
       The stress bench judges the rows on the schematic in ``make test``.
   * - R7
     - A whole sign-off run on the stage at the size that the power rows need, extracted with rc pieces, overran the CI time budget, mostly in the power bench.
     - serious
     - Mismatch runs code 111 alone in the power_mc bench.
       The power sweep takes about 12 steps, each held for the measured settling of the networks.
       The unit fingers are fewer and wider, and each change that adds a bench measures its real time on the extracted netlist.
     - The fewer, wider fingers are drawn in blocks/pa_stage/power_cells.py, four to each count of the ratio, and these cells go through drc, lvs and pex in ``make test``.
       The hold of the power sweep was checked against three times as long, and the time of every bench run on the schematic is in the design notes, section Wall time, with an estimate for the extracted stage.
       The real time on the extracted stage is held by ``unbuilt:cell:pa_stage``.
   * - M1
     - The locked pending row ``p1db_111*`` matched p1db_111_mismatch as well, so one row held both.
     - minor
     - The locked pending list uses exact keys.
     - signoff's lock check with the locked pending list, where ``pa_stage:spec:p1db_111`` is an exact key.
   * - M2
     - The rated drive is a number fixed in the ladder and stress benches, and a layout change can move the real compression point away from it.
     - minor
     - The row rated_drive_margin of signoff/pa_stage.toml ties the fixed drive to the input P1dB that the power bench measures at tt.
       S3 makes the bound one-sided.
     - The power bench prints rated_drive_margin_db from the rated drive of both decks, and the row holds it at tt on the schematic in ``make test`` (finding V5).
       test_rated_drive_margin_either_side_of_its_bounds and test_rated_drive_decks_must_agree in tests/test_power_post.py cover the figure's arithmetic and decks that disagree.
       The row on the laid-out stage is held by ``pa_stage:spec:rated_drive_margin``.
   * - M3
     - With 20 points a decade a narrow notch in mu can fall between points.
     - minor
     - The stability sweep takes 100 points a decade above 100 MHz.
     - benches/stability.sp on the schematic in ``make test``, whose post script fails a band that does not hold the grid of 20 and 100 points a decade (tests/test_stability_post.py).
       The row on the laid-out stage is held by ``pa_stage:spec:stability``.
   * - M4
     - Code 000, the off state, had no stability run.
     - minor
     - The stability and stress benches run all eight codes.
     - The stress and stability benches run all eight codes in ``make test``, and the stability bench's post script fails a run that lacks a code's tables.
   * - M5
     - A power sweep whose end is set by code 111's compression stops before code 001 compresses, so code 001 gets no P1dB.
     - minor
     - Each code's sweep ends past its own compression, and a sweep in which the gain never falls 1 dB fails the bench.
     - The power bench sweeps code 001 from -4 dBm to 19 dBm, past its own compression, and test_power_post.py fails a sweep whose gain falls by 0.99 dB.
   * - M6
     - The monitor's rppd-set currents move widely across corners, and a long diode can leave weak-inversion saturation at the hot, fast corner.
     - minor
     - The monitor rows stay stretch goals, and the design notes show the spread.
     - ``unbuilt:cell:monitor``, ``unbuilt:row:monitor_error``, ``unbuilt:row:monitor_error_mismatch`` and ``unbuilt:row:process_error``.
   * - M7
     - With rc extraction a stress probe reads the labelled piece of each net, not each finger.
     - minor
     - No change to the bench is made, since the limit is inherent to the probe.
       The datasheet states it.
     - ``unbuilt:doc:datasheet``.
   * - M8
     - The cascode gate decoupling may need more cap_cmim area than the stage's area goal leaves.
     - minor
     - MOS capacitance from the array primitive and banks shared between cells are studied as well.
     - The cap_cmim bank exists, and its large test cell gives 1.34 fF per um2 of its own area, so about 30 pF would take about 22400 um2 (design notes, section Passive primitives).
       The sizing study chose MOS capacitance, 34 sg13_hv_nmos devices of 200 um2 of gate each, about 30 pF in 6800 um2 (design notes, section Decoupling).
       Its area is held by ``unbuilt:row:area_stage``.
   * - M9
     - The current densities of the SG13G2 Process Specification, section 2.15, hold at 105 C, below our upper temperature.
       A Metal1 finger line at the minimum contacted pitch would carry more than it may in the 400 cell at the fast corner.
     - minor
     - Every source and drain finger line carries Metal2 to Metal5 over stacked Via1 to Via4 beside its Metal1, and every limit is halved for 125 C.
       The line width takes the greatest share of the current that each metal can take within its sheet resistance range, and the generator refuses a line with too few contacts or vias.
       The design notes give the arithmetic.
     - test_every_line_has_upper_metals, test_worst_shares_against_hand_calculation, test_finger_line_capacity_against_hand_calculation and test_line_contacts_limit_current in tests/test_primitives.py, and the arithmetic in the design notes.
       The design current behind the lines and straps is checked against the power bench, see C1.
   * - M10
     - The HV card's drain-to-bulk limit lies below the drain's own DC level, so it cannot be meant for this use.
     - minor
     - Drain-to-bulk is left out of both stress rows, and duiprimkit architecture, section 3, gives the reason.
     - signoff's lock check, since the locked stress rows name only ``|Vds|``, ``|Vgs|`` and ``|Vgd|``.
       The stress bench reads ``|Vds|``, ``|Vgs|`` and ``|Vgd|`` alone.
   * - S1
     - The only feasible point needs a cascode bias near VDD at the slow corner and well below it at the fast corner.
       A plain rppd divider keeps one ratio, so it either overstresses the LV device at the fast corner or costs P1dB headroom at the slow corner.
     - serious
     - The cascode bias is a small circuit whose output falls as VDD rises.
       The sizing study simulates that circuit in the schematic and never uses bias sources set per corner.
     - test_divider_ratio_holds_at_the_resistor_corners in tests/test_passives.py simulates an rppd divider at res_wcs and res_bcs, where its current moves by the sheet resistance and its taps stay at 0.2500 and 0.6250 of the top.
       The cascode bias of pa_stage.spice is drawn from NMOS devices and rppd and is never set per corner.
       Its output does not fall with VDD but rises by 0.32 to 0.64 V per volt, which the design notes show with `python3 blocks/pa_stage/study.py cascode`, and the stress rows hold with it at every 1.98 V point.
   * - S2
     - A cascode gate tied to VDD on slow silicon lifts the LV peak over its limit at the highest supply, a case that neither the CI corners nor the first crossings ran.
     - serious
     - The locked stress rows run at the highest supply at both temperature limits in every process corner.
       The crossings run the power, ladder, stress and stability benches and add ss and ff at the highest supply at both temperature limits.
     - signoff's lock check, for the stress rows' key ``at = {vdd = [1.98], temp = [-40, 125]}``.
       The CI time table of the design notes counts six stress points for each code.
       The stress bench runs those six points in ``make test``.
       The power, stress, ladder and stability crossings were run with `python3 blocks/pa_stage/study.py crossings` on 6da0859, and the monitor's crossings are held by ``unbuilt:study:corner_crossings``.
   * - S3
     - The two-sided goal of M2 lets the stress benches drive below the true rated drive, where the LV peak can read under its limit although the true drive would take it over.
     - serious
     - The bound is one-sided, so the fixed drive lies between 0 and 1 dB above the power bench's pin_p1db_111_dbm at tt.
     - The row rated_drive_margin, see M2, whose figure tests/test_power_post.py gives at -0.001, 0.001, 0.999 and 1.001 dB.
   * - C1
     - The layout script sized every strap for a design current per um of LV width that it credited to a current-density study which did not exist.
       At the specification's PAE and the expected slow-corner P1dB, code 111 may draw enough current to leave the straps under-sized by more than two times.
     - serious
     - The power and ladder benches print idd_max_ma_per_um, and the rows current_density_power and current_density_ladder keep it at or under the layout's constant (finding V9).
       Until the bench exists, the constant is an estimate, and the layout script says so beside it.
       The estimate is 0.15 mA/um, the largest supply current per um that the PAE row allows at the known P1dB and the least supply, worked out in the design notes, and the cells are drawn for it.
     - test_design_current_against_strap_height and test_middle_strap_current_against_hand_calculation in tests/test_primitives.py for the straps that the constant sizes.
       Both rows are judged on the schematic in ``make test``, and test_configuration_holds_the_layout_design_current in tests/test_benches.py keeps their bound equal to the constant.
       The rows on the laid-out stage are held by ``pa_stage:spec:current_density_power`` and ``pa_stage:spec:current_density_ladder``.
   * - G1
     - One power cell is drawn without its guard ring.
       The kit's latch-up rule LU.b, at most 20 um from N+ Activ to a substrate tie, can still pass, because the ring of a neighbouring cell may lie within that distance.
     - serious
     - Our own ring check requires a closed p+ ring tied to VSS around every NMOS array.
     - tests/test_ring_check.py, among them test_one_of_two_arrays_ringed for an array without a ring beside a ringed one.
       ``make ring-check`` runs the check on the three power cells, on the whole stage and on every NMOS array and cascode pair of the primitive sweep in ``make test``.
       The fault guard_ring_removed removes the 300 cell's ring with tests/faults/guard_ring_removed.patch, and its ``[[fault]]`` in signoff/pa_stage.toml runs the check on the whole stage, where the 400 cell's ring lies 3 um away and ``make latchup-check`` still passes the faulted stage, as a run on a patched copy of cfab835 showed.
   * - D1
     - A finger narrower than about 0.47 um got a 0.21 um Metal1 line shorter than the Metal1 area rule M1.d allows.
       The first ``make draw SEED=1 COUNT=12`` found it in two cells, and the fixed sweep then showed it in five more.
     - serious
     - nmos_array lengthens a short line past its finger until it reaches the least Metal1 area.
       Both drawn sizes were added to the fixed sweep.
     - The drc check of ``signoff run signoff/primitives.toml`` in ``make test``, on lv_least_finger, hv_least_finger, lv_many_fingers, hv_many_fingers, pair_least, lv_draw_seed1_04 and hv_draw_seed1_11.
   * - P1
     - A cap_cmim bank of one least unit, 1.14 um across, would get a TopMetal1 top plate 1.26 um wide, under the 1.64 um of TM1.a.
       It was found by reading the rule against the least unit before that size was drawn.
     - serious
     - cmim_bank widens the top plate to TM1.a where the array is narrower.
     - test_top_plate_meets_topmetal1_width in tests/test_passives.py, and the drc check of ``signoff run signoff/primitives.toml`` on bank_least_unit.
   * - W1
     - The pending row primitives:spec gave a 'tool:' reason, but signoff's analog kind asks for a specification table by design, so the reason was untrue and the sweep had no rows a user of the library could read.
     - serious
     - The sweep has 25 rows over four benches at the three locked corners, one for each array, pair and bank and one for each divider and each of its taps, each against bare kit devices in the same deck.
       blocks/primitives/benches.py writes the decks and signoff/primitives.toml from the sizes, and the tool row is gone.
     - The spec check of ``signoff run signoff/primitives.toml`` in ``make test``, and tests/test_primitive_benches.py, with a hand or second-simulation check of each kind of figure.
   * - W2
     - .ci/run had no time limit, so a run past the specification's 60 minutes still passed.
     - serious
     - .ci/run runs ``make`` and ``make test`` under ``timeout`` with a limit of 3600 s, and prints ``CI: FAIL, stopped at the time limit`` when the limit ends them.
       CI_LIMIT_SECONDS may only shorten the limit.
     - test_run_past_the_limit_is_stopped in tests/test_ci_limit.py, which stops a stand-in build after 2 s.
   * - W3
     - numpy's thread pool cost about 0.9 s of CPU at each import, three times the CPU of drawing the three power cells.
     - minor
     - The Makefile exports OPENBLAS_NUM_THREADS=1 and OMP_NUM_THREADS=1.
     - The Makefile, for every target that ``make`` and ``make test`` run.
   * - W4
     - The lone NMOS arrays of the sweep were not ring-checked, because the check asked for a ring on a net labelled VSS and a lone array's ring is its bulk pin B.
     - serious
     - The ring check takes the net that the ring must be tied to as ``--net``, and ``make ring-check`` checks every lone array with ``--net B``.
     - The tests of ``--net`` in tests/test_ring_check.py, among them a lone array drawn by blocks/primitives/sizes.py, and ``make ring-check`` on 12 lone arrays in ``make test``.
   * - W5
     - The README had no example of the library in use.
     - minor
     - The README shows a short example that draws an NMOS array and writes its GDS and subcircuit.
     - test_readme_example_writes_layout_and_subcircuit in tests/test_readme.py, which runs the README's example.
   * - A1
     - At 1.2 V on gate and drain, lv_large_current lost 5.9 % of the bare device's 104 mA at the fast corner in its wiring, over the sweep's 5 %, because each finger line had one column of contacts and one of each via.
     - serious
     - nmos_array fills each line with up to four columns of contacts and three of each via, as many as the line and its diffusion hold below the array spacings of Cnt.b1 and V1.b1.
       The loss fell to 3.9 % in the run of .ci/run on c118581 (Design notes for the power cells and the primitives, section Primitive rows).
     - test_cut_columns_of_a_line and test_contacts_keep_clear_of_gates_and_inside_activ in tests/test_primitives.py, and the row lv_large_current_current.
   * - P2
     - The tap of divider_wide_body, three bodies of 38 ohm, sat 0.0013 of the top voltage below 1/3, over the sweep's 0.001, because its end pins sat on their heads while a tap sits midway along a join.
     - serious
     - rppd_divider runs each end node's Metal1 on to a pin half a gap past its head, so that each segment from pin to pin holds one body and two half joins.
       The error fell to 3e-5 in the same run.
     - test_divider_pins_lie_half_a_gap_past_their_heads in tests/test_passives.py, and the row divider_wide_body_tap.
   * - T5
     - An HV replica under the cascode gates fed by an ideal current held them above VDD at the slow corner, which nothing drawn from NMOS devices and rppd can do.
     - serious
     - The cascode bias of pa_stage.spice is drawn from VDD with rppd and NMOS devices only.
       At ss, 125 C and 1.62 V its output is 1.548 V, 0.072 V below VDD, and the same circuit gives a P1dB of 11.394 dBm there and an LV peak of at most 1.305 V at the six 1.98 V points.
     - `python3 blocks/pa_stage/study.py cascode` for the bias over the supply, and the rows p1db_111 and lv_stress on the schematic in ``make test`` (Design notes for the power cells and the primitives, section The cascode bias at the slow corner).
   * - T6
     - Bias nodes fed through large resistors settle over hundreds of cycles under drive, so a bench of a dozen cycles can read the stress low.
     - serious
     - The first run of each bench compares a short and a long run at code 111, ff, 1.98 V and -40 C.
       The stress bench's peaks moved by at most 4.5 mV between 12 and 120 cycles, at ff, 1.98 V and -40 C and at ss, 1.98 V and 125 C, under the 10 mV allowed, so it starts from the quiescent bias.
       At the same points the ladder's least step rose by at most 0.026 dB from 12 to 120 cycles, against its margin of 1.19 dB, so the ladder also starts from the quiescent bias.
       At ff, 1.98 V and 125 C, a crossing outside the CI corners, the LV peak of code 111 rose by 97 mV and the ladder's least step fell from 1.517 dB to 0.487 dB between 12 and 120 cycles, and the power sweep with its holds tripled gave P1dB of code 111 under 10 dBm at ff, 1.62 V and 125 C, so the case is open at the hot, fast crossings.
     - `python3 blocks/pa_stage/study.py settling` for the stress and ladder benches and `python3 blocks/pa_stage/study.py hold` for the power bench (Design notes for the power cells and the primitives, sections Power sweep, Stress and Ladder).
       The hot, fast crossings are held by ``unbuilt:study:corner_crossings``.
   * - T7
     - The sensitivity of the LV peak to a reference voltage was understated, which would have allowed the reference too wide a tolerance.
     - serious
     - The chosen bias has no reference voltage.
       Both biases come from VDD and the enables through rppd, and the stress rows at 1.98 V cover the top of the supply.
     - The schematic blocks/pa_stage/pa_stage.spice, which holds no reference, and the stress rows on the schematic in ``make test``.
   * - B1
     - The kit's HV model card gives each instance a gate resistance of about 35 ohm that does not fall with the finger count, so one HV instance of many fingers overstates the gate resistance of a drawn array by the finger count.
       With the cascode decoupling and the HV arrays each written as one instance, the cascode gate swung over 0.84 V from peak to peak at 3 dBm of input.
     - serious
     - The cell schematics write their HV arrays as one instance a count of four fingers, and the decoupling one instance a finger.
       The LV card has no such resistance, so the LV arrays stay one instance.
     - test_power_cell_subcircuit_matches_schematic in tests/test_primitives.py, which holds each cell's HV instances to its count and their total to the layout's device, and lvs of the three cells in ``make test``.
   * - B2
     - An off cell's gate follows the RF input through its DC block, so under a large drive the off cells conduct over the top of each cycle and code 001's gain rose by 4 dB before it fell.
     - serious
     - An LV clamp of three quarters of the cell's width holds each off cell's gate at VSS, turned on by an inverted enable at 0.6 of VDD, which keeps the clamp's own ``|Vgd|`` well under the LV limit.
     - test_off_cells_hold_their_gates in tests/test_stage.py, which holds an off cell's gate under 0.1 of the RF input at 2.4 GHz, and the fault gate_clamps_removed in signoff/pa_stage.toml, which plants the stage without its clamps and must fail that test.
   * - B3
     - An on cell's clamp leaked its gate bias away under drive at the hot, fast corners, since the clamp's gate sat at 28 mV on a weak inverter and followed the cell's gate.
       With every power step held 24 cycles, P1dB of code 111 at ff, 1.62 V and 125 C was 8.834 dBm on 05691c1, under the specification's 10 dBm, and at ff, 1.98 V and 125 C the ladder's least step fell from 1.517 dB after 12 cycles to 0.487 dB after 120 on adb4b01.
     - serious
     - The enable inverter's HV device is 40 um wide in place of 10 um, which holds the clamp's gate at 7 mV and its swing at 0.046 V.
     - `python3 blocks/pa_stage/study.py hold` and `python3 blocks/pa_stage/study.py settling` at ff, 1.62 V and 125 C and at ff, 1.98 V and 125 C (Design notes for the power cells and the primitives, sections Switching and bias, Power sweep and Ladder), and the crossings, which ``unbuilt:study:corner_crossings`` holds open for the monitor.
   * - B4
     - With every power step held 24 cycles, P1dB of code 001 read 0.270 dB higher at ff, 1.62 V and 125 C than with the bench's 8 cycles, and 0.158 dB lower at the slow corner, on the schematic of 71a71b4.
       On the hybrid of 30b8f60 the 8-cycle bench read it 0.168 dB under the figure of 48-cycle steps at ff, 1.62 V and 125 C and 0.200 dB over it at the slow corner.
       The on cell's gate bias moves under drive over tens of cycles, because its replica rectified the RF that the feed passed back and its clamp conducts once the gate swings below VSS, and the gain of code 001 falls only about 0.4 dB per dB near its 1 dB point, so a small lag of the gain moved the interpolated point.
     - serious
     - Each cell's replica has a cap_cmim of 10 x 10 um to VSS, which holds it under drive and raised P1dB of code 001 at the slow corner by 0.68 dB with 48-cycle steps on the hybrid of 30b8f60.
       The clamp's push on the gate starts above the rated drive and raises the compression point, so it stays.
       The reference step and the steps of code 001 are held 16 cycles, and the power post script fails a run whose reference step moves by more than 0.01 dB over its last two cycles against the two before, or whose later steps up to the first one past the 1 dB point move by more than 0.02 dB.
     - The settling cases of tests/test_power_post.py, which check the read movement against a written drift and cases either side of both bounds, past the 1 dB point and of two unsettled steps in both orders.
       The power rows on the schematic in ``make test``, whose post script makes the check at every corner, and `python3 blocks/pa_stage/study.py hold --cells extracted` at tt, slow, fast and ff, 1.62 V and 125 C, which fails where a P1dB moves by more than 0.2 dB with every hold tripled (Design notes for the power cells and the primitives, sections Switching and bias and Power sweep).
   * - B5
     - No bench checked the RF current of the stability network's rppd against the 1.2 mA/um of SG13G2 Process Specification, section 2.8, so their widths rested on one run at 7.5 dBm of drive and 1.98 V at the fast corner, whose currents came under 1 mA/um at the widened widths.
       At the rated drive of 7.55 dBm the feedback resistor carries 1.0317 mA/um on the hybrid at ff, 1.98 V and -40 C, and the damping resistor 1.0809 mA/um on the schematic at ss, 1.98 V and -40 C.
     - serious
     - The stress bench saves the body current of XRS, XRF and XRD, and its post script prints rppd_current_ma_per_um, the greatest RMS current per um of drawn width over the three bodies and all eight codes, with the widths from its post command.
       The row rppd_current of our own configuration holds it at 1.2 mA/um at the six stress points.
       The widths were kept, 0.119 mA/um under the rating on the schematic and 0.168 mA/um on the hybrid, in `python3 blocks/pa_stage/study.py bench --bench stress` and the same with ``--cells extracted`` on 207e0e8 (Design notes for the power cells and the primitives, sections Stability network and Stress).
       At the rated drive of 7.72 dBm of B4 they keep 0.109 mA/um on the schematic and 0.153 mA/um on the hybrid on d73500b.
     - test_figure_against_v_over_r_of_the_stress_deck in tests/test_stress_rppd.py, which runs the stress deck for code 111 at tt and compares the figure with the RMS of V / R across each body, and test_configured_widths_are_the_schematic_widths and test_deck_saves_and_writes_the_configured_resistors in the same file, with its cases either side of the rating, of unequal currents in both orders and of inputs that must fail.
       The row rppd_current on the schematic in ``make test``, and on the laid-out stage ``pa_stage:spec:rppd_current``.
   * - V1
     - The HV array's source lines (the middle node) and drain lines (the output) of a power cell carried Metal1 to Metal5 side by side at 0.24 um, which coupled MID to OUT by 0.958 pF in pa_cell_400.
       With the three cells extracted into the stage's schematic, the stage with the bench networks reflected more than it received at its output above 2 GHz, and the bare stage's mu fell to about 0.8.
     - serious
     - The HV lines narrow in four steps away from their straps over Metal1 of 0.21 um and keep the LV array's pitch, so that neighbouring source and drain lines face each other across 0.7 um or more at no cost in area.
       MID to OUT is 0.304, 0.228 and 0.133 pF in the 400, 300 and 175 cells.
       The stage's own stability network, designed on the hybrid, takes the bare stage's mu over 1 (finding V7).
     - test_drawn_cells_meet_half_of_the_first_coupling and test_extraction_against_facing_metal in tests/test_coupling.py, `make coupling`, and `python3 blocks/pa_stage/study.py bench --cells extracted --bench stability` (Design notes for the power cells and the primitives, section Coupling of the middle node).
       The stretch row on the laid-out stage is held by ``unbuilt:row:stability_bare``, and the binding row by ``pa_stage:spec:stability``.
   * - V2
     - On the hybrid the bare stage's output reflected more than it received, and the post script voided the whole run where a port margin fell below 1e-9, so both stability rows read "not measured" where mu was below 1.
     - serious
     - The post script fails a run only where a port margin between the networks lies within 1e-9 of zero, where mu is rounding noise, and reads mu as the deck writes it elsewhere.
       A bare figure that cannot be read is left out with a message and never voids the run, and the bench prints the bare stage's least mu from 10 MHz to 1 GHz for the datasheet.
     - test_output_that_reflects_more_than_it_receives in tests/test_stability_deck.py, with -100 ohm behind the output of a stand-in, and test_network_margin_within_the_floor_fails, test_network_margin_outside_the_floor_reads_mu, test_bare_margin_within_the_floor_leaves_its_figure_out, test_bare_margin_outside_the_floor_reads_mu, test_unreadable_bare_column_leaves_its_figures_out, test_low_bare_figure_from_10mhz_to_1ghz and test_least_mu_whichever_comes_first in tests/test_stability_post.py.
   * - V3
     - The matching networks were designed on the schematic, where the stage's output admittance differs from the hybrid's, and with them the hybrid gave up to 0.6 dB less output at the rated drive.
     - serious
     - blocks/pa_stage/networks.py designs both networks on the hybrid by default, and the benches hold its values, a 2.48 nH choke in place of 4.54 nH among them.
       The rated drive was set again on the hybrid to 7.55 dBm, and to 7.72 dBm once the replicas were decoupled (case B4).
       The sizing study gives every row on the schematic and on the hybrid side by side.
     - `python3 blocks/pa_stage/networks.py` and `python3 blocks/pa_stage/study.py bench --cells extracted` with all five benches (Design notes for the power cells and the primitives, sections Networks, Rated drive and Sizing study), test_decks_share_networks_and_stage in tests/test_benches.py, and the row rated_drive_margin on the schematic in ``make test``.
       The rows on the laid-out stage are held by their keys in signoff/pending until ``unbuilt:cell:pa_stage`` is built.
   * - V4
     - The benches ran with ngspice's default solver, Sparse 1.3, and an extraction writes every finger as its own device, so the clamps' 105 fingers and the decoupling's 340 would have come to 733 MOS devices in the stage with its extracted cells.
       A cycle of the ladder on that netlist took 3.605 s alone in one thread.
     - serious
     - The stage's configuration selects KLU, whose figures agreed with Sparse at tt on the schematic.
       The decoupling is drawn as 170 fingers of 20 um and the clamps with fingers of 18.75 um, 493 devices in all, and the transient benches take a step of 4 ps, which agreed with 2 ps on the hybrid at the slow and fast corners.
       A cycle of the ladder now takes 0.912 s, and the benches are projected at 41 minutes on one thread with the longer power steps of B4.
     - `python3 blocks/pa_stage/study.py cost` for the cost a cycle, `python3 blocks/pa_stage/study.py bench --cells extracted` at both steps, and the stress and off-gate tests for the new drawing (Design notes for the power cells and the primitives, sections Decoupling and Wall time).
       test_split_fingers_by_hand and test_drawn_stage_counts_its_fingers in tests/test_study.py for the device count.
   * - V5
     - The goals on the rated drive's margin and on the current density stood in signoff/pending as 'tool:' rows, although a row of the project's own configuration can bound any figure that a bench prints.
     - serious
     - Both goals are rows of signoff/pa_stage.toml, rated_drive_margin at tt alone and current_density_power and current_density_ladder at every corner.
       The post scripts print the figures and no longer check them.
     - The rows on the extracted stage in ``make test``, with the tests of M2 and V9.
       Until the stage had a layout they were held by plain rows of signoff/pending under the locked list's ``pa_stage:spec:*`` (finding F2), which left with the layout.
   * - V6
     - In an off cell the middle node followed the output through the same coupling, and its HV device rectified, which lifted the off LV device's drain.
       On the hybrid the LV peak reached 1.602 V at ff, 1.98 V and 125 C, over the specification's 1.6 V.
     - serious
     - The coupling of V1 was cut to a third.
       On the hybrid with the drawn cells, the networks designed on it and the rated drive of 7.55 dBm, the LV peak is at most 1.388 V over the six stress points on 71a71b4, 0.212 V under the limit, so the off cells need no lower cascode gate.
     - `python3 blocks/pa_stage/study.py bench --cells extracted --bench stress` at the six stress points (Design notes for the power cells and the primitives, sections Coupling of the middle node and Sizing study), and the row on the laid-out stage, which ``pa_stage:spec:lv_stress`` holds.
   * - V7
     - A lossless network cannot make a potentially unstable stage stable, so with the bare stage's mu below 1 a pass of the binding row came from the loss of the bench's inductors alone.
     - serious
     - The stage damps its own output with rppd 8 x 1.75 um and cap_cmim 18 x 18 um from RFOUT to VSS, and its stability network's rppd were widened for their RF current.
       On the hybrid the bare stage's least mu from 1 GHz to 10 GHz is 1.0187 at the fast corner in `python3 blocks/pa_stage/study.py bench --cells extracted` on 71a71b4, and the row stability_bare_binding of our own configuration makes the stretch row binding.
     - test_bare_stage_on_extracted_cells_is_stable in tests/test_stage.py, which runs the stability bench on the hybrid at the fast corner, and the fault output_damping_removed in signoff/pa_stage.toml, which must fail it.
       The row stability_bare_binding on the schematic in ``make test``, and on the laid-out stage the rows ``pa_stage:spec:stability_bare_binding`` and ``unbuilt:row:stability_bare``.
   * - V8
     - The plan's budget counted about 12 steps of the power sweep, where the bench ran 14 steps of 8 cycles for each of two codes, and no table counted the finger fault's rebuild and extraction.
     - minor
     - The design notes count the benches' cycles as landed, 2600 with the fault's ladder and the longer power steps of B4, and the fault's rebuild and the extraction of the three cells.
       The power sweep dropped its 3 dB steps below -1 dBm for code 111 and below 8 dBm for code 001.
       The stress bench keeps 12 cycles, since 10 moved a peak by 7.88 mV.
     - `python3 blocks/pa_stage/study.py sweep` and `python3 blocks/pa_stage/study.py stress` for the shorter benches against the old ones, and test_reference_sweep_is_the_old_staircase_with_the_decks_holds and test_study_reads_the_sweep_that_the_deck_runs in tests/test_study.py (Design notes for the power cells and the primitives, sections Power sweep, Stress and Wall time).
       The real time on the extracted stage is held by ``unbuilt:cell:pa_stage``.
   * - V9
     - The current-density figure read code 111 alone, while code 001 at its own 1 dB point draws more per um of enabled width.
     - serious
     - The power bench's figure is the greatest over its two codes and the ladder's the greatest over its seven, each held by its own row.
     - test_current_density_is_the_greatest_of_the_codes and test_current_density_either_side_of_the_bound in tests/test_power_post.py and tests/test_ladder_post.py, and the rows current_density_power and current_density_ladder on the schematic in ``make test``.
   * - F1
     - The only substrate tie of pa_cell_400 was its guard ring, and a strip of its HV array's N+Activ lay up to 20.8 um from it, over the 20 um of rule LU.b (SG13G2 Layout Rules, section 7.2).
       The kit's DRC deck that signoff runs judges each N+Activ polygon as a whole, so it passed the cell.
     - serious
     - Every power cell and every ringed cascode pair has a p+ tie between its arrays, joined to the ring on both sides, in the space that the cell already had.
       Our own check of LU.b judges every portion of N+Activ, and signoff/pending holds the 'tool:' row ``latchup_check:drc:LU.b`` while the kit's deck reads the rule per polygon.
     - ``make latchup-check`` in ``make test`` on every cell we draw, with the cases of tests/test_latchup_check.py, and test_power_cell_ties_the_substrate_between_its_arrays in tests/test_primitives.py.
   * - F2
     - Our own rows rated_drive_margin, current_density_power, current_density_ladder and stability_bare_binding stood in signoff/pending as faults of signoff, though signoff judges them correctly and fails them only because the stage has no layout yet.
     - minor
     - The locked pending list carries ``pa_stage:spec:*`` for rows of our own configuration that wait for the stage's layout, and the four rows are plain rows that give the missing layout and the figures on the schematic and on the hybrid.
     - ``signoff lock`` in the repository, which notes no other row as a fault of signoff.
   * - L1
     - The budget of CI on two cores rested on a lever with no measured yield, and the only measured change to the decoupling's metals raised the VSS resistors of the extraction from 5923 to 6747.
     - serious
     - Each lever is tried on a trial layout, extracted with ``signoff extract`` and timed over ten cycles of one power run before it is adopted.
     - The trials of Design notes for the power cells and the primitives, section The compact stage, each extracted with ``signoff extract signoff/pa_stage.toml pa_stage`` and timed over ten cycles of code 111 at tt, one ngspice thread a run.
       The decoupling in one block with its lines at Metal3 cut the resistors from 10531 to 8839 and the ten cycles from 54.0 s to 38.1 s and from 72.0 s to 38.9 s in two pairs run side by side, and lines at Metal2 gave 8859 resistors and no measurable change.
   * - L2
     - The RFOUT bus crossed the channel between the 400 and 300 cells on 3.58 um of TopMetal2 alone and carried the 400 cell's supply current to the label, 60 mA at the design current, 16.8 mA/um against 16 mA/um at 105 C and 8 mA/um at 125 C.
       The VSS crossing, 1.64 um of TopMetal1 under 2.87 um of TopMetal2, carried the same current back, and the rows on current density bound only the current per um inside each cell.
     - serious
     - TopMetal2's rating joins the rule table, and stage.py draws each bus's TopMetal2 in pieces between the cells' ring edges, each sized for the summed design current of the cells beyond it on its way to the label, with the factor for 125 C.
       The RFOUT bus is now 7.60 um of TopMetal2 over that channel and the VSS bus 6.10 um over 1.64 um of TopMetal1 (Design notes for the power cells and the primitives, section Buses between the cells).
     - tests/test_buses.py, which measures every cut of both buses in the drawn stage against its current, with a bus just too narrow, the label between two unequal sides in both orders, and TopMetal1 off the net.
   * - L3
     - The latch-up check counted any contacted p+ tie, so a tie on a Metal1 line that joins nothing passed it, and LVS passed it too, since the strip joins the substrate net.
       Two N+ blocks of 104 by 33.5 um, 7 um apart in a ring tied to VSS, with such a strip between them, passed where the blocks lie 35.5 um from the ring.
     - serious
     - A tie counts only where the Metal1 over one of its contacts is on the VSS net, or on the net that ``--net`` names, found by the net extraction that the ring check uses.
       ``make latchup-check`` gives the sweep's lone arrays ``--net B``, and every cell we draw still passes.
     - The L3 cases of tests/test_latchup_check.py, the strip floating and bare, which must fail, and wired to the ring, which must pass, and ``make latchup-check`` in ``make test``.
   * - L4
     - An off cell's clamp was judged only on the schematic, and on the extracted stage of 41fc23c the off gates followed 0.266, 0.230 and 0.184 of RFIN at tt in an AC run, where the schematic gives 0.066.
       The clamps stood in the bias groups, reached through Metal3 tracks of 0.5 um and returned to VSS through the groups' rail.
     - serious
     - Each clamp stands right under its cell, meets the gate line where the gate leaves the cell and returns its current on TopMetal1 into the cell's VSS tie, and the clamps are nine eighths of the cell's width.
       The gates are labelled where the gate bar leaves the cell, and the stress bench prints the greatest off gate as a fraction of RFIN on the extracted stage (Design notes for the power cells and the primitives, section Gate clamps under the cells).
     - The row off_gate_ratio of our own configuration at 0.1 at the six stress points, in ``signoff run signoff/pa_stage.toml``, with tests/test_stress_off_gates.py for the post script, and the fault gate_clamps_removed.
   * - L5
     - The stretch row area_stage cannot be met with 31 pF of MOS decoupling, since the cells, the decoupling's gate area and the monitor's room come to 13727 um2 before clamps, bias strings, rings and lines.
     - minor
     - The design notes are to state this floor beside the missed figure, and each attempt on the area to say which of the decoupling, the cells or the monitor it moves.
     - Design notes for the power cells and the primitives, section Area of the stage, which states the floor and records the first attempt, 37907.3 um2 from ``make cells`` and ``signoff run signoff/pa_stage.toml`` on the commit of the compact stage, with the figure in ``unbuilt:row:area_stage``.

Open cases
----------

The time limit of .ci/run ends a run that has already taken an hour, so the budget of each bench still rests on its measured time, taken when that bench is added.

The bank of one least unit, bank_least_unit, adds 13 % to its unit's capacitance, because TM1.a and MIM.c fix its plates.
Its row is a stretch row, so it is printed and gates nothing (Design notes for the power cells and the primitives, section Primitive rows).

The rated drive is set on the extracted stage alone, so its margin on the schematic and on the hybrid is no longer held (Design notes for the power cells and the primitives, section Rated drive).
