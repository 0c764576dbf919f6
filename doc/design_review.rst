Design review
=============

The plan of ota3 was reviewed before any design work, a second review read the plan and the specification later, and a third and a fourth read the changes that each review brought. The first review's findings came with single-device runs and numeric models. The later reviews' cases were checked here by reading the plan, until the parts that show them were built. The last column names the test or run that covers each finding in this project, or says that the part is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 28 20

   * - #
     - finding
     - severity
     - fix
     - test or run
   * - R1
     - Sized by equation (9) with the exact damping, the loop reaches only 24 to 47 deg of phase margin at tt, because equation (9) assumes the wrong natural frequency and drops both zeros.
     - blocks sign-off
     - Cm1, gm3 and gm3/gm2 are sized on the full loop gain of equation (3) with both zeros and the node capacitances from the gm/ID tables. Equation (9) stays for the acceptance case only.
     - ``tests/test_nmc.py``: at the first plan's point (gm1 0.6 mA/V, Cm1 0.8 pF, gm3 6.7 mA/V, gm3/gm2 = 4, Cm2 1.74 pF from the exact damping, C1 = C2 = 50 fF, 25 dB per stage) the full response gives 40.3 deg where equation (9) promises 64 deg. The full response agrees with an ngspice run of the same linear model (the first plan's point with unequal stages, ``tests/cases/nmc_macromodel.sp``) to the test's 1 % and 0.5 deg. ``tests/test_prediction.py`` holds the plan against the ``loop`` bench at tt on the schematic: 19.9 MHz and a damping of 0.674 fitted to the bench's loop gain, against 19.2 MHz and 0.704 planned, each within the test's 25 %. No test compares the planned phase margin (67.2 deg at tt) with the bench's 61.7 deg
   * - R2
     - A 1 V differential step puts each output at vocm +/- 0.5 V, which at 1.08 V leaves the output devices in triode, and settle_ns against the output's own final value can pass a clipped output.
     - blocks sign-off at the 1.08 V corners, or a false pass
     - vocm = VDD/2 in every bench, output devices checked at both ends of the swing, held error printed against the sampled input.
     - in part: ``serac-miller size`` checks M13 and M15 at vocm - 0.5 V at every corner from the gm/ID tables and lists each miss by device, corner and margin in ``doc/ota3_sizing.rst`` (both miss at every 1.08 V corner and at several 1.2 V and 1.32 V ones); the check's limit cases are in ``tests/test_objective.py``. ``benches/sh.sp`` steps each output to vocm +/- 0.5 V with vocm at VDD/2 and prints the VDS of M13 to M16 at the end of each hold, both held outputs and held_error_pct against the sampled input, at the 21 corners and over 40 samples at tt (ota3 design notes, Sample-and-hold testbench): at tt the positive edge ends with outp 15 mV above vdd and M13 at 84 mV, and the held error is 8.4 % to 127 % at the 21 corners, all pending with the held_error rows (second review, C3)
   * - R3
     - No fixed input CM or stage-1 output CM serves all corners, because VSG of the pMOS pair runs from 0.05 V to 0.63 V over the table.
     - blocks sign-off
     - vicm and the CMFB 1 reference come from replicas in the bias cell, and the loop bench level-shifts its feedback to vicm.
     - in part: the stage-1 bench picks vicm per corner from the tail node at all 21 corners, and ``serac-miller size`` checks VDS - VDSsat of M0, M1, M9 and M17 at the CM that each corner gives (stage-1 output CM from M17's share of VDD minus the stage-2 output) and lists each miss in ``doc/ota3_sizing.rst``; limit cases in ``tests/test_objective.py``. ``ota3_bias`` generates vicm and the CMFB 1 reference from replica servos; ``study/bias/run_bias.py`` compared them with the tool at the 21 corners (vicm within 14 mV, vref1 within 42 mV), and ``study/bias/run_stage1.py`` held the stage-1 rows with the bias cell's vbp and vicm on the schematic. The loop bench shifts each feedback leg by vocm - vicm. ``signoff sim signoff/ota3.toml stage1_bias`` ran the extracted stage 1 from the bias cell's vbp and vicm with its outputs at vref1 at the 21 corners (ota3 design notes, Stage 1 on the bias cell): boost 5.53 at least (fs_125_1v08), and the ratio at 0.949 at sf_m40_1v08, below the row, because vref1 is low there (0.961 with the outputs at vicm). No row reads that bench while ``ota3_bias`` has no layout, so the stage-1 sign-off bench still uses its own vicm search
   * - R4
     - nfet switches cannot pass mid-rail nodes at the cold 1.08 V corners (3 to 50 MOhm), so CMFB and the Cm2 bank stop working, which a held-clock loop bench hides.
     - blocks sign-off and the trim
     - transmission gates for the CMFB switches, bootstrapped switches for the Cm2 bank, Ron checked per switch and corner.
     - in part: the CMFB switches are transmission gates. ``serac-miller size`` simulates each one alone at its own node voltage (vref1, vc1, vocm, vc2 from the bias cell's operating point) at the 21 corners and widens it by whole fingers until it charges its capacitor within one time constant of the 43 ns phase; it widened the CMFB 2 switches twofold (``doc/ota3_sizing.rst``). The op bench judges the loops with the switches as sized. The Cm2 bank is not built (``project:trim:calibration``, ``ota3:spec:pm_code_step``)
   * - R5
     - With CMFB 2 on M15/M16, the stage-2 output CM is set only by the difference of two mirrored currents, so a 2 % mismatch moves I(M13) by about 1.4 times.
     - blocks sign-off
     - one CM loop for stages 2 and 3, acting on M11/M12, with M15/M16 on a fixed mirror.
     - in part: CMFB 2 acts on M11/M12 through ``ota3_cminv`` and M15/M16 sit on vbp3 from the bias cell. The stretch rows ``m13_gate_mc`` and ``m13_current_mc`` run ``benches/op.sp`` at tt over 40 mismatch samples; in this release's sign-off run the M13 current spread from 378 to 569 uA (mean 452 uA, sigma 33 uA, 7.3 % of the mean) and its gate voltage from 0.644 to 0.670 V (sigma 4.7 mV). Both are read at the operating point that the bench servos set at t = 0, and no row bounds their spread
   * - R6
     - LVS cannot see a removed p+ ring, because extraction joins all p-substrate into one net.
     - fault not caught
     - two faults: the pair's n-well ring left out (the ring is that well's only tap), and a p+ ring left out, caught by the project's ring check.
     - ``signoff run`` faults: ``pair_well_ring_removed`` fails lvs of ``ota3_pair``, ``mirror_ring_removed`` fails ``make check-layout``; ring check cases in ``tests/test_check.py``
   * - R7
     - With Cm1 quartered the loop is unstable, but 180 deg plus a wrapped phase reads about 330 deg, so the fault would pass.
     - fault not caught
     - pm_deg from the phase unwrapped from 1 Hz, a DC phase near 0 deg required, a failing margin when -180 deg comes first.
     - the rule is in the tool's margin (``nmc.margin``), tested in ``tests/test_nmc.py``: the first plan's point with Cm1 quartered gives a negative margin, a loop of the wrong sign is refused, and a phase that passes -180 deg before crossover gives a negative margin. The loop bench's measurement (``benches/loop_measure.sp``) unwraps from 1 Hz and is tested in ``tests/test_loop_measure.py`` on a linear network, where a loop that passes -180 deg first gives a negative margin and a loop of the wrong sign fails. The fault ``tests/faults/cm1_quarter.patch`` draws Cm1 at a quarter of its value and fails ``phase_margin/schematic`` in ``signoff run``; this release's sign-off run caught it (faults 4 of 4). The margins under the fault were -2.1 to 5.5 deg over the 21 corners in a ``signoff sim`` run on the previous record and have not been read again on this one
   * - R8
     - Equation (2) keeps the device numbers of Fig. 1, so SR2 read with the names of Fig. 2 is half, and a 10 to 90 % slew reads 18 % low.
     - wrong result
     - SR2 = I(M17)/Cm2 and SR3 = (2 I(M15) - I1,peak - I(M17))/CL; slew predicted with the bench's own 10 to 90 % rule.
     - ``tests/test_nmc.py``: 0.37 mA into 1.74 pF gives 213 V/us for SR2, and the 10 to 90 % figure of a step whose slewing ends before 90 % is checked against a hand calculation (151.7 V/us at 200 V/us and a 2 ns time constant). The sh bench prints slew_vus per edge with that rule (``benches/sh_measure.sp``, tested on ramps and exponentials in ``tests/test_sh_measure.py``, and around a linear stand-in for ota3 against the closed-form one-pole figure in ``tests/test_sh_bench.py``): 43.1 V/us on the positive edge at tt on the schematic. The settling model (``serac_miller/settling.py``) predicts the whole edge with the same rule, 35.3 V/us at tt, within 25 % of the bench in ``tests/test_settling_compare.py``, so ``project:sizing:prediction`` is closed; SR2 and SR3 alone gave 135 V/us
   * - R9
     - Gain, phase margin and current do not close together: intrinsic gain is 8 to 9 at ff_125, and the worst current corner is ss_125_1v32.
     - blocks sign-off
     - the sizing tool closes gain, PM and current jointly and reports the binding row.
     - in part: ``serac-miller size`` closes DC gain at its worst corner, phase margin at every corner and supply current at every corner from the gm/ID tables, marks the binding row in ``doc/ota3_sizing.rst`` (supply current, 2.35 mA at ss_125_1v32) and refuses an infeasible specification with the row and corner named (``tests/test_size.py``). The loop and op benches that judge the rows come with the next issue
   * - R10
     - The planned CI takes about 60 minutes on two cores.
     - CI time-out
     - committed gm/ID tables, noise at tt only, saved CMFB operating points, per-bench run limits.
     - gm/ID tables over 73 MB are built by ``make tables`` in 38 s under ``taskset -c 0,1`` and cached in ``build/tables``. The sh and op benches start from operating points that testbench servos set at t = 0, and each bench logs its ngspice time. ``.ci/run`` on a clean clone of a8da901 (the sh bench at the 21 corners and 40 samples, the start-up bench at four corners, the loop bench's 40 samples) took 2043 s under ``taskset -c 0,1``, within the 45 minutes; 1865 s of it were the spec rows of ``signoff run``, where the ngspice runs added up to 1644 s for the 21 cm loop runs, 1440 s for the 41 extracted stage-1 runs, 242 s for op, 233 s for sh (3.8 s a run), 81 s for loop and 62 s for the four start-up runs. An earlier clean run of the same work without the start-up bench took 2322 s on two cores while other simulations ran on the machine's other cores. With the settling model and its comparisons (8 sh runs, 3 stage-1 runs and 2 loop runs in pytest, the predictions in both runs of ``serac-miller size``) a clean clone of 882ef5f took 2649 s under ``taskset -c 0,1``, 51 s inside the 45 minutes: pytest took 149 s and the spec rows 2369 s, where the cm loop runs added up to 2117 s and the extracted stage-1 runs to 1897 s. Those two benches did not change in their analyses and ran about 29 % slower than in the a8da901 run, so the margin depends on the machine's speed on the day
   * - R11
     - In this kit's fs section the nfet_01v8_lvt is the slow device and the pfet_01v8_lvt the fast one.
     - wrong result if assumed
     - no device speed is inferred from a corner's name.
     - the stage-1 bench at all 21 corners; its vicm search uses node voltages only. The gm/ID tables are swept at each of the eleven device conditions by its process section, and the sizing reads the section of each corner (``tests/test_gmid.py`` re-simulates one point of each device's table as a plain device)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 28 20

   * - #
     - finding
     - severity
     - fix
     - test or run
   * - C1
     - CMFB 2 has only capacitors and transmission gates between the outputs and the M11/M12 gates. A rise of the output CM raises those gates, the stage-2 outputs fall, M13/M14 conduct less and the output CM rises further: two inversions, so positive feedback.
     - blocks sign-off
     - an inverting CM stage between the capacitor network and the M11/M12 gates, in the current and headroom budgets, and a binding row on cm_pm_deg.
     - ``ota3_cminv`` gives the inversion. ``benches/cmloop.sp`` breaks the CM loop at the stage-2 outputs, where the feed-forward through Cf and the stage-2 tail's CM current pass as well, and requires a loop phase near 0 deg at 1 Hz; it passes that check at the 21 corners with a margin of 65.5 deg at least (``doc/ota3.rst``, Common-mode loops). The break is not at the inverting stage's input as the plan says, because with only CMFB 2 open the rest of the OTA still holds the positive CM loop through Cm1 and the stage-2 tail
   * - C2
     - The AC loop bench runs from a DC operating point, where the bootstrapped Cm2 switches hold no boost charge and stay off, so pm_deg is judged without the selected units.
     - blocks the trim acceptance
     - the selected gates are driven from a pumped rail brought out as a test net, which AC benches set to the transient bench's value at the same corner.
     - held by reading the plan; not built yet, row ``pm_code_step`` pending
   * - C3
     - settle_ns compares the output with its own final value, so a clipped output that settles early passes while held_error_pct, a stretch row, shows a 1.4 % error.
     - false pass
     - held_error_pct is a binding project row at every corner, limited to 0.05 % (the static error of a 66 dB loop gain), and the calibration rejects codes that miss it.
     - ``held_error`` (sh.held_error_pct at most 0.05 %) stands at every corner, and ``held_error_mc`` over the 40 mismatch samples at tt. The sh bench prints it beside settle_ns from the same run; at tt the positive edge ends 13 % over its step against a rail while settle_ns reads the whole hold, and the held error misses by 8.4 % to 127 % at the 21 corners (pending). The calibration is not built
   * - C4
     - No bench powers the block up, so a bias that stays at zero current or a CMFB that never charges can pass every row.
     - false pass
     - a start-up bench that ramps vdd from 0 with empty capacitors and running clocks at every corner, with a binding row on supply current and both CM errors.
     - ``benches/startup.sp`` on the schematic, in CI at tt and the three corners where start-up is slowest, and once at all 21 corners (started = 1 at 19; 0 at fs_125_1v08 and fs_125_1v32 through the output CM error that the op bench also misses). Row ``startup`` pending while ota3 is not drawn

Third review
------------

The third review read the changes made after the second one. Its cases are held by reading the plan, because none of their parts is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 28 20

   * - #
     - finding
     - severity
     - fix
     - test or run
   * - D1
     - held_error as first defined cannot pass the Monte Carlo. The S/H resets its input nodes without storing the OTA's offset, so the held output carries (1 + Cp/Cs) times the offset, and at a feedback factor of 0.93 an OTA of exactly 66 dB holds with a 0.054 % error.
     - blocks sign-off
     - held_error_pct is the gain error from the two edges (half the difference of the positive and negative held outputs), which removes the offset. The 0.05 % limit stays, so the sizing needs about 68 dB of OTA gain.
     - in part: ``designs/ota3/spec.toml`` sets the sizing's gain target to 68 dB, and the sizing report's least predicted gain is 70.7 dB (fs_125_1v08). The sh bench prints both held outputs and held_error_pct from the two edges, at every corner and over 40 samples at tt; ``tests/test_sh_measure.py`` shows that an offset on both edges leaves the figure unchanged. The bench resets the OTA through its own loop shifted by vocm - vicm, so the offset is sampled onto Cs as well and the held output does not carry it. The held error misses at every corner and sample (pending), because nothing settles
   * - D2
     - The CMFB 2 loop crosses near gm_cm/Cm2, about 2.5 times the differential unity-gain frequency with a full-strength inverting stage, where stage 3's pole, the right-half-plane zero and the diode node leave about 48 deg (33 deg at the smallest Cm2 code).
     - blocks sign-off
     - the CM path is attenuated so that the loop crosses below the differential unity-gain frequency, the sizing tool models the CM loop, and cm_pm_deg is judged at codes 000 and 111.
     - in part: CMFB 2 carries a capacitive divider to vdd, and the sizing tool models the CM loop at every corner (net CM transconductance, crossing and the feed-forward over the stage-2 tail, ``doc/ota3_sizing.rst``; 22.1 MHz at tt against 24.7 MHz from the bench, ``tests/test_cm_model.py``). The bench reads 65.5 deg at least at the 21 corners, but the crossing (4.7 to 30.3 MHz) lies above the differential unity-gain frequency (9.3 to 19.8 MHz) at most corners, because the feed-forward through Cf, which must outweigh the tail at fs_125_1v08, adds to the loop elsewhere. The Cm2 codes wait for the bank
   * - D3
     - No fixed-ratio pump meets both the device rating and the switch drive: a bank switch at 0.75 V (ss_m40_1v08) needs about 1.68 V of gate, so a ratio of at least 1.56 at 1.08 V and at most 1.36 at 1.32 V.
     - blocks sign-off
     - vpump is regulated by a clamp referenced in the bias cell (about 1.74 V), with a row on its window at every corner.
     - not built yet: the Cm2 bank and its pump come with the trim (``project:trim:calibration``)
   * - D4
     - The start-up bench's length and budget disagree: empty CMFB capacitors lose only Cs/(Cs + Cc) of their error per period and the pump needs about 41 periods, so start-up takes 5 to 8 us, while a short run ends with a large CM error. started also ignored the pump and the device rating during the ramp.
     - CI time-out or false fail, false pass
     - the run's length is derived from these ratios at the worst corner and clocked at the shortest application phase; CI runs tt and the slowest corners, all 21 run outside CI with each release; started also requires vpump within 20 mV and no device past its rating.
     - in part: ``serac_miller.startup`` derives the run length per corner (23.7 us, slowest at sf_m40_1v08), checked against runs with the loops held; CI runs tt and the three slowest corners; started includes the device rating. The pump part waits for the Cm2 bank, and a run takes 24 to 37 s against the 20 s budget (row ``startup`` pending)
   * - D5
     - With the signal CM at vicm and the input nodes reset to vicm, the flip-around moves the OTA input CM to about 0.52 V in the hold at sf_m40_1v08, which starves the tail.
     - blocks sign-off at the cold corners
     - the S/H signal CM is vocm and the OTA's input nodes are reset to vicm, so the input stays at vicm in the hold; the sh bench prints it.
     - the sh bench's signal CM is vocm and the OTA's inputs rest at the OTA's own vicm in the reset, through the OTA's loop shifted by vocm - vicm rather than a switch to vicm, because with the OTA open in sampling its inner nodes saturated (ota3 design notes, Sample-and-hold testbench). The bench prints the input CM at the end of each hold: at sf_m40_1v08 0.395 V on the positive edge against vicm 0.322 V, and 0.917 V on the negative edge, which starts from the positive edge's unrecovered overshoot. Around the linear stand-in (``tests/test_sh_bench.py``) it lies within 4 mV of vicm. At the hot corners the input CM in the hold rises 0.13 to 0.53 V above vicm, because the output CM rises during the steps

Fourth review
-------------

The fourth review read the changes made after the first S/H probe of the whole OTA, which made settling the sizing objective. Its cases are held by reading the plan until the parts named in the last column exist.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 28 20

   * - #
     - finding
     - severity
     - fix
     - test or run
   * - E1
     - Moving the stage-1 output CM up to V_L fails at the cold 1.08 V corners, where the pfet pair of stage 2 caps it near 0.30 V while V_L lies near 0.6 V, and an nfet pair at V_L leaves almost nothing across its tail.
     - blocks sign-off
     - a cascode in each diode branch, its bias holding the M3a/M4a drains at the CMFB 1 reference, so that both mirror stacks see the same VDS with the stage-1 output CM inside the pfet window.
     - not built yet: this release's mirror has no cascodes. The op bench prints the margins of M9 and M17, and the stage1_bias bench the ratio on the bias cell (0.949 at sf_m40_1v08 on an earlier bias cell, ota3 design notes)
   * - E2
     - The linear model leaves out the nonlinear mirror's small-signal gain (1 + k)/(1 - k) and its lower V_L pole, so a point sized for 60 deg lands near 47 deg at k = 0.095.
     - wrong result
     - stage 1 modelled as gm1 (1 + k)/(1 - k) with the pole G (1 - k)/C_VL, k per corner from the tables; stage1_bandwidth reads the differential pole.
     - ``tests/test_stage1_compare.py``: the stage-1 bench's mirror gain (its differential transconductance over the input device's gm) and its -3 dB frequency against the model's (1 + k)/(1 - k) and differential pole at tt, ss_m40_1v08 and sf_m40_1v08, all within 10 % (gain within 0.7 %, pole 6 to 7 % low), and the square-law mirror at the paper's triode ratio of 2, which gives 1.58 against the 1.57 that the paper's GBW implies. The loop bench's unity-gain frequency and damping agree with the tool within 25 % at tt, ss_m40_1v08 and sf_m40_1v08 (``tests/test_prediction.py``: 11.30 against 10.82 MHz and 0.826 against 0.863 at ss_m40_1v08, 10.25 against 9.34 MHz and 0.820 against 0.913 at sf_m40_1v08), and the mirror pole fitted to the loop gain lies within 2 % of the tool's there
   * - E3
     - SR1 = I1,peak/Cm1 is credited although the stage-1 output CM falls by about (dV/2)(1 - I0/I1,peak) Cm1/(Cm1 + C1) during the slew, so the circuit slews near I0/Cm1 while the model passes.
     - false pass
     - the model computes the CM fall from the CMFB 1 divider and credits only what M5a/M6a can sink at the lowered CM; CMFB 1's high-frequency path is sized.
     - ``tests/test_settling.py``: with CMFB 1 frozen the model's integration gives (dV/2)(1 - I0/I1,peak) Cm1/(Cm1 + C1) within 1 % at three boosts, and at tt the real model falls 386 mV frozen against 281 mV with CMFB 1 acting. ``tests/test_settling_compare.py``: the model's CM fall against the sh bench's positive edge within 25 % at tt (281 against 230 mV), ss_m40_1v08, sf_m40_1v08 and sf_125_1v08. The output device's current is taken at the lowered drain in every time step. CMFB 1's divider is not yet sized
   * - E4
     - Settling and held error predicted at the quiescent point pass the 1.08 V corners, where the outputs at vocm +/- 0.5 V leave about 40 mV across the device nearest each rail, and the gain target worked out at a feedback factor of 0.93 is too low at 0.77.
     - false pass, wrong result
     - each edge linearised around its own held point, the gain target computed per corner from the model's feedback factor.
     - ``tests/test_settling.py``: the gain target is 70.8 dB at beta 0.77 and 69.2 dB at 0.93, and at tt an output device at 40 mV gives a held error of 0.118 %, above the 0.05 % limit, where 100 mV gives 0.027 %. ``tests/test_settling_compare.py`` compares the end-of-hold VDS of M13 to M16 with the sh bench at the four corners; 7 of 16 miss, listed in ``signoff/pending`` with their causes (the bench's edges overshoot to the rail or end unsettled)
   * - E5
     - The model is first compared on a sizing that settles nowhere, so only its slew part is exercised, and later only at tt, where the mirror gain is smallest and the headroom largest.
     - false pass
     - compare at tt, ss_m40_1v08, sf_m40_1v08 and the model's worst corner; on a sizing that does not settle, a small step checks the linear part at fixed times in the hold.
     - ``tests/test_settling_compare.py`` at tt, ss_m40_1v08, sf_m40_1v08 and the model's worst corner by the sizing record (sf_125_1v08), with both figures printed: slew, CM fall, held error and the output devices' VDS on a 1 V step, and the two-edge error at 5, 10, 15, 20 and 30 ns on a 50 mV step, which the sh bench prints. The linear part agrees within 25 % at every corner up to 20 ns, and misses at 30 ns at tt and ss_m40_1v08. ``tests/test_sh_linear_model.py`` runs the same linear model as an ngspice deck and agrees within 6e-5 of the step. The misses are listed in ``signoff/pending``
