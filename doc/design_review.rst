Design review table
===================

The architecture of the cancelled LNA was reviewed before any design work, and a second set of cases
was found later by reading the architecture and the specification. Every finding keeps its failing case,
its fix and the test or run that covers it. Where the part is not built yet, the row names the open
item of ``signoff/pending`` that carries it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - D1
     - A 100 µm M_A presents about 0.13 pF and needs over 200 nH, while a 600 µm M_A that resonates
       with 40 nH sits where g3 is positive.
     - critical
     - An on-tile C_EX from the gate of M_A to SA.
     - C_EX is in the design file and the netlist (``tests/test_netlist.py::test_ports_and_plates``).
       L_G + L_A is held to the largest off-tile inductance (``test_gate_inductors_within_largest``),
       and S11 at every corner comes from the sp bench in sign-off. The current-density constraint is
       the optimiser's row ``main_density`` (O2).
   * - D2
     - A plain beta-multiplier on res_xhigh_po spreads the main current from 0.6 to 1.9 times typical
       over the corners.
     - critical
     - A reference held within about ±15 %, and corner currents taken from an operating point of
       ``lna_bias``.
     - Open as ``towline:cell:lna_bias`` in ``signoff/pending``. Until then the benches hold the
       design currents with ideal sources into unit-finger replicas (E2), and the optimiser takes each
       corner's currents from the op bench on that stand-in, with ``currents.at_corners(...,
       source="lna_bias")`` refusing until the block exists (``tests/test_optimise.py``).
   * - D3
     - The planned floor bound prints +15 dBm for a true +11 dBm.
     - high
     - The bound adds the IM3 line and the floor as amplitudes, and is flagged.
     - The two-tone post prints a bound as ``iip3_<product>_dbm_at_least``, never as ``iip3_dbm``, and
       fails when the lower figure is a bound. The cancel post prints a bound of the gain and fails
       (``tests/test_twotone_post.py::test_bound_under_the_other_product_fails``,
       ``test_cancel_gain_is_a_bound_when_the_aux_run_is_not_decided``,
       ``tests/test_twotone.py::test_undecided_bound_takes_the_highest_level_in_both_orders``).
   * - D4
     - A −130 dBc floor cannot decide the cancelled design.
     - high
     - A floor study that reaches −150 dBc, a rule for one decided level, and an extended sweep.
     - The cost study on the extracted tt block (*Two-tone and cancel benches*, 2026-12-24) reaches
       −203 dBc at −60 dBm and −171 dBc at −50 dBm at the bench's settings. One decided level is fitted
       with the slope held at 3 and printed with ``iip3_<product>_levels = 1``
       (``tests/test_twotone.py::test_intercept_one_decided_level_assumes_the_slope``). The extended
       sweep at −40 and −30 dBm is not built (``towline:bench:twotone_extended``).
   * - D5
     - Maximising the worst-corner IIP3 settles at 8.9 dB of cancellation at tt.
     - high
     - Every binding row is a constraint with a margin.
     - The optimiser's rows (*Sizing the LNA*, Rows and margins), with the cancellation gain at tt and
       IIP3 under a 3σ threshold shift of M_B, and ``tests/test_optimise.py`` (a case just past each
       margin). Stability stays out of the search (O3).
   * - D6
     - Uncontacted X islands leave the drain of M_B floating, and LVS fails.
     - high
     - X is contacted in every finger pair and strapped to the M_B drains.
     - ``tests/test_layout_mos.py::test_x_is_contacted_in_every_finger_pair``, and LVS of
       ``lna_core`` and ``lna`` in ``signoff run signoff/lna.toml``.
   * - D7
     - About 140 two-tone runs take 2 hours on 2 cores.
     - high
     - 25 s a run from the floor study, and the halved-width fault at tt only.
     - Not met as planned. No step over 2.5 ps keeps the readings (T3), so a run of one level takes
       about 5 minutes on the extracted block with eight side by side. Sign-off runs 37 two-tone runs
       and one cancel run of two transients, and the study, the run count and the sign-off time are in
       *Two-tone and cancel benches*. The halved-width fault is planted at a release only (H1).
   * - D8
     - Every bench at every corner in ``make`` takes 14 minutes and doubles the corners in CI.
     - medium
     - ``make`` runs benches at tt only, and the corners run in sign-off.
     - ``make`` runs op, sp and noise on the schematic at tt (``make confirm``) and the −50 dBm two-tone
       comparison of the sized point (``make check-predictor LEVELS=-50``); the corners run only in
       sign-off.
   * - D9
     - One missing finger of a 100-finger M_B changes its width by under 1 %, and LVS passes.
     - medium
     - M_B has at most 66 fingers.
     - ``tests/test_netlist.py::test_aux_finger_limit``, and the planted fault
       ``aux_finger_dropped`` (60 to 59 fingers), which LVS catches in
       ``signoff run signoff/lna.toml``.

First layout
------------

The first extraction of ``lna_core`` showed two more faults. They are described in the layout note
(Layout of lna_core and lna, sections The stack and node X and Extracted figures).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - L1
     - With the drain and X stripes of the stack on met1 over the whole finger, OUT couples 25 fF to X
       across the cascode. The extracted block reads μ of 0.980 at 6 GHz at ss_hot, with an S22
       magnitude of 1.012.
     - high
     - X and D are contacted only under their own straps, with a VDD shield strap between them, and
       the M_B drain is drawn the same way. OUT to X was 2.9 fF in that drawing and is 5.4 fF in the
       landed one (the parasitics file).
     - The stability row at every corner in sign-off, and ``tests/test_layout_mos.py`` (X and D
       stripes never side by side, the shield between them).
   * - L2
     - Wire resistance costs 1.4 dB of S21 at tt, 0.60 dB of it on RFIN (the poly gates of M_A) and
       0.72 dB on SA. A schematic-only sizing would overstate the gain by that much.
     - medium
     - Sign-off extracts with rc. The optimiser must count the gate and source resistance, and
       narrower M_A fingers and more SA vias can win it back.
     - Open until the optimiser (a later part). S21 holds with 1.61 dB of margin at ss_hot
       (``signoff run signoff/lna.toml -v``, 2026-12-23).

Second review
-------------

