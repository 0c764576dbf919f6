ota3 design notes
=================

ota3 is a fully differential three-stage nested-Miller OTA on SKY130 with lvt devices at 1.2 V. The signal path follows Fig. 2 of "A three-stage NMC operational amplifier with enhanced slew rate for switched-capacitor circuits". This release draws the input stage. Stages 2 and 3, the Miller capacitors, the bias cell and both CMFB loops exist as schematics and have no layout, so their rows are judged on the schematic. The trim (Cm2 bank and tail DAC) is not built, and its rows stand in ``signoff/pending``.

Input stage
-----------

The pMOS pair M1/M2 with its tail M0 drives the nonlinear current mirror of Section 3.1 of the paper. Each diode M3a/M4a sits over a triode device M3b/M4b whose gate is taken from the other side, and the output devices M5a/M6a sit over M5b/M6b with gates on their own side. With no input the triode devices only degenerate the mirror. A large input turns the favoured side's triode device on harder and the other side's off, so that the output current on the favoured side rises far above the tail current.

.. list-table:: Nets of ``ota3_stage1``
   :header-rows: 1

   * - net
     - meaning
   * - inp, inn
     - gates of M1 and M2
   * - vl, vr
     - drains of M1 and M2, the diode nodes V_L and V_R
   * - o1p, o1n
     - drains of M5a and M6a and of the loads M7 and M8
   * - vbp
     - gate of the tail M0
   * - vcmfb1
     - gates of the loads M7/M8, driven by CMFB 1
   * - vdd, vss
     - supply; vdd is also the body of every pMOS and vss of every nMOS

.. list-table:: Devices (``designs/ota3/sizing.json``, written by ``serac-miller size``; W is the total width)
   :header-rows: 1

   * - device
     - type
     - W (um)
     - L (um)
     - fingers
   * - M0
     - pfet_01v8_lvt
     - 225
     - 0.5
     - 50
   * - M1, M2
     - pfet_01v8_lvt
     - 126
     - 0.35
     - 28
   * - M3a to M6a
     - nfet_01v8_lvt
     - 24
     - 1.5
     - 12
   * - M3b to M6b
     - nfet_01v8_lvt
     - 54
     - 0.5
     - 12
   * - M7, M8
     - pfet_01v8_lvt
     - 126
     - 2.0
     - 28

The sizing report ``doc/ota3_sizing.rst`` traces each size to its gm/ID target and table length. The tail is biased by an 80 uA replica of M0. M0 has only a third of VDD - V_L, so it carries 45.7 uA (sf_m40_1v08) to 98.2 uA (fs_125_1v32), about 23 to 49 uA per side (stage-1 bench on the schematic, ``signoff sim signoff/ota3.toml stage1 --schematic`` at each of the 21 corners). The sizing tool models the tail the same way, as a copy of its diode replica at M0's own VSD.

Sizing the triode devices
~~~~~~~~~~~~~~~~~~~~~~~~~

The cross-coupled triode devices form a positive feedback loop. With M3a carrying the fixed current of M1, a change of V_L moves the drain of M4b by the ratio of its transconductance to its drain conductance. In triode this ratio is VDS/(VGS - VT - VDS), and V_R follows that drain because the current of M4a is fixed. The loop gain is therefore about

.. math:: k^2, \qquad k = \frac{V_{DS,b}}{V_{GS,b} - V_T - V_{DS,b}}

and the stage latches to one side when k reaches 1. A weak triode device raises VDS and lowers the overdrive of the triode gate at once, so the margin vanishes fastest at -40 C, where VT is highest. The first choice, M3b at 15/0.5 under M3a at 30/1, latched at the cold corners when the stage-1 testbench was run on the schematic at all 21 corners (quiescent ratios of 6.7 and 0.51 on the two sides at ss_m40_1v08).

k squared alone leaves out the output conductance of M1/M2 and the coupling of the two sides through the tail node, where M0 is a poor current source. ``serac_miller.stages.latch_gain`` solves the loop on five nodes (V_L, V_R, both triode drains and the tail) with the pair's output conductance and body effect and M0's output conductance, from the gm/ID tables at the tail current that M0 really carries. The triode devices sit at 10 to 20 mV, in the first bins of the tables, where gm/ID and gds/ID change by a factor of two across a bin; the lookups therefore take the current and its conductances per width as linear in VDS there.

``benches/latch.sp`` breaks the loop at the gate of M3b, biases the tail from its 80 uA replica of M0 and reports the whole loop gain. On the schematic netlists of the current record (M3b to M6b at 54/0.5 under M3a to M6a at 24/1.5) it measured 0.0321 at tt, between 0.0213 (ff_125_1v08) and 0.0509 (fs_m40_1v08), so the stage is far from latching at every corner. The tool's figure was 0.964 (fs_125_1v08) to 1.037 (sf_m40_1v32) times the measured gain at the 21 corners, 0.0322 at tt (both from one run of the bench through ``serac_miller.ngspice`` at each corner). ``tests/test_latch_compare.py`` holds the tool's figure at tt to within 10 % of the bench's. The sizing holds the latch gain under 0.2 at every corner, because the latch raises gm1 and lowers the mirror pole most at the cold corners, which set the phase margin.

The quiescent ratio is limited by the drain voltage of the output device. M3a has its drain at V_L (about 0.6 V) and M5a at the stage-1 output CM, which the stage-1 bench holds at vicm, 0.31 V at sf_m40_1v08. The current of M5a then falls by the output conductance of the stack over that difference, so a short M3a to M6a misses the ratio row at the cold 1.08 V corners. The boost needs the opposite: at the hot 1.08 V corners V_L can rise only to about the tail node, so the mirror needs a low V_L, which is a high W/L. The sizing holds both with an estimate of the boost (the output stack with both gates raised from V_L to the tail node at rest). The stage-1 bench on the schematic read 1.09 to 1.36 times that estimate at fs_125_1v08 for each of ten mirror sizes that were run on both, among them the record's (7.16 against 5.41 at the sizing's scaled tail current, 6.26 at the bench's 80 uA); ``tests/test_boost_compare.py`` holds the record's bench figure within 1 to 1.5 times the estimate. Of the sizes that hold both rows, it takes the one with the fastest mirror pole.

Layout
~~~~~~

.. list-table:: Cells
   :header-rows: 1

   * - cell
     - content
   * - ``ota3_pair``
     - M1/M2 as one shared-source row in ABBA order (four fingers per unit), M0 below as a second row, in an n+ ring that is the only tap of its n-well
   * - ``ota3_mirror``
     - M3a to M6a as contact islands in the order 3 5 4 6 6 4 5 3, M3b to M6b below them as a shared-source row in the same order, in a p+ ring
   * - ``ota3_load1``
     - M7/M8 as one shared-source row in ABBA order, in an n+ ring
   * - ``ota3_stage1``
     - the three blocks stacked, joined by met1 trunks at the left edge

Every row ends in a dummy gate whose terminals are all on the row's source net, so LVS drops it. Source and drain buses are 0.8 um of met2, because the triode devices sit at a few tens of mV and a bus resistance of a few tens of ohms moves the quiescent ratio by a percent. Gate buses are minimum width.

Stage-1 testbench
~~~~~~~~~~~~~~~~~

``benches/stage1.sp`` turns M7/M8 off (vcmfb1 at vdd) and holds both outputs at the stage-1 output CM with voltage sources, so the current in each source is the mirror output current and the current in the vdd source is the tail current. The tail is biased from a replica of M0 on its own supply. The bench picks vicm at each corner by iterating the operating point until the tail node sits at (2 VDD + V_L)/3, which splits the headroom between M0 and the pair, and holds the outputs at the same voltage, because stage 2 is a pMOS pair of the same kind as stage 1.

.. list-table:: Figures of the stage-1 testbench
   :header-rows: 1

   * - figure
     - definition
   * - boost
     - each side's output current at 0.3 V differential input in its favour over its quiescent current, once per side
   * - ratio
     - each side's quiescent output current over half the tail current, from a sweep upwards and one downwards (a latch shows as hysteresis)
   * - ratio_balanced
     - the same at the input that makes both output currents equal, which a closed loop would hold
   * - offset_mv
     - that input, in mV
   * - triode_m3b to triode_m6b
     - vdsat minus VDS of each triode device at rest, positive in triode, from bench replicas driven by copies of the node voltages
   * - itail_ua, io1p_ua, io1n_ua, vl, vr
     - the quiescent point
   * - gm_us
     - differential current delivered into the output sources over the differential input, at rest and 1 kHz
   * - bw_mhz, bw_hz
     - frequency at which that transconductance is 3 dB below its 1 kHz value, from a sweep of 1 kHz to 10 GHz at 50 points a decade (the run fails when it does not fall that far)
   * - gm_pair_us
     - gm of the input device M1 at rest, from a bench replica of M1 on copies of its terminal voltages
   * - mirror_gain
     - gm_us over gm_pair_us

The replica is there because the extracted netlist renumbers the devices inside the cell, so the device's own operating point cannot be read by name. A one-off run of the bench on the schematic that also printed the gm of M1 itself gave the same value to the printed digit at tt, ss_m40_1v08 and sf_m40_1v08 (490.5, 431.5 and 426.4 uS). Under mismatch it carries its own sample and not that of M1, so gm_pair_us and mirror_gain of a mismatch run are only approximate.

``tests/test_stage1_compare.py`` holds the sizing tool's stage-1 model to this bench on the schematic within 10 %. The figures below are the ones it printed:

.. list-table:: Stage-1 model against the stage-1 testbench (schematic)
   :header-rows: 1

   * - corner
     - mirror gain, model
     - mirror gain, bench
     - mirror pole, model
     - bw_mhz, bench
   * - tt
     - 1.348
     - 1.346
     - 63.2 MHz
     - 67.1 MHz
   * - ss_m40_1v08
     - 1.424
     - 1.423
     - 54.2 MHz
     - 57.5 MHz
   * - sf_m40_1v08
     - 1.331
     - 1.321
     - 56.7 MHz
     - 61.0 MHz

