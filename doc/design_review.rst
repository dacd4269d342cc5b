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
     - tune bench at the three corners on the schematic, commit 9da1c2e:
       f_high 142.7 to 154.9 MHz, td 255 to 790 ps (design notes,
       sections Operating point and Results of the tune bench); after
       extraction not run yet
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
     - charge-time test (tests/charge_time.test, within 1 % at td = 0 and
       200 ps) and tune at slow on the schematic (f_high 154.9 MHz); the
       startup bench is not run yet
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
     - window bench at the three corners on the schematic, commit 9da1c2e:
       the window is 0.039 to 0.077 of the swing, not 0.1, so the finding
       stands open in a new form (design notes, section Window at the
       capacitor)
   * - 4
     - The ``q_sw`` collector sat one diode drop below ``vdda`` with the
       emitter fixed. V_CE(on) then fell from 0.4 V at 25 µA to 0.14 V at
       50 µA and to about 0.1 V at 125 C. Lowering the base cured this but
       raised V_CE(off) to about 1.5 V at fast.
     - high
     - Both collectors are on low-impedance nodes at one reference level (the
       capacitor and a replica dump node), and the bases are referred to the
       same reference. The target was 0.3 V ≤ V_CE ≤ 1.2 V, on and off, at
       every corner and both ends of the range, and finding 13 tightened it.
       Every other npn13G2 collector gets the same treatment or an hv_nmos
       cascode.
     - vce_tune on the schematic at the three corners, commit 9da1c2e
       (at most 1.387 V); the V_CE table of the design notes shows static
       values outside 0.3 V to 0.9 V; push, startup and mc not run yet
   * - 5
     - The first plan let the tail and mirror drain voltages follow
       ``vdda``. With an Early voltage near 50 V for 1 µm hv devices, each
       0.3 V supply step moves f by about 1.8 %. That is about 6 %/V against
       the 2 %/V limit, and ripple_vdda comes to about 60 ps against 20 ps.
     - high
     - Every current source that sets frequency or duty is cascoded
       (``leg::mirror -cascode``) or has its drain on a node that does not
       follow the supply. A regulated local rail for the core is the
       alternative. Pushing is budgeted as four terms of 0.5 %/V each.
     - push at the three corners and ripple, not run yet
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
       9da1c2e), which flag margins under 100 mV still open, and the duty
       rows at slow on the schematic (51.2 % to 52.4 %)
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
     - tune linearity on the schematic, commit 9da1c2e: 2.51 % at typ,
       4.63 % at fast, 2.41 % at slow, with R_vi of 206 kΩ at Ic of 1.4 to
       4.2 µA at typ (design notes, section Follower linearity)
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
       fast. There 60 ps of ``buf`` skew costs 1.06 and 1.33 points. The
       4/1 µm units of ``m_out`` are fixed by the user's command and alone
       cost about 1.8 points as the worst of 40.
     - medium
     - The duty is budgeted at the highest frequency as ``m_out`` 1.8 points,
       ``m_cp`` and ``m_dis`` 0.5, comparator asymmetry 0.3 and ``buf`` skew
       0.3 (15 ps), which totals 2.9 against the 3 point limit.
     - tune duty rows on the schematic, commit 9da1c2e: 50.0 % to 52.4 %
       over the three corners; mc not run yet
   * - 12
     - If ``m_vi`` conducts before ``bias`` has started, ``m_out`` charges
       ``c_tim`` towards ``vdda`` at about 10 V/µs while the ``q_sw``
       emitters are near 0 V. V_CE then passes 1.5 V from ``vdda`` ≈ 1.6 V
       until the reference starts.
     - medium
     - ``bias`` enables the Ic path. Until it does, ``c_tim`` and the dump
       node are clamped to the level reference by devices that are off in
       normal operation.
     - startup at the three corners, on the schematic first, not run yet
   * - 13
     - A 1 V swing on the ``q_sw`` bases makes the shared emitter dip by
       about 0.51 V at each crossover, so a static V_CE of 1.2 V peaks near
       1.7 V.
     - medium
     - The ``q_sw`` bases swing 0.3 V to 0.4 V from their own follower.
       Static V_CE is 0.3 V to 0.9 V, with a transient peak of at most 1.3 V.
     - vce_tune on the schematic (at most 1.387 V at fast); the ``q_sw``
       bases are driven by the switched stage with about 0.5 V of swing, not
       0.3 V to 0.4 V, and side B peaks at 1.38 V at fast (design notes,
       section Open points); other benches not run yet
   * - 14
     - With ``m_out`` at {1 2} and C = 1.6 pF, f_high stays above 120 MHz at
       typ and fast and fails only at slow. At C = 1.4 pF it would pass at
       every corner, and catching the fault again would mean giving margin
       back.
     - medium
     - The patch has two named entries, ``spec:f_high`` and
       ``spec:duty_max`` (the duty moves to about 75 %). If a better design
       stops the first entry from catching, it becomes a listed miss (the
       architecture, section Faults).
     - faults check, not run yet

Later changes
=============

Any later change to the architecture gets the same review before design work
on it starts. When the run that covers a row exists, you replace "not run
yet" in that row with the run.