These cases were found by reading the architecture and the specification. Each was reproduced by the
shortest calculation or run that shows it, and that run is named with the case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R1
     - A free-slope fit over decided levels turns a small solver floor into false IIP3. A true
       +4 dBm with a −150 dBc floor in phase reads +5.65 dBm (slope 2.94) and passes the +5 dBm row,
       and a true 0 dBm on a −130 dBc floor reads +5.86 dBm. With the slope held at 3 the same lines
       give +3.84 and −0.58 dBm.
     - high
     - Fit the decided levels with the IM3 slope held at 3, print the free slope only as a
       diagnostic, and fail the bench when its measured floor is above −150 dBc.
     - Not built. The rule stands in the ``lna:spec:iip3`` row of ``signoff/pending`` and goes into
       the two-tone bench. The figures come from a numpy fit of the lines of the case
       (``python3``, 2026-12-23).
   * - R2
     - ngspice holds the 50 Ω source resistor at the corner temperature, so an attenuator check of
       the noise bench passes at 125 °C with a 398 K source. A 6 dB pad at 125 °C reads 6.00 dB that
       way, while its noise figure for a 290 K source is 7.07 dB. For the LNA a printed 4.0 dB is
       4.9 dB.
     - high
     - Hold the source resistor at 290 K in every corner with an instance temperature of
       −10.15 °C (``temp=-10.15``), and check the attenuator at 125 °C against
       F = 1 + (L − 1)·T/290. Note that in ngspice 45 the noise temperature comes out as TNOM plus
       the instance value, so ``temp=16.85`` gives 317 K, and ``temp=-10.15`` gives 290 K only while
       TNOM stays at its default of 27 °C.
     - The noise bench, with a noiseless source in place of the instance temperature (N1), and
       ``make check-noise``, which checks a 10 dB pad at −40, 27 and 125 °C and catches the planted
       fault ``source_at_corner_temperature`` at all three. The pad figures come from an ngspice
       ``.noise`` run of a 50 Ω pi pad at 125 °C with a noiseless source and the source noise added
       at 290 K and at 398 K. The instance temperature comes from ``.noise`` runs at 900 MHz of a
       lone 50 Ω resistor with ``temp=16.85``, ``temp=-10.15`` and no instance temperature, each at
       circuit temperatures (``.temp``) of −40, 27 and 125 °C (``ngspice -b``, ngspice 45,
       2026-12-23). Converted with v² = 4kTR, they give 317.00 K and 290.00 K at all three
       temperatures, and 233.15, 300.15 and 398.15 K without the setting. With TNOM set to 30 °C,
       ``temp=-10.15`` gives 293.00 K.
   * - R3
     - The start-up ratio divides by the final value of the same transient, so a reference stuck at
       zero current reads 1.0 and passes at ss_cold.
     - high
     - Divide by the reference current of the op bench at the same corner, and fail when that
       current lies outside ±15 % of its design value.
     - Not built. The rule stands in the ``lna:spec:startup`` row, with the bias block.

Review of the landed block
--------------------------

A review of the landed core block ran its own decks on the extracted netlists of that sign-off (tt
unless named). E1 to E5, E7 and E9 were repaired together. E6 and E8 go to the optimiser and the
two-tone bench. The figures in the last column come from ``signoff run signoff/lna.toml -v`` on
2026-12-23 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - E1
     - M_C's gate is the VDD pin, and the extracted block had 5.6 fF from VDD to VSS. With a bond wire
       of 1 nH and 0.1 Ω on VDD alone, least μ is 0.986 (below 1 from 5.33 to 6 GHz), and 0.901 at
       2 nH. The sp bench passed only because it drove the pin ideally.
     - high
     - C_DEC, four cap_mim_m3_1 of 23 × 27 µm (5.0 pF) from VDD to VSS, drawn right of the core with
       the VDD and VSS pins on its two straps. Every bench bonds VDD and VSS through 1 nH and 0.1 Ω
       (``benches/board.spice``).
     - The stability row at every corner in sign-off, with least μ 1.0003 at 0.1 GHz and least μ
       above 0.5 GHz 1.0071 (ss_hot, 2.95 GHz). LVS of C_DEC, and
       ``tests/test_netlist.py::test_decoupling_between_supplies``. The 2 nH run is L4.
   * - E2
     - The bias stand-in gave 3.81 mA in M_A against 4.5 mA and 1.61 mA in M_B against 1.5 mA, an aux
       to main ratio of 0.42 against 0.333. The diode-connected replicas lacked the source wiring and
       sat at their own V_GS instead of V_X.
     - high
     - Each replica takes its current from an ideal source and a servo moves its gate until it
       carries all of it. The main replica sits under a cascode replica at M_C's current density, so
       its drain is a copy of V_X, and the aux replica's drain is held there. Each replica's source
       resistor copies its device's inductor R and pin wiring (2.50 Ω on SA and 0.88 Ω on SB, from
       ``make wiring``). The op post prints both currents and their ratio at every corner and fails
       at tt outside 3 %. ``vbm_v`` and ``vba_v`` are dropped from the design file.
     - At tt the currents are 0.16 % and −0.36 % off the design (ratio 0.332), and within 1.8 % at
       every other corner but ff_cold (main +3.2 %). ``tests/test_operating.py`` holds cases just past
       3 % on each side for each current and missing or garbled logs.
   * - E3
     - The budget check added only the main and aux currents, so 4.5 + 1.5 mA passed while the op
       bench drew 6.25 mA by construction.
     - high
     - The check counts the replica currents and 0.1 mA for the branches of ``lna_bias``. The design
       currents were cut to 4.2 and 1.4 mA, which gives 5.93 mA.
     - ``tests/test_netlist.py::test_budget_counts_replicas_and_allowance`` (1.4655 mA of aux passes,
       1.4656 mA fails) and ``test_whole_budget_in_core_fails``. Once the stand-in drew the allowance
       too (F2), idd reads 6.084 mA at ff_cold, over the row, which is open again as ``lna:spec:idd``.
   * - E4
     - S11 and S21 of the Touchstone file were compared with ``meas`` results of the same vectors,
       and S12 and S22 never, so a wrong port reference passed.
     - high
     - The sp deck runs ``.ac`` twice (forward and reverse) on terminations of its own from the
       specification's resistances, and the post compares the magnitudes of S21, S11 and S22 with the
       renormalised Touchstone data at 900 MHz and at both least-μ frequencies, within 0.05 dB. Least
       μ above 0.5 GHz is printed beside the row's figure.
     - ``tests/test_sp_bench.py``, which runs the real deck on a stub two-port: a wrong port 2
       impedance and a wrong ``rbase`` both fail, and an L-pad and a 6 dB pi pad match their hand
       values. ``tests/test_twoport.py`` holds cases at ±0.049 and ±0.051 dB.
   * - E5
     - A 100 Ω source with a 50 Ω load writes a Touchstone file that names 50 Ω for both ports.
     - medium
     - The spec reader refuses a source resistance unlike the load's and names both keys.
     - ``tests/test_spec.py`` with ``tests/cases/spec_source_100.toml``.
   * - E6
     - NF reads 8.4 dB on the extracted first point against 6.0 dB on the schematic. RFIN wiring
       carries 17 % of the output noise.
     - high
     - The optimiser's NF model holds the gate and SA wiring resistance as the extraction has them
       (O1), and the noise bench joins sign-off.
     - The noise bench reads 8.09 dB extracted and 5.74 dB on the schematic at tt on the first point
       (the noise note, 2026-12-23). On the sized point sign-off reads 2.75 dB at tt against 2.49 dB
       predicted and 4.06 dB at ss_hot against 3.75 dB (``signoff run signoff/lna.toml -v``,
       2026-12-23), within the 0.5 dB that the optimiser's check allows. Open as ``lna:spec:nf`` at
       ss_hot.
   * - E7
     - R2's fix named an instance temperature of 16.85 °C, which gives 317 K on this ngspice.
     - medium
     - R2 is corrected to ``temp=-10.15``.
     - The ngspice run named in R2.
   * - E8
     - One two-tone run of 400 ns at 2.5 ps took 21 minutes on the extracted netlist, against 20 s on
       the schematic.
     - high
     - The floor study is made on the extracted netlist, and the run count and length keep CI within
       60 minutes.
     - The cost study and the budget of *Two-tone and cancel benches*. KLU takes a fifth of Sparse's
       time on this netlist, and the run is 300 ns at 2.5 ps.
   * - E9
     - Random edits of the built ``lna.gds`` in that review. 8 single cuts deleted from mcon, licon,
       via1 and via2 arrays, and 2 met1 or met2 bridges within one net, passed DRC, LVS and
       ``make check-layout``.
     - low
     - None. A missing cut in an array only adds resistance, which the rc extraction carries, and a
       bridge within one net leaves the connectivity as it was.
     - Listed as known misses in the layout note (Layout of lna_core and lna, section Edits that the
       layout checks pass).

