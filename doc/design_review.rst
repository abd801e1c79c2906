..
   ----------------------------------------------------------------------------
   design_review.rst  Findings against the plan and what holds them
   ----------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

Each finding against the plan and the specification has one row below. The
failing case is the one that showed the fault. Severity is high where a
binding row, LVS or CI would fail or read falsely, and medium where a stretch
row, a proof, a planted fault or a budget would. The last column names the
test or run that holds the fix today, or the row of ``signoff/pending`` for
the part that will bring it while that part is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - M2 copies M1 at a drain about 0.5 V higher. With lambda of 0.05 to
       0.1 /V the two tails differ by 2.5 to 5 %, and the IF sees
       (4/pi) dI abs(Z_load) at 1 GHz, so lo_if_db reads about -32 to
       -26 dB at typ against a limit of -35 dB. The kit's sweep
       (``sizing/gmid.tab``) gives nfet_g5v0d10v5 at L = 0.5 um a gds/Id of
       0.30 /V at VDS = 1 V, so an uncascoded M2 would leave the tails about
       27 % apart.
     - high
     - M2 is cascoded by M2c, equal to M3 and biased from the same VB3,
       through a resistor equal to r. M2's drain then sits at M1's drain
       voltage, as the M3 side has r from X to M3's source. The series r of
       the M1 branch sits in M1's source, and M2 has an equal source
       resistor, so the mirror's Vth mismatch is divided by
       1 + (gm + gmb) r. Sizing predicts the systematic and the 2 sigma
       mismatch share of the tail imbalance and the lo_if_db it gives, and
       prints the same figures for the plan's uncascoded M2 and for a mirror
       without source resistors. The prediction is compared with the
       feedthru bench within 6 dB.
     - Tests ``sizing_design`` and the sizing run named in the report
       *Micromixer sizing*, section 4. On the schematic M2 carries M1's
       current to the fourth digit at the three corners, and over 300
       mismatch samples the tails differ by 17.33 uA at mean plus 2 sigma
       against 17.25 uA predicted (report *Micromixer schematic*,
       sections 2 and 5, ``make compare``). The feedthru bench holds
       lo_if_ft_db and lo_if_ft_mc_db on the schematic (see SR3).
   * - R2
     - Resistor and MIM arrays outside the deep n-well extract with their
       bodies on a floating substrate node, so the extracted cell has a port
       that the schematic lacks and LVS fails on every build.
     - high
     - ``cesmo::guard_ring`` with dnw = 1 closes the deep n-well with an
       n-well ring and draws an outer p-tap ring to VSS around it. With
       dnw = 0 it draws the plain p-tap ring that every part outside the
       deep n-well sits in. The ring check reads the layers and holds that
       every part is ringed.
     - LVS of ring_min, ring_test, ring_large, ring_ptap_test and the three
       pair_cc cells in the sign-off run of commit 62ca95f, whose extracted
       netlists have exactly the ports of their schematics (datasheet
       *Cesmo layout primitives*, section 14.2). The ring check
       (``make rings``) on every test cell, with its cases, and the fault
       guard_ring_deleted, caught in the sign-off run of commit a0d4905,
       where the resistor, MIM and route cells, each in a ring to VSS, were
       clean in LVS (datasheet, section 11).
   * - R3
     - The 30-sample IIP2 row reran the two-level ip3 bench, 66 transients of
       120 ns or more. With the feedthrough samples, corners and faults, CI
       took an estimated 57 to 124 min on 2 cores against 60 min.
     - high
     - IIP2 comes from a one-level ip2 bench. The two ip3 levels run at the
       three corners only. Budgets are set by count from one timed transient
       on the first extracted layout.
     - Not built yet: ``brief:bench:ip2``, ``brief:bench:ip3``.
   * - R4
     - A fault built with ``make`` ran sign-off again inside each copy, and 25
       to 35 pF in 50 fF MIM units is 500 to 700 units, which takes 5 to
       8 min of R+C extraction per copy.
     - medium
     - Fault copies use the build-only targets (``make views``,
       ``make layout``). DC-block and bypass capacitors are a few MIM units
       of 20 to 30 um a side.
     - mim_large, twelve 30 um units in the large-unit form, clean in drc,
       lvs and pex in the sign-off run of commit a0d4905 (datasheet *Cesmo
       layout primitives*, section 8). The fault entries use ``make
       prims`` as their build. Not built yet: ``brief:layout:micromixer``.
   * - R5
     - The datasheet ran inside CI. Three values on five axes is 243 runs a
       parameter, 15 to 50 min for three parameters.
     - medium
     - ``make datasheet`` runs outside CI, one condition at a time about typ
       (at most 20 runs a parameter). CI runs only a one-parameter smoke on
       the schematic at typ.
     - Not built yet: ``brief:view:datasheet``.
   * - R6
     - The S11 bench drove LOP high and LON low, but the on-chip coupling
       MIMs block DC. All four switches sat at I/2, which is not the state
       the row names, and .noise in that state gives no differential gain.
     - high
     - The quad's gate nets lo_gp and lo_gn are named in the schematic and
       labelled in the top cell. The bench forces them with DC sources
       (``xdut.lo_gp``) so that the on pair stays in saturation. ngspice
       holds a top-level source on a subcircuit's net at the forced voltage
       (probe run before the first issue).
     - The sparam bench on the schematic of commit 1766cf4 forces
       ``xdut.lo_gp`` and ``xdut.lo_gn`` to VLO + 0.3 V and VLO - 0.3 V and
       checks the state in its first lines: the on pair's Vgs 1.31 V against
       the off pair's 0.71 V at typ, with the on switch's Vds 0.74 V, read 1
       at all three corners and five crossings (report *Micromixer
       schematic*, section 3). Not built yet: ``brief:bench:noise``, and the
       layout's label of the gate nets with ``brief:layout:micromixer``.
   * - R7
     - With parasitics = "c", equal devices at equal voltages carry equal
       currents, so the pair rows read 0 % even with a 10 ohm strap on one
       side (about 9 % real error).
     - high
     - The pair, mirror, quad, resistor and route test cells are extracted
       with parasitics = "rc". Where Magic cannot extract resistance on a
       cell without MOS, the row stays pending with a 'tool:' reason and a
       capacitance-only figure is never reported as met.
     - pair_cc cells: parasitics = "rc" in ``signoff/primitives.toml``. A
       scratch copy with a longer source path on the A fingers moved
       pair_cc_mismatch_pct from 0.0079 % to 0.271 % at typ, with I(A) the
       lower (report *First cells through sign-off*, section 2). The
       pair_id, mirror and quad cells are extracted with "rc" too, and
       their rows read 0.12 to 0.23 %, 0.52 to 0.70 % and 0.003 to
       0.005 % in the sign-off run of commit a1d8c6f (datasheet *Cesmo
       layout primitives*, section 14.3), so wiring shows in them. The
       resistor and route cells were extracted with "rc" in the run of
       commit a0d4905, and Magic's resistance extraction served both (122
       and 35 wire resistors in their netlists); their rows read 0.06 to
       0.09 % and 0.40 to 0.44 %.
   * - R8
     - cg_half_width patched in the sizing source lets the replica and VB3
       follow, so Zin stays at 53 to 59 ohm and S11 at -22 to -29 dB, and the
       consistency check moves with the patch. Neither entry catches it.
     - medium
     - The patch halves the CG width where the parameter file is written,
       after the replica and the predictions (a drawn-width error). The
       plan's estimate put Zin near 70 ohm. cg_half_width_match holds the
       simulated Re(Zin) at typ within 20 % of the 50 ohm target.
     - The entry cg_half_width_match in the run of commit 1766cf4: under the
       patch the schematic read Re(Zin) 52.95 ohm (+5.9 %), so it is not
       caught and stands in ``signoff/pending`` with that figure (finding
       C8). Not built yet: ``brief:fault:cg_half_width`` with the layout.
   * - R9
     - With IIP3 near +2 to +7 dBm, IM3 at -30 dBm is 64 to 74 dBc down,
       near the error of default reltol and linearize on a 1 GHz switching
       waveform. The slope reads 1.5 to 2.5 and the binding row fails
       falsely.
     - high
     - reltol and the maximum step are set so that halving both moves IM3 by
       under 0.3 dB on the switching bench at typ and ff. Tone levels keep
       IM3 at least 20 dB above that floor. iip3_dbm is printed only when
       the slope is 3 +/- 0.3 dB/dB. The floor that was found is the
       start-up's leakage into the IM3 bins (about -107 dBV after 20 ns),
       not the step or reltol, so the levels are -20 and -15 dBm a tone,
       where IM3 sits 30 dB above it.
     - The halving test at typ and ff moved IM3 by 0.010 dB or less. The
       slope window is held by ``linearity_ip3_slope_*`` (2, 2.65, 2.75,
       3.25 and 3.35 dB/dB), the reading by ``linearity_ip3_poly`` (4.964
       against 5.000 dBm). The schematic reads slopes of 2.99 to 3.17 and
       iip3_dbm of 5.38 dBm or more (report *Linearity*, sections 2 to 4).
   * - R10
     - Type I S11 is zero at 1.0 GHz by design. scikit-rf gives 0 or 1e-16
       (-inf or -320 dB) and ngspice a larger residue, so a 0.1 dB / 1 degree
       comparison fails or gives NaN on a correct model.
     - medium
     - The balun proof compares complex S-parameters, abs(dS) <= 1e-3, and
       compares phase only where abs(S) >= 0.1.
     - ``make balun`` (75 pytest cases: scikit-rf against table 3.1 of the
       thesis chapter, the ngspice model against scikit-rf within 2.19e-7),
       tests ``sizing_lo_thevenin_*`` and ``sizing_lo_swing_hand``, and
       ``make compare``, whose lo bench read 0.4015 V at the gates at typ
       against 0.4198 V predicted (-4.4 %, limit 10 %). The quad is
       re-sized to 9 fingers and the VLO tap to 0.647 (report *LO drive*,
       sections 2 to 4).
   * - R11
     - One 10 ns window gives one exponential sample of the noise, where
       +/-0.5 dB needs about 70 windows. A fully-on switch reads negative
       thermal noise in the kit.
     - medium
     - The record is set by count: 64 windows of 10 ns after 20 ns, with
       noise samples every 50 ps, saving only the IF nets, the supply
       current and the gates. Its spread is 4.34 / sqrt(64) = 0.54 dB, and
       the report gives it beside the figures. .noise runs with every
       switch that is on above vdsat: the bench prints the least margin,
       sat_margin_mv, and no noise figure where it is not above zero.
     - Cases ``noise_white_64`` (+0.25 dB), ``noise_white_640``,
       ``noise_white_spread`` (eight seeds, rms 0.62 dB) and
       ``noise_bench_rmix_triode``; the noise bench at three corners
       (report *Noise*, section 4).
   * - R12
     - A P1dB sweep in 1 dB steps from -30 dBm past compression at ff takes
       20 to 25 transients a corner.
     - medium
     - Secant search on the gain drop from the -30 dBm reference, at most
       6 points.
     - ``tb_p1db.sch`` searches by secant steps and then false position,
       and took 5 or 6 points at the three corners. ``linearity_p1db_poly``
       reads -4.624 dBm against -4.636 dBm by hand (report *Linearity*,
       sections 1, 2 and 4).
   * - R13
     - ``make netlists`` used only the kit's xschemrc and CACE netlists with
       its own, so tcleval attributes stayed unresolved.
     - high
     - ``make netlists`` passes ``--tcl 'source build/params/micromixer.tcl'``
       and the CACE xschemrc sources the same file. A test shows two
       parameter files differing in one width give netlists differing in
       exactly that device.
     - ``make netlists`` runs xschem in batch with the kit's xschemrc, an
       empty HOME, and ``--tcl`` holding ``source
       build/params/micromixer.tcl`` (and ``set top_is_subckt 1``, so the
       netlist is a .subckt). The test ``netlist_one_width`` netlists the
       schematic with two parameter files that differ in w_cg and finds
       exactly the line of M3 changed. Not built yet: the CACE xschemrc with
       ``brief:view:datasheet``.
   * - R14
     - A summary script computed the worst figure and the verdict of each
       row, a second judge beside sign-off.
     - medium
     - Verdicts and worst figures are read from sign-off's report.json.
       ``datasheet/stats.tcl`` adds only Monte Carlo statistics and checks
       that its worst sample equals sign-off's figure. The planted fault
       mc_best_not_worst must fail that agreement on a committed case.
     - Not built yet: ``brief:view:datasheet``,
       ``brief:fault:mc_best_not_worst``.
   * - R15
     - The replica bias scales with Rb and VDD, about 0.64x at ss to 1.4x at
       ff of typ, so 8 mA at ff holds only if typ stays under about 5.9 mA.
     - high
     - Sizing solves the replica, the RF stage and the quad at each of the
       three corners from the kit tables and the resistor values at that
       corner, and stops with an error when ff is past 8 mA less a 15 %
       margin (6.8 mA).
     - Tests ``sizing_idd_inside`` (2.18 mA tail, 6.74 mA at ff) and
       ``sizing_idd_past`` (2.20 mA, 6.81 mA, refused), and the sizing run
       named in the report *Micromixer sizing*, section 4. ``make compare``
       on the schematic of commit 1766cf4 read Idd 4.33, 2.94 and 6.29 mA
       with the quad static, 1.5 to 2.0 % over the predictions, and at
       most 6.29 mA over the five crossings (report *Micromixer
       schematic*, section 3). Not built yet: the idd_ma row at the three
       corners with ``brief:bench:conv``.
   * - C1
     - The LO common mode from a divider across VDD scales with the supply,
       while the stack below the quad (M1, two r drops, M3) does not. In a
       run of the sizing, with the RF stage and loads as designed, a VDD
       divider needs a ratio from 0.867 to 1.0, and at a gain target of
       13 dB (16 dB with its margin) no ratio holds the quad and M3 in
       saturation at all three corners.
     - medium
     - VLO is taken from a tap of Rb, which is split into Rb_top (VDD to
       VLO) and Rb_bot (VLO to VB3). VLO then follows VB3 over the corners,
       and the divider costs no current of its own. Sizing chooses the tap
       in the middle of the window that the three corners leave.
     - Tests ``sizing_gain_inside`` (12.9 dB holds since the LO swing
       comes from the balun model) and ``sizing_gain_past`` (13 dB is
       refused with a headroom message), and the sizing run named in the
       report *Micromixer sizing*, section 5. The schematic draws the tap
       (Rb_top and Rb_bot, VLO at 2.98 V at typ in the lo bench of the
       report *LO drive*, section 3).
   * - C2
     - ngspice drops ``m=`` on a kit sky130_fd_pr__res_xhigh_po_5p73
       instance when the circuit sets its current. In a scratch deck, one
       instance of l = 2.26 um with m=16 fed by 3 mA read 2.347 V, the drop
       of a single unit, while a voltage source across the same instance
       read one sixteenth of a unit. A scratch DC operating point of the
       micromixer written with ``m=`` on its resistors drew 0.55 mA from
       VDD, against 4.28 mA with every unit a separate instance.
     - high
     - Every resistor unit is a separate instance in every netlist the
       project writes. The parameter file gives each resistor's unit
       geometry and its counts of parallel (``NAME_n``) and series
       (``NAME_s``) units.
     - The scratch decks (not committed, ngspice 45, 2026-12-23). The
       schematic draws each unit as an instance vector, and
       ``xschem/counts.tcl`` holds the vectors to the parameter file's
       counts in ``make netlists`` (report *Micromixer schematic*,
       section 1).
   * - C3
     - In a row pair of the quad, a slot of the lower row and the slot above
       it share a column. With the buses between the rows in the order TA,
       OP, ON, TB, the lower row's TB stripes rose to the top bus while the
       upper row's TA stripes fell to the bottom one in the same column, and
       likewise for the outputs: LVS of all three quad cells found TA
       shorted to TB and OP to ON.
     - high
     - Between the rows each net of the quad has two buses, in the order
       TA, TB, ON, OP, ON, OP, TA, TB, so the bus of every lower slot lies
       below the bus of the slot above it. The order also gives each output
       and each tail the same stripe length over a column pair.
     - LVS of quad_min, quad_test and quad_large in the sign-off run of
       commit a1d8c6f (datasheet *Cesmo layout primitives*, section 6.2).
   * - C4
     - A reading of the extracted pair_cc_test (commit e972ae4) found the
       halves' wiring unequal by construction: drain A had two buses and
       drain B one shared bus, and the GB bus lay outermost beside the
       ring. The new capacitance bench read C(DA) 96.5 fF against C(DB)
       90.4 fF on that layout, 6.5 % apart against a 2 % limit.
     - high
     - The buses between a row pair are S, DA, DB, DA, DB, S and the gate
       buses GA, GB on both sides, so each net of A has the mirror of a
       net of B's stripes, with the same metals and vias. The right-hand
       straps are in the reverse order of the left-hand ones.
     - Rows pair_cc_cap_imbalance_pct (0.16 to 0.17 %),
       pair_id_cap_imbalance_pct (0.17 to 0.18 %) and
       quad_cap_imbalance_pct (0.36 to 0.47 %) in the sign-off run of
       commit ebbe333 (report *RF symmetry of the matched primitives*,
       sections 1 and 2).
   * - C5
     - The pair's gates were contacted at one end only, about 35 ohm a half
       from the GA port, which beside a 50 ohm source costs decibels of
       noise figure in the RF devices.
     - medium
     - The option gate_ends = 2 contacts every active finger at both ends,
       in the pairs, the mirror and the quad. The RF devices of the
       micromixer are to use it.
     - pair_cc_e2 and quad_e2 clean in drc, lvs and pex in the sign-off run
       of commit ebbe333; the bench gate_r read 34.3 ohm a half with one
       contact and 15.7 ohm with two (report *RF symmetry of the matched
       primitives*, section 4).
   * - C6
     - The kit's xhigh_po body carries a temperature coefficient in its
       model card (tc1 about -2.5e-3 /K), but the body is an expression
       resistor and ngspice applies none: res_test read 1494.5 ohm at typ,
       1493.6 ohm at ss and -40 C and 1492.1 ohm at ff and 85 C. Silicon
       would move the micromixer's Rb and RL by about 15 % at 85 C, which
       no bench sees.
     - medium
     - None in the project: the kit's model is what sign-off simulates, and
       the sizing follows it. The finding stands open so that the
       micromixer's datasheet names the missing temperature coefficient
       beside its corner figures.
     - The crossings of the resistor array (report *Crossings of the corner
       ranges*, section 1; report *Passive primitives against hand
       figures*, section 1).
   * - C7
     - In the MIM ratio array the buses add a fixed capacitance to each
       capacitor, which pulls the ratio towards 1. With 10 um units and one
       metal3 sheet under units and buses, mim_ratio_err_pct read 2.97 %
       at typ against 1 %.
     - high
     - The bottom plate is a sheet under each row, joined beyond the buses;
       the buses are 0.6 um wide in the middle of 5 um gaps; the units of
       the test instance are 20 um. The row then read 0.44 to 0.56 %.
     - Row mim_ratio_err_pct in the sign-off run of commit a0d4905 and the
       four attempts in the report *Passive primitives against hand
       figures*, section 2.
   * - C8
     - The fault cg_half_width_match is not caught. With M3 at half width
       the schematic read Re(Zin) 52.95 ohm at typ, inside the 20 % that
       the comparison allows, because the series r of 51.8 ohm beside
       1/gm of about 49 ohm sets most of the input resistance. With the
       re-centred sizing (gmid_in 6, r 32.0 ohm) it read 55.78 ohm,
       +11.6 %, and with 16 input fingers and r of 13.9 ohm in high_po
       58.16 ohm, +16.3 %. The same run failed compare's Idd (-23.0 %),
       tail-imbalance (ratio 2.18) and feedthrough (+22.49 dB) checks, but
       the fault names the Zin line.
     - medium
     - None: the design is not made weaker so that the fault is caught, and
       the comparison's limit is the plan's. The miss stands in
       ``signoff/pending`` with its figure. The entry cg_half_width against
       s11_db comes with the layout.
     - The fault run of ``signoff run signoff/micromixer.toml`` at commit
       1766cf4 (report *Micromixer schematic*, section 4), again on the
       commit that re-centred the design, and in the CI run of commit
       41c358f.
   * - S1
     - IM2 is at 10 MHz (100 ns period). A 50 ns window with 5 mV of DC
       offset between IFP and IFN reads about 6.4 mV of false IM2 by the
       single-bin DFT, so IIP2 prints near -18 dBm whatever the circuit
       does, and the datasheet median with it.
     - medium
     - The ip2 and ip3 windows are whole multiples of 100 ns. The IIP2
       method check adds a DC offset between IFP and IFN.
     - A scratch ngspice deck (not committed, ngspice 45, 2026-12-23): a
       5 mV DC level read by the single-bin DFT at 10 MHz gave 6.37 mV over
       50 ns and 0.010 mV over 100 ns. Not built yet: ``brief:bench:ip2``
       carries the rule.
   * - SR1
     - Conversion gain has no margin and fails at a required crossing. With
       the quad held static, the tail current per available volt bounds the
       gain at (2/pi) g_t abs(RL parallel 1 pF): 9.45, 9.09 and 9.35 dB at
       typ, ss and ff, and 7.74 dB at ss, 85 C, 3.0 V with R and C low,
       against 8 dB. The sizing predicts 11.0 dB, about 1.4 dB high.
     - high
     - The sizing's gain model is calibrated against the schematic, and RL,
       or a bias that makes the gain a resistor ratio, is sized for 8 dB
       plus margin at every corner and crossing. The conv bench joins the
       crossings run. The static model read 1.9 dB high against the conv
       bench, so the sizing carries a gain calibration of -1.9 dB, and the
       replica bias is kept (a constant-gm probe gained too little on S11
       for the pfet mirror and start-up it adds, report *Conversion gain*,
       section 5).
     - The conv bench (``tb_conv.sch``, row conv_gain_db on the schematic)
       reads 11.02, 10.41 and 10.95 dB at typ, ss and ff, and 9.17 dB or
       more at every crossing (``make crossings``). ``make compare`` holds
       the gain at typ within 1.5 dB of the sizing (11.02 against
       11.00 dB). Method checks in ``tests/conv.tcl`` (report *Conversion
       gain*, sections 2 to 4, and *Crossings of the corner ranges*,
       section 2).
   * - SR2
     - S11 at ss reaches -10 dB once layout capacitance is counted. The
       schematic writes zero junction areas and perimeters on every MOS,
       and the DC block's metal3 bottom plate (about 0.12 pF of area,
       0.18 pF with edges) sits on RF. With both, s11_db at ss reads
       -9.97 dB, and the CG half-width fault sits 1.1 to 1.3 dB from the
       nominal.
     - high
     - Junction areas from the kit's formulas in the schematic. The sizing
       predicts S11 at all three corners with the plate and a routing
       allowance, the schematic holds every corner at -12 dB or better, and
       the plate's orientation is chosen on purpose. The plate faces RF,
       where it adds to the pin's capacitance but not to X. Three attempts
       (narrower input devices, a match centred below 50 ohm, a
       constant-gm bias) reached -11.12, -11.28 and -11.52 dB at ss, so the
       -12 dB goal is not met. The committed design is the first attempt.
     - ``sizing/micromixer.tcl`` writes ad, as, pd and ps from the finger
       count and width, and predicts S11 at the three corners with the
       0.23 pF allowance. The sparam bench carries the allowance and reads
       -13.30, -11.15 and -12.30 dB, and -11.15 dB or better at every
       crossing. The unmet goal stands as ``miss:recentre:s11_goal``
       (report *Conversion gain*, section 5).
   * - SR3
     - The Monte Carlo feedthrough budget lacks two systematic terms. At
       -35 dB the IF allows 32 to 38 uA of equivalent tail imbalance, and
       the random part's worst of 30 samples is about 21 uA. The tails'
       output admittances at 2 GHz differ (0.214 against 0.568 mS), so the
       2LO ripple on the tail nodes adds about 10 to 29 uA, and each ohm of
       unequal source return adds about 15 to 18 uA.
     - high
     - The sizing adds both terms, the nominal feedthrough at typ on the
       schematic is compared with the prediction, and M1/R1 and M2/R2 are
       laid out as one centroid group with one VSS return. The feedthru
       bench confirmed the 2LO term: -38.9 dB nominal at typ with the tails
       0.18 uA apart at DC and 53 uA apart at 2 GHz. RT (2.0 kOhm of
       xhigh_po) and CT (one MIM unit) load TA with the tails' conductance
       difference, and CIFA and CIFB (two 10 x 10 um MIM units across IFP
       and IFN, the plan's second lever) set the IF pole near 230 MHz. The
       mirror primitive's sources were redrawn equal (0.066 % at typ, from
       0.595 %).
     - The feedthru bench reads -53.3, -51.7 and -56.8 dB nominal and
       -39.7 dB at the worst of 30 samples. ``make compare`` holds the
       nominal at typ within 6 dB of the prediction (+2.3 dB) and ``make
       compare-mc`` the worst of 30 (-0.01 dB). ``make stats`` and the
       fault mc_best_not_worst hold the statistics, ``make cuts`` holds SR
       against SO (report *LO feedthrough and IIP2*, and the datasheet of
       the primitives, section 14.3).
   * - SR4
     - The LO swing is modelled as a matched 50 ohm load. The LO pins
       present at least 305 ohm of reactance a side, and a lossless balun
       matched at its input is a 100 ohm differential source, so the gates
       see about 0.38 V a side, twice the 0.19 V that the quad and the VLO
       window were sized for.
     - medium
     - The LO swing is taken from the balun model's .ac on the block's LO
       pins, and the quad and the VLO tap are re-sized from it.
     - ``make balun`` (75 pytest cases: scikit-rf against table 3.1 of the
       thesis chapter, the ngspice model against scikit-rf within 2.19e-7),
       tests ``sizing_lo_thevenin_*`` and ``sizing_lo_swing_hand``, and
       ``make compare``, whose lo bench read 0.4015 V at the gates at typ
       against 0.4198 V predicted (-4.4 %, limit 10 %). The quad is
       re-sized to 9 fingers and the VLO tap to 0.647 (report *LO drive*,
       sections 2 to 4).
   * - SR5
     - A common-gate LNA matched to 50 ohm has a gm of about 20 mS, so into
       this block's 50 ohm input its voltage gain is about 0 dB and the
       chain's noise figure is the mixer's own.
     - medium
     - The LNA-to-mixer interface is chosen before the next release's
       limits are written: current mode into X (a mixer variant), or a
       buffer into 50 ohm.
     - Not built yet: ``brief:next:cg_lna``.
   * - SR6
     - The LO pins oscillate into a lossless balun. With the LO pins bare
       their common-mode Re(Z) is negative above about 1.9 GHz (-53 ohm
       at typ), and the lossless Type I balun presents a pure reactance in
       common mode, so the block oscillates near 7.8 GHz. The conv bench of
       commit 95d8ef6 read 8.68 dB at typ with its 20 ns settle, because
       the oscillation grows slowly, and -10.16 dB with a 60 ns settle.
     - high
     - An xhigh_po resistor of 100 ohm (RLOP, RLON, eight units each) in
       series with each LO pin. The lopass bench reads the least real part
       of each pin's impedance from 10 MHz to 30 GHz in common and in
       differential mode, and ``make compare`` requires it above 0 ohm at
       the three corners. The conv bench's settling figure does not see a
       slowly growing oscillation, so the lopass check, not the gain, is
       the guard.
     - ``make compare`` (least Re(Z) 80.77 ohm, common mode at
       ff_3v6_m40c, on the re-centred design), ``make crossings`` (78.7
       ohm or more), and the method checks ``lopass_known_load`` and
       ``lopass_negative_load`` on resistor networks of known impedance.
       The row port_re_min_ohm through the ports bench, which adds RF with
       the quad static in both states, on the re-centred design with both
       allowances: least 2.07 ohm at ss_3v0_85c (RF at 30 GHz) and 1.996
       ohm at the crossings, LO pins 78.7 ohm or more (report *Crossings
       of the corner ranges*, section 2); its method cases ``ports_*`` on
       series R-L-C loads, with -0.1 and +0.1 ohm cases.
   * - SR7
     - The kit draws the xhigh_po body as a resistor whose value is an
       expression of its own voltage, which ngspice turns into a
       behavioural source without noise. One unit of 768.9 ohm read
       -11.61 dB on 4kTR in .noise: only its two heads are noisy, so a
       .noise of the block would leave out most of every resistor's noise.
     - high
     - The noise bench gives every resistor group of the block its body's
       noise: a grounded resistor of the body's value drives a
       transconductance of its inverse across the group, at the corner's
       sheet resistance.
     - Cases ``noise_kit_body_noiseless`` (the kit's reading) and
       ``noise_rnet_injector`` (the injector against 4kTR by hand).
   * - SR8
     - ngspice-45 here does not hold trnoise to ``.option seed``: the white
       deck with one trnoise source, run three times, read 1.050, 0.909 and
       1.132 x 1e-16 V^2/Hz, and neither ``set rndseed`` nor ``setseed``
       made it repeat. A noise figure from it changes from run to run.
     - high
     - The noise bench draws its noise from unit Gaussian sequences of fixed
       seeds, written by ``benches/noise_seq.tcl`` (Tcl's seeded
       generator, Box and Muller) into the deck as PWL sources, samples
       every 50 ps and linear between them as trnoise draws them, and
       scales them by parameters.
     - Cases ``noise_seq_repeat``, ``noise_seq_stats``, ``noise_seq_*``
       (garbled arguments) and ``noise_bench_rmix_past_sequence``.
   * - SR9
     - The first noise bench took e_dev2 as all the noise at 0.9 and
       1.1 GHz referred to the source, less the source's own. That holds
       the IF side's noise at those frequencies too, which the IF current
       adds again. On the resistor-only model rmix it read e_dev2
       1.568e-18 V^2/Hz against 8.288e-19 by hand, +2.77 dB.
     - medium
     - The bench reads the IF side's noise at 0.9 and 1.1 GHz with the quad
       off, refers it by the first state's gain and takes it from e_dev2.
     - Cases ``noise_bench_rmix_e_dev``, ``noise_bench_rmix_n_off`` and
       ``noise_bench_rmix_nf``.
   * - SR10
     - The kit's xhigh_po body takes its temperature coefficients (tc1
       about -2.5e-3 /K, tc2 2.7e-6 /K2, at 25 C) from its resistor model,
       but its value is an expression of its own voltage, which ngspice
       turns into a behavioural source that drops them; only the heads
       follow temperature. One 5p73 unit of l 2.26 at tt and 85 C read
       825.0 ohm against 717.6 ohm by hand (+15.0 %), and at the high
       resistor corner and -40 C 950.3 against 1112.4 ohm (-14.6 %). Every
       corner at 85 C or -40 C runs the block's resistors at their 25 C
       value.
     - high
     - None yet. The corner figures are the kit's as ngspice reads it,
       and the ratio rows do not move, since every unit drifts alike. The
       block's r, its load resistors and the bias resistors would move by
       about 15 % at those corners, which bears on S11, gain and the bias.
       A correction belongs with the sizing's corner study; until then the
       two cases stand as listed misses. r and its replicas are high_po
       since SR12, a linear kit model that keeps its coefficients
       (case ``res_value_unit_hpo_5p73_hh_m40c``).
     - Cases ``res_value_unit_5p73_tt_85c`` and
       ``res_value_unit_5p73_hh_m40c``, listed as misses in
       ``signoff/pending`` with their figures.
   * - SR11
     - Every run sets ``.option klu``, as Sparse 1.3 took about three
       times as long on an extracted R+C netlist, but ngspice 45 refuses a
       noise analysis under KLU. The resistor network deck
       ``tests/cases/noise/rnet.spice`` with ``.option klu`` alone stopped
       at each ``noise`` command with "Error: Noise simulation is not (yet)
       supported with 'option KLU'." and "noise simulation(s) aborted",
       exited 1 and printed no density. The noise bench holds four such
       analyses in its static part.
     - medium
     - Each ``noise`` command runs under ``option sparse`` and is followed
       by ``option klu``, in the noise bench and in the noise test decks,
       so the operating points, the .ac and the transients stay on KLU.
     - Cases ``noise_rnet_plain``, ``noise_rnet_injector``,
       ``noise_rnet_bare`` and ``noise_kit_body_noiseless`` (each .noise
       against its hand figure or the kit's), and
       ``noise_bench_rmix_e_dev``, ``noise_bench_rmix_n_off`` and
       ``noise_bench_rmix_nf`` (the noise bench's static part, in the deck
       that the tests copy with ``.option klu``).
   * - SR12
     - r is about 14 ohm, and xhigh_po at 2 kohm/sq needs 56 units of
       5.73 um x 2.11 um in parallel for each of R1, R2, R3 and R2C, and 8
       for each replica: 240 units. Each unit's body is a behavioural
       source in ngspice, so the micromixer's sign-off benches took 3,525 s
       on two cores against 1,340 s with 24 units. With the rest of CI at
       about 17 minutes, a whole run would take about 76 minutes, past
       the 60-minute ceiling; that run was stopped in its fault checks. The units' bodies load X, S1 and S2,
       and the four arrays would take about 2,600 um2 of body alone.
     - high
     - This changes the plan's device list. r and its replicas are drawn
       in sky130_fd_pr__res_high_po_5p73, whose kit model is linear:
       16 units of 5.73 um x 2.63 um for r (13.9 ohm) and 2 for each
       replica, 36 units in place of 240. Every other resistor stays
       xhigh_po. The sizing reads both kinds from its table (lines ``hpo``
       written by ``make gmid``), and its tail-mismatch estimate counts the
       heads' spread (kit constant 6.3e-2), which is most of a high_po
       unit's. The resistor array draws high_po on Magic's ppolyres layer,
       and res_large is the new r : 8 r array. The noise bench drops the
       injectors of the high_po groups, whose kit resistors carry their own
       thermal noise. The high_po body follows temperature in the kit
       (SR10 concerns the xhigh_po units alone).
     - The micromixer's sign-off benches took 384 s on two cores on the
       schematic (``signoff run signoff/micromixer.toml --only spec`` on
       the commit that adds this row). Attempt 4 of the re-centring
       (report *Micromixer sizing*, section 9). ``xschem/counts.tcl`` holds
       the unit counts, ``tests/sizing.tcl`` the table (regenerated by its
       generator), the .op of the core with every unit of its kind
       (sizing_idd_op) and the resistor kinds (sizing_res_kind_*); the
       primitives' rows res_ratio_err_large_pct and res_value_err_large_pct
       on the high_po res_large.
   * - SR13
     - The noise bench's forced state with LP on converged at ff_3v6_m40c
       to VLO at -5.7e15 V and VB3 at 13.2 V after r moved to high_po. The
       kit's xhigh_po body current levels off at large voltages, so KCL
       holds there, and Newton from zero reached it without an error. Two
       switches then read 0.3 V under vdsat, and the bench printed no
       noise figure. Before, the same state had stopped once on "out of
       range for ^" in the trim resistor's body and recovered by gmin
       stepping.
     - medium
     - A ``.nodeset`` starts VLO at 0.86 VDD and VB3 at 0.7 VDD in the
       noise bench. The bench still prints no figure where a switch that
       is on is out of saturation, so a false operating point fails the
       run.
     - The noise bench at ff_3v6_m40c (``signoff sim
       signoff/micromixer.toml noise --schematic``, report *Noise*).
   * - LR1
     - The layout's groups ask the primitives for forms they refuse. M1
       and M2 have separate sources but the common-centroid pair takes one
       S. M3 and M2C share a gate (VB3), which the pair refuses. The quad
       draws fingers a switch in multiples of 8, so 9 fingers cannot be
       drawn within LVS's 1 % size tolerance. The 1:1 MIM and resistor
       forms refuse one unit a side, the MIM ratio form has one BOT (so
       CLP and CLN on it would short LOP to LON), and M1R and M3R have no
       primitive.
     - high
     - The sizing writes each group's primitive parameters and ``make
       params`` runs every primitive's own parameter check on them. M1 and
       M2 on the mirror with split sources (drawn, SR and SO equal). A
       pair form with split sources and a shared gate for M3 and M2C, with
       its own test cells and rows. The quad's W in a drawable finger
       count. The replicas and single units on forms that exist.
     - ``make params`` runs ``sizing/drawable.tcl`` on every build, and
       ``tests/groups.tcl`` holds it: groups_quad_9_fingers (9 fingers a
       switch refused by gilbert_quad) and groups_quad_8_fingers (8 of
       8.44 um accepted), groups_drawn_* (the drawn finger count and
       width, never short and within 1 %), one size just past a
       primitive's limit in every group (groups_input_pair_odd_runs to
       groups_tail_route_nets_equal), groups_committed, and the spoiled
       parameter files groups_file_*. Mirror with split sources: the
       mirror_test and mirror_large rows and the cut check's SR/SO
       pairing. Common-gate pair for M3 and M2C: the cells pair_cg_min,
       pair_cg_test and pair_cg_large (16 fingers a device, gate contacts
       at both ends), the rows pair_cg_mismatch_pct,
       pair_cg_cap_imbalance_pct and their _large rows, the parameter
       cases cg_draws_* and cg_* just past each limit, the cut check's
       SA/SB pairing (cuts_cg_sources_ok, cuts_cg_sources_short), and
       cap_read_mim_pair_cg and cap_read_imbalance_pair_cg on the bench's
       capacitance reading (datasheet *Cesmo layout primitives*, section
       15), and the sizing's group common_gate on it with the cases
       groups_common_gate_units_odd and groups_common_gate_rows_odd. CLP
       and CLN: two large-unit MIM instances flipped about the axis
       between them, the cell mim_pair_test with its bench mim_pair (ratio
       error 0, value 4.56 % over the units at typ) and the method cases
       mim_pair_*. RGP and RGN: two half units in series a side, A B B A
       (res_array's series form, cell res_series_test), written by the
       sizing as the group gate_res (cases sizing_rg_split and
       groups_gate_res_series_odd). RBT and RBB: 7 and 5 chains of two
       units of one length, the tap a count ratio in the VLO window
       (cell res_series_large, group bias_res, cases sizing_divider_* and
       groups_bias_res_units_over). M1R and M3R: a replica of one unit
       of 2 fingers in the groups input_pair and common_gate (mirror's
       and pair_common_gate's rep_units), drawn in the cells mirror_rep
       (in the middle of the row, on the mirror's centroid) and
       pair_cg_rep (at the top row's end, left out of the centroid
       check), the parameter cases mirror_draws_replica*, mirror_replica_*,
       cg_draws_replica* and cg_replica_*, and the group cases
       groups_input_pair_replica_half, groups_input_pair_replica_in_run,
       groups_common_gate_replica_half and
       groups_common_gate_replica_over. Not built yet:
       ``brief:layout:micromixer`` (the layout drawn from the groups);
       RT waits in groups_waiting.
   * - LR2
     - The resistor array's buses add 26 % to the block's r. res_large
       (16:2 units, the size of R1, R2, R3 and R2C) read 64.63 ohm against
       51.18 ohm in its schematic at typ, and its 2-unit side +4.6 %, so
       its 16:2 ratio was about 21 % off while the ratio row, held only at
       the 4:2 test instance, read 0.085 %. At ss, 13 to 22 ohm more in
       each r moves s11_db by 0.8 to 1.2 dB and the gain by 0.7 to
       1.2 dB.
     - high
     - The array's long sides folded into rows, each bus strapped in
       metal3 with a via2 at each unit and fed at its centre. Every
       primitive row held at the _large cell as well as at the test
       instance, and the value rows (each resistor within 2 % of its
       schematic).
     - Rows res_ratio_err_large_pct (0.264 / 0.231 / 0.310 % at typ, ss
       and ff, and 19.2 % before the mend), res_value_err_large_pct
       (0.686 / 0.600 / 0.807 %, 52.11 ohm against 51.75 ohm at typ) on
       xhigh_po. Since r moved to high_po (SR12) res_large is its 14 ohm
       array and misses both rows (1.148 % and 3.06 % at ff), listed in
       ``signoff/pending`` with the forms tried; and
       res_value_err_pct (0.262 / 0.229 / 0.309 % at res_test), by the
       res_array and res_array_large benches on the extracted cells; the
       method cases ``res_value_*``; the parameter cases
       ``res_draws_rows``, ``res_rows_uneven``, ``res_rows_odd_both`` and
       ``res_rows_over_max``.
   * - LR3
     - The wiring at X has no S11 allowance. The 0.23 pF allowance counts
       RF only. mirror_large (M1 and M2 exactly) carries 149 fF of gate
       wiring, 57 fF of it to S1 and 26 fF to D2, and gate contacts at
       both ends add about 0.9 fF a finger to drain and to source. With
       115 fF more for R3's bus, the route and the top plate, s11_db at ss
       falls by 0.86 to 1.17 dB.
     - high
     - The sizing carries an allowance at X taken from the extracted
       mirror_large, and the block is re-centred for S11 and gain together
       with both allowances.
     - The allowance at X is measured on mirror_block, the input_pair
       group with gate contacts at both ends (bench mirror_gate_c): 24.2 fF
       to ground, 49.7 fF to S1, 34.2 fF to S2 and 34.6 fF to D2 at 24
       fingers, equal at the three corners, and 94 fF in all at 16. The
       sizing's S11 prediction and every bench that holds the RF allowance
       (sparam, conv, feedthru, ip2, ip3, p1db, noise, ports) carry it
       beside the RF allowance, and both drop on an extracted block, which
       ``benches/wiring.sh`` tells by the header signoff writes over an
       extracted cell ("extracted by Magic", as on the primitives' bench
       runs) and stops the run on any other header (cases
       ``wiring_schematic`` and ``wiring_extracted``, a 1 pF allowance
       read as 1 and 0 pF by .ac, and ``wiring_garbled`` and
       ``wiring_missing``). Re-centred to 16 input fingers with r in high_po (attempt 4
       of 6, report *Micromixer sizing*, section 9), the schematic reads
       s11_db -13.27 / -11.08 / -11.88 dB and conv_gain_db 11.12 / 10.30 /
       11.10 dB at typ / ss / ff, and -11.58 dB and 8.94 dB at worst over
       the crossings. The aims of -12 dB and 11 dB stay under
       ``miss:recentre:s11_goal``. The allowance was taken before M1R
       joined the input pair's array: the extracted mirror_rep reads
       344.4 fF at G by .ac at typ with no current against 340.0 fF for
       mirror_block, devices included (a scratch deck on the netlists of
       the sign-off extraction of the commit that adds mirror_rep), so
       the replica's buses add about
       4.5 fF at X that the allowance does not hold yet.
   * - LR4
     - Transients on the extracted block break the CI budget. A 20 ns
       transient at a 10 ps step took 4.3 s on the schematic and 36.6 s
       with M1, M2 and the quad replaced by their extracted netlists. The
       windows of the benches add up to about 6,000 ns a run before
       settling, about 185 CPU-minutes.
     - high
     - The layout step times one transient on the whole extracted block
       first and sets every count from it: the longest step that holds the
       figures by a halving test, the noise record by count, and a reduced
       extracted netlist only with its fidelity shown at typ against the
       full extraction.
     - The noise bench's sample step is set by a timed run (report
       *Noise*, section 4: 40 s against 145 s for 100 ns at typ). Not
       built yet: ``brief:layout:micromixer``.
   * - LR5
     - 0.04 mm2 is out of reach on today's parts. From the test cells'
       boxes the MIMs take 20,500 um2 (the DC block as a 1 x 11 strip
       alone 11,800), the resistor arrays 10,900 and the NMOS in one deep
       n-well about 7,700: 39,100 um2 with no gaps or routes.
     - medium
     - An area budget per group in the layout step, the DC block sized
       down to what S11 needs, and MIMs over the resistor arrays where the
       rules allow; otherwise the stretch row core_area_um2 is listed as a
       miss with its figure.
     - Not built yet: ``brief:layout:micromixer``.
   * - L1
     - The layout-fault draw at commit 6cecd73 deleted the right side of
       the n-tap (VDD) ring at ring_test's deep n-well edge (tap, li1,
       metal1, nsdm and contacts) and kept the n-well frame. Three sides
       still tie the n-well, so drc, lvs, pex and the ring check passed it.
     - medium
     - The ring check requires a closed n-tap ring, counted only where the
       n-tap lies on n-well, round the centre of every deep n-well and
       every part inside it.
     - Cases ``rings_dnw_ntap_*`` and ``rings_dnw_two_ntap_*`` and the
       planted fault ntap_ring_side (``make rings`` on the patched copy).
   * - L2
     - The layout-fault draw at commit 6cecd73 cut a 10 um x 0.8 um hole in
       route_test's metal2 shield plane under the gap between P and N. The
       plane stays one net and both lines lose equally, so drc, lvs, pex
       and route_imbalance_pct (0.436 to 0.440 %) passed it.
     - medium
     - The shield check rebuilds the shield lines and the plane cover
       between the shields' outer edges from the route cell's name and
       requires both whole.
     - Cases ``shield_*`` and the planted fault shield_hole (``make
       shield`` on the patched copy).
   * - L3
     - The layout-fault draw at commit 6cecd73 deleted one of the three
       via1 cuts joining the OP drain stripe of one Q4 unit to the OP bus
       in quad_test. drc, lvs, pex and both quad rows (changes under 0.002
       points) passed it.
     - medium
     - The cut check names every metal2 bus from its labels, counts the
       cuts of each stripe-to-bus crossing from the tech's squares-grid
       rule, and requires equal sorted counts and totals on each matched
       pair. Since the mirror's sources were drawn equal, SR and SO are
       such a pair too.
     - Cases ``cuts_*`` (among them hand_count, 3 cuts in a 0.94 um via
       area, and sources_ok and sources_short on SR and SO) and the
       planted fault via_cut_deleted (``make cuts`` on the patched copy).
   * - L4
     - The layout-fault draw at commit 95d8ef6 deleted every licon (129)
       and mcon (122) along the left side of ring_ptap_test's p-tap ring,
       corner to corner, and kept the tap, psdm, li1 and metal1. Three
       sides still tie the substrate and Magic's LU.2 finds a contacted
       tap within 15 um, so drc, lvs, pex and the ring check passed it.
     - medium
     - The ring check reads every closed p-tap and n-tap ring as a
       rectangular frame and requires licon on the tap and mcon on li1
       along each side, with cut centres no more than 5 pitches apart
       (1.70 um licon, 1.80 um mcon), counted from the corners. Five
       pitches is the largest count that keeps the middle of a gap on the
       0.5 um n-tap ring within one cut's resistance of a cut through the
       diffusion (1.53 um clear against 1.62 um). Sound rings read at most
       1.5 pitches.
     - Cases ``rings_contacts_*``, ``rings_dnw_contacts_ok``,
       ``rings_dnw_ntap_no_licon`` and ``rings_script_*``, and the planted
       fault ring_contacts_side (``make rings`` on the patched copy).
