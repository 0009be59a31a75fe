Design review
=============

The column's plan was checked before any block was built, first by three
reviewers, then by five cases sent against the plan, then once more after the
plan was revised for temperature, and a third time after the mirrors, the pair,
the rings and the four-band sizing were built. Every finding comes with a case that
fails, and it stays open until a test or a sign-off figure would catch that case
again. Whoever builds a part should read its rows here first and update the
state when the covering test or figure exists.

These parts exist now: the bolometer model (``tests/test_bolometer.py``), the
cascode mirror, the common-centroid pair, the switch with its dummies, the unit
MiM array and the guard rings with their sign-off rows and checks, the column
sizing with the ramp (``sizing/``, run by ``make sizing``), the
trim calibration fit (``sizing/calibration.py``, ``tests/test_calibration.py``)
and the benches' IBIAS source (``bench/ibias_source.sp``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - M17 hanging from mirror A's input (0.65 to 0.80 V) has no usable bias.
       A pfet_01v8 needs 1.1 to 1.3 V of gate drive here, so its gate would
       have to sit below VSS. With the gate at VSS its g_ds spans about 300:1
       over the corners against a 5:1 trim.
     - serious
     - M17 hangs from VDD with C0 from VDD to X and feeds the reference
       through a cascode that the tracking amplifier drives. A replica loop
       sets its gate, so g_ds = I_rep / V_rep.
     - Sizing script check that every pfet has V_SG of at least
       \|V_th\| + 0.2 V at ss, -40 C and 1.62 V. ``pixel_read.reduction`` at
       every corner.
     - The sizing part is covered: M17 and its replica keep 0.30 V over
       \|V_th\| at ss -40 C and 0.48 V at ff 85 C (``doc/sizing.md``). The
       bench is not built.
   * - 2
     - C0 was precharged to mirror A's input, which carries no current in
       phi1 and sags from 0.69 to 0.40 V within 0.64 us at tt. M17 then
       starts phi2 with 0.29 V across it, about 0.3 uA for the whole read and
       0.5 V at the output.
     - serious
     - C0 refers to VDD and is precharged to VDD, which is present in phi1.
     - ``pixel_read.offset_mv`` and the residual at every corner.
     - not built
   * - 3
     - PMOS clamps at VCLAMP = 1.2 V leak 0.33 to 2.7 uA of the 12.5 uA at
       ss and -40 C.
     - serious
     - The clamps are gone. Amplifiers A and B drive the gates of mirrors A
       and B and hold IPIX and IREF at VCM, so each bolometer sees
       VDET - VCM.
     - ``pixel_read`` at ss_cold_low, with the bench printing the bolometer
       voltage.
     - not built
   * - 4
     - Mirror A's output sat on mirror C's diode input, whose voltage moves
       from 0.33 V (ss_cold_low) to 0.85 V (1.98 V). Through 22 to 32 MOhm of
       cascode output resistance that gives -8 mV at tt and about -57 mV at
       ss_cold_low against the 5 mV offset.
     - serious
     - Amplifier C drives mirror C's gates and holds mirror A's output at
       VCM, so every matched drain sits at VCM at every corner.
     - ``subtraction.error_pct`` (0.025 %) at every corner.
     - not built
   * - 5
     - A 5:1 trim searched per corner absorbs the planted fault "ramp device
       W halved". The search doubles I0 and the reduction stays at 30 to 60.
     - serious
     - 32 codes over about 0.7 to 1.45 times the nominal I0, set from the
       corners' spread. The sizing script asserts that 2x lies outside the
       span at every corner, which leaves about 3x with the fault.
     - ``column:faults:ramp_w_halved`` on ``spec:selfheat_reduction``.
     - The sizing part is covered: a doubled I0 lies above code 63 at every
       signoff corner, by 1.0 % at the hot corners. The span does not cover
       3 sigma of the copies at every corner pairing in the cool, room and
       hot bands, which the sizing lists as misses. The fault is not built.
   * - 6
     - Without the charge-injection dummies the offset moves by only 0.25 to
       0.5 mV, which the 5 mV offset row cannot see, and the design may not be
       weakened to make it visible.
     - serious
     - A pedestal-rejection row on the switch primitive (at least 2 for the
       column-size switch on the column's C0). A half-size dummy
       overcompensates from a stiff source (+420 uV against -200 uV without
       it), so the dummy ratio is a parameter chosen by a sweep.
     - ``primitives:faults:switch_dummies_removed`` on
       ``spec:switch_pedestal``, and the dummy-ratio sweep.
     - covered: the row reads 22.2 to 135 after extraction and the planted
       fault reads 1.0 at every corner (``doc/switch.md``); the sweep is in
       ``doc/studies/switch/``
   * - 7
     - A 2.0 mV noise row is out of reach. The kit's white drain noise is
       about 3.5 times 4kT(2/3)gm and an integrate-and-reset read keeps
       flicker noise. The mirrors alone give 2.6 to 6.7 mV with flicker from
       1 Hz, while a short trnoise transient would read 0.5 to 0.8 mV.
     - serious
     - The budget comes from ``.noise`` with the kit's models weighted by the
       read's window, 3.3 mV for mirrors in strong inversion, and the row is
       3.5 mV. The figure is that window integral on the extracted netlist at
       every corner, and a trnoise transient over many reads checks it at tt.
     - ``noise.vout_rms_mv`` and the noise study.
     - not built
   * - 8
     - CI cannot finish. One read of 152 transistors on a 20 MHz clock took
       about 4 minutes and a run needs about 455 reads.
     - serious
     - PWL phases (d_cosim only in ``startup``), one ngspice session per
       corner, a secant trim search, every read figure from one bench, a DC
       bench for the mirror fault, noise from ``.noise``, and 10 samples in
       the spread row with 60 in a study outside CI. The first column issue
       measures a read and records the CI time table.
     - The CI time table, and ``.ci/run`` within 60 minutes on 2 cores.
     - not built
   * - 9
     - The reduction figure cancelled the ramp against itself because the
       ramp ran in both the heated and the frozen read, so it read about 1.0
       at every code.
     - moderate
     - Residual = out(heating, cancellation on) - out(frozen, cancellation
       off).
     - ``pixel_read.reduction``, and a bench test that the bench with the
       ramp disabled reads about 1.
     - not built
   * - 10
     - The spread row trimmed every sample on its own R and C, so a column
       without tracking would pass. With the trim held, a fixed ramp leaves
       16.6 % at the corner of the +/-5 % box.
     - moderate
     - The trim is searched per sample at nominal R and C and then held while
       R and C are drawn. I0 and I_rep copy the pixel current, so the ramp
       follows R and only C (5 %) and half a step are left.
     - ``pixel_read_mc.reduction`` and the box-corner study.
     - not built
   * - 11
     - A blind reference with the pixel's thermal isolation, biased in every
       read (187 of 200 cycles), has a loop gain of 1.22 and runs away in
       about 8 ms.
     - moderate
     - The reference is thermally shorted to the substrate. It has the
       pixel's R and TCR and no self-heating (``trevet_bolometer_ref``).
     - The bolometer model test of the shorted reference.
     - Covered in part. ``tests/test_bolometer.py`` shows that
       ``trevet_bolometer_ref`` does not heat. The column's use of it is not
       built.
   * - 12
     - With VDET at 2.45 V, IPIX and IREF could rise above the 1.98 V rating
       at start-up, with IBIAS missing, or wherever a clamp cannot pass the
       current.
     - moderate
     - VCM = 0.7 V, so VDET = 1.95 V and no failure can lift IPIX or IREF
       above 1.98 V. A keep-alive path holds amplifier A in range during
       phi1.
     - ``startup`` bench with VDET applied before VDD and with IBIAS absent.
     - not built
   * - 13
     - The area budget counted bare MiM area. C0 and C_int with the kit's
       spacing and a dummy ring need 11,100 to 14,200 um2, which puts the
       total at 22,000 to 25,000 um2.
     - moderate
     - The MiM array is placed over the devices, which keep to met1 and met2
       beneath it.
     - ``trevet_column.area_um2``.
     - not built (column layout); the array itself is built, with C0 and
       C_int's 39 units and a dummy ring in 8,785 um2 (``doc/mim_array.md``)
   * - 14
     - The plan named the mismatch figure ``mirror_mc.idiff_pct``, which is
       not the locked name.
     - moderate
     - The bench is called ``subtraction_mc``.
     - ``subtraction_mc.idiff_pct``.
     - not built

The same round found the design point (12.5 uA, 15.6 uW, loop gain 1.31,
9.3 nA/us, about 74 mV uncancelled, 1.67 mV/nW), the supply current (about
58 uA) and the mismatch budget (about 0.8 % against 1 %) sound. Note that
case 2 below reopens the supply current at 85 C.

Second review
-------------

The second round sent five cases against the plan. We ran the shortest probe
for each one. The decks, the commands and the printed numbers are in
``doc/studies/review2/``. Every case held for the plan as written, so each
row below carries a rule that the part must meet when it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 32 12

   * - Case
     - Failing case
     - What the probe showed
     - Rule for the part
     - State
   * - 1
     - The trim search compares a heated read with a frozen one, and silicon
       cannot freeze a pixel. With 0.8 % of mirror mismatch (160 mV at VOUT)
       a null of VOUT trims against the mismatch, and a null by IFPN makes
       every code look right.
     - Held. With the copy off by -0.8 % and +0.8 %, a null of VOUT(190)
       picked the ends of the span (codes 0 and 31) and left 21.6 and
       33.3 mV of the 74 mV. The second difference picked the same code as
       the frozen-read search (12, 12 and 13) and left 0.02 to 0.88 mV. It
       moves about 0.73 mV per code.
     - Both ``pixel_read`` benches choose the trim code from VOUT alone, with
       the heating on and the IR constant. The second difference of the first
       rule reads M17's triode bend as slope (finding 20), so the search nulls
       the fitted heating residual of four samples instead. IFPN is never part
       of the search. The frozen read stays only in the reduction, residual
       and offset figures, whose definitions do not change. A bench test shows
       that a mirror copy moved by +0.8 % and by -0.8 % moves the chosen code
       by at most one step.
     - The fit is built and tested (``sizing/calibration.py``). The benches
       are not built yet.
   * - 2
     - The temperature corners keep the bolometer at 100 kOhm, although the
       pixel and the reference follow the substrate. At -40 C the
       responsivity falls below the row, and at 85 C the supply current
       rises above it.
     - Held. With R0 exp(-0.02 (T - 27 C)) the pixel carries 3.27 uA and
       gives 0.44 mV/nW at -40 C (0.72 mV/nW on the linear law), against
       1.0 mV/nW. At 85 C it carries 39.9 uA, so mirror C takes about 80 uA
       and the supply about 113 uA against 100 uA, and the uncancelled read
       swings 766 mV.
     - The bolometer model follows the thermistor law at the simulator's
       temperature, so a bench no longer sets R0 for its corner: 561 kOhm at -40 C and
       37.8 kOhm at 85 C for 100 kOhm at 27 C, with the thermal node as the
       rise above the substrate. The column works in four temperature bands,
       which set VDET, C_int and the ramp's coarse scale.
     - The model and its tests are built. The band table
       (``doc/sizing.md``) keeps the responsivity at 1.163 mV/nW or more with
       C_int at its high MiM corner, the supply estimate at 87.0 uA or less
       and the uncancelled swing at 178 mV or less at every band edge. The
       column's benches are not built yet.
   * - 3
     - A trim leg for a 1.15 nA step on mirror A's gate line is thousands of
       squares long. It cannot settle within the first microsecond of phi2,
       which is the only time its copy exists.
     - Held. On the kit, 1.13 nA at mirror A's V_GS (0.848 V) takes
       171 devices of 0.42/20 in series (8,143 squares, 1,436 um2). That leg
       adds 7.86 pF to the gate line, where mirror A's own two gates are
       1.13 pF, and settles to 1 % in 2.43 ms. One microsecond after the
       gate step it carries 0.04 % of its final current. A 0.8/10 leg of
       0.78 uA settles within the gate edge.
     - No leg on mirror A's gate line carries less than about 1 uA. I0 and
       its trim steps come from one leg of about 1 uA through a ratioed,
       trimmed current splitter that dumps the remainder. The source array's
       bench steps the gate line at the phi2 edge and shows every code
       within 1 % of its final current by the end of reset. The gate
       capacitance that the legs add to mirror A's gate line is stated and is
       included in amplifier A's loop (case 4).
     - not built yet
   * - 4
     - No capacitance is given at IPIX, IREF or VOUT. 2 pF of column line at
       IPIX puts the pixel's pole at 0.8 MHz inside amplifier A's loop, which
       then rings through the end of reset.
     - Held. The linear loop (30 uS, 1.5 pF, 80 uS, 100 kOhm, 2 pF) crosses
       at 4.47 MHz with 10.1 degrees of margin. 8.1 % of the step is left at
       reset end, and the error integrates to 40.6 fC, 8.1 mV at VOUT against
       the 5 mV offset. The kit's mirror gives 9.2 degrees and -7.0 mV. At
       5 pF the error is -51 mV.
     - The column's port table gives a minimum and a maximum capacitance at
       IPIX, IREF and VOUT. Amplifiers A and B and the integrator are
       compensated over that range with at least 60 degrees of phase margin,
       including the gate load of the trim legs. ``pixel_read`` runs at both
       ends of the range.
     - not built yet
   * - 5
     - The noise figure has no kT/C of C0 and C_int, and its operating point
       has the precharge switch closed, which leaves the ramp branch with no
       current and hides the tracking amplifier's noise.
     - Held. kT/C of C0 reaches VOUT through M17's g_ds at 0.08 to 0.47 mV
       (C0 from 5 to 1 pF, 20 to 50 mV of ramp swing). C_int adds about
       0.03 mV. A window integral of 3.48 mV passes alone, but 3.50 mV with
       0.4 mV from C0 fails, and 3.52 mV with 0.3 mV more from the tracking
       amplifier.
     - The noise post script adds kT/C of C0 (through g_ds) and of C_int in
       rms to the window integral at every corner. The ``.noise`` run holds X
       at a mid-ramp voltage, so M17, its cascode and the tracking amplifier
       carry their read currents.
     - The sizing's noise estimate adds both terms at every band edge and
       stays at 3.094 mV or less (``doc/sizing.md``). The noise bench and its
       post script are not built yet.

Second round, findings 15 to 23
-------------------------------

The plan was revised for the five cases (its sections Temperature, Tracking the
pixel, Trim and Budgets) and given once more to a reviewer, who worked cases by
hand and with short probes of the kit's devices. The review numbers the whole
round 15 to 23: findings 15 to 19 are the five cases above as the revised plan
fixes them, and 20 to 23 are the last reviewer's. The rows below follow that
numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 26 22 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 15
     - The trim code came from comparing a heated read with a frozen one,
       which silicon cannot make. With 0.8 % of mirror mismatch (100 nA,
       160 mV) on top of 74 mV of self-heating, a null of VOUT trims against
       the mismatch.
     - serious
     - The code comes from VOUT alone, by the four-sample fit of finding 20.
     - Both pixel read benches search with it; ``pixel_read.reduction``.
     - The fit is built and tested. The benches are not built.
   * - 16
     - The corners kept the bolometer at 100 kOhm. With the TCR at -0.02 it is
       380 to 560 kOhm at -40 C (0.44 mV/nW or less) and 31 to 38 kOhm at
       85 C (about 113 uA of supply).
     - serious
     - The thermistor law in the model at the simulator's temperature, and
       temperature bands that set VDET, C_int, the I0 coarse ratio and M17's
       width.
     - ``tests/test_bolometer.py`` at -40 and 85 C; the sizing's band table;
       every column row at every corner; the band edges in the crossings
       study.
     - Model and band table built. The column's rows and the crossings study
       are not.
   * - 17
     - Trim legs for nA on mirror A's gate line need about 10,900 squares for
       a 1.15 nA step, with a transit time of about 2 ms against 1 us of
       settling.
     - serious
     - One leg of about 1 uA from mirror A and a ratioed, trimmed splitter
       that dumps the rest.
     - The ``splitter`` bench: ratios, span and settling from the phi2 edge.
     - Sized: a copy leg of 0.5 to 1 uA and a two-stage splitter
       (``doc/sizing.md``, Ramp). The bench is not built.
   * - 18
     - No capacitance was given at IPIX, IREF or VOUT. 2 pF at IPIX puts a
       0.8 MHz pole in amplifier A's loop, about 10 degrees of margin, and
       8 mV at VOUT from ringing at the end of the reset.
     - serious
     - Ranges in the design point, a stability row over R and capacitance,
       and the pixel read at 3 pF.
     - ``stability.pm_deg``; ``pixel_read``.
     - not built. Note that the noise sizing put 4.6 pF of gate on mirror
       A's and B's gate lines and 11.4 pF on mirror C's (``doc/sizing.md``),
       which the amplifiers' loops must take.
   * - 19
     - The noise figure left out sampled kT/C, and a ``.noise`` run with the
       precharge switch closed loses the canceller's noise. 3.48 mV passes,
       3.52 mV with both fails.
     - moderate
     - The post script adds kT/C of C0 and C_int at every corner, and
       ``.noise`` runs with X at mid-ramp.
     - ``noise.vout_rms_mv``; the sizing's noise estimate.
     - The sizing adds both terms at every band edge. The noise bench is not
       built.
   * - 20
     - A second difference of three samples reads M17's triode bend as slope:
       -4.7 mV of residual at the room band's 50 C edge and 9.6x with the
       trim held at R and C +5 %. It also reads any VOUT step after its first
       sample as slope, and at ss_cold_low a 0.39 mV step fails the row alone.
     - serious
     - Four samples at cycles 49, 96, 143 and 190, a cubic fit from the bias
       edge, and the fitted heating residual nulled. A frozen read must fit a
       line within 0.1 mV.
     - ``tests/test_calibration.py``; ``pixel_read.line_fit_mv``;
       ``pixel_read.reduction`` and ``offset_mv``; the spread study.
     - The fit is built. Its tests show it exact on a square-and-cubic read
       where the second difference is 24 % off, and a 0.39 mV step after the
       first sample leaving -4.27 mV. The benches are not built.
   * - 21
     - A constant error at M17 costs 1.8 V_e / swing. With the swing at
       11.8 mV in the cold band, 0.9 mV (3 sigma of a 0.3 mV pair) leaves
       13.8 % (7.2x) at ss_cold_low, and no row sees it.
     - serious
     - BAND switches M17's units with I0's coarse ratio, so the swing stays
       near 40 mV in every band, and the constant error at M17 is budgeted at
       0.3 mV for 3 sigma.
     - The ramp sizing's asserts in every band; the spread study at
       ss_cold_low.
     - The sizing part is covered: the swing is 29.3 to 49.5 mV at every
       band edge and the constant error 0.105 mV for a 3-sigma column. The
       study is not built.
   * - 22
     - With the MiM 12.6 % high, the responsivity falls to 0.94 mV/nW at the
       hot band's 50 C edge (0.6 V) and 0.99 mV/nW at the room band's 0 C
       edge (5 pF).
     - serious
     - C_int by band, with at least 15 % of margin at typical on each band's
       lower edge.
     - The sizing's responsivity assert with C_int at its high MiM corner;
       ``pixel_read.responsivity_mv_per_nw``; crossings at the band edges.
     - The sizing assert holds at every band edge, 1.163 mV/nW or more. The
       bench and the crossings are not built.
   * - 23
     - At -40 C the I0 path starts late: the I0 cascode alone needs 167 ns at
       3 nA (41 ns at 15 nA), about 3.4 % of the self-heating.
     - moderate
     - I0 at the top of its range in the cold band, every I0 node sized for
       C dV / I0 of 30 ns or less, and the I0 path kept near its phi2 current
       in phi1.
     - ``ramp_start.delay_ns``; the splitter's settling.
     - Estimated in the sizing: 23.6 ns at ss -40 C in the cold band for the
       nominal pixel, with the keep-alive. The bench is not built.

The same round checked and kept the thermistor arithmetic (B = 1802 K,
561 kOhm and 2.23 uA at -40 C), 71 uA of supply at the room band's top edge,
the mirrors' headroom at VCM = 0.7 V, and the trim span against the halved M17.
It left one cost open, the flicker noise per responsivity at the band edges.
The sizing closes it with longer mirrors and four bands
(``doc/studies/sizing/README.md``). The noise per responsivity turned out worst
at the cold edge and not at 85 C, because the mirrors' flicker noise does not
fall as fast as the pixel current.

Third round, findings 24 to 34
------------------------------

The third round probed what was built with inputs that its own tests do not
hold, redid the sizing by hand and by a second simulation, and revised the
plan's budgets. Findings 24, 25, 32 and 33 are faults of the project's own
checks and build, and each now has a test. The others belong to parts that are
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 26 22 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 24
     - The ring check merged every gate of one device type in a file into one
       box, so two correctly ringed nfet structures side by side in one top
       cell were flagged "no closed guard ring".
     - serious
     - Each device diffusion belongs to the innermost ring that holds it, and
       diffusions without a ring are grouped by what joins them. Every message
       names the structure by its own box.
     - ``tests/test_guard_ring_check.py``:
       ``test_structures_side_by_side_in_their_own_rings_pass``,
       ``test_structure_without_its_ring_is_named_alone`` (bare structure on
       either side), ``test_two_structures_sharing_a_ring_beside_a_third_pass``,
       ``test_instance_with_its_ring_in_the_parent_passes``, and the
       generators' own mirrors, pair and PMOS mirror placed side by side
       (``test_generated_cells_side_by_side_pass``,
       ``test_generated_mirror_without_its_ring_is_named_alone``).
     - covered
   * - 25
     - A ring with every contact but no li or metal over it passed, though it
       ties the substrate to nothing.
     - moderate
     - Every licon on the ring lies under li, and that li carries an mcon
       under metal1.
     - ``test_disconnected_ring_fails`` (no li, no mcon, no metal1, for both
       ring types), ``test_last_contact_under_li``,
       ``test_one_mcon_under_metal1``.
     - covered
   * - 26
     - The supply estimate carried placeholders, and the amplifiers' gate
       loads would take the column to about 105 uA if bought with current.
     - serious
     - An allowance per block, and the sizing carries each block's real
       current.
     - The sizing's supply assert; ``pixel_read.idd_ua``.
     - The sizing part is covered: 86.5 uA at the hot 85 C edge with the copy
       leg, the keep-alive and the allowances. The bench is not built.
   * - 27
     - The swing on C0 moves with I_pix \|alpha\| across a band, by up to 1.77
       times in the room band against a window of 1.67, and I0 is about the
       same in every band.
     - moderate
     - Band edges balanced, I0 from C0, the swing and t_ramp, and the start
       from the I0 path's keep-alive.
     - The ramp sizing's asserts.
     - covered by the sizing, with one listed miss: the room band's 0 C edge
       reads 29.3 mV, because the cold band cannot widen without missing the
       noise assert (``doc/studies/sizing/ramp.md``).
   * - 28
     - The parts not built yet add about 1.2 mV rms at the hot 85 C edge, and
       the planned CI figure would miss the bolometers' Johnson noise and the
       auto-zero's held term.
     - serious
     - The post script adds both, and the mirrors with kT/C get at most
       2.9 mV in the sizing.
     - ``noise.vout_rms_mv``; the sizing's noise assert.
     - The sizing part is covered: with the ramp's terms and the bolometers'
       Johnson noise the estimate is 3.131 mV at the hot 85 C edge against
       3.2 mV. The noise bench is not built.
   * - 29
     - The column-size mirrors take 14,900 um2 of the 20,000 um2.
     - serious
     - Two-dimensional placement, A and B as one structure, the MiM array
       over the devices, and a floorplan of 18,000 um2 or less.
     - The floorplan table; ``trevet_column.area_um2``.
     - not built (column mirrors, floorplan)
   * - 30
     - At the hot corners half a step of a 5-bit trim and a 100 ns start cost
       6.3 mV of offset against 5 mV.
     - serious
     - A 6-bit trim, a 30 ns start at the hot corners, and an offset assert
       at every band edge.
     - The sizing's offset assert; ``pixel_read.offset_mv``;
       ``ramp_start_hot`` and ``splitter_settling_hot``.
     - The sizing part is covered: 4.33 mV at the hot 85 C edge, with a start
       of 18.4 ns at the hot corners. The benches are not built.
   * - 31
     - The reduction over the pixel spread falls to 9.6x at the room band's
       0 C edge, where the swing is smallest.
     - serious
     - The constant error at M17 is budgeted at 0.2 mV for a 3-sigma column,
       and the spread study adds that edge.
     - The sizing's reduction assert; the spread study.
     - The sizing part is covered: 12.7x or more at every band edge. The
       study is not built.
   * - 32
     - On a machine whose Python is the distribution's own, ``.ci/run``
       stopped at ``pip install`` and ``make test`` found no pytest.
     - serious
     - ``make test`` creates ``build/venv`` with the system's packages
       visible, installs ``requirements.txt`` into it and runs the sizing,
       pytest and the ring check through it. ``.ci/run`` installs
       ``python3-venv`` where it is missing.
     - ``.ci/run`` on a clean clone with ``PATH=/usr/local/bin:/usr/bin:/bin``,
       an empty HOME and PDK_ROOT unset.
     - covered
   * - 33
     - A draw that failed in a later cell left the earlier cells' fresh GDS in
       ``build/``.
     - moderate
     - ``layout/build.tcl`` deletes every file it wrote in a failed run, and
       the Makefile removes the GDS and .mag of every cell on each failure
       path.
     - The planted ``draw_error_in_last_cell`` (a [[fault]] of
       ``signoff/primitives.toml``, and
       ``test_make_fails_on_a_planted_draw_fault`` in
       ``tests/test_layout_build.py``); ``test_build_removes_its_cells_after_a_failed_draw``.
     - covered
   * - 34
     - The mirror rows run at 12.5 uA only. At 26.4 uA the nfet column mirror
       reads 1.03 to 1.15 % of ratio error at every hot corner.
     - serious
     - The mirror benches sweep the band's currents and print the worst.
     - ``cascode_mirror.ratio_error_pct`` over the band's currents.
     - not built (column mirrors); ``doc/cascode_mirror.md`` limits its window
       claim to 12.5 uA

Fourth round, findings 35 to 42
-------------------------------

The fourth round read the ramp sizing back against the plan, probed the switch
and the MiM array on inputs their tests do not hold, and worked the revised
trim, bands and bias through at the corners. Findings 35 to 40 belong to the
trim and the ramp sizing, and their rows come with that work. The rows below
are the ones that the benches' bias source and the CI time have reached.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 26 22 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 41
     - A bench that feeds IBIAS from a voltage through a poly resistor gives
       (V - V_pin) / R, and the pin sits on a diode, so V_rep moved by -10 to
       +8 % over the corners in a probe. The same bias runs 0.83 to 1.18 times
       nominal over the corners.
     - moderate
     - Every column bench includes ``bench/ibias_source.sp``: an ideal loop
       forces 1.2 V across a res_xhigh_po resistor of the kit and an ideal
       copy pushes its current into the pin. The supply and the amplifiers'
       bandwidth are budgeted at both ends of the range.
     - ``tests/test_ibias_source.py`` (the copy against the bare resistor at
       tt, ss and ff, the pin at 0.5 and 0.9 V, the corner table from stored
       logs); ``python -m sizing.bias`` prints 0.870 to 1.176 times nominal
       over the five corners; the sizing's supply assert at the top of the
       range.
     - The bench source is covered. ngspice applies no temperature
       coefficient to this resistor's model, so the range holds only the
       sheet's corner (``doc/ibias_source.md``). The sizing's supply assert
       at the top of the range is not built.
   * - 42
     - CI time: the primitives alone took 20.4 minutes on 2 cores, 13.5 of
       them pytest, mostly ngspice runs one at a time, and the column's
       benches are estimated at 43 minutes more.
     - serious
     - The kit's model cards are written out by section instead of a ``.lib``
       line, which costs about 10 s a run; stored kit figures for the sizing's
       tests; ideal stand-ins for the benches' post-processing; shared live
       runs; pytest on two xdist workers.
     - ``doc/ci_time.md``, from a clean-clone ``.ci/run`` held to 2 cores.
     - covered for the primitives; the column's benches are not built