Supply decoupling
-----------------

These came up while C_DEC was placed and are described in the layout note (section Supply
decoupling).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - L3
     - With C_DEC drawn above the devices, OUT's trunk ran 58 µm beside its VSS plate. OUT coupled
       11.2 fF to VSS and 9.6 fF to VDD, both bonded, and least μ fell to 0.985 at ss_cold (4.46 GHz)
       and below 1 at five corners.
     - high
     - C_DEC moved right of the core, so that OUT keeps its short trunk.
     - The stability row in sign-off, and
       ``tests/test_layout_cells.py::test_decoupling_keeps_clear_of_out``.
   * - L4
     - With 2 nH on VDD and VSS, least μ is 0.985 to 0.997 near 3.3 to 4.0 GHz at six corners. Only
       ff_hot holds. An ideal capacitor of 2 to 20 pF between the pins of the extracted first point,
       with a series damping resistor of up to 40 Ω, did not lift it above 0.996 (scratch ngspice
       runs of its sign-off decks at tt and ss_hot, 2026-12-23, not kept).
     - medium
     - None in this block. The specification's benches bond through 1 nH. A second bond wire on each
       supply halves the inductance.
     - Run once outside CI and listed with the crossings in the layout note.
   * - L5
     - The schematic with the 1 nH package misses μ at six corners (0.961 at 6 GHz at ss_cold), while
       the extracted block holds. With an ideal package the schematic gives 1.010 at ss_hot, and a
       gate resistance of 3 to 15 Ω on M_C did not lift it (scratch edits of the ss_hot schematic
       deck, not kept), so the damping that the extracted block has lies elsewhere and has not been
       found.
     - medium
     - Open. The stability margin rests on the extracted wiring, so the optimiser must size against
       the extracted block's μ, not the schematic's.
     - ``signoff sim signoff/lna.toml op sp --schematic --at wiring=0``, 2026-12-23, in the first
       point note.

Extraction and predictor
------------------------

These came up while the coefficient extraction, the Volterra predictor and its first comparison with
ngspice were built. They are described in the extraction and predictor notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - P1
     - BSIM4's instance gm of the kit's nfet_01v8 sits behind the subcircuit's source and drain
       resistance (about 12.9 Ω on a 5 µm finger), so it reads 2.6 to 2.7 % above the fitted g1 in
       strong inversion, and a 1 % check against it would fail.
     - low
     - g1 is checked against the terminal gm of an ``.ac`` run of the same subcircuit, within 0.1 %.
       The instance gm is printed beside it.
     - ``tests/test_extract.py`` gm check, and ``python -m towline.extract check`` (worst difference
       1.9e-8).
   * - P2
     - The source sweep of the cascode finger stopped at the drain voltage, so a drain of 1.7788 V gave a
       sweep that was not a whole number of 0.5 mV steps and raised.
     - low
     - The sweep stops at the last grid point at or below the lower of gate and drain.
     - ``tests/test_extract.py::test_cascode_with_a_drain_off_the_sweep_grid``.
   * - P3
     - Tones switched on at once kick the slow gate-bias network (R_GA with C_BLOCK, about 2 µs), and
       its leakage reads a floor near −110 dBc in the window, at −50 and at −60 dBm alike.
     - high
     - Each tone is raised over the first 50 ns (raised cosine). The floor at −50 dBm reads −127.8 to
       −146.1 dBc.
     - ``make compare`` and ``make check-predictor``, which print the floor of every level.
   * - P4
     - With abstol at 1e-14 the behavioural tone sources stop the transient at 0.13 ns (timestep too
       small on the VBA branch).
     - medium
     - abstol is 1e-12 in the deck, with reltol 1e-6 and vntol 1e-9.
     - Every run of ``benches/twotone_pre.sp``.
   * - P5
     - The transimpedance to the load taken from OUT leaves out the current that node X's capacitance
       and the drain conductances take from the cascode, and reads 1.0 dB high where M_B carries 3.4 mA.
     - medium
     - The deck drives an AC current out of node X itself.
     - The fundamentals of ``make check-predictor`` agree with the prediction within 0.36 dB.
   * - P6
     - The predictor is 4.7 to 5.4 dB under the transient 50 mV above its null (M_B at 3.4 mA). Node X
       is AC ground in the Volterra model, and a scratch run with X held at AC ground moved that point
       to −2.5 dB and the lower point from +1.9 to +4.5 dB, so X is part of the cause and not all.
     - high
     - None in the Volterra model as it stood, which had no node X and no V_DS terms, so the point was
       a listed miss of that model until E12 gave it both. The weak-nonlinearity model carries node X, M_C and the V_DS and V_BS terms
       and is within 0.94 dB of the transient there (W1).
     - ``design/lna900/compare_misses.toml``, read by ``make check-predictor``, which runs both models.
   * - P7
     - The floor of free bins does not bound the error at the product bins. At −60 dBm the removed
       point reads a floor of −192 dBc, while its IM3 slope is 2.77 from −60 to −55 dBm and 3.05 from
       −55 to −50 dBm.
     - medium
     - Open for the floor study of the two-tone bench.
     - Open as ``lna:spec:iip3``.
   * - P8
     - The design point is not at a null. At tt the aux IM3 is 1.5 times the main path's and 169° from
       it, and at a fixed aux current the ratio runs from 1.0 hot to 3.0 cold, so one current cannot hold
       the null over temperature.
     - high
     - Open. The optimiser must place the null. The trend with temperature is the Volterra model's,
       which W5 does not confirm, so what ``lna_bias`` must do with temperature is open too.
     - ``make predict``, whose table is in the predictor note. Open as ``towline:cell:lna_bias``.
   * - P9
     - Over a sweep of VBA at −50 dBm the transients put the least IM3 at 0.6268 V (M_B at 0.93 mA), 32 mV
       under the Volterra prediction's least at 0.6590 V, and the difference runs from +2.5 dB 40 mV under
       the null to −6.9 dB 20 mV over it.
     - high
     - The Volterra model cannot place the null on this design. Over 101 transients in 1 mV steps the
       weak-nonlinearity model puts the least IM3 at 0.6305 V against the transients' 0.6272 V, so the
       optimiser is to place the null with it (W4).
     - ``python -m towline.compare --sweep``, 2026-12-23, in the predictor note, and the dense sweep
       in the weak-nonlinearity note.

