=============
Design review
=============

The plan of the ``vco`` block, the 3.3 V relaxation oscillator, was reviewed
before any design work started. The reviewers had only the requirements (the
statement of work and the locked specification) and the plan. Each of them
looked for one kind of failure across the whole design, in ordinary operation,
at limits and mode changes, or in the budgets. They worked concrete cases by
hand calculation with the device figures of the PDK, and nothing was
simulated in the review. The plan was then fixed, and the revised plan was
read once more with the same three kinds of failure in mind, which gave
findings 10 to 14. The fixed plan is the architecture, and most fixes below
appear there as the numbered items of section Design decisions.

The first schematic was then reviewed with its simulations in hand, which
gave findings 15 to 20, and the plan revised once more was read again, which
gave findings 21 to 24. These rows follow the Design review of the VCO plan,
sections Review of the first schematic and Review of the revised plan, third
round. The schematic of the first step of the core's rework, with its
departures from the plan, had one more review, given the schematic, the plan
and the figures of the design notes, which gave findings 25 to 30.

Findings
========

The table lists every finding with the run that is planned to cover it.
Severity is high, medium or low, or "not a fault" where the plan was right.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The paper's OTA switches the inputs of the 4/1 µm hv_pmos mirrors.
       With about 70 fF on the gate node and a gm below 90 µS at 25 µA, every
       turn-on costs 1 to 2 ns. At C = 5 pF and ΔVw = 0.1 V the typical
       f(vc_mid) drops to 57 to 71 MHz against 100 MHz, and f_high stays
       below 120 MHz at all three corners.
     - high
     - No mirror is ever switched off. ``m_out`` sources K·Ic continuously
       and ``m_dis`` sinks 2K·Ic as the tail of ``q_sw``. Only the pair
       switches, and it steers the tail at the capacitor node.
     - tune at the three corners on the schematic, commit 47e3ef7: f_high
       134.0 to 215.7 MHz; td 145 to 264 ps from the window bench (design
       notes, sections Results of the tune bench and Window, ripple and loop
       delay); after extraction not run yet
   * - 2
     - Every reversal overshoots by K·Ic·td/C, which adds 4·td to the period.
       With the 150 ps allowed for comparator and mirrors, f_high at slow was
       110 MHz against the 120 MHz limit. The startup row also needed
       f(vc_mid) of at least 90 MHz at slow, where the plan gave 75 MHz. A
       charge-time check against an ideal deck without delay would have
       matched eq. (7) and hidden the error.
     - high
     - The period formula contains 4·td (the architecture, section
       Oscillator). The targets are now f(vc_high) ≥ 130 MHz at slow and
       f(vc_low) ≤ 70 MHz at fast. The charge-time calculation and its ideal
       deck include td and are compared at td = 0 and 200 ps. The startup row
       counts at least 5 cycles at vc_low from 1.1 to 1.6 µs and no longer
       implies a floor on f(vc_mid).
     - charge-time test (tests/charge_time.test, within 1 % at td = 0 and 200
       ps) and tune at slow on the schematic, commit 47e3ef7 (f_high 134.0
       MHz); the startup bench is not run yet
   * - 3
     - One CML stage with a 1.0 V swing has a gain of 9.7 at 27 C and 7.3 at
       125 C. Through the 0.1 tap of ``r_hys`` the loop gain is 0.97 and
       0.73, which leaves no hysteresis at typ or slow. With a preamplifier
       gain of 10 the window is 70 to 80 mV in place of 100 mV and drifts by
       about 800 ppm/C.
     - high
     - A fully switched stage with a swing of I_h·R_L drives the divider. The
       comparator ahead of it keeps the loop gain through the tap at 10 or
       more at 125 C.
     - window bench at the three corners and at −40, 27 and 125 C on the
       schematic, commit 47e3ef7: the window is 0.094 to 0.115 of the
       switched swing (design notes, section Window, ripple and loop delay)
   * - 4
     - The ``q_sw`` collector sat one diode drop below ``vdda`` with the
       emitter fixed. V_CE(on) then fell from 0.4 V at 25 µA to 0.14 V at 50
       µA and to about 0.1 V at 125 C. Lowering the base cured this but
       raised V_CE(off) to about 1.5 V at fast.
     - high
     - Both collectors are on low-impedance nodes at one reference level (the
       capacitor and a replica dump node), and the bases are referred to the
       same reference. The target was 0.3 V ≤ V_CE ≤ 1.2 V, on and off, at
       every corner and both ends of the range, and finding 13 tightened it.
       Every other npn13G2 collector gets the same treatment or an hv_nmos
       cascode.
     - vce_tune, vce_push and vce_drift on the schematic at the three
       corners, commit 47e3ef7 (at most 1.116 V); the V_CE of ``q_sw`` is
       0.44 V to 0.68 V static, and other npn13G2 devices reach 1.11 V static
       (design notes, section Headroom tables); startup and mc not run yet
   * - 5
     - The first plan let the tail and mirror drain voltages follow ``vdda``.
       With an Early voltage near 50 V for 1 µm hv devices, each 0.3 V supply
       step moves f by about 1.8 %. That is about 6 %/V against the 2 %/V
       limit, and ripple_vdda comes to about 60 ps against 20 ps.
     - high
     - Every current source that sets frequency or duty is cascoded
       (``leg::mirror -cascode``) or has its drain on a node that does not
       follow the supply. A regulated local rail for the core is the
       alternative. Pushing is budgeted as four terms of 0.5 %/V each.
     - push at the three corners on the schematic, commit 47e3ef7: 0.34, 0.33
       and 0.61 %/V; the four terms are not measured apart; ripple not run
       yet
   * - 6
     - The rule that the thresholds stay 0.3 V away from either rail allowed
       a threshold at 2.5 V. At slow and 3.0 V, ``m_out`` is then left with
       0.5 V across it at 0.9 V of overdrive and delivers only 0.8 of K·Ic,
       so the duty reaches 55.6 %.
     - medium
     - Headroom is a window per corner, set by the saturation voltages of the
       tail and of the cascoded ``m_out``, with at least 100 mV of margin on
       every MOS that must be saturated. It is tabulated at typ, fast and
       slow and at both ends of the range (the architecture, section
       Operating point).
     - operating-point tables of the design notes (make oppoint, commit
       47e3ef7), which flag margins under 100 mV still open, and the duty
       rows at slow on the schematic (51.9 % to 52.1 %)
   * - 7
     - The linearity figures of 5 % and 1.2 % came from a follower biased at
       90 to 225 µA. An Ic of 25 µA needs an R_vi of about 24 kΩ, which the
       plan did not give, and at the measured currents the branches
       proportional to Ic would draw about 1.7 mA. Narrowing the range to 1.2
       to 1.8 V gives an Ic ratio of about 2.1, short of the 2.24 that the R
       and C spreads require.
     - medium
     - The operating point gives R_vi (about 50 kΩ at Ic ≈ 12 µA). The
       follower is to be measured at that point, and if it misses, the
       converter gets a defined offset or local feedback.
     - tune linearity on the schematic, commit 47e3ef7: 0.27 % at typ, 0.35 %
       at fast, 0.25 % at slow, with R_vi of 72 kΩ at Ic of 3.8 to 11.7 µA at
       typ; the converter loop of decision 9 is the next step
   * - 8
     - The five mc rows were taken as binding at fast and slow as well, which
       would cost 240 runs.
     - not a fault
     - None needed. ``signoff help spec`` states that rows with samples run
       at the typical corner or at the corners that a row names. The plan
       says the same, and ``make mc`` runs fast and slow outside CI.
     - make mc N=500, not run yet
   * - 9
     - At 120 MHz, 60 ps of buffer skew is 0.72 % of duty and not 1.2 %. The
       duty fault reruns all 27 tune runs and not 9.
     - low
     - Corrected in the budgets and in the CI table (the architecture,
       sections Operating point and CI budget).
     - none needed (corrected in the budgets)
   * - 10
     - Under a layout fault, signoff probes only nets that are labelled in
       the top cell. The V_CE probes on the npn13G2 devices inside ``cmp``
       and ``bias`` would return "no such vector" and void the run. Both spec
       faults would then count as not caught on every landing.
     - high
     - ``leg::block`` labels in ``vco`` every net on an npn13G2 collector,
       base or emitter, including the tail of ``q_sw``. One faulted run is to
       show this as soon as the layout exists.
     - faults check of signoff run, not run yet
   * - 11
     - The duty rows apply at vc_high, about 177 MHz at typ and 221 MHz at
       fast. There 60 ps of ``buf`` skew costs 1.06 and 1.33 points. The 4/1
       µm units of ``m_out`` are fixed by the user's command and alone cost
       about 1.8 points as the worst of 40.
     - medium
     - The duty is budgeted at the highest frequency as ``m_out`` 1.8 points,
       ``m_cp`` and ``m_dis`` 0.5, comparator asymmetry 0.3 and ``buf`` skew
       0.3 (15 ps), which totals 2.9 against the 3 point limit.
     - tune duty rows on the schematic, commit 47e3ef7: 50.2 % to 52.1 % over
       the three corners; the ``buf`` skew is not measured; mc not run yet
   * - 12
     - If ``m_vi`` conducts before ``bias`` has started, ``m_out`` charges
       ``c_tim`` towards ``vdda`` at about 10 V/µs while the ``q_sw``
       emitters are near 0 V. V_CE then passes 1.5 V from ``vdda`` ≈ 1.6 V
       until the reference starts.
     - medium
     - ``bias`` enables the Ic path. Until it does, ``c_tim`` and the dump
       node are clamped to the level reference by devices that are off in
       normal operation.
     - startup at the three corners, not run yet; the clamp is drawn (design
       notes, section Start-up)
   * - 13
     - A 1 V swing on the ``q_sw`` bases makes the shared emitter dip by
       about 0.51 V at each crossover, so a static V_CE of 1.2 V peaks near
       1.7 V.
     - medium
     - The ``q_sw`` bases swing 0.3 V to 0.4 V from their own follower.
       Static V_CE is 0.3 V to 0.9 V, with a transient peak of at most 1.3 V.
     - vce_tune on the schematic, commit 47e3ef7 (at most 1.116 V); the
       ``q_sw`` bases are driven by a differential stage of their own with
       0.36 V to 0.38 V of swing, not by a follower (a listed departure), and
       the V_CE of ``q_sw`` peaks at 0.75 V; startup and mc not run yet
   * - 14
     - With ``m_out`` at {1 2} and C = 1.6 pF, f_high stays above 120 MHz at
       typ and fast and fails only at slow. At C = 1.4 pF it would pass at
       every corner, and catching the fault again would mean giving margin
       back.
     - medium
     - The patch has two named entries, ``spec:f_high`` and ``spec:duty_max``
       (the duty moves to about 75 %). If a better design stops the first
       entry from catching, it becomes a listed miss (the architecture,
       section Faults).
     - faults check, not run yet
   * - 15
     - The replica feeds of ``vlev1``, ``vlev2`` and ``gl2`` are in triode
       (Vds 0.451 V against Vdsat 0.536 V at typ). At typ and vctrl = 1.4 V,
       f is 124.4, 106.8 and 110.5 MHz at 3.0, 3.3 and 3.6 V: 55 %/V against
       the 2 %/V limit, and 27 %/V at slow. With the levels held by ideal
       sources the core pushes 0.04 %/V.
     - high
     - The levels come from a supply-independent reference through a driver,
       with at least 100 mV of margin on every device at ss, 125 C and 3.0 V
       (decision 7).
     - push at the three corners on the schematic, commit 47e3ef7: 0.34, 0.33
       and 0.61 %/V (the target of 0.5 %/V is missed at slow); the level
       feeds have 155 mV or more of margin, but other bias devices are under
       100 mV at slow (design notes, sections Pushing and Headroom tables)
   * - 16
     - At Ic = 1.4 µA the 4/1 µm units of ``m_out``, ``m_cp`` and ``m_dis``
       run near threshold. A DC mismatch run of 40 seeds at typ gave a duty σ
       of 3.3 points at vc_low (worst −6.1 and +6.8), and seed 34 in
       transient gave 44.2 % against the 47 % floor. ``m_out`` alone gives
       1.5 points σ there.
     - high
     - An overdrive of at least 0.25 V on every Ic mirror at vc_low, so
       Ic(vc_low) is about 10 µA or more and R_vi is back near 50 kΩ;
       ``m_cp`` and ``m_dis`` sized to their 0.5-point budget (decision 8).
     - mc duty rows at typ, commit aefd40e: 47.43 % to 52.52 % in 40 samples,
       the rows met; Ic at vc_low 10.3 µA to 12.9 µA and at least 351 mV of
       overdrive on every Ic mirror (make oppoint, commit 02b1841); make mc at
       fast and slow not written yet
   * - 17
     - ``vlev2`` ripples 13.7 mV peak to peak at slow and vc_low, as much as
       the 13.3 mV window. Holding ``vlev2`` ideal moves f(vc_low) at slow
       from 99.2 to 69.5 MHz and the window to 19.2 mV.
     - high
     - Under 1 mV of ripple at the oscillation frequency on the levels
       (decision 7), and the window 0.1 of the swing within 10 % (decision
       2).
     - window bench at the three corners and three temperatures on the
       schematic, commit 47e3ef7: ripple 1.0 to 1.9 mV on ``vlevt`` and 11 to
       17 mV on ``vlev1`` (the target of 1 mV is missed), window 0.094 to
       0.115 of the swing, f_low at slow 53.2 MHz
   * - 18
     - The ``buf`` tail XNT is in triode at typ and slow. The rise and fall
       delays differ by 76 ps at typ and 176 ps at slow and 3.0 V, 2.7 to 3.1
       duty points at slow and vc_high.
     - medium
     - ``buf`` keeps its tail saturated at every corner, and the skew is at
       most 15 ps at every corner and at 3.0 V to 3.6 V.
     - buf_skew_ps in tune, commit aefd40e: 15.5, 13.6 and 20.9 ps at typ, fast
       and slow, 17.6 and 18.5 ps at typ at 3.0 V and 3.6 V, so the 15 ps is
       missed; the tail XNT keeps 139 mV at slow (make oppoint, commit
       02b1841); the duty rows are met (48.87 % to 49.87 %)
   * - 19
     - Nothing presets ``c_tim``, which starts near 0.8 V and climbs at
       K·Ic/C. At ss, −40 C, 3.0 V and vc_low the first edge of ``out`` came
       at 299 ns, so a 300 ns tune run reads f = 0.
     - medium
     - The clamp of decision 5, with a limit: the first full period begins
       within 50 ns of ``bias`` being up.
     - startup bench at the three corners, commit aefd40e, and at the four
       crossings (make crossings): 25 to 38 cycles; the first full period after
       the supply reaches its top ends 23 ns to 34 ns after it; the 50 ns from
       bias up is not measured as such
   * - 20
     - The window scales with Vbe and the follower's Vgs falls with
       temperature. At ff/bcs, 125 C and 3.0 V, f is 152.8 MHz at vctrl = 1.0
       V (row f_low at most 80), and at ss/wcs, −40 C and 3.0 V, f(1.8 V) is
       108.6 MHz (row f_high at least 120).
     - high
     - A bandgap-type swing, so that the window's temperature coefficient is
       under 100 ppm/K, and the frequency rows must hold at the four
       crossings (decision 7).
     - drift at the three corners, commit aefd40e: 518 to 588 ppm/C (the
       stretch row of 250 ppm/C is missed); the frequency rows are met at the
       four crossings (make crossings)
   * - 21
     - With a follower, R_vi near 50 kΩ and vctrl ≤ 1.8 V, Ic reaches 10 µA
       at slow only at about 1.52 V, so the Ic span at slow is 1.42. The rows
       need at least 2.43, and every C from 2.0 to 3.5 pF misses one of them.
     - high
     - A converter loop with a defined offset V0, a stated range about 1.1 V
       wide for a span of about 3, R_vi of 30 to 50 kΩ, C of 3 to 5 pF, and
       the current budget redone (decision 9).
     - the converter loop of decision 9 with V0 = 0, R_vi of 47.7 kΩ and C of
       5.2 pF: Ic spans 3.00 at every corner over 0.55 V to 1.65 V (make
       oppoint, commit 02b1841), and tune meets the frequency rows at the three
       corners (commit aefd40e) and the four crossings
   * - 22
     - The loop switches where its slope through the tap falls to 1. With
       bipolar stages at a loop gain of 10 at 125 C the window is 0.77 of the
       divider's value, and because that gain scales as 1/T the window moves
       by about 960 ppm/K.
     - high
     - Loop gain through the tap at least 30 at 125 C (window 0.90 of the
       divider's value, about 200 ppm/K), and the window measured at −40, 27
       and 125 C (decision 2).
     - window bench at −40, 27 and 125 C at the three corners, commit
       47e3ef7: the window is 0.094 to 0.115 of the swing and moves by 150 to
       370 ppm/K; the loop gain is not measured as such; drift as in finding
       20
   * - 23
     - The shortest benches of ``vco`` are push and startup, and neither
       measures f at vc_low or vc_high, so 152.8 MHz at vc_low would pass
       startup with 76 cycles.
     - medium
     - ``make crossings`` runs the short form of tune and startup at the four
       crossings.
     - make crossings, tune and startup at the four crossings: every row met
   * - 24
     - The dump node carries the whole tail, at least 80 µA switched at up to
       80 MHz, and 1 mV of ripple would need about 250 pF of decoupling or a
       12.5 Ω follower of about 2 mA.
     - medium
     - The dump node has a follower of its own, with its swing held inside
       the V_CE window of side B (at most 100 mV peak to peak); the 1 mV rule
       applies to the levels of the comparator and ``r_hys`` (decision 7).
     - window bench, commit 47e3ef7: the dump node swings 36 to 103 mV, over
       100 mV only at fast, 125 C and vc_high (102.7 mV); the V_CE of side B
       is 0.49 V to 0.68 V static
   * - 25
     - At the crossing ff/bcs, 125 C, 3.0 V and vctrl = 1.0 V, f is 89.06 MHz
       against the f_low row of at most 80 MHz (f_high 206.97 MHz). V(vi)
       rises from 0.271 V at fast to 0.354 V there, because the follower's
       Vgs falls by 83 mV over 165 K. The other three crossings pass: 40.4
       and 135.5 MHz at ss/wcs, −40 C, 3.0 V; 55.1 and 145.5 MHz at ff with
       wcs passives; 62.4 and 187.4 MHz at ss with bcs passives.
     - high
     - The converter loop of decision 9, with V0 from the reference, and the
       four crossings run again. Moving vc_low to 0.9 V would give about 74
       MHz there (interpolated), too little against the spread of finding 27.
     - make crossings: f_low at the ff, 125 C, 3.0 V crossing is 71.9 MHz with
       the converter loop (limit 80)
   * - 26
     - The mismatch duty rows fail at typ. In 40 seeds at vc_low the duty σ
       is 2.14 points (44.89 % to 55.47 %), and 6 seeds are outside 47 % to
       53 %; at vc_high σ is 1.41 points and 4 seeds are out. With MOS
       mismatch alone σ is 2.16 points (15 seeds), with npn13G2 and rppd
       mismatch alone 0.37 (8 seeds). Worked from the kit's mismatch figures,
       the single 8/1 µm input unit of ``m_dis`` at 73 mV of overdrive gives
       3.66 % of current error and the ``m_cp`` unit 1.65 %, together a duty
       σ of 2.15 points.
     - high
     - Decision 8: Ic at vc_low of 10 µA or more and at least 0.25 V of
       overdrive on every mirror; the ``m_dis`` input and ``m_cp`` sized to
       their 0.5-point budget with several units in common centroid and a
       longer L.
     - mc bench at typ, 40 samples, commit aefd40e: the duty rows are met
       (47.43 % to 52.52 %); at commit f29f6d4, with the m_dis units at 4/2 µm,
       sample 2 gave 53.07 %
   * - 27
     - At the fast corner and vc_low, 20 mismatch seeds give f from 64.6 to
       84.2 MHz, with 4 seeds over 80 MHz, and a duty of 43.21 % to 55.28 %,
       with 5 seeds out. The nominal 74.96 MHz leaves 6.7 % of margin against
       a frequency σ of about 7 %.
     - medium
     - As finding 26, then make mc at fast and slow.
     - the review's own runs of a copy of the schematic at commit 47e3ef7,
       not kept in the project; make mc, not written yet
   * - 28
     - The ``q_sw`` base drive is fed from the input stage, beside the
       Schmitt loop, so ``q_sw`` can reach balance before the loop trips and
       ``ctim`` then parks. An offset in series with the base of XBA of +18
       mV or −21 mV stops the oscillator at typ (``ctim`` 2.6 mV below the
       tap, ``ba`` and ``bb`` within 0.6 mV), and +15 mV or −18 mV at fast.
       Before the stall the duty leaves the rows (53.85 % at +16 mV at typ,
       55.05 % at +21 mV at slow). With a Vbe σ of about 2.6 mV a device, 15
       mV across the two pairs is about 2.9σ, about 0.2 % of parts
       (computed). None of 75 mismatch samples stalled.
     - high
     - Drive the ``q_sw`` bases from the output of the Schmitt loop (``sa``
       and ``sb``) through a level-shifting stage of their own, as decision 3
       reads, so that ``q_sw`` can switch only after the trip, and keep a
       test that puts about 20 mV of offset there.
     - the review's own runs of a copy of the schematic at commit 47e3ef7,
       not kept in the project; open, the base drive is a listed departure
   * - 29
     - The ``buf`` skew, from the zero crossing of ``ba − bb`` to that of
       ``out``, is 167 ps at slow and vc_low (0.89 duty points) and 143 ps at
       slow and vc_high (1.91 points at 134 MHz); 75 ps to 107 ps at the ff,
       125 C crossing, 69 ps with ss and bcs passives, 78 ps at typ. At slow
       and vc_high ``out`` has 52.12 % where the core has 50.21 %. The
       ``buf`` tail XNT is in triode at slow (margin −141 mV).
     - medium
     - Keep XNT saturated at ss and 125 C (a wider input pair, or a higher
       input common mode than the ``q_sw`` bases), use a symmetric
       differential-to-CMOS stage in place of the mirror load and the skewed
       inverter, and add a skew figure to tune.
     - buf_skew_ps in tune, as finding 18; the symmetric stage replaced the
       mirror load
   * - 30
     - During a 1 µs supply ramp at fast and vc_low, ``hold`` falls at about
       390 ns, at ``vdda`` of about 1.40 V, when ``vlev1`` is about 0.52 V
       and the base drive does not yet work. ``m_out`` then charges ``ctim``
       to about 1.40 V and the V_CE of ``q_sw`` side A peaks at 1.388 V at
       493 ns (1.333 V with ss and bcs passives, 1.315 V at ss, −40 C, 1.270
       V at typ). At vctrl = 1.8 V the peak is 1.459 V at fast, 1.452 V with
       a 5 µs ramp. The limit is 1.5 V and the plan's target 1.3 V.
     - medium
     - Release ``hold`` only when the comparator can drive: a series device
       gated by ``vlev1``, a ``vdda`` detector near 2.3 V, or the clamp on
       ``ctim`` kept until the base-drive tail carries current.
     - startup bench at vc_low, commit aefd40e: V_CE at most 1.41 V (fast)
       against the 1.3 V target and the 1.5 V limit. With vctrl at vc_high
       during the 1 µs ramp the V_CE of ``q_sw`` side A exceeds the 1.5 V
       limit at fast and at slow and −40 C, so the finding stays open

The review of findings 25 to 30 also found sound, in its own runs: the startup
row at the three corners and the four crossings (20 to 43 periods from 1.1 µs
to 1.6 µs, the first edge by 316 ns), the other rows at the crossings apart
from finding 25, the other mc rows at typ, and the window under mismatch. It
found that the window over the swing exceeds 0.11 at vc_high by the overshoot
K·Ic·td/C, and that holding ``vlev1`` with an ideal source moves f by 0.04 %
and the duty by 0.03 points, so its ripple of about 13 mV has no effect that
it could see. It did not run an extracted netlist, an AC analysis of the bias
loops or level followers, supply ramps slower than 5 µs, or mismatch at slow.

Later changes
=============

Any later change to the architecture gets the same review before design work
on it starts. When the run that covers a row exists, you replace "not run
yet" in that row with the run.