The bench arithmetic was checked by hand once against its own sweep table (extracted netlist of the earlier hand-written sizes, tt): io1p is 430.9 uA at vid = -0.3 V and 34.30 uA at rest, so boost is 12.56, and the tail is 69.09 uA, so ratio is 0.9927, as printed.

Results
~~~~~~~

From ``signoff run signoff/ota3.toml`` on the extracted netlists of this release, at all 21 corners:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - least
     - greatest
     - worst corner
   * - stage1_boost
     - at least 5
     - 6.66
     - 34.7
     - fs_125_1v08
   * - stage1_ratio
     - 0.95 to 1.05
     - 0.959
     - 1.022
     - sf_m40_1v08
   * - stage1_bandwidth
     - at least 57.7 MHz
     - 43.7 MHz
     - 62.3 MHz
     - ss_m40_1v08

stage1_bandwidth is missed and stands in ``signoff/pending``. The schematic gives 57 to 77 MHz at the same corners, so extraction lowers it by about a quarter. The mirror pole of a size that holds the boost and ratio rows lies near 60 to 100 MHz in the tool, and the sizing therefore plans a unity-gain frequency of only 19.2 MHz with Cm1 at 5.21 pF. The extracted figures above were taken against the earlier plan of 24.2 MHz; the stage-1 cells did not change with the new plan.

Over 20 mismatch samples at tt (the stretch rows, same run), the ratio at zero input spreads from 0.949 to 1.067, because the stage's own offset (9.2 mV at 3 sigma) meets the boosted transconductance. At the balanced input the ratio stays within 0.990 to 1.025. The offset is too large for the offset stretch row of the OTA (3 sigma within 5 mV), which the input pair and triode devices must be enlarged to meet.

Stage 1 on the bias cell
~~~~~~~~~~~~~~~~~~~~~~~~

``benches/stage1_bias.sp`` is the stage-1 testbench with the tail gate vbp, the input CM vicm and the output CM taken from ``ota3_bias``, instantiated in the bench on its own supply. The outputs are held at vref1, the CMFB 1 reference, because CMFB 1 holds them there in the OTA. The ideal elements left are testbench sources: the supplies, vcmfb1 at vdd, the differential input around vicm, the two output sources and the controlled sources that copy vicm, vref1 and the triode node voltages without loading them. Its measurement lines are those of ``benches/stage1.sp`` (``tests/test_bench.py`` holds them equal), and it also prints vicm, vref1, tail_node_error (the tail node against (2 VDD + V_L)/3) and bias_ua (the supply current of the bias cell).

No row reads this bench. signoff simulates ``ota3_stage1`` extracted and ``ota3_bias`` on its schematic, but a row whose bench holds a cell with no layout fails after extraction ("ota3_bias has no layout yet") and is judged only as its ``/schematic`` item, and the locked pending list has no rows for stage1_boost, stage1_ratio or the mismatch rows. It is run by hand with ``signoff sim signoff/ota3.toml stage1_bias``. Every DC point of the bench needs gmin stepping because of the bias cell's servos, so an extracted corner takes 8 to 15 minutes against about one for ``benches/stage1.sp``.

From ``signoff sim signoff/ota3.toml stage1_bias`` at the 21 corners (``ota3_stage1`` extracted, ``ota3_bias`` on its schematic), beside the sign-off bench on the same extracted netlist. These runs were made on the bias cell as it stood before this release's CM loop changes (vref1 has since moved about 30 mV lower at sf_m40_1v08 with the PTAT step) and on the then bandwidth limit of 57.7 MHz; they have not been repeated on this release's cell:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - stage1 bench
     - stage1_bias bench
   * - boost, least
     - at least 5
     - 6.66 (fs_125_1v08)
     - 5.53 (fs_125_1v08)
   * - ratio, least
     - at least 0.95
     - 0.959 (sf_m40_1v08)
     - 0.949 (sf_m40_1v08)
   * - ratio, greatest
     - at most 1.05
     - 1.022 (tt_125_1v32)
     - 1.012 (tt_125_1v32)
   * - bw_mhz, least
     - at least 57.7 MHz
     - 43.7 MHz (ss_m40_1v08)
     - 33.6 MHz (sf_m40_1v08)
   * - itail_ua
     -
     - 42.2 to 100.9 uA
     - 30.1 to 134.4 uA

The bias cell's vicm lies within 18 mV of the sign-off bench's own search at every corner, and its tail node sits 0.2 to 5.5 mV from (2 VDD + V_L)/3. The tail current follows the constant-gm bias, lower at -40 C and higher at 125 C than the 80 uA replica gives, so the bandwidth falls at the cold corners and rises at the hot ones. vref1 lies 51 to 114 mV below vicm, and the ratio row is missed at sf_m40_1v08 (0.9494, vref1 at 0.258 V) for that reason alone: the same extracted run with the outputs held at vicm in place of vref1 gave 0.961 there. On the schematic at sf_m40_1v08, raising the output CM by 10 mV raised the ratio by 0.002.