Weak-nonlinearity predictor
---------------------------

These came up while the weak-nonlinearity model was built and held to the Volterra model and to the
transients. They are described in the weak-nonlinearity and extraction notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - W1
     - The Volterra model holds node X at AC ground and leaves out M_C and the V_DS and V_BS terms. Its
       main-path IM3 is 1.6 to 9.6 dB under the weak-nonlinearity model's over all sweeps at all seven
       corners, and at ff_cold it is 6.2 to 6.7 dB under the transient with the aux path removed. At tt,
       holding node X at AC ground in the weak-nonlinearity model takes 1.9 dB off its main path.
     - high
     - The weak-nonlinearity model keeps the whole network and every term, and is within 1.93 dB of
       the transient at every reading at tt and 0.70 dB at ff_cold. The Volterra model stayed as
       written until E12, and the remaining disagreement is judged as in F3.
     - ``make agree`` with ``benches/wnl_misses.toml`` (14 listed sweeps), ``make check-predictor``,
       and the ff_cold comparison of 2026-12-23 in the weak-nonlinearity note.
   * - W2
     - At tt the third derivative of I_D in v_bs jumps at 15 to 26 mV of forward bias. A 40 mV bulk
       window around v_bs = −10 mV reaches past it and gives G003 of the wrong sign and G102 three times
       too large.
     - medium
     - The bulk half-width is 10 mV, where 5, 10 and 20 mV agree.
     - ``tests/test_extract.py::test_bulk_terms_do_not_depend_on_the_bulk_window``, and the bulk table
       of ``python -m towline.extract study``.
   * - W3
     - G001 of the terminal fit is 2.7 % under BSIM4's instance gmbs, which leaves out the kit
       subcircuit's source resistance, as for gm in P1.
     - low
     - G001 is checked against the terminal gmb of the ``.ac`` admittance, within 1e-4.
     - ``tests/test_extract.py``, and the instance comparison kept as a strict xfail.
   * - W4
     - Over the 101-point sweep of VBA the Volterra model is up to 6.63 dB off the transients (56 points
       beyond 3 dB) and puts the least IM3 31 mV too high.
     - high
     - The weak-nonlinearity model is within 1.49 dB at all 101 points (0.80 dB rms) and puts the least
       IM3 3.3 mV from the transients'. The optimiser is to use it for the null.
     - ``python -m towline.compare --dense`` and ``benches/dense_models.py``, 2026-12-23.
   * - W5
     - The design cancels little of the main path's IM3. By the weak-nonlinearity model at the design
       currents with the pin wiring, the aux IM3 is 0.21 to 0.73 of the main path's and 85 to 153° from
       it, not the 1.0 to 3.0 times and 167 to 172° of the Volterra model. On the schematic at tt the
       transient's IIP3 at the sized point is 5.68 dBm against 5.10 dBm with the aux path removed, far
       from the 10 dB of iip3_gain, and at ff_cold it is 0.62 dBm, under the 5 dBm of iip3.
     - high
     - Open for the optimiser. At tt the aux IM3's phase is 47° off opposition, and over the 101-point
       sweep of VBA the transients' least IM3 is only 4.6 dB under the removed point's at −50 dBm, so the
       aux bias alone cannot null it. C_C and L_B, which set M_B's impedances at 2f2, must move too.
     - ``make predict`` (both models at every corner), ``make check-predictor`` and the ff_cold
       comparison. Open as ``lna:spec:iip3`` and ``lna:spec:iip3_gain``.

Review of the predictors
------------------------

