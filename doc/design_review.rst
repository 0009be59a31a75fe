Design review
=============

The column's plan was checked in two rounds before any block was built. Every
finding comes with a case that fails, and it stays open until a test or a
sign-off figure would catch that case again. The first round changed the plan
into the one we build from. The second round came later, and its fixes are not
in the plan yet, so its rules below are binding on each part when the part is
built. Whoever builds a part should read its rows here first and update the
state when the covering test or figure exists.

So far only two parts exist: the bolometer model with its pytest tests
(``tests/test_bolometer.py``) and the cascode mirror primitive with its
sign-off rows (``cascode_mirror.ratio_error_pct`` at every corner, and
``cascode_mirror_mc.ratio_pct`` for mirrors A and B and
``cascode_mirror_mc.ratio_p_pct`` for mirror C over 30 samples).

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
     - not built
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
     - not built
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
     - not built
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
     - not built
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
     - Both ``pixel_read`` benches choose the trim code from VOUT alone, by
       nulling VOUT(190) - 2 VOUT(110) + VOUT(30) with the heating on and the
       IR constant. IFPN is never part of the search. The frozen read stays
       only in the reduction, residual and offset figures, whose definitions
       do not change. A bench test shows that a mirror copy moved by +0.8 %
       and by -0.8 % moves the chosen code by at most one step.
     - not built yet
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
     - Every bench sets R0 of the pixel and of the reference from the
       corner's temperature, 381.9 kOhm at -40 C, 100 kOhm at 27 C and
       31.35 kOhm at 85 C, and keeps the thermal node as the rise above the
       substrate. The design gives VDET (or the bias scheme), C_int and the
       ramp scaling as ranges over temperature that keep the responsivity,
       supply current and output swing rows at every corner.
     - not built yet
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
     - not built yet