vref1 cannot simply be raised. At the 1.08 V corners it already lies above the stage-1 output CM that the sizing plans (by 38 mV at sf_m40_1v08), and the sizing tool's VDS - VDSsat of M17 at the cell's vref1 is only 4 mV at ss_m40_1v08, 11 mV at fs_m40_1v08 and 20 mV at sf_m40_1v08, and negative at the hot 1.08 V corners. None of the 248 mirror sizes that the sizing offers holds the ratio at the planned output CM at 0.95 or more together with the boost and latch limits, except three whose mirror pole falls to 24 to 31 MHz (46 MHz for the record's size). The sizing report lists the same miss as its stage-1 ratio OTA check at sf_m40_1v08. Holding the row at the OTA's own common modes needs a new split of the 1.08 V headroom between the stage-1 mirror, M9 and M17.

Stages 2 and 3
--------------

The stage-1 outputs drive the pMOS pair M9/M10 with its tail M17. M11/M12 load the pair and take their gates from CMFB 2. The stage-2 outputs drive the common-source devices M13/M14 against the pMOS loads M15/M16, whose gates sit on a fixed mirror. Each side of stage 3 inverts, and each stage-2 output drives the opposite output (o2p drives outn), so that outp - outn follows inp - inn. Cm1 is placed from each stage-1 output and Cm2 from each stage-2 output to the output of the other side, which closes both Miller loops around an inversion.

.. list-table:: Nets of ``ota3_stage2``, ``ota3_stage3`` and ``ota3_comp``
   :header-rows: 1

   * - net
     - meaning
   * - o1p, o1n
     - stage-1 outputs, gates of M9 and M10, top plates of Cm1
   * - o2p, o2n
     - stage-2 outputs (drains of M10 and M9), gates of M13 and M14, top plates of Cm2
   * - outp, outn
     - outputs (drains of M14 and M13), bottom plates of Cm1 and Cm2
   * - vbp2
     - gate of the stage-2 tail M17
   * - vcmfb2
     - gates of M11/M12, driven by CMFB 2
   * - vbp3
     - gates of the output loads M15/M16

The top plate of every Miller capacitor is on the high-impedance node, because the bottom plate carries the plate's parasitic to the substrate and the output can drive it. Each capacitor of the record is drawn once per side, or ``count`` times in parallel, with the same w and l. Its sides must lie between 1 um (capm.1 in the kit's KLayout and Magic rule decks) and 30 um (the largest side that the kit's Magic device generator offers for cap_mim_m3_1). The 30 um bound is tighter than the rule decks, of which only the older KLayout deck bounds a capm shape (capm.6, at 40 um across in both directions). The model file of cap_mim_m3_1 has no bins.

The sizes below are those of the sizing record, written by ``serac-miller size``; the report ``doc/ota3_sizing.rst`` gives their predicted figures at each corner, and the whole OTA's benches judge them (see below).

.. list-table:: Sizes of stages 2 and 3
   :header-rows: 1

   * - device
     - type
     - W (um)
     - L (um)
     - fingers
   * - M9, M10
     - pfet_01v8_lvt
     - 216
     - 0.5
     - 48
   * - M17
     - pfet_01v8_lvt
     - 1395
     - 0.5
     - 310
   * - M11, M12
     - nfet_01v8_lvt
     - 18
     - 1.0
     - 4
   * - M13, M14
     - nfet_01v8_lvt
     - 72
     - 0.25
     - 16
   * - M15, M16
     - pfet_01v8_lvt
     - 450
     - 0.75
     - 100
   * - Cm1
     - cap_mim_m3_1, four in parallel per side
     - 29.87
     - 29.87
     -
   * - Cm2
     - cap_mim_m3_1
     - 25.7
     - 25.7
     -

The record names the stage-2 tail current (``stage2_tail_ua``, 179.7 uA) and the stage-3 current (``stage3_ua``, 454 uA) beside the stage-1 tail. The plan at tt is a unity-gain frequency of 14.1 MHz with a damping of 0.70, Cm1 7.2 pF and Cm2 1.34 pF; the supply current binds (2.35 mA predicted at fs_125_1v32 against the tool's target of 2.4 mA). A Miller capacitor larger than one 30 um MIM device is split into ``count`` equal devices in parallel, which the netlist writer repeats as separate instances. ``serac_miller.sizing.dump`` writes the record in one canonical form, with a fixed key order, one device per line and every W and L rounded to 1 nm, so that a record written by the tool compares line by line with the one in the repository.

Open-loop study
~~~~~~~~~~~~~~~

``study/loop_ideal.py`` runs stages 1 to 3 with the Miller capacitors and CL = 2 pF per side in open loop, with ideal bias (each of M0, M17 and M15 mirrored from a diode replica at the tool's scaled current) and ideal CM servos that are open above DC and hold the stage-1 output CM at the tool's value and the output CM at vocm. It is a design study made before the bias cell and the CMFB loops existed, not a sign-off bench. On the record of a 6 deg sizing margin (Cm1 4.78 pF), at 20 corners (the tt run is numerically broken in this set-up, with magnitudes near 1e12 at scattered frequencies, and gives no figure) it read:

* DC gain within 0.7 dB of the tool, 71.3 dB at least (fs_125_1v08), except at fs_125_1v32, where the tool's stage-1 output CM of 0.986 V lies out of M7's reach, the servo drives the M7 gates to an unphysical voltage and the gain falls to 66.9 dB (tool 81.5 dB);
* unity-gain frequency within 2 % of the tool;
* phase margin 0.9 to 5.0 deg below the tool, 57.8 deg at least (fs_m40_1v32);
* 1.02 to 2.18 mA from vdd for stages 1 to 3 alone.

The phase margin that the tool reads high is why the sizing keeps a margin over the row (8 deg, see below). This study was made on an earlier record (stage 3 at 600 uA) and has not been rerun.

``ota3_mirror_open`` is a test view of ``ota3_mirror`` for ``benches/latch.sp``. It takes the gates of M3b and M4b out as ports (g3b, g4b) in place of their ties to V_R and V_L, so that the positive feedback loop of the triode devices can be opened. It is not a cell of the OTA.

Whole OTA at schematic level
----------------------------

The switched-capacitor network of CMFB 2 alone gives no inversion: a rise of the output CM raises the gates of M11/M12, the stage-2 outputs fall, M13/M14 conduct less and the output CM rises further. The inverting stage ``ota3_cminv`` sits between the network and the M11/M12 gates for that reason (second review, C1).

The top cell ``ota3`` joins the three stages, the Miller capacitors, the bias cell and both CMFB loops. The new cells are written by ``serac-miller netlist`` from the ``support`` table of the sizing record, which ``serac-miller size`` copies from the ``[support]`` table of ``designs/ota3/spec.toml``. Most of their sizes come from the studies under ``study/bias`` and ``study/cmfb`` and the CM loop work of this release. The sizing tool sizes the parts that follow the signal path: the M17 and M15 mirrors on the bias cell's own gate voltages, the replica that sets vc2 (BNC2 from M17 and M11, BC2 a copy of MI1), and the CMFB switches, which it widens by whole fingers until each one charges its capacitor within a time constant of the 43 ns clock phase at its own node voltage at every corner (second review, R4). None of the new cells is drawn, so signoff judges their rows on the schematic.

.. list-table:: Cells added to the OTA
   :header-rows: 1

   * - cell
     - content
   * - ``ota3_bias``
     - constant-gm core (nfet reference at 4.5/0.5, K = 4, res_high_po) with a start-up leg, unit mirrors, diode replicas that set vbp (M0), vbp2 (M17), vbp3 (M15/M16) and vc1 (M7 at its nominal current), and two replica servos: vicm holds a quarter-scale half of stage 1 with its tail node at (2 VDD + V_L)/3, and vref1 holds an M9 replica, fed by an M17 replica (1/103), at the stage-2 tail voltage d2. d2 lies a quarter of the way from vdd to an M13 gate replica, less a PTAT step (a unit current's fraction through the top resistor), which keeps M17 saturated at 125 C. The M17 replica's current, through a diode and a long mirror, feeds an MI1 replica whose drain a pfet holds near vgn, and its gate is vc2. vref1 leaves through 40 um of res_high_po onto 30 x 30 um of MIM to vss, and vc1 and vc2 carry 30 x 30 um each, against the switches' kicks
   * - ``ota3_cmfb1``
     - Cc (30 x 30 um per side) from each stage-1 output to cmfb1, the gates of M7/M8, and Cs (15 x 15 um) refreshed between vref1 and vc1 in phi1, each switch a transmission gate of 0.5 um length, so that cmfb1 leaks little at 125 C
   * - ``ota3_cmfb2``
     - Cc and Cs (9 x 9 um) on the outputs against vocm and vc2, Cd (30 x 30 um per side) from cmfb2 to vdd attenuating the CM path (D2), and Cf (two 24 x 24 um per side) from each stage-1 output to cmfb2, which feeds the stage-1 CM forward through the inverting stage (see below). The switches on cmfb2 are 1 um long for the same reason as those of CMFB 1
   * - ``ota3_cminv``
     - the inverting stage of CMFB 2 (C1): a pfet (16/1) on cmfb2 into the nfet diode vgn, which M11/M12 copy at 4 to 1
   * - ``ota3``
     - the top cell, with the ports inp, inn, outp, outn, vdd, vss, vocm, vicm, phi1, phi1b, phi2, phi2b, cmfb1 and cmfb2

.. list-table:: Benches of the whole OTA
   :header-rows: 1

   * - bench
     - set-up and figures
   * - ``benches/loop.sp``
     - unity feedback with each leg shifted by vocm - vicm, CL = 2 pF, clocks held in phi2, cmfb1 and cmfb2 set at DC by servos behind 1e20 H inductors; the two legs split by ideal transformers into a differential and a CM path, and the differential path alone broken by a Tian probe. gain_db, ugf_mhz and pm_deg from ``benches/loop_measure.sp``, offset_mv and psrr_db (see Stretch rows). The complex loop gain is also written to ``loop_gain.txt`` in the run folder
   * - ``benches/cmloop.sp``
     - ota3's subcells with the CM loop broken at the stage-2 outputs by a Tian probe in each leg, the n leg a copy of the p leg so that only the CM is driven, and the inputs following only the differential output so that their CM stays at vicm; cm_gain_db, cm_ugf_mhz and cm_pm_deg from the same measurement lines under other names. The bench sets gmin to 1e-14 S, because the default shunts on every junction of cmfb2, a node held only by capacitors, make a high-pass near 2 Hz that reads as a phase lead at 1 Hz (1e-15 S sends the operating point into gmin stepping that took 131 s at tt)
   * - ``benches/op.sp``
     - unity feedback with 100 ns clocks running for 1 us from an operating point that servos set at t = 0 and then release; VDS - VDSsat of M0, M1, M9 and M13 to M17 at rest, the M13 gate voltage and current, device_voltage_v over the whole run, cm1_error_mv and cm2_error_mv over the last period, and idd_ma only when both CM errors are under 100 mV
   * - ``benches/noise.sp``
     - the loop bench's set-up without the probe, with a reference source split between the two feedback legs; noise_nv, the input-referred noise density at 1 MHz, and signal_gain
   * - ``benches/sh.sp``
     - the flip-around S/H with Cs = 1 pF and CL = 2 pF per side, kit switches and 100 ns clocks (see Sample-and-hold testbench); settle_ns, slew_vus per edge, held_error_pct, the stage-1 CM excursion, M5a/M6a, the VDS of M13 to M16 and device_voltage_v
   * - ``benches/startup.sp``
     - the op bench's set-up and its transient as a reference, then vdd ramped from 0 in 1 us with every node at 0 V, the clocks' high level following vdd and no servo, for 23.7 us; started, idd_ma, cm1_error_mv and cm2_error_mv over the last period beside the reference's, and device_voltage_v over the start-up run (see Start-up)

The measurement lines are pasted into the loop benches by the netlist writer between marker lines. ``tests/test_loop_measure.py`` checks them on a linear three-stage network against the analytic loop gain, including loops whose phase passes -180 deg before the crossing, which must give a negative margin, and a loop of the wrong sign, which must fail. ``tests/test_loop_probe.py`` runs the loop bench's legs, probe and control block on a linear amplifier (``tests/cases/loop_probe_linear.sp``) whose output CM follows its differential input by 5 V/V in either sign, with a path from the input CM to the differential output, loaded inputs and outputs and an input offset. offset_mv, gain_db, ugf_mhz and pm_deg must agree with the closed-form loop gain. On the same network the earlier probe in one leg (``tests/cases/loop_probe_one_leg.sp``) must fail the sign check or read more than 10 dB low, and a reflected current of the wrong sign or an open CM path must be caught.

The device voltage lines of the op bench are written by the netlist writer too, from the hierarchy of ``ota3`` as the cells give it. They take every pair of distinct nodes that a device of any subcell sits across: the six pairs of drain, gate, source and body of each MOS device, the plates of each capacitor, and the ends and body of each resistor, 286 pairs in this release for the op bench under the bench's names for the nodes (``v(xdut.xs1.x1.tail)``). Node voltages are used rather than device parameters, because signoff renumbers the devices of extracted netlists. device_voltage_v is the largest of these voltages over every point of the transient run, whose first point is the operating point. A pair whose node the run does not hold prints an error line in place of the figure. The sh and start-up benches get the same lines. The sh bench's also count the bench's own devices, its x instances of kit devices and of its own subcircuits (420 pairs with the switches), while its ideal sources and capacitors carry no rating. After them the figure stays in the ngspice variable device_voltage_v for lines that judge it, and that variable is unset when the figure is not printed. ``tests/test_device_voltage.py`` checks the lines on a two-level case with known node voltages (``tests/cases/device_voltage.sp``): an inner node beyond every port, the largest pair in either sign, two pairs 10 mV apart in both orders, a peak inside the run and one at the operating point, and a node missing from the run, which must fail and leave the variable unset. Cells that cannot be read are refused with the line named.

Each sign-off bench ends with ``rusage totalcputime``, which prints ngspice's elapsed time since its start into the run's log (``Total elapsed time (seconds) = ...`` in ``run.log`` of each run folder under ``build/signoff/ota3/spec``). The line is not read as a figure, because its name has several words. signoff reports only the time of each check (``seconds`` in ``report.json`` and the check's summary line). A bench cannot print its time as a figure, because the vector functions of ngspice 45 have no clock, and a figure that differs from run to run would also hide from signoff a mismatch run whose samples all printed the same.

From the loop bench at the 21 corners on the schematic (batches of the sign-off bench run while designing, on the signal path of this release), with the CM nets held by the servos: DC gain 76.5 dB (fs_125_1v08) to 95.9 dB, unity-gain frequency 9.3 MHz (sf_m40_1v08) to 19.8 MHz (14.6 MHz at tt against 14.1 MHz planned), and phase margin 61.8 deg (ss_m40_1v32) to 67.7 deg, against 63.1 deg predicted by the tool at its worst corner. The earlier record (UGF 19.2 MHz) read 57.4 deg at its worst; the sizing now counts the CM networks' capacitors on the stage-1 outputs (4.6 pF per side, Cc1, Cs1 and both Cf) and on the outputs, and the bias cell's own currents.

In the sign-off run of this release (21 corners and 40 mismatch samples at tt) device_voltage_v equals the supply at every corner, 1.08 to 1.32 V against the 1.8 V row. No node leaves the rails over the run, so the largest voltage is the supply itself, across every device with terminals on both rails.

The stretch rows ``m13_gate_mc`` and ``m13_current_mc`` take the M13 gate voltage and current of the same bench at tt over 40 mismatch samples (first review, R5). Both are read at the operating point that the bench servos set at t = 0, not through the CMFB loops. In this release's sign-off run the gate voltage spread from 0.644 to 0.670 V (mean 0.654 V, sigma 4.7 mV) and the current from 378 to 569 uA (mean 452 uA, sigma 33 uA, 7.3 % of the mean), against 449 uA without mismatch.

The sizing's plan is checked against the loop bench at tt by ``tests/test_prediction.py``, which runs the bench on the schematic and fits the loop gain that it writes. The fitted model is equation (3) of the paper (Section 3.2) with gm1 divided by 1 + s/wm, the mirror pole that the tool's own model carries. Without that pole the fit would give the mirror's phase to the non-dominant pair, which in this design lies above it. The fit is made by least squares on the log magnitude and the phase, from 1 Hz to a decade above the measured unity-gain frequency, and it fails when its residual exceeds 0.01 or when a pole or zero runs to its bound. The damping is read from the fitted pair and the unity-gain frequency from the fitted model. On this release's record the test gave 14.6 MHz and a damping of 0.656 (pair at 142 MHz, mirror pole at 71.8 MHz, residual 0.0015) against the planned 14.1 MHz and 0.702, so both lie within the 25 % that it allows. The fitted zeros and pair absorb the higher poles of the bench, so they do not give the device ratios of equation (3).

Common-mode loops
~~~~~~~~~~~~~~~~~

Stage 2 inverts in common mode where it does not in differential mode: a rise of the stage-1 output CM lifts the tail node, M17 passes less current and both stage-2 outputs fall. With Cm1 from the outputs to the stage-1 outputs, the path outputs, Cm1, stage 2, stage 3 is then positive feedback in common mode. Above the few kHz where CMFB 1's capacitive path stops holding the stage-1 CM, Cm1 carries the output CM to the stage-1 outputs with a ratio k1 = Cm1 / (Cm1 + C1), and stage 3 integrates the stage-2 CM current on Cm2, so this loop is k1 gm2cm / (2 s Cm2), with gm2cm the tail's conductance seen through the pair. With M17 at 0.15 V of VSD (78 mV of margin) in the previous release it crossed near 40 MHz and latched the outputs at a rail within 100 ns in the op bench.

Three changes close the loops:

* the tail node d2 that the vref1 servo holds lies a PTAT step below its share of vdd - vo2, so M17 keeps 34 mV (fs_125_1v08) to 170 mV of margin where it had -31 mV to 123 mV;
* Cf feeds the stage-1 CM onto cmfb2, so that the inverting stage and M11/M12 answer a rise of the stage-1 CM with more current into the stage-2 outputs, outweighing the tail's loss; the tool's CM model (``doc/ota3_sizing.rst``) puts this feed-forward at 1.3 to 3.8 times the tail's CM current;
* vc2 comes from a replica of the inverting stage fed from an M17 replica, so that the SC network's end point, where out - cmfb2 equals vocm - vc2, lies within a few mV of the gate voltage that the loop needs. The earlier vc2, a pfet diode at a unit current, was 50 mV off at tt.

With the CM loop broken at the stage-2 outputs, the loop gain at mid band is (r gm11 (a_c + a_f k1) - k1 gm2cm / 2) / (s Cm2), where a_c and a_f divide the output and stage-1 CMs onto cmfb2 and r is the inverting stage's gain. The bench reads a crossing of 4.7 MHz (fs_125_1v08) to 30.3 MHz and a phase margin of 65.0 deg (sf_125_1v32, sign-off run) to 77.4 deg; the model reads 22.1 MHz at tt against 24.7 MHz (``tests/test_cm_model.py``). The crossing lies above the differential unity-gain frequency at most corners, against the aim of the third review's D2; the margin is what the row judges, and D2 names this.

In the op bench the CM errors over the last clock period are 5.0 to 23.2 mV for stage 1 (limit 25 mV) and 2.3 to 25.5 mV for the outputs (limit 20 mV), which miss at fs_125_1v08 (23.6 mV) and fs_125_1v32 (25.5 mV). There the replica of vc2 sits 15 mV from the loop's own gate voltage, because the long mirror that copies the M17 replica's current runs at a drain voltage that follows vdd, and the SC switches add a ripple of about +-6 mV. Supply current is printed at every corner, 0.80 to 2.35 mA (fs_125_1v32), within 1 % of the tool, with typical resistors and capacitors; with both low it fails the specification's 2.5 mA at fs_125_1v32 and ff_125_1v32.

Runs: the figures of this section come from batches of the sign-off benches (``benches/op.sp``, ``benches/cmloop.sp``, ``benches/loop.sp``) at the 21 corners on the cells of this release's CM design, made while designing; the sign-off run itself is recorded in ``signoff/pending`` and the closing notes.

Start-up
~~~~~~~~

The op bench starts from an operating point that its servos set, so only ``benches/startup.sp`` shows a bias cell or a CMFB loop that never leaves its empty state. The bench holds ota3 in the op bench's set-up (unity feedback with each leg shifted by vocm - vicm, CL = 2 pF per side) and makes two transients in one ngspice run. The first is the op bench's own (servo-set operating point at t = 0, then 1 us of clocks at 0.1 ns steps), and its supply current and CM errors are kept as the reference of the corner, so the mismatch of a sample is the same in both. The bench then sets the parameter ramp and resets. In the start-up run vdd rises linearly from 0 V to its corner value in 1 us, vocm follows as VDD/2, the high level of every clock follows vdd and the servos carry no current. The operating point at t = 0 is that of an unpowered circuit, so every node and every capacitor starts at 0 V. The clocks are the op bench's (100 ns period, 43 ns phases, 5 ns gaps), the shortest phase of the S/H. A supply usually comes up within about a microsecond, and 1 us is the slow end of that range, where a start-up leg must still inject current while vdd only just clears the thresholds.

.. list-table:: Figures of the start-up testbench
   :header-rows: 1

   * - figure
     - definition
   * - started
     - 1 when idd_ma lies within 10 % of idd_op_ma, cm1_error_mv is at most 25 mV, cm2_error_mv is at most 20 mV and device_voltage_v is at most 1.8 V, else 0. The plan's fourth condition (vpump within 20 mV of its sh-bench value) waits for the Cm2 bank and its pump
   * - idd_ma, cm1_error_mv, cm2_error_mv
     - supply current averaged over the last clock period of the start-up run, and each CM error as its largest distance over that period, as the op bench takes them
   * - idd_op_ma, cm1_error_op_mv, cm2_error_op_mv
     - the same figures of the reference transient, equal to the op bench's at the corner
   * - device_voltage_v
     - largest voltage across two terminals of any device over the whole start-up run, from the lines that the netlist writer derives for the op bench

started is not printed, and the row fails, when the reference keeps a CM error of 100 mV or more (the op bench then prints no supply current) or when the device voltage lines find a node missing. The start-up run takes steps of at most 1 ns and, through a dummy pulse source whose edges fall every 0.1 ns, at most 0.1 ns over its last ten periods. The CM errors are peaks at the clock edges: with 1 ns steps throughout, the output CM error at fs_125_1v32 read 18.3 mV, against 22.7 mV with 0.1 ns steps throughout and 22.7 mV with the last ten periods at 0.1 ns. ``tests/test_startup_bench.py`` runs the bench's own lines from the last period on to started on known waveforms: each limit just inside and just past, the supply current above and below its reference, a peak before the last period, and a missing reference or device voltage, which must leave started unprinted.

Run length
^^^^^^^^^^

The run lasts 23.7 us, one clock period past the time by which, at the slowest corner, the bias cell has started and both CMFB loops have removed their worst initial error down to the op-bench limit. ``serac_miller.startup`` computes that time and ``study/startup/run_length.py`` gathers its inputs at the 21 corners into ``study/startup/length_inputs.csv`` (``tests/test_startup.py`` holds the bench's length, ramp and clocks to them).

* The bias cell's start-up time is that of ``ota3_bias`` alone on the same ramp, until every output stays within 2 mV of its value at 40 us. vc2 is the last output at every corner, 2.36 us (fs_125_1v32) to 6.51 us (sf_m40_1v08), because the M17 replica's current of a few uA charges the gates of the long mirror that sets it.
* Each period a loop removes the fraction f = Cs / (Cs + Cnode) x Cref / (Cref + Cs) x (1 - exp(-43 ns / tau))^2 of its error. Cs is both sides' sampling capacitors (0.918 pF for CMFB 1, 0.335 pF for CMFB 2) and Cnode every other capacitance on the control node: Cc1 and the gates of M7/M8 on cmfb1 (3.64 pF and 1.41 to 2.50 pF), and Cc2, Cd2, Cf2 and the gate of MI1 on cmfb2 (8.64 pF and 0.06 to 0.09 pF). The MIM values come from the cells and the gate capacitances from the op bench's operating point. Cref is the capacitance between the two nodes that charge the sampling capacitors in phi1 (vref1 and vc1 in series, 0.91 pF, and vc2 alone, 1.82 pF, as vocm is a bench source), which are taken not to recover within the phase. tau is one sampling capacitor with its two transmission gates in series, at the settled node voltages, and counts once in each phase.
* The worst initial error is max(vref1, VDD - vref1) for the stage-1 CM and VDD/2 for the output CM, a CM net at a rail.
* A corner's time is the bias start-up time plus the larger number of periods that brings error (1 - f)^n within the limit.

CMFB 2 binds at every corner, with 104 to 170 periods against 44 to 61 for CMFB 1. f is 0.031 for CMFB 2 and 0.065 to 0.077 for CMFB 1 where the gates settle within the phase. At the cold 1.08 V corners the gates at mid-rail do not, and f falls to 0.019 to 0.025 (CMFB 2 at sf_m40_1v08, fs_m40_1v08 and ss_m40_1v08) and 0.050 (CMFB 1 at fs_m40_1v08). The slowest corners are sf_m40_1v08 (23.51 us), fs_m40_1v08 (21.30 us) and ss_m40_1v08 (19.20 us), against 14.65 us at tt, and CI runs the row at these corners and tt.

The fraction describes a loop that cannot move its CM net, as when the net sits at a rail. ``study/startup/refresh.sp`` holds the stage-1 outputs at vref1 and the outputs at vocm, starts each control node 30 mV off and lets the clocks run. Fitted over periods 5 to 59, the held run at the 21 corners removes 1.19 to 1.57 times the derived fraction on cmfb1 and 0.69 to 1.09 times on cmfb2, the lowest at the cold 1.08 V corners where the gates' settling enters (``study/startup/check_length.py``; ``tests/test_startup_compare.py`` holds both loops at tt within a factor of 1.6). Started 100 mV off, the held cmfb2 moved at 0.56 and 0.51 times the derived rate at tt_m40_1v08 and tt_125_1v08, most likely because the gate on cmfb2 conducts less 100 mV away from its settled voltage (its on-resistance was not measured there). Once a loop can move its CM net, the error falls much faster: the stage-1 CM error of the start-up bench falls by 0.13 to 0.25 of itself each period at 18 of the 19 corners that start (0.06 at sf_125_1v08), where Cs1 / (Cs1 + Cc1) is 0.20, and the output CM follows it through Cf2. In the same runs both CM errors and the supply current stay within their limits from 3.1 us (ff_125_1v08) to 7.2 us (ss_m40_1v08, sf_m40_1v08) on, 2.6 to 4.3 times earlier than the derived time of the corner, so the run's length holds every corner that starts with a wide margin.

Results
^^^^^^^

From one run of ``signoff sim signoff/ota3.toml startup --schematic`` with ``--corner`` naming all 21 corners, outside CI, on this release's cells and bench (two runs at a time on two cores; s is ngspice's elapsed time of each run):

.. list-table::
   :header-rows: 1

   * - corner
     - started
     - idd_ma
     - idd_op_ma
     - cm1_error_mv
     - cm2_error_mv
     - cm2_error_op_mv
     - device_voltage_v
     - s
   * - tt
     - 1
     - 1.3588
     - 1.3585
     - 10.2
     - 8.3
     - 8.2
     - 1.360
     - 17.1
   * - tt_m40_1v08
     - 1
     - 0.9100
     - 0.9106
     - 11.7
     - 8.2
     - 6.1
     - 1.344
     - 17.2
   * - tt_m40_1v32
     - 1
     - 1.0877
     - 1.0871
     - 15.2
     - 9.9
     - 10.4
     - 1.556
     - 17.3
   * - tt_125_1v08
     - 1
     - 1.7189
     - 1.7199
     - 5.5
     - 4.2
     - 2.9
     - 1.260
     - 19.9
   * - tt_125_1v32
     - 1
     - 1.9834
     - 1.9826
     - 8.7
     - 13.8
     - 14.6
     - 1.508
     - 20.2
   * - ss_m40_1v08
     - 1
     - 0.8588
     - 0.8608
     - 13.3
     - 9.0
     - 2.3
     - 1.275
     - 17.8
   * - ss_m40_1v32
     - 1
     - 1.0377
     - 1.0374
     - 17.0
     - 10.0
     - 10.0
     - 1.720
     - 17.8
   * - ss_125_1v08
     - 1
     - 1.6257
     - 1.6255
     - 6.8
     - 4.8
     - 4.3
     - 1.231
     - 18.6
   * - ss_125_1v32
     - 1
     - 1.9015
     - 1.8995
     - 8.4
     - 8.4
     - 11.2
     - 1.490
     - 19.6
   * - ff_m40_1v08
     - 1
     - 0.9637
     - 0.9642
     - 10.3
     - 7.7
     - 6.1
     - 1.212
     - 16.3
   * - ff_m40_1v32
     - 1
     - 1.1414
     - 1.1407
     - 13.0
     - 10.6
     - 11.6
     - 1.504
     - 18.6
   * - ff_125_1v08
     - 1
     - 1.8679
     - 1.8683
     - 5.1
     - 5.1
     - 4.6
     - 1.245
     - 20.9
   * - ff_125_1v32
     - 1
     - 2.1304
     - 2.1310
     - 9.4
     - 19.3
     - 18.5
     - 1.498
     - 20.4
   * - sf_m40_1v08
     - 1
     - 0.7987
     - 0.8014
     - 18.9
     - 8.9
     - 6.2
     - 1.310
     - 19.7
   * - sf_m40_1v32
     - 1
     - 0.9623
     - 0.9619
     - 22.6
     - 10.1
     - 10.3
     - 1.799
     - 19.3
   * - sf_125_1v08
     - 1
     - 1.5924
     - 1.5921
     - 10.9
     - 5.0
     - 4.7
     - 1.132
     - 18.6
   * - sf_125_1v32
     - 1
     - 1.8125
     - 1.8100
     - 11.6
     - 6.0
     - 9.8
     - 1.383
     - 18.3
   * - fs_m40_1v08
     - 1
     - 1.0221
     - 1.0250
     - 7.9
     - 10.8
     - 4.6
     - 1.292
     - 18.0
   * - fs_m40_1v32
     - 1
     - 1.2245
     - 1.2240
     - 10.3
     - 15.3
     - 16.1
     - 1.578
     - 17.8
   * - fs_125_1v08
     - 0
     - 1.9955
     - 1.9945
     - 21.4
     - 23.9
     - 23.6
     - 1.239
     - 22.3
   * - fs_125_1v32
     - 0
     - 2.3499
     - 2.3467
     - 19.5
     - 22.7
     - 25.5
     - 1.468
     - 20.2

fs_125_1v08 and fs_125_1v32 give started = 0, and only through the output CM error, which the op bench misses at the same corners (row ``cm2_error``). The block does start there: the supply current ends within 0.15 % of the reference, the stage-1 CM error within its limit and no CM net at a rail. At every other corner the supply current ends within 0.4 % of the op bench's. The CM errors differ from the op bench's by up to 6.8 mV, because 1 us of clocks from the servo-set point does not settle the CMFB capacitors: at ss_m40_1v08 the output CM error is 2.3 mV in the op bench and 9.0 mV at the end of the start-up run, and at fs_125_1v32 25.5 mV against 22.7 mV. The reference transient alone, run for 10 us at ss_m40_1v08 (a copy of the deck), ended at 13.25 mV, 9.04 mV and 0.8588 mA, the start-up run's own figures, so both runs end in the same state.

device_voltage_v lies between 1.13 V (sf_125_1v08) and 1.799 V (sf_m40_1v32), above the supply at every corner. At tt the largest, 1.36 V, is the floating plate of a CMFB 2 sampling capacitor, pushed above vdd while the outputs sit at vss. At sf_m40_1v32 the bench's own feedback legs drive inp and inn to about -0.48 V during the ramp, so the input pair's gates see 1.799 V to their well, 1 mV under the rating. ss_m40_1v32 reads 1.72 V (pair not traced).

A run takes 24.8 to 37.2 s at the 21 corners run eight at a time on the machine's eight cores (``signoff sim`` on 4ba4f4e) and 27.9 s at tt run alone, over the 20 s of the plan's budget at every corner. The four corners of CI took 23.5 to 26.2 s in the CI run of 4ba4f4e. The run is not shortened below the derived length.

Sample-and-hold testbench
-------------------------

``benches/sh.sp`` places ota3 in the flip-around S/H of the plan. Each side has Cs = 1 pF from its bottom plate to the opposite OTA input (the p side feeds back from outp to inn) and CL = 2 pF on its output, both ideal capacitors of the testbench. The CMFB networks and the output devices load the outputs as they stand in the cells. The clocks are ideal, with a period of 100 ns. The signal is sampled in phi1 and held in phi2, which are also the phases of the CMFB networks, so the CMFB 2 capacitors sit on the outputs during the hold.

.. list-table:: Phases of one period
   :header-rows: 1

   * - phase
     - high
     - switches closed
   * - phi1e
     - 1 to 43 ns
     - reset: each OTA input joined to the opposite output shifted down by vocm - vicm
   * - phi1
     - 1 to 45 ns
     - input switches: each bottom plate on its input
   * - phi2
     - 50 to 94 ns
     - flip-around switches: each bottom plate on its output

phi1e opens the reset 2 ns before the input switches open (bottom-plate sampling). The signal CM is vocm. The input steps through 0, +step, 0 and -step differential, one value a period, and changes in the middle of each hold. The first period only brings the loop to rest from the operating point. The positive edge is the hold from 150 ns and the negative edge the hold from 350 ns, and each follows a zero sample, so both edges start from the reset with the same history. The parameter ``step`` (1 V by default) sets the step, so the same testbench runs a small step that does not slew (``signoff sim signoff/ota3.toml sh --at step=0.05``). The run starts from an operating point set by testbench servos at t = 0, as in the op bench: the CMFB nets and the floating bottom plates are held there and released for the whole run. The solver runs at reltol = 1e-4, because the settling band is 0.5 mV of a 1 V step.

The OTA is reset in phi1 by closing its own loop: each output drives the opposite input through an ideal level shift of vocm - vicm and a transmission gate, as the loop and op benches close it. The inputs then rest at vicm, taken from the OTA's own vicm port, and every inner node returns to its quiescent point before the hold, as in the S/H of the paper (Section 4), whose OTA is reset in phi1. The input CM in the hold is therefore vicm (third review, D5). The OTA's offset is sampled onto Cs as well, so the held output does not carry it. A first version of the testbench instead switched the inputs to vicm and each output to vocm, with the OTA open in between. The OTA then drove its output stage against the output switches (a 40 um nfet at about 20 Ohm), the outputs stayed up to 0.5 V apart at the end of sampling at tt, and each hold began with saturated inner nodes. That version was run at tt and ss_m40_1v08 only and is not committed.

.. list-table:: Switches (sized by an estimate until the bootstrapped switch is sized from the settling budget)
   :header-rows: 1

   * - switch
     - kind
     - size
   * - input, one a side
     - bootstrapped nfet, gate at the input plus about 0.9 VDD
     - 5/0.15, bootstrap capacitor 10 x 10 um MIM
   * - flip-around, one a side
     - bootstrapped nfet, tracking the output
     - 10/0.15, bootstrap capacitor 14 x 14 um MIM
   * - reset, one a side
     - transmission gate at vicm
     - nfet 20/0.15, pfet 40/0.35

With Cs, the input switch has a time constant of 0.29 to 0.33 ns and the flip-around switch 0.14 to 0.15 ns at ss_m40_1v08 over inputs of 0.04 to 1.04 V (0.25 to 0.27 ns and 0.13 ns at tt), from a step into Cs once the gate is up (the deck of ``tests/test_sh_bench.py``, which holds each within a tenth of the 43 ns phase to 0.05 %, 0.57 ns). Each bootstrapped switch has eleven transistors beside its main device. The main device and the device that carries the input to the bootstrap capacitor share an isolated p-well. The well follows the input while the switch is on and sits at vss while it is off, so the gate, which rises to the input plus the boost, sees no more than the boost across the oxide to the well, and no well junction is forward biased when the far terminal lies below the input. A first version with the well tied to the input did just that: the bottom plates leaked through the forward-biased junctions and the switches lost a third of their boost. The gate's pull-down has a cascode whose node is held at vdd while the switch is on. Its pull-down is weak beside the capacitor's, so that the gate falls with the capacitor's top plate before the cascode node falls.

.. list-table:: Figures of the sh bench (positive edge first where a figure is printed per edge)
   :header-rows: 1

   * - figure
     - definition
   * - settle_ns
     - the larger of the two edges' settling times: from the hold start until the differential output stays within 0.05 % of the sampled input of its value at the end of the hold (194 ns and 394 ns), on a 0.1 ns grid; settle_pos_ns and settle_neg_ns give each edge
   * - slew_vus
     - printed once per edge: 0.8 times the swing over the time from 10 % to 90 % of the way from the output at the hold start to the sampled input. An edge that never reaches 90 % within the hold prints ``slew_vus = failed``, so the run's slew has no value and the row fails there (the bench's ``may_fail``)
   * - held_error_pct
     - the gain error of the S/H from the two edges, abs(1 - (vhold_pos_v - vhold_neg_v) / (sampled positive - sampled negative input)) x 100, which drops the offset (third review, D1)
   * - error_5ns_pct to error_30ns_pct
     - the same two-edge gain error, signed, with the differential output taken 5, 10, 15, 20 and 30 ns after each hold start (linear interpolation between points), so an output past the sampled input reads negative. A time past the end of either hold prints an error line in place of the figure
   * - vhold_pos_v, vhold_neg_v
     - the differential output at the end of each hold
   * - reset_pos_mv, reset_neg_mv
     - the differential output at the start of each hold
   * - vx_pos_v, vx_neg_v, vicm_v
     - the input CM at the end of each hold, and vicm at t = 0
   * - cm1_excursion_pos_mv, cm1_excursion_neg_mv
     - the largest distance of the stage-1 output CM from vref1 during each hold
   * - m5a_rest_ua, m5a_peak_ua, m5a_margin_mv
     - drain current of M5a at the start of the positive hold and its peak in that hold, and its least VDS - VDSsat there; M5a carries the boost on the positive edge
   * - m6a_rest_ua, m6a_peak_ua, m6a_margin_mv
     - the same for M6a on the negative edge
   * - m13_vds_pos_v to m16_vds_neg_v
     - VDS of M13 to M16 at the end of each hold (M15 and M16 as vdd less the output)
   * - device_voltage_v
     - the largest voltage across two terminals of any device of the testbench, the switches included, over the whole run, from the netlist writer's device voltage block

settle_ns compares the output with its own value at the end of the hold, so an output that settles to a clipped value passes it. The project row ``held_error`` (0.05 %, at every corner, and ``held_error_mc`` over the 40 mismatch samples) catches that output, and the calibration, when it is built, must reject any code that misses it (second review, C3).

The measurement lines are ``benches/sh_measure.sp``, pasted into the bench by the netlist writer. ``tests/test_sh_measure.py`` runs them on waveforms given as functions of time (``tests/cases/sh_waveform.sp``) against figures worked out from the same functions in Python: exponential edges of unequal time constants in both orders, a late step of 0.51 mV and of 0.49 mV against the 0.5 mV band, ramps of 150 and 90 V/us in both orders, an edge that stops at 89.5 % and one at 90.5 % of its step, held outputs with an offset on both edges, a gain above one, a 50 mV step, one-pole edges read at fixed times that mostly fall between the points of a 0.3 ns grid, unequal edges in both orders, an output that overshoots by 1 % and returns, a hold of 29.9 ns and one of 30 ns for the 30 ns figure, CM dips and current peaks in each hold beside larger ones in the sampling phase, a run that ends inside the second hold, inputs of the wrong sign and a missing vector, which must fail. ``tests/test_sh_bench.py`` runs the bench itself, switches included, around a linear stand-in for ota3 (``tests/cases/sh_linear_ota.spice``, one transconductance of 1 mA/V a side into 500 kOhm with an ideal output CM loop and 0.4 pF on each input). Against the closed-form one-pole S/H in the test (feedback factor Cs/(Cs + Cin), loop gain 1000 times that, load CL + Cs Cin/(Cs + Cin)) it read a held error of 0.138 % against 0.140 %, a slew of 226.7 V/us on each edge against 227.6 V/us, a settling time of 13.0 ns against 12.2 ns and an input CM within 4 mV of vicm.

Results
~~~~~~~

From ``signoff sim signoff/ota3.toml sh --schematic`` at the 21 corners and 40 mismatch samples at tt, on the cells of this release (one thread per run, 4.3 to 5.7 s a run):

.. list-table::
   :header-rows: 1

   * - corner
     - slew V/us, + / -
     - held error %
     - stage-1 CM excursion mV, + / -
     - input CM in the hold V, + / -
     - vicm V
   * - tt
     - 43.1 / failed
     - 81.0
     - 229 / 279
     - 0.706 / 1.067
     - 0.662
   * - tt_m40_1v08
     - 12.2 / failed
     - 80.2
     - 206 / 206
     - 0.599 / 0.967
     - 0.475
   * - tt_m40_1v32
     - 33.8 / 37.7
     - 8.37
     - 246 / 275
     - 0.669 / 0.726
     - 0.627
   * - tt_125_1v08
     - 35.4 / failed
     - 61.6
     - 166 / 233
     - 1.070 / 1.210
     - 0.740
   * - tt_125_1v32
     - 60.2 / 62.1
     - 61.3
     - 234 / 243
     - 1.373 / 1.419
     - 0.892
   * - ss_m40_1v08
     - failed / failed
     - 86.6
     - 174 / 177
     - 0.515 / 0.885
     - 0.383
   * - ss_m40_1v32
     - 33.1 / failed
     - 12.4
     - 210 / 248
     - 0.595 / 0.969
     - 0.534
   * - ss_125_1v08
     - 31.9 / failed
     - 14.2
     - 181 / 119
     - 0.715 / 0.951
     - 0.649
   * - ss_125_1v32
     - 56.5 / failed
     - 39.3
     - 197 / 303
     - 1.009 / 1.363
     - 0.799
   * - ff_m40_1v08
     - 29.4 / failed
     - 43.3
     - 214 / 226
     - 0.615 / 0.996
     - 0.568
   * - ff_m40_1v32
     - 34.6 / 32.6
     - 29.2
     - 282 / 301
     - 0.740 / 0.954
     - 0.721
   * - ff_125_1v08
     - failed / failed
     - 85.5
     - 130 / 148
     - 1.149 / 1.129
     - 0.831
   * - ff_125_1v32
     - 64.6 / 66.7
     - 127
     - 247 / 238
     - 1.414 / 1.451
     - 0.984
   * - sf_m40_1v08
     - failed / failed
     - 86.9
     - 120 / 138
     - 0.395 / 0.917
     - 0.322
   * - sf_m40_1v32
     - 32.0 / failed
     - 18.6
     - 173 / 219
     - 0.525 / 1.004
     - 0.473
   * - sf_125_1v08
     - 31.8 / failed
     - 11.0
     - 162 / 169
     - 0.629 / 0.891
     - 0.585
   * - sf_125_1v32
     - 54.2 / failed
     - 62.7
     - 184 / 241
     - 0.860 / 1.367
     - 0.738
   * - fs_m40_1v08
     - 28.9 / failed
     - 51.7
     - 240 / 258
     - 0.685 / 1.054
     - 0.634
   * - fs_m40_1v32
     - 33.9 / 40.7
     - 21.5
     - 318 / 318
     - 0.818 / 0.703
     - 0.786
   * - fs_125_1v08
     - failed / failed
     - 85.1
     - 149 / 149
     - 1.050 / 1.029
     - 0.898
   * - fs_125_1v32
     - failed / failed
     - 112
     - 200 / 221
     - 1.420 / 1.345
     - 1.051

settle_ns is 43.9 to 44 ns, the whole hold, at every corner: no edge settles. Over the 40 mismatch samples at tt settle_ns is 43.8 to 44 ns (mean plus 3 sigma 44.1 ns), the positive edge slews at 37.0 to 51.2 V/us, the negative edge reaches 90 % in 2 samples, and the held error lies between 1.8 % and 82 %. device_voltage_v is 1.28 to 2.10 V (fs_m40_1v32) and passes 1.8 V at 8 of the 10 1.32 V corners. There the OTA inputs reach 1.94 to 2.10 V, across the reset switches to vss, when a hold starts from an output that has not recovered. The switches themselves reach 1.83 V (the flip-around switch's gate or well to its bottom plate at tt_m40_1v32), and 1.75 V is the largest pair at tt.

The figures show the S/H as it fails:

* the stage-1 output CM falls 120 to 318 mV below vref1 during each step, as the third review's E3 predicts. At tt the boost reaches 196 uA in M5a (30 uA at rest) while M5a keeps 125 mV of saturation margin, yet the positive edge slews at only 43.1 V/us, against the tool's 135 V/us from stages 2 and 3 alone;
* the positive edge overshoots to a rail (1.131 V at the end of the hold at tt, outp 15 mV above vdd) and has not come back when the hold ends, so the following zero sample starts from an overshoot that the reset does not remove within 45 ns. The negative edge then starts 0.54 V from its reset value at tt and runs the wrong way;
* at the tt, ff and fs corners at 125 C, where vicm already lies at 0.74 to 1.05 V, the input CM in the hold rises 0.13 to 0.53 V above it as the output CM rises, and the input pair leaves its window. The held error there is 61 % to 127 %.

A 50 mV step at tt (``--at step=0.05``, same cells) does not slew and settles linearly in 35.8 ns, with a held error of 0.046 %. So the linear part of the response misses the 25 ns row as well.

With ``tests/faults/m3b_short.patch`` applied (the drain of M3b tied to its source, so the V_L side loses its class AB action) the bench at tt read 42.6 V/us on the positive edge against 43.1 V/us without the fault, and the M5a peak fell from 196 uA to 45 uA. The slew does not rest on the boost in this release, so the fault cannot fail the slew row yet, and its ``[[fault]]`` entry waits for the row to be met (``project:fault:m3b_short``).

Settling model
--------------

The sizing tool predicts the S/H's slew, settling and held error with ``serac_miller/settling.py``, from the operating point of each corner that ``plan.evaluate`` finds on the gm/ID tables. Nothing in it is simulated. ``serac-miller size`` prints the three figures at their worst corners, the sizing record keeps them under ``plan``, and the sizing report lists them per corner (ota3 sizing report, Settling in the S/H). The objective of the sizing does not use them yet.

The S/H is the sh bench's, per side: Cs 1 pF, CL 2 pF, a 1 V differential step from reset and a 44 ns hold.

.. list-table::
   :header-rows: 1
   :widths: 24 60

   * - quantity
     - taken from
   * - feedback factor
     - beta = Cs / (Cs + Cin + Cp), with Cin the input device's gate capacitance at its bias and Cp the drain capacitance of the bench's reset switch (nfet 20/0.15 and pfet 40/0.35 um, off), both from the tables; 0.84 to 0.90 over the corners
   * - load in the hold
     - CL, the CMFB 2 capacitors, the output devices' drains and (1 - beta) Cs
   * - held point
     - each output at vocm +/- 0.5 V: M15 on its gate at rest at the new VSD, M13 at that current and VDS, M9 and M11 at the gate voltage that M13 needs. A side that the devices cannot hold is taken at the nearest output they reach, and the shortfall adds to the held error
   * - linear part
     - the closed-loop response of the NMC model, -beta A / (1 - beta A), with A the mean of the two sides' gains at the held point (equation (3) with both zeros, the node capacitances and the mirror pole, whose gain holds (1 + k)/(1 - k))
   * - steered part
     - a time loop in 0.1 ns steps: the input devices share the tail at the input beta (final - vod), the two diode nodes charge on their own capacitance, the output devices sink what their gates and lowered drains allow, the loads M7 and M8 follow the CMFB 1 divider (Cc1 and Cs1 against their gates), and the output moves at the least of the stage-1 rate, I17/Cm2 and (2 I15 - I1 - I17)/CL until the linear response of the rest would move faster
   * - figures
     - slew_vus with the bench's 10 to 90 % rule on the modelled edge, settle_ns to 0.05 % of the step around the model's final value, held_error_pct at the end of the hold, the stage-1 CM fall, the gain at the held point and the gain that held_error needs (the limit less the 0.0125 % charge-injection share, so 70.8 dB at beta 0.77)

The two edges of this symmetric model hold the same pair of half circuits, so they give the same figures.

Against the sh bench
~~~~~~~~~~~~~~~~~~~~

``tests/test_settling_compare.py`` runs the sh bench on the schematic at tt, ss_m40_1v08, sf_m40_1v08 and the model's worst corner (sf_125_1v08, where the model finds no settling within 400 ns), with a 1 V and a 50 mV step, eight runs in all. Each figure must agree within 25 %. The figures of one run of that test follow (bench figures of the positive edge).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - figure, model / bench
     - tt
     - ss_m40_1v08
     - sf_m40_1v08
     - sf_125_1v08
   * - slew_vus
     - 35.3 / 43.2
     - 25.1 / none
     - 22.3 / none
     - 17.7 / 31.8
   * - stage-1 CM fall (mV)
     - 281 / 230
     - 189 / 174
     - 143 / 120
     - 187 / 162
   * - held_error_pct
     - 0.23 / 81.0
     - 4.2 / 86.6
     - 12.3 / 86.9
     - 20.3 / 11.0
   * - error at 5 ns, 50 mV step (%)
     - 91.8 / 97.2
     - 98.0 / 96.6
     - 98.5 / 100.6
     - 92.2 / 98.1
   * - error at 10 ns (%)
     - 57.2 / 61.2
     - 75.3 / 80.3
     - 78.1 / 85.1
     - 58.0 / 65.5
   * - error at 20 ns (%)
     - 13.5 / 11.2
     - 25.7 / 24.9
     - 31.6 / 33.2
     - 15.8 / 17.6
   * - error at 30 ns (%)
     - 1.94 / 0.95
     - 3.63 / 1.46
     - 8.46 / 6.82
     - 3.48 / 3.92
   * - M13 VDS at the end (mV)
     - 99 / 84
     - 61 / 186
     - 102 / 233
     - 142 / 98

The linear part holds within 25 % up to 20 ns at all four corners. At 30 ns the model's error is about twice the bench's at tt and ss_m40_1v08, and the cause has not been found. The CM fall holds at all four corners and the slew at tt.

The node voltages of the bench at tt, written out in a run of the same deck, show what limits the positive edge and why the misses arise:

* the rising output is driven by M16 alone. The stage-2 output on that side falls to the rail (o2n 0.067 V at 170 ns), so M14 is off, and M16's current charges CL, Cm1 and Cm2 together. With Cm1 at 7.2 pF this allows about 41 V/us on that output. The falling output follows at half that rate, and the output CM rises by 53 mV. The stage-1 outputs part by about 200 mV in the process, and their differential capacitance (C1, Cc1, Cs1 and Cf2 besides Cm1) takes a share of the boosted current. The model's 35.3 V/us at tt therefore agrees with the bench's 43.2 V/us without modelling this path, and the agreement should not be read as a check of the stage-1 rate;
* after a positive edge the boosted diode node (V_R) stays near 1.07 V while V_L sits near 0.45 V, which keeps the V_R side's triode device M4b almost off, so V_R discharges slowly. At tt the stage keeps driving past the target, the output overshoots to the rail, and the output rings through the following resets. The negative edges then start away from reset (0.54 V at tt), and at sf_m40_1v08 the summing nodes are thrown to 0.79 and 1.30 V at the start of the hold, above the input pair's CM window, so the pair carries almost no current and the stage cannot leave its latched state. At ss_m40_1v08 the reset before the positive edge already rang, so that edge starts 0.30 V from reset.

The model takes each edge from rest and leaves out both effects, so the held errors, the output devices' VDS at the end of the hold and the slews at the three colder corners miss. Every miss is listed in ``signoff/pending`` with both figures.

``tests/test_sh_linear_model.py`` runs the linear part once more as ngspice decks (``tests/cases/sh_linear_model.sp`` and its two-sided variant) and agrees with the Python response within 6e-5 of the step at the plan's tt point, an overshooting point and two unequal sides. The unit cases of ``tests/test_settling.py`` cover the gain targets, the CM fall with CMFB 1 frozen and an output device near triode.

Stretch rows
------------

The specification's offset, input noise and PSRR rows are stretch rows, so they are printed and gate nothing. They stand in the locked limits file with their figures (loop.offset_mv, noise.noise_nv and loop.psrr_db). The project adds the noise bench and one row of its own, ``psrr_mc``, which reads the PSRR over the mismatch samples of the offset row and shares their runs.

.. list-table:: Stretch rows of the OTA
   :header-rows: 1

   * - row
     - figure
     - limit
     - corners
   * - offset
     - loop.offset_mv, mean plus and minus 3 sigma
     - within 5 mV
     - 40 mismatch samples at tt
   * - input_noise
     - noise.noise_nv
     - none
     - tt
   * - psrr
     - loop.psrr_db
     - none
     - the 21 corners
   * - psrr_mc
     - loop.psrr_db, least of the samples
     - none
     - 40 mismatch samples at tt

Definitions
~~~~~~~~~~~

offset_mv is the differential output at DC in unity feedback. The closed-loop gain is 1, so it equals the input offset.

psrr_db is the supply rejection referred to the input, on the differential output. The loop bench puts a unit AC source on vdd at 1 kHz and reads the differential output in unity feedback. Where the loop gain is large, as it is at 1 kHz, that output is the supply gain referred to the input, so psrr_db is -20 log10 of its magnitude. The CM loops are taken as in use. A clocked CMFB refreshes its capacitors every 100 ns period and so holds both CMs at their references far above 1 kHz, which the AC bench, with its clocks held in phi2, cannot show. For this one analysis the bench therefore closes its servos (their inductors go from 1e20 H to 1 mH), which leaves the operating point as it was, because an inductor is a short at DC. The gain and phase margin sweeps before it keep the servos open above 1 Hz. The supply's effect on the output CM is not part of the figure.

With the servos left open, as the earlier definition had them, the output CM followed 0.64 of the supply at 1 kHz at tt (3.9 dB on outp alone). With them closed its supply gain is -98.7 dB. The CMFB capacitors alone therefore do not hold the output CM against the supply in the AC bench.

Without mismatch the two halves are exactly alike and the differential output carries only the solver's residue, so the psrr row reads 249 to 270 dB at the 21 corners (the loop run named under Figures). The figure means something only where mismatch or an extracted layout makes the halves differ, which is why ``psrr_mc`` exists.

noise_nv is the input-referred noise density at 1 MHz, the spot frequency of the specification's row, in nV/rtHz. ``benches/noise.sp`` keeps the loop bench's set-up (unity feedback with each leg shifted by vocm - vicm, CL = 2 pF per side, clocks held in phi2, the same servos on cmfb1 and cmfb2) and drops the probe. A reference source ``vsignal`` enters half in each leg through noiseless controlled sources, and ngspice refers the differential output noise to it. The bench fails when the analysis is not at 1 MHz, when the reference source reaches the differential output at a gain outside 0.5 to 2 (a source outside the loop or a broken loop), or when the noise is not a positive number.

``tests/test_noise_bench.py`` and ``tests/test_loop_psrr.py`` run the bench lines on linear networks in ``tests/cases`` against hand figures: one resistor's thermal noise through the reference source, and a differential supply coupling in both orders through a node that the servo inductor holds once it is closed.

Figures
~~~~~~~

input_noise comes from ``signoff sim signoff/ota3.toml noise --schematic`` on the cells merged from the CMFB change that feeds the stage-1 CM forward into CMFB 2. The loop rows come from ``signoff sim signoff/ota3.toml loop --schematic --samples 40`` on the same cells with the two-path probe described below (21 corners, and 40 mismatch samples at tt). The top cell is not drawn.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - where
     - status
   * - input_noise
     - 13.81 nV/rtHz
     - tt
     - measured
   * - psrr
     - 249 to 270 dB (solver residue, see above)
     - least at tt_m40_1v08
     - measured
   * - offset
     - mean -0.39 mV, sigma 2.30 mV, so -7.31 to 6.52 mV at 3 sigma; the samples lie between -5.29 and 3.29 mV
     - 40 samples at tt
     - missed, gates nothing
   * - psrr_mc
     - 66.6 dB least (sample 5), 74.7 dB median, 104.4 dB greatest
     - 40 samples at tt
     - measured

Every one of the 40 samples passes the loop measure's sign check, with gain_db 91.8 to 93.3 dB, ugf_mhz 13.1 to 16.5 MHz and pm_deg 65.1 to 66.8 deg. signoff's table puts 80.2 dB (sample 1) in the worst column of psrr_mc, a row without a limit; the least of the samples is 66.6 dB.

Loop probe under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

The earlier loop bench placed the Tian probe in the p leg and copied its voltage and current into the n leg with two controlled sources, and read drive, back and through on the p leg. In ``signoff sim signoff/ota3.toml loop --schematic --samples 40`` with that probe, 16 of the 40 samples failed the sign check (15 of them 165 to 180 deg away from 0 at 1 Hz, sample 35 at 35 deg), so the offset and psrr_mc rows got no value, and the others read 72.7 to 98.9 dB at 1 Hz against 92.9 dB without mismatch.

The CM nets are held at DC in every sample (``study/loop_transfers.py`` on the run folders). The servos settle at 0.595 to 0.627 V (cmfb1) and 0.496 to 0.552 V (cmfb2), far inside their clamps, and the stage-1 and output CMs lie within 20 uV of vref1 and vocm. In the AC sweep the servos are open, and the output CM is held only through the CMFB 2 capacitors. ``study/loop_transfers.py`` takes the OTA's transfers from its inputs to its outputs at 1 Hz from two closed-loop AC runs of each sample's run deck, with a source in one leg and then in the other. They give a differential gain Ad of 91.8 to 93.3 dB in every sample and a CM gain Ac of 0.64 to 0.96 in magnitude at about 170 deg, but the output CM follows the differential input by Acd = 0.02 to 14.5 V/V (below 1e-12 without mismatch), because mismatch turns part of the OTA's internal differential swing into CM. outp carries that CM, so a probe in one leg reads (Ad + 2k)/(1 - 2k) with k = Acd/(1 - Ac) in place of Ad. Where 2k exceeds 1 the reading changes sign, and it turns back where Acd rolls off with the dominant pole, which looks like a right-half-plane pole at a few hundred hertz. On the run folders of the earlier bench this expression gives the reading of each of the 40 runs at 1 Hz within 0.01 dB (and the phase of each failing run within 0.1 deg), and 2k exceeds 1 in exactly the 15 samples near 180 deg.

The bench therefore splits the two legs with ideal transformers (controlled sources) into a differential path, from fbp - fbn to inn - inp, and a CM path, from the mean of fbp and fbn to the mean of the inputs, each reflecting its current back into fbp and fbn. The probe breaks the differential path alone, so that it reads the differential voltages and current while the CM path stays closed. The DC point is unity feedback, as before. Without mismatch the reading is unchanged: at the 21 corners gain_db did not move, and ugf_mhz and pm_deg moved by at most 0.001 in the last printed digit (tt_m40_1v08), against the same command run on the earlier bench. Under mismatch gain_db lies within 0.02 dB of the study's Ad in each sample.

The cm loop bench also reads its probe in one leg. A copy of it with the same split, with the CM path broken and the differential path closed, read the 40 samples of ``signoff sim signoff/ota3.toml cmloop --corner tt --schematic --samples 40`` within 0.004 dB, 0.08 MHz and 0.11 deg of the bench, so the bench was left as it is. The noise bench has no probe and reads the differential output only.

The offset spread is close to that of stage 1 alone (9.2 mV at 3 sigma over 20 samples, above), so the input pair and the triode devices dominate it.

Noise against a hand estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The estimate takes the thermal drain noise (gamma = 2/3) of the devices that carry each side's signal current in stage 1, the pair device, the mirror diode and output and the load, refers it to the input through the pair's gm with a mirror gain of 1, and adds both sides. The gm values are those of the noise bench's operating point at tt.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - gm of M1 (M2 alike), at 33.1 uA
     - 0.510 mA/V
   * - gm of M3a, M5a and M7
     - 0.445, 0.443 and 0.352 mA/V
   * - pair alone, sqrt(2 x 4kT gamma / gm1)
     - 6.6 nV/rtHz
   * - with mirror and load, sqrt(2 x 4kT gamma (gm1 + gm3a + gm5a + gm7)) / gm1
     - 12.2 nV/rtHz
   * - noise bench
     - 13.81 nV/rtHz, 1.13 times the estimate

The ngspice noise summary of the same run lists the mirror diodes M3a/M4a first (5.65 nV/rtHz each at the output), then M1/M2 (4.91, of which 2.35 is flicker noise), M5a/M6a (4.27), M7/M8 (3.28) and the triode devices (2.53 and 1.90). The cross-coupled triode devices raise the diodes' share above the plain mirror of the estimate, and the flicker noise and the triode devices are missing from it, so the estimate stands below the bench. ``tests/test_noise_compare.py`` runs the bench at tt and holds it within 1 to 1.5 times the estimate.

Parts not yet built
-------------------

These rules come from the second review of the plan and bind the parts when they are drawn.

Cm2 bank in AC testbenches
  A DC operating point holds no boost charge, so a bootstrapped switch is off in every AC analysis. The gates of the selected Cm2 units are driven continuously from a pumped rail that is brought out as a test net. AC testbenches set it to the voltage that the transient testbench measures at the same corner. The project row ``pm_code_step`` requires pm_deg to move with every Cm2 code step at tt and ss_m40_1v08.

Start-up
  ``benches/startup.sp`` (see Start-up above) judges the bias cell and both CMFB loops. Its started figure leaves out the pumped rail, which must lie within 20 mV of its sh-bench value at the end of the run once the Cm2 bank and its pump exist.