A review held once the coefficient extraction, both predictors and the repairs of the core block had
landed. E10 to E13 come from its own runs on the extracted netlists of the landed sign-off, F1 to F5
from a reading of the landed code. The runs named in the last column are of 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - E10
     - The bias stand-in's servos had gain 1000 and no pole, and a transient of the sign-off board
       stopped at 30.1 ps on the schematic and 33.7 ps on the extracted tt block with "timestep too
       small", even with no input signal.
     - high
     - Each servo drives its gate through 1 kΩ into 1 µF (a pole at 160 Hz), and its output is held
       between 0 and VDD, without which the extracted ss_hot operating point settled at a false
       solution. The DC currents move by under 1e-5, and S11, S21 and μ by under 1e-4 dB at every
       corner. The main loop crosses over at 19 to 77 MHz with at least 73° of margin and the aux loop
       at 2.8 to 3.6 MHz with about 90° (scratch ``.ac`` runs, not kept).
     - ``tests/test_standin.py::test_board_runs_two_nanoseconds`` (2 ns of the board at tt, fails on
       an aborted run) and ``test_servo_without_a_pole_stops_the_run`` (the old stand-in must stop).
       Both stand-ins on the extracted tt block with ``python -m towline.transient``. The two-tone and
       cancel benches run 300 ns on the sign-off board with this stand-in at every corner and on 30
       mismatch samples (``signoff run signoff/lna.toml``, 2026-12-24).
   * - E11
     - At the landed point (C_C of 2 units) nothing is cancelled after extraction, and a scan of the
       weak-nonlinearity model finds the null only with C_C near 8 units.
     - high
     - The optimiser searches C_C from 2 to 16 units and sets the aux current of every candidate by a
       sweep. The sized point has 13 units and a predicted cancellation gain of 7.78 dB at tt, under
       the row. The study point with C_C of 8 units and M_B at 0.93 mA is kept as
       ``design/studies/cc8.toml``.
     - ``python -m towline.compare --folder build/predict/compare_cc8 design/studies/cc8.toml``, in
       the Volterra note, and the sized point's design file. The cancel bench reads 3.82 dB at tt on
       the extracted sized point (``signoff run signoff/lna.toml``, 2026-12-24). Open as
       ``lna:spec:iip3_gain`` and ``towline:predictor:null``.
   * - E12
     - The Volterra model held node X at AC ground and left out M_C. At the study point it predicted
       +2.1 dBm and missed the transient by 16 to 26 dB, and at the landed point it was 5.1 to 5.9 dB
       low 50 mV over the design's VBA at both products.
     - high
     - The harmonic-input analysis now runs to the load, with node X, M_C, the output match, ngspice's
       3×3 capacitances, gds and gmb of every device, and the term groups that the term study puts
       over 0.5 dB (every group of M_A and M_B but the charges, g3, g2 and v_ds of M_C). The aux-removed
       case without a cascode is still the textbook stage, and the harmonic balance, extended to the
       same circuits, agrees within 3e-4 dB. At the landed point every reading is within 2.03 dB, and
       at the study point every decided reading within 1.15 dB. At the null no reading is decided
       (floor −141.5 to −126.9 dBc), so none is counted.
     - ``make check-predictor`` (no listed miss now), ``tests/test_volterra.py`` (textbook, harmonic
       balance, ``test_cascode_kernels_against_the_network_solve``), and the study-point run above.
       The null stays open as ``towline:predictor:null``, and the models' remaining difference as
       ``towline:predictor:agreement`` (F3).
   * - E13
     - One extracted two-tone run of 300 ns at 2.5 ps takes 33 minutes, and the locked rows need over
       100 of them.
     - high
     - The cost study of the two-tone bench set the deck on the extracted netlist before the bench
       joined sign-off: KLU, 2.5 ps, reltol 1e-5, and one level in sign-off.
     - ``make twotone-study`` (the study's table, 2026-12-24), ``benches/twotone_speed.py``, and
       the sign-off time in *Two-tone and cancel benches*.
   * - F1
     - The spectrum and the null search read 2f2 − f1 only, while the iip3 row names both products.
       At the earlier Volterra null at tt_hot the products gave +21.19 and +15.74 dBm.
     - high
     - The spectrum decides and fits each product on its own against its nearer tone, and reports
       the lower IIP3 with its product named. Both predictors give both products (the kernel with the
       tones swapped), and the Volterra null search minimises the larger of the two over its own
       fundamental. The lower product is at 915 MHz at every point of the comparison.
     - ``tests/test_twotone.py::test_lower_iip3_and_its_product_in_both_orders``,
       ``test_undecided_product_is_not_fitted_and_the_other_still_is``,
       ``test_product_just_either_side_of_the_decided_rule_in_the_fit``,
       ``test_missing_product_in_a_run_fails``; ``tests/test_compare.py::test_undecided_product_is_not_agreement``;
       ``tests/test_predict.py::test_null_sizes_take_the_larger_product_in_both_orders``;
       ``tests/test_volterra.py::test_products_differ_and_follow_the_tones``.
   * - F2
     - The design counts 0.1 mA for lna_bias, but the stand-in drew none, so idd read 5.98 mA at
       ff_cold and passed.
     - high
     - The stand-in draws the allowance from the supply pins as its own labelled sink. idd is 5.91 to
       5.98 mA at six corners and 6.084 mA at ff_cold, over the row, which is back in the pending list
       with that figure.
     - ``tests/test_standin.py::test_op_counts_the_allowance``, and ``signoff run signoff/lna.toml -v``.
       Open as ``lna:spec:idd``.
   * - F3
     - The agreement check exempted every point where either model cancelled more than half of its
       main path's IM3 (58 of 101 at tt_hot), and every sweep was listed, so it failed only when a
       sweep began to agree.
     - high
     - Every point is judged on the complex difference over the main path's IM3, against 0.025, the
       error that moves a 10 dB cancel by 1 dB of IIP3 (reasoned in the weak-nonlinearity note). Each
       listed sweep records its worst figure, and a run over it fails. All 14 sweeps stay listed at
       0.028 to 0.059; with the terms that the Volterra model leaves out cut from the other model too,
       the two agree within 1e-6.
     - ``tests/test_agree.py`` (0.0249 and 0.0251, a listed sweep at 0.0399 and 0.0401 against a
       recorded 0.04, the larger product in both orders, broken lists),
       ``tests/test_wnl.py::test_both_models_on_the_same_terms_agree``, and ``make agree``.
   * - F4
     - The comparison points followed the Volterra predictor's own null, so the g3 fault reran 24
       schematic transients on a clean and a patched copy, 402 s of a 575 s CI run.
     - medium
     - The points follow the design's aux bias, a run folder whose inputs hash as before keeps its
       transient, ``make`` runs the −50 dBm check, and the fault runs ``make check-predictor
       LEVELS=-50``, so both copies reuse the four clean transients. The fault's two commands took
       7.8 and 7.2 s in a sign-off run of the new points.
     - ``tests/test_compare.py::test_points_follow_the_design_and_not_a_null``,
       ``test_unchanged_run_is_reused``, ``test_changed_input_runs_again``, and the fault in
       ``signoff run signoff/lna.toml``.
   * - F5
     - Any predictor error printed "the prediction fails" and exited 1, the phrase that sign-off
       takes as the g3 fault's catch, so a crash counted as a catch.
     - high
     - Errors exit 2 with ``error:`` and their own message, and the phrase is printed only for
       readings that miss.
     - ``tests/test_compare.py::test_predictor_error_under_check_exits_2_without_the_phrase``.

Noise bench
-----------

This came up while the noise bench was built, and is described in the noise note (sections Source and
load and Attenuator check).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - N1
     - R2's ``temp=-10.15`` holds the source at 290 K only while TNOM stays at 27 °C (293 K at a TNOM
       of 30 °C, 0.04 dB on the 10 dB pad at 27 °C by the formula), and ``dtemp`` adds to the corner
       temperature. A ``dtemp`` written with ``temper`` left the resistor with no noise at all.
     - medium
     - The source resistor is noiseless (``noisy=0``), and the figure adds its noise at 290 K as
       4kTR over the input-referred noise. The load is noiseless too, since the output termination's
       noise is no part of a two-port's noise figure.
     - ``make check-noise`` (the pad within 3e-6 dB of 1 + (L − 1)·T/290 at all three temperatures,
       against a tolerance of 0.001 dB), ``tests/test_noisefigure.py``, and
       ``python -m towline.noisefigure --second`` on the extracted tt run (8.094713 dB both ways).
       The lone-resistor runs are those of R2, with TNOM, ``dtemp`` and ``noisy=0`` added
       (``ngspice -b``, ngspice 45, 2026-12-23).

Sizing
------

These came up while the optimiser was built and first run (*Sizing the LNA*). Figures named by a run
are from ``python -m towline.optimise`` and ``signoff run signoff/lna.toml -v`` on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - O1
     - The linear model with the distributed gate (R/12 of each finger's poly) read 6.41 dB against
       8.11 dB for the extracted first point at tt. Magic puts each gate's node at the middle of the
       finger, so the extracted netlist holds R/4, and the RFIN route to C_EX adds 8.6 Ω in series
       with C_EX.
     - high
     - The search sizes against the extracted convention (``channel="extracted"``) with the C_EX route
       of the first point's extraction.
     - ``python -m towline.linearcheck --extracted`` (7.63 dB against 8.11 dB on the first point, the
       linear-model note), and the NF row of sign-off on the sized point against the design file's
       prediction (the optimiser note).
   * - O2
     - Without a density rule the first search settled M_A at 0.85 of its g3 zero crossing at
       tt_hot, where the search's tables at a fixed V_DS gave M_A's G300 as −0.005 and the predictors
       at the device's own V_DS as +0.011.
     - high
     - The row ``main_density`` (D1's current-density constraint) holds M_A's density 20 % over the
       crossing at every corner.
     - ``tests/test_optimise.py::test_a_row_just_past_its_margin_scores_below_zero`` and the run's
       table of the search's tables against the predictors.
   * - O3
     - The first sized point read least μ of 0.938 (ss_cold, 6 GHz) in sign-off, where the first
       point had read 1.0003. The issue's list of rows left stability out. Searched on, μ bound every
       run and no point reached 1 (0.985 with a margin of 0.02 and 0.961 without), at the cost of
       S11, NF and IIP3.
     - high
     - Stability is figured at the chosen point and printed, and stays open. It needs a change to the
       circuit rather than to its sizes.
     - Open as ``lna:spec:stability`` in ``signoff/pending``.
   * - O4
     - With stability searched, the least margin tied over the whole aux sweep, and the sweep kept its
       first current, so a candidate lost its null (IIP3 gain 1.2 dB).
     - medium
     - Ties go to the next least margin (``leximin``).
     - ``tests/test_optimise.py::test_a_tie_on_the_least_margin_goes_to_the_next_least``, both orders.
   * - O5
     - The replicas copied the first point's SA wiring of 2.50 Ω into a sized layout with 1.61 Ω, and
       the op bench's main current came out 3.51 % over the design at tt, outside its 3 % check.
     - medium
     - The optimiser takes the wiring of the sized layout (``make wiring``).
     - The op bench of sign-off on the sized point.
   * - O6
     - Two runs of the search on the same input but other wiring ended at least margins of −1.29 and
       −1.78, the second with M_A under its crossing, because the main stage fixes the main path
       before M_B is sized.
     - medium
     - The study point joins the first population of each stage, and a joint stage over every
       variable follows the two.
     - The optimiser's run log (each stage's least margin).
   * - O7
     - On a fresh clone the search's tables of one corner ran side by side and raced to create the
       same cascode sweep's run folder (``FileExistsError`` in ``make test``).
     - medium
     - Each corner's cascode sweep runs before its tables.
     - ``.ci/run`` on a fresh clone with an empty cache.

Two-tone bench
--------------

These came up while the two-tone and cancel benches were built and studied (*Two-tone and cancel
benches*). The study's figures are from ``python benches/twotone_study.py --jobs 7`` and the corners'
from ``signoff run signoff/lna.toml -v``, both of 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - T1
     - Through a rectangular window the gate bias, still settling from the tones' ramp, read as
       leakage beside the tones that grew 2 dB a dB of level, −133 dBc at −50 dBm on the extracted tt
       block at every tolerance, over the −150 dBc that a +20 dBm IIP3 needs. It moved the IM3 readings
       by 0.36 to 0.42 dB.
     - high
     - The post takes the window through a periodic Hann taper and leaves the main lobe of every
       product of order seven or below out of the floor. The floor at −60 dBm is −203 dBc.
     - ``tests/test_twotone.py::test_hann_takes_the_leakage_of_a_drifting_tone_off_the_floor``,
       ``test_hann_floor_leaves_out_the_main_lobes_of_products``, and the study's table.
   * - T2
     - The share of window points off the simulator's grid read 0.878 on a run whose steps were never
       cut, because a point a hair under its grid point was compared with the next one.
     - low
     - Each grid point is compared with the nearer saved point on either side, and the window starts
       at the first saved point, so an uncut run needs no interpolation.
     - ``tests/test_twotone.py::test_points_a_hair_off_the_grid_count_as_landed`` (both signs) and
       ``test_one_point_off_the_grid_is_counted``.
   * - T3
     - Every step over 2.5 ps missed the reference on the extracted block, by 2 to 5 dB at 5 ps and
       12 to 29 dB at 10 and 20 ps, with trap or Gear and with LTE's cuts held off.
     - high
     - The bench kept 2.5 ps, and sign-off's two-tone runs take one level (−60 dBm) to fit CI's
       60 minutes. On the sized point's netlist 4 ps holds at −60 dBm (T6).
     - The study's table, and ``tests/test_twotone_study.py`` (the study's bench setting is the
       committed deck's).
   * - T4
     - At the sized point the IM3 line of the schematic bends by −50 dBm (885 MHz reads +8.87 dBm at
       −60 dBm and +10.38 dBm at −50 dBm), so the third-order models cannot be held to a fit over both
       levels.
     - medium
     - ``make check-twotone`` holds each product's IIP3 at its lowest decided level to both models.
     - ``tests/test_twotonecheck.py::test_lowest_decided_level_in_both_orders`` and
       ``make check-twotone``.
   * - T5
     - The optimiser's Volterra figure with the layout's wiring put the sized point at +10.26 dBm at tt,
       and the extracted block reads +6.66 dBm. The iip3 row misses at ss_hot and ff_hot.
     - high
     - None in this issue. The schematic reads within 0.72 dB of both models, so the loss comes with
       the layout, beyond the pin wiring that the search holds.
     - Open as ``lna:spec:iip3``.
   * - T6
     - On the sized point's extracted netlist (1611 equations, 5530 resistors) a two-tone run at
       2.5 ps took 14 minutes on average with eight side by side, four mismatch samples timed out at
       20 minutes, and the submitted CI did not end within two hours. T3's 5 ps miss was held to a
       reference at reltol 1e-6 on another netlist.
     - high
     - Sign-off's decks step at 4 ps at −60 dBm, where every reading at the seven corners and sample 1
       lies within 0.16 dB of the same runs at 2.5 ps and the change grows as the square of the step.
       5 ps missed 0.2 dB at ff_cold and tt_cold, and at −50 dBm it moved a reading 1.3 dB. Halving
       4 ps at tt moved the −60 dBm readings 0.16 and 0.19 dB (G2). One run still costs 431 s alone,
       most of it factoring the fingers' meshes. CI now runs the tests and make's checks beside
       sign-off, and the fresh-clone CI of 98a0f59 ended in 33 min 4 s on this machine.
     - The step table in the two-tone note (scratch runs of ``signoff sim signoff/lna.toml twotone``
       at 4 and 5 ps against the CI of c204427, 2026-12-24),
       ``tests/test_optimise.py::test_the_schematic_runs_the_tones_at_its_own_step`` and
       ``tests/test_parasitic_study.py::test_every_step_runs_at_the_study_step``.
   * - T7
     - With the tests and ``make`` side by side in CI, two writers of one extraction cache entry ran
       ngspice in one folder and wrote one partial file, so one could delete the other's run, and the
       optimiser's test wrote its op runs into ``make sized``'s folder.
     - high
     - Each writer runs in a folder and renames a partial file of its own (process and thread in the
       name), and the optimiser takes ``--folder`` for its op runs, which its test points at its own.
     - ``tests/test_extract.py::test_two_writers_of_one_entry_each_run_in_their_own_folder`` (fails
       on the shared folder), ``tests/test_optimise.py::test_the_optimiser_reproduces_the_design_file``
       and the fresh-clone CI of b750f14 (2026-12-25).

Mismatch, compression and the halved-width fault
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - C1
     - The rule for a memoryless cubic device, P1dB = IIP3 − 9.6 dB, puts the sized point's input P1dB
       at −2.9 dBm from its extracted IIP3 of +6.66 dBm at tt. The p1db bench reads −3.70 dBm, and on
       the schematic the two figures lie 12.4 dB apart.
     - low
     - P1dB is read by its own bench at every corner and never taken from IIP3. The main path's gate
       and drain swing set it, and the aux path buys 0.5 dB of P1dB against 5.8 dB of IIP3
       (*Input 1 dB compression*).
     - The ``ip1db`` row in ``signoff run signoff/lna.toml``, and
       ``tests/test_compression.py::test_cubic_hand_figure`` (9.64 dB under IIP3 for a cubic device).
   * - C2
     - The deck prints its window with six digits, so 5 periods of 900 MHz read 5.000004, and a
       fixed rule of 1e-6 refused the deck's own setup line.
     - low
     - A window within 1e-5 of a whole number of periods, taken relative to the count, is whole.
     - ``tests/test_compression.py::test_window_just_either_side_of_whole_periods`` and
       ``test_setup_of_the_committed_deck``.
   * - M1
     - ngspice keeps the kit's own ``swx_vth`` of nfet_01v8: an instance given ``swx_vth=0.05``
       reads the same drain current as a nominal one, so the mismatch of M_B alone cannot be set on
       its instances.
     - medium
     - Each finger of M_B gets its threshold offset as a DC source in series with its gate, drawn
       with the kit's sigma of one finger (3.99 mV).
     - ``tests/test_mismatch.py::test_gate_offset_is_the_kit_threshold_shift`` (the kit's threshold
       term and the gate offset within 3 % of the current's change, and the other sense far off).
   * - M2
     - The 3σ row of the optimiser shifts M_B against its replica by 12 mV, of which M_B's 64 fingers
       give 0.50 mV σ and the one-finger replica 3.99 mV, so M_B's own threshold was not known to matter.
     - medium
     - None in the core. M_B alone carries 0.6 % of the IIP3 variance on the schematic, so the bias
       block's aux replica, not M_B, sets the spread (*Two-tone and cancel benches*, Mismatch).
     - ``make mismatch-study`` on the schematic (2026-12-24), and ``tests/test_mismatch.py``.
   * - H1
     - With the aux current held at 0.32 mA, half of M_B's fingers moves the predicted aux-to-main IM3
       ratio at tt from 1.05 to 0.75 (IIP3 from +10.26 to +7.60 dBm, ``make predict`` on a copy). The
       clean design already misses the ``iip3_gain`` row (3.82 dB), so sign-off cannot count a catch,
       and the copy's cancel bench costs two extracted transients on one core, 21 minutes on this
       machine.
     - medium
     - The fault is a ``[[fault]]`` of ``signoff/lna.toml`` with ``fails = "spec:iip3_gain"``, planted
       at a release only until the clean design meets the row.
     - Open as ``towline:fault:aux_width_halved``. On a copy with the patch and its build (32 fingers
       in the netlists), ``signoff sim signoff/lna.toml cancel --corner tt`` read a gain of 2.91 dB
       (+5.76 dBm with the aux path, +2.85 dBm with SB open) against the clean block's 3.82 dB
       (2026-12-24).
   * - O8
     - CI runs the optimiser twice (the reproduction test and ``make sized``) with about 200 s of
       search on one process each, and on this machine the extracted two-tone runs take 10 to 16
       minutes each, so CI had no time to spare for the new bench.
     - medium
     - The new candidates of each generation are evaluated by four forked workers that keep the
       models set up. The result does not depend on their number.
     - ``tests/test_optimise.py::test_forked_evaluations_keep_the_order_of_their_candidates`` and
       ``test_the_optimiser_reproduces_the_design_file``. The search took 86 s in the fresh-clone CI
       run of 2026-12-24.


Layout network
--------------

These rows follow the review of the sized point after extraction. The network, the parasitics file and
the studies are described in the parasitics note (*The block's network and its layout parasitics*).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - G1
     - The IM3 models added the SA pin wiring to R_LA, so C_EX, C_C and L_A all sat on M_A's source,
       while the extracted block has the plates on the SA pin and the wiring between the pin and M_A's
       sources.
     - critical
     - One network for the linear model and both IM3 models (``towline/block.py``), with M_A's and
       M_B's sources behind their wiring, the gate resistances and routes and the C_EX route as the
       layout has them. The Volterra model keeps its device terms and is solved on that network.
       ``make agree`` and ``make predict`` run on it.
     - ``tests/test_block.py::test_wiring_in_r_la_moves_the_gain`` (WNL gain at tt 4.25 dB with the
       wiring at M_A's sources, 4.71 dB with it in R_LA). ``make agree`` with the misses recorded anew
       in ``benches/wnl_misses.toml`` (2026-12-24).
   * - E14
     - Sign-off of the sized point reads a cancellation gain of 3.82 dB at tt against 7.78 dB
       predicted, IIP3 of +4.17 dBm at ff_hot and +4.85 dBm at ss_hot, NF of 4.06 dB at ss_hot and a
       least μ of 0.927 to 0.992. The predicted IIP3 at tt was +10.26 dBm against +6.66 dBm.
     - critical
     - In part. The models take the layout's wiring and net capacitance from the committed parasitics
       file, which ``make parasitics`` reads off sign-off's extracted lna and ``make check-parasitics``
       holds to the layout in CI. On that network the WNL model reads IIP3 within 0.65 dB of the
       extracted block at every corner and 4.25 dB of gain at tt. The circuit change for μ, μ as a
       searched row and the sizing passes on the network are not done.
     - ``tests/test_parasitics.py`` (two capacitors on one pair against the hand sum, a missing net, a
       garbled value, an unknown net, a netlist cut short, a bad committed file) and
       ``tests/test_block.py``. ``make predict`` against the fresh-clone sign-off of 711631f. Open as
       ``lna:spec:iip3``, ``lna:spec:iip3_gain``, ``lna:spec:nf``, ``lna:spec:stability`` and
       ``towline:optimiser:layout_network``.
   * - N1
     - 34.5 fF from RFIN to the supplies costs 0.73 dB of the WNL model's gain at tt, the most of any
       group, and the schematic loses about as much with the same capacitors. The input's detuning
       turns the drive at SA against M_A's gate voltage, and the null is narrow in that phase.
     - high
     - None yet. The sizing on the network sees it.
     - ``python -m towline.block`` and ``benches/parasitic_study.py`` (2026-12-24).
   * - N2
     - The extracted lna gives every finger its drain and source areas (ad, as, pd, ps), while the
       schematic and the device tables of the models have none. On the schematic the areas cost
       0.29 dB of gain at tt.
     - medium
     - None yet. The device tables would need the layout's areas per finger.
     - ``benches/parasitic_study.py`` (2026-12-24). Open in ``towline:predictor:layout_network``.
   * - N3
     - The two 1 nH bond wires resonate with C_DEC near 1.5 GHz. The network reads μ of 0.957 there at
       tt (the extracted block 1.011), and an RC across the load alone takes it to 0.738 at ss_cold.
     - high
     - None yet. Damping C_DEC with about 5 Ω and an RC of 600 Ω with 0.5 pF from OUT to VDD lift the
       network's μ to at least 1.065 from 0.5 to 6 GHz and 1.011 to 20 GHz at every corner. Neither
       is drawn.
     - ``make stability`` with its trial flags (2026-12-24). Open as ``lna:spec:stability``.
   * - E16
     - After the sized point landed, the layout note still gave the first point's size, blocks,
       crossings and a stable block.
     - low
     - Renewed from the drawing, the design file and new runs.
     - Crossings run of 96220e8 (layout note, Crossings).

Readings and inputs
-------------------

These rows follow a review of how the two-tone readings converge, how the predictor comparison reads
its list of misses, and where the tool takes its frequencies, described in the two-tone note (*Two-tone
and cancel benches*, section Step convergence) and the predictor note (*Volterra predictor*, section
First comparison with ngspice).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - G3
     - ``make check-predictor`` passed a listed product of a model at a point whatever its miss, and
       read one list, the committed design's, for every design. On another design a listed product
       within 3 dB failed the check, and a listed one could miss by any amount.
     - high
     - Each design keeps its own list beside its design file (``compare_misses.toml``), and a design
       without one has none. Each entry records its state and figure, the largest difference in dB
       for a product that misses and the transient's IIP3 bound in dBm for one that is not decided.
       A decided level past the recorded difference fails, a bound under the recorded one fails, and a
       decided level of an undecided entry is judged as an unlisted one. At the schematic's 0.625 ps
       (G2) the committed design's list holds the sized point's 915 MHz product at −50 dBm, which
       misses by 5.14 dB (Volterra) and 5.72 dB (WNL) of IM3, recorded as 5.15 and 5.73 dB.
     - ``tests/test_compare.py::test_listed_miss_just_either_side_of_its_recorded_worst`` (4.51 and
       4.50 dB against 4.5), ``test_unlisted_reading_just_either_side_of_three_db``,
       ``test_undecided_miss_just_either_side_of_its_recorded_bound``,
       ``test_listed_miss_past_its_worst_at_either_level`` and
       ``test_undecided_miss_takes_the_higher_bound_in_either_order`` (both orders),
       ``test_undecided_miss_now_decided_is_judged_as_any_reading``,
       ``test_design_without_a_list_has_no_listed_misses``,
       ``test_check_of_another_design_reads_its_own_list``, ``test_broken_list_of_misses_fails`` (no
       state, unknown state, a worst that is not a number) and
       ``test_committed_list_passes_its_recorded_run``.
   * - G2
     - On the schematic at tt the bench's deck at 2.5 and 1.25 ps read the 915 MHz product 4.43 dB
       apart at −50 dBm and 0.51 dB apart at −60 dBm, both decided. The cost study held every setting
       to a reference at 2.5 ps, so it never measured the step's own error, and ``make
       check-twotone`` and the g3 fault's check read the schematic at −50 dBm at 2.5 ps.
     - high
     - ``benches/step_study.py`` halves the step on the schematic and on sign-off's extracted tt
       netlist at −60 and −50 dBm. Each deck takes the largest step whose halving moves every decided
       reading by under 0.2 dB. That is 4 ps on the extracted block at −60 dBm (0.16 and 0.19 dB) and
       0.625 ps on the schematic at both levels (at most 0.14 and 0.18 dB). The extracted block's
       −50 dBm shows no such step (2.45 and 3.28 dB from 4 to 2 ps) and is used in no fit. The
       comparison's deck takes the schematic's step. There the sized point's −50 dBm readings are
       decided, and its 915 MHz product misses both models by over 5 dB of IM3 (G3's list).
     - The step table of the two-tone note (run of 2026-12-24), ``tests/test_step_study.py`` (a
       halving of 0.199 and 0.201 dB, the larger product's move in both orders, the largest settled
       step in both orders, a reading not decided, a ladder that does not halve, a missing run),
       ``tests/test_optimise.py::test_the_schematic_runs_the_tones_at_its_own_step``, ``make
       check-twotone`` (within 0.34 dB of both models) and ``make check-predictor LEVELS=-50``
       (2026-12-24).
   * - E15
     - With a band centre of 868 MHz the optimiser judges IIP3, the cancellation gain and mismatch with
       tones at 895 and 905 MHz, ``make confirm`` compares S11 and S21 read at 900 MHz with the model
       at 868 MHz, the sp bench and the two-tone and comparison decks are fixed at 900 MHz, and the
       design file takes its idd margin against 6 mA where that input's budget is 5.5 mA.
     - high
     - The input's band centre sets the tones (centre ± 5 MHz), the products (± 15 MHz), the two-tone
       window (the shortest coherent one of at least 200 ns, 1 µs at 868 MHz), S11, S21 and NF and the
       sp grid, through ``spec.Spec``, the predictor and ``benches/design.spice`` (``ftone1``,
       ``ftone2``, ``twindow``, ``spstart``, ``spstop``, ``sppoints``), in the optimiser, both models, ``make
       confirm``, the comparison's deck and the checks. A centre off a 0.5 MHz grid is refused, which
       bounds the window at 2 µs. The optimiser's idd row takes the lower of the limit and the input's
       budget. For the default the optimiser writes the committed design file and the comparison's deck
       and the sp grid are the committed ones. The cost and step studies
       (``benches/twotone_study.py``, ``benches/step_study.py``) stay studies of the default at 900 MHz.
     - ``tests/test_band_centre.py`` (868 MHz and 5.5 mA sized at tt with one generation a stage, each
       place checked), ``tests/test_spec.py::test_tones_and_window_follow_the_band_centre`` and
       ``test_band_centre_grid_edges`` (868.5 and 868.25 MHz),
       ``tests/test_optimise.py::test_the_idd_row_takes_the_lower_of_the_budget_and_the_limit``,
       ``tests/test_netlist.py::test_sp_grid_holds_the_band_centre``,
       ``tests/test_sp_bench.py::test_another_band_centre_is_a_point_of_both_grids`` (ngspice at
       868 MHz), ``tests/test_compare.py::test_the_deck_measures_another_band_centre`` and
       ``test_the_default_deck_is_the_committed_one``, and
       ``tests/test_twotonecheck.py::test_a_bench_at_other_products_than_the_models_fails`` (a
       bench whose tones are not the design's fails the check by name).
