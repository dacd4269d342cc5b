# VCO design notes

This page records the schematic of `vco` as it stands in blocks/vco/vco.spice, the figures it gives at the three locked corners, and the points where it still misses the specification or the targets of the plan. It covers the first step of the core's rework (the architecture, section Release plan, item 3): the reference and the window of decisions 2 and 7, the base drive of decision 3 and the start-up clamp of decision 5, with the push and drift benches. The converter and the current density (decisions 8 and 9) are the next step, so the follower converter of the first schematic is kept.

Every figure below comes from the schematic, not from an extracted layout, because `vco` is not laid out yet. The figures were made on the design of commit 47e3ef7 with these commands:

| figures | command | output |
|---|---|---|
| tune, push, drift | `signoff run signoff/vco.toml` | build/signoff/vco/spec/BENCH/CORNER/post.log |
| window, ripple, td | `signoff sim signoff/vco.toml window --schematic --corner CORNER` | post.log of the run folder |
| operating point, headroom | `make oppoint` | build/oppoint/tables.md |

The tune, push, drift and window runs were first made on the working tree that became commit 47e3ef7 and repeated at that commit with the same figures (the decks and the schematic did not change in the commit).

## Circuit

### Bias

`bias` makes one current I_h, the sum of two loops that share the cascode gate `pgc`:

| loop | devices | current |
|---|---|---|
| PTAT | Q1 against eight npn13G2 units Q80 to Q87 over Rp (rppd, 0.5 × 21 um), fed by the pmos pair XPP1, XPP2 and held equal by their cascodes | ΔVbe/Rp, rising with temperature |
| Vbe | Q5 holds the Vbe of its base across Rc (rppd, 0.5 × 137 um) through the nmos follower XMN | Vbe/Rc, falling with temperature |

The two currents are summed twice over (XSP0, XSP1 from the PTAT loop and XSN0, XSN1 from the Vbe loop) into the nmos diode XNH, whose gate is `ngh`. XNG copies `ngh` into the pmos diode XPG through the cascode XNGK, which gives the flat pmos gate `pg` of every current source on `vdda`. The collectors of Q8 and Q5 sit behind nmos cascodes (XNC8, XNC5) whose gate `s2` is two npn13G2 diodes (XQS2 over XQS1) fed from the PTAT mirror. The pmos cascode gate `pgc` is a diode (XMGC, 3/2 um) fed by a long nmos (XNGC, 0.5/8 um, gate on `vdda`), apart from the loops, so that the loops settle fast. A start-up branch (XUP, XUN, XUI1 to XUI3) pulls `pgp`, `pgn` and `pgc` down until `ngh` rises.

Each level is I_h (through a copy from `pg`) in an rppd resistor under a replica diode, and a follower of the same current density gives the I·R product at its source:

| level | use | replica | driver |
|---|---|---|---|
| `vlevt` | the bottom of `r_hys`, the dummy string on `sb`, the switched stage | pmos diode XPRT over XRRT (0.5 × 13 um) | pmos follower XPFT (24/0.5 um), which sinks the surplus of the fold sources, with about 2 pF (XCLT, 36 × 36 um) on the node |
| `vlev1` | the loads of the input stage, the base drive and the gain stage | nmos diode XNR1 over XRR1 (0.5 × 91 um) | nmos follower XNF1 (40/0.5 um) from `vdda`, with about 2 pF (XCL1, 36 × 36 um) |
| `gd` | the gate of the dump follower | nmos diode XNRD over XRRD (0.5 × 65.5 um) | none; XND (100/0.5 um) follows it at the dump node |

The switched tails (the four tails of `cmp`, the `buf` tail and the dump follower's bias XNDB) take their gate from `nght`, a copy of `ngh` through an rppd strip of 1 × 19.8 um and a 24 × 24 um cap_cmim, so that their switching does not kick `ngh`. The cascode gates of the mirrors (`gnc`, `gpc`), the converter enable (`gcv`) and the npn cascodes of the switched stage (`gsw`, a replica nmos diode standing on `vlevt`) are fed from `pg` and `pgc`.

The start-up clamp of decision 5 is the net `hold`. A long pmos (XHP, 0.5/8 um) and a capacitor to `vdda` (XCH) pull it up with the supply, and it falls only when both XHN (gate `ngh`) and XHN2 (gate `vlevt`) conduct, that is when the bias current and `vlevt` are up. While `hold` is high, XKC and XKD tie `ctim` and the dump node to `vlevt`. The converter's enable cascode takes its gate `gcv` from a copy of `pg`, so no Ic flows before the bias current does.

### Comparator and switch

`cmp` has four emitter-coupled npn13G2 stages, each with an nmos tail on `nght`:

| stage | devices | input | output | loads |
|---|---|---|---|---|
| input | XP1A, XP1B, tail XTP1 (28/1 um) | `ctim` and `tap` | `p1a`, `p1b` | rppd 1 × 7.9 um to `vlev1` |
| base drive | XBA, XBB, tail XTB (20/1 um) | `p1a`, `p1b` | `ba`, `bb`, the bases of `q_sw` and the inputs of `buf` | rppd 1 × 9.2 um to `vlev1`, 0.36 V to 0.38 V of swing |
| gain | XP2A, XP2B, tail XTP2 (8/1 um) | `p1a`, `p1b` | `p2a`, `p2b` | rppd 1 × 26.1 um to `vlev1` |
| switched | XSA, XSB, tail XTS (9/1 um) | `p2a`, `p2b` | `sa`, `sb` through the nmos cascodes XCA, XCB (gate `gsw`) | fold sources (six 8/1 um pmos on each side, cascoded by XFCA, XFCB) into `r_hys` on `sa` and a matching string of ten units on `sb`, both to `vlevt` |

The switched stage is folded: each output takes a constant current from its fold source, and the npn side that is on draws the whole tail out of it, so the output swings by I_tail·R between two levels above `vlevt`, set by the bias and the rppd loads and not by the supply. `r_hys` has one unit from `vlevt` to `tap` and nine from `sa` to `tap`. The latch pair and the capacitors across `r_hys` of the first schematic are gone.

`q_sw` steers the tail of `m_dis` (8·Ic) either out of `ctim` (side A, base `ba`) or out of the dump node (side B, base `bb`). The dump node is the source of XND, whose gate is `gd`; XNDB keeps a current in it while side B is off.

### Converter, mirrors and buffer

These are as in the first schematic, except for sizes. The follower in `m_vi` (sg13_hv_nmos, 20/2 um) holds `r_vi` (seven rppd strips of 0.5 × 20 um, 72.1 kOhm at typ) at vctrl minus its Vgs, and Ic flows through the enable cascode of `m_vi` (gate `gcv`) into the input of `m_out`, which sources 4·Ic into `ctim` through its cascode row `m_outc`. `m_cp` copies Ic into `m_dis` (units now 8/1 um), whose eight outputs sink 8·Ic. The output buffer `buf` is an nmos pair (16/0.5 um) on `ba` and `bb` with a pmos mirror load on `vddd`, followed by three inverters.

`cmp`, `bias`, `buf`, the cascode row `m_outc` and the top level are subcircuits written directly in blocks/vco/vco.spice. Every other cell is generated by the leg:: calls of blocks/vco/vco.tcl.

### Departures from the plan

Each of these is a row of signoff/pending. The schematic with these departures had one design review in this session (design review, findings 25 to 30), which found six faults from its own runs, three of them high: f_low at the ff, 125 C crossing (89 MHz), the mismatch duty at typ, and a stall of the oscillator under an offset of about 15 mV to 21 mV in the base drive. The last stands against the first departure below.

| departure | plan | reason |
|---|---|---|
| `q_sw` bases from a differential stage of their own (XBA, XBB) | a follower stage with 0.3 V to 0.4 V of swing | The stage gives the swing of the plan (0.36 V to 0.38 V) referred to `vlev1`, and the V_CE of `q_sw` stays 0.44 V to 0.68 V static and under 0.75 V peak at every corner and both ends of the range (headroom tables). A follower would add a Vbe of level shift and a pole to the loop delay, which is over its target already. Review finding 28 shows the cost: fed from the input stage beside the Schmitt loop, the base drive lets an offset of about 3σ park `ctim` at balance. |
| switched swing 0.64 V to 0.74 V | 1 V | The swing sets the window (0.1 of it), and the window sets the period. At a fixed Ic and C a smaller window raises f; with the follower's Ic of 3.7 uA to 13.2 uA and C = 1.8 pF, a window of about 70 mV puts f(vc_low) and f(vc_high) on either side of the rows. The next step resizes C and Ic together. |
| folded switched stage, `vlevt` held by a pmos follower | loads returned to the level reference | The loads still return to `vlevt`. The folding keeps the V_CE of the npn13G2 devices of the stage at 0.38 V to 0.86 V static while the outputs swing above the level, and the follower absorbs the constant current of the fold sources. |
| dump follower gate `gd` from a replica of its own | a buffered copy of the level | A replica of its own sets the dump level apart from `vlevt`, so that the window's level carries none of the dump current. The V_CE of side B stays within 0.05 V of side A's (headroom tables). |
| `nght`, a filtered copy of `ngh`, for the switched tails | not in the plan | It keeps the edges of the switched tails off `ngh` and the levels fed from it. |
| follower converter, R_vi of seven units, C = 1.8 pF | decisions 8 and 9 | The issue keeps Ic and the follower for the next step. |

## Operating point

At typ, from the window bench at 27 C and the operating-point tables:

| quantity | vc_low (1.0 V) | vc_high (1.8 V) | note |
|---|---|---|---|
| Ic | 3.79 uA | 11.65 uA | plan: at least 10 uA at vc_low (decision 8, next step) |
| R_vi | 72.1 kOhm | 72.1 kOhm | |
| K, C | 4, 1.797 pF | | C from the kit's cap_cmim model, 16 units of 8.6 um |
| `vlevt`, `vlev1`, `gd` | 1.151 V, 1.474 V, 2.196 V | same | |
| `ctim` between | 1.187 V and 1.257 V | 1.184 V and 1.260 V | |
| switched swing of `sb` | 718.6 mV | 683.8 mV | plan: 1 V |
| window at the capacitor | 70.6 mV | 75.9 mV | 0.098 and 0.111 of the swing, plan 0.1 within 10 % |
| loop delay td | 195.8 ps | 188.6 ps | plan: 150 ps at typ |
| supply current | 1.049 mA | 1.175 mA | limit 1.5 mA, target 1.15 mA at fast |

The window bench reads the thresholds as the values of `ctim` at the instants when `ba − bb` crosses zero, when the tail of `q_sw` is split evenly and the ramp turns. They hold the overshoot of the loop delay.

Two hand calculations check these figures at typ and vc_high:

- Period. The charge-time calculation (benches/charge_time.tcl, `chargetime::timing -c 1.797e-12 -charge 46.6e-6 -discharge 46.6e-6 -window 0.075882 -delay 0`, with K·Ic = 4 × 11.65 uA) gives 170.9 MHz; the tune bench measures 163.9 MHz. The 4 % gap is what about 75 fF of device capacitance on `ctim` beside `c_tim` would give. The delay is set to 0 because the measured window already holds the overshoot.
- Delay. The window should exceed the tap's step (68.5 mV, printed by the window bench) by the overshoot on both sides, 2·K·Ic·td/C = 2 × 46.6 uA × 188.6 ps / 1.797 pF = 9.8 mV, less what the finite loop gain gives away. It exceeds it by 7.4 mV. Twice the td would predict 19.6 mV.

The ripple and dump swing of the window bench were read once more from the same waveform file (window_3.dat at typ, vc_high and 27 C) with an awk line that takes max − min over the second half: 1.1152 mV on `vlevt` and 84.036 mV on the dump node, the figures that the post script prints. The `ctim` extremes of the operating-point run at the same point (1.184 V and 1.260 V) match the thresholds of the window bench (1.1840 V and 1.2599 V).

## Results of the tune bench

`signoff run signoff/vco.toml` at commit 47e3ef7, rows held to the schematic at every corner:

| row | limit | typ | fast | slow |
|---|---|---|---|---|
| vc_low_v | at least 0.2 V | 1.0 | 1.0 | 1.0 |
| vc_high_v | at most 1.8 V | 1.8 | 1.8 | 1.8 |
| f_low_mhz | at most 80 | 58.4 | 75.0 | 53.2 |
| f_high_mhz | at least 120 | 163.9 | 215.7 | 134.0 |
| nonlin_pct | at most 3 | 0.27 | 0.35 | 0.25 |
| duty_min_pct | at least 47 | 50.60 | 50.17 | 51.87 |
| duty_max_pct | at most 53 | 50.78 | 50.30 | 52.12 |
| idd_max_ma | at most 1.5 | 1.175 | 1.361 | 1.000 |
| vce_max_v | at most 1.5 | 0.995 | 1.116 | 0.941 |

Frequency in MHz at each control voltage:

| vctrl (V) | 1.0 | 1.1 | 1.2 | 1.3 | 1.4 | 1.5 | 1.6 | 1.7 | 1.8 |
|---|---|---|---|---|---|---|---|---|---|
| typ | 58.4 | 71.6 | 85.0 | 98.3 | 111.5 | 124.7 | 137.9 | 150.9 | 163.9 |
| fast | 75.0 | 92.7 | 110.5 | 128.1 | 145.8 | 163.4 | 180.9 | 198.3 | 215.7 |
| slow | 53.2 | 63.4 | 73.6 | 83.7 | 93.9 | 104.0 | 114.0 | 124.0 | 134.0 |

Every tune row is met at the three corners. f_low at fast (75.0 MHz) has 5 MHz of margin, and the crossings (make crossings) are not run yet. The linearity is now 0.25 % to 0.35 %: the window no longer shrinks with Ic, and with R_vi of 72 kOhm the follower's curvature is small against the span.

## Window, ripple and loop delay

`signoff sim signoff/vco.toml window --schematic --corner CORNER` at commit 47e3ef7. The temperature of each run is set by the bench; process, passives and supply are the corner's. Ripple and dump swing are peak to peak over the second half of each 400 ns run.

| corner | temp (C) | vctrl | window (mV) | swing of sb (mV) | window over swing | ripple vlevt (mV) | ripple vlev1 (mV) | ripple gd (mV) | dump swing (mV) | td (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | -40 | 1.0 | 67.5 | 683.2 | 0.0989 | 1.51 | 13.57 | 20.7 | 40.0 | 223.6 |
| typ | -40 | 1.8 | 72.8 | 647.6 | 0.1124 | 1.13 | 13.85 | 38.7 | 78.6 | 183.6 |
| typ | 27 | 1.0 | 70.6 | 718.6 | 0.0982 | 1.56 | 13.66 | 21.9 | 44.2 | 195.8 |
| typ | 27 | 1.8 | 75.9 | 683.8 | 0.1110 | 1.12 | 13.75 | 39.8 | 84.0 | 188.6 |
| typ | 125 | 1.0 | 69.9 | 731.4 | 0.0956 | 1.73 | 13.87 | 24.4 | 51.3 | 165.4 |
| typ | 125 | 1.8 | 75.9 | 691.1 | 0.1098 | 1.28 | 12.88 | 43.1 | 95.0 | 193.1 |
| fast | -40 | 1.0 | 67.9 | 681.8 | 0.0996 | 1.63 | 16.83 | 24.7 | 45.1 | 185.2 |
| fast | -40 | 1.8 | 73.1 | 636.2 | 0.1148 | 1.02 | 14.65 | 43.9 | 84.9 | 154.7 |
| fast | 27 | 1.0 | 71.2 | 718.5 | 0.0990 | 1.63 | 16.27 | 25.4 | 48.9 | 168.7 |
| fast | 27 | 1.8 | 76.6 | 674.0 | 0.1137 | 1.09 | 15.04 | 45.4 | 90.9 | 160.1 |
| fast | 125 | 1.0 | 71.3 | 736.2 | 0.0968 | 1.75 | 16.38 | 28.3 | 56.8 | 145.4 |
| fast | 125 | 1.8 | 77.5 | 686.2 | 0.1129 | 1.21 | 14.49 | 49.2 | 102.7 | 166.8 |
| slow | -40 | 1.0 | 67.0 | 682.1 | 0.0982 | 1.87 | 11.13 | 17.7 | 36.4 | 263.8 |
| slow | -40 | 1.8 | 72.0 | 645.2 | 0.1116 | 1.49 | 12.59 | 34.3 | 73.2 | 215.2 |
| slow | 27 | 1.0 | 69.8 | 717.9 | 0.0973 | 1.66 | 11.38 | 18.8 | 40.2 | 218.7 |
| slow | 27 | 1.8 | 75.2 | 687.3 | 0.1094 | 1.21 | 12.47 | 35.2 | 78.3 | 220.0 |
| slow | 125 | 1.0 | 68.6 | 728.4 | 0.0942 | 1.82 | 11.61 | 21.1 | 46.9 | 186.3 |
| slow | 125 | 1.8 | 74.6 | 694.6 | 0.1074 | 1.35 | 11.42 | 38.1 | 88.5 | 221.5 |

Against the targets of the issue:

- The window is 0.094 to 0.115 of the swing, where 0.09 to 0.11 is asked. It is over 0.11 at vc_high at typ (27 C and −40 C), at fast at every temperature and at slow and −40 C. At vc_high the overshoot K·Ic·td/C on each side is about 5 mV, 7 % of the window, against 1.6 mV at vc_low; the loop gain itself is not measured.
- The window moves by 4 % to 6 % from −40 C to 125 C at vc_high (72.8 mV to 75.9 mV at typ), and the swing by 5 % to 8 %, the opposite way.
- The ripple on `vlevt` is 1.0 mV to 1.9 mV, over the 1 mV target at every point. The ripple on `vlev1` is 11 mV to 17 mV. `vlev1` feeds the loads of the first three stages, and its ripple is common to both sides of each stage, so it moves the outputs together and not the thresholds. In the design review's runs (finding 25 on, section after the table) holding `vlev1` with an ideal source moved f by 0.04 % and the duty by 0.03 points. The target is still missed as written.
- The dump node swings 36 mV to 95 mV, and 102.7 mV at fast, 125 C and vc_high, over the 100 mV target. The V_CE of side B stays 0.49 V to 0.68 V static (headroom tables).
- td is 145 ps to 264 ps. At typ and 27 C it is 189 ps and 196 ps against the 150 ps target, and at slow 186 ps to 264 ps against at most 200 ps.

## Pushing

`signoff run signoff/vco.toml` at commit 47e3ef7, push bench, vctrl = 1.4 V, both supplies stepped together:

| corner | f at 3.0 V (MHz) | f at 3.3 V (MHz) | f at 3.6 V (MHz) | pushing (%/V) | vce_max_v |
|---|---|---|---|---|---|
| typ | 111.6331 | 111.5186 | 111.5498 | 0.342 | 0.999 |
| fast | 145.7011 | 145.6823 | 145.8278 | 0.333 | 1.111 |
| slow | 93.8876 | 93.7154 | 93.6160 | 0.612 | 0.939 |

The row's limit of 2 %/V is met at every corner; the issue's target of 0.5 %/V is missed at slow. The first schematic pushed 55 %/V at typ. At each corner the run at the corner's own supply gives the tune bench's f at 1.4 V to the last digit (111.5186, 145.8278 and 93.8876 MHz), which shows that the supply of each run took effect. At slow the step from 3.0 V to 3.3 V is the larger, and f falls as the supply rises. The operating-point tables show the `ngh` mirror output XNG in triode at slow (margin −26 mV). In one scratch run at slow, on a copy of commit 47e3ef7 with XNGK three times wider (24/1 um), which should lift XNG out of triode, the pushing rose to 0.80 %/V (93.191, 92.967 and 92.895 MHz); the change was not kept, and the cause of the pushing at slow is not found. The four terms of the pushing budget are not measured apart.

## Drift

`signoff run signoff/vco.toml` at commit 47e3ef7, drift bench, vctrl = 1.4 V at the corner's process and supply:

| corner | −40 C | 0 C | 27 C | 85 C | 125 C | drift (ppm/C) | Vbe slope of QS1 (mV/K) | vce_max_v |
|---|---|---|---|---|---|---|---|---|
| typ | 112.2338 | 111.5975 | 111.5186 | 113.5364 | 116.9636 | 295.9 | −1.154 | 1.061 |
| fast | 145.8278 | 144.3644 | 143.7778 | 144.5992 | 148.3132 | 191.2 | −1.158 | 1.111 |
| slow | 88.3309 | 88.1275 | 88.3016 | 90.7986 | 93.8876 | 395.4 | −1.140 | 1.107 |

f in MHz. The stretch row (at most 250 ppm/C) is missed at typ and slow. The binding row vce_drift (at most 1.5 V) is met. f(27 C) at typ is the tune bench's f at 1.4 V, and f at the corner's own temperature is the tune figure at fast (−40 C) and slow (125 C), so each temperature took effect; the Vbe of the diode QS1 falls by 1.14 to 1.16 mV/K at each corner.

### How much of the drift comes from the follower

Two scratch variants of the drift deck at typ, run in this session and not kept in the project, separate the converter from the rest of the core. Their f was read from the rising edges of `out` after 200 ns with an awk line, which gives the drift bench's figures to the last digit on the unchanged deck.

| variant | −40 C | 0 C | 27 C | 85 C | 125 C | drift (ppm/C) |
|---|---|---|---|---|---|---|
| schematic, with a 0 V source in series with `r_vi` to read Ic: f (MHz) | 112.2338 | 111.5975 | 111.5186 | 113.5364 | 116.9636 | 296 |
| the same run: Ic (uA) | 7.290 | 7.481 | 7.614 | 7.910 | 8.120 | |
| the same run: f / Ic (MHz/uA) | 15.40 | 14.92 | 14.65 | 14.35 | 14.41 | |
| the follower replaced by an ideal 7.6144 uA into the input of `m_out`: f (MHz) | 116.8428 | 113.4160 | 111.5146 | 109.6911 | 110.4679 | 389 |

Ic rises by 11.4 % from −40 C to 125 C, because the follower's Vgs falls by 0.45 mV/K (V(vi) rises from 0.521 V to 0.596 V) while the rppd of `r_vi` rises by 2.8 %. At a fixed Ic the core's f falls by 6.4 % over the same span, 4.9 % of it below 27 C. The window bench shows the window at typ growing by 3.5 % (vc_low) and 4.3 % (vc_high) from −40 C to 125 C, about two thirds of that fall. So at typ the follower does not cause the drift: its rising Ic cancels part of the core's fall below 27 C and turns f upwards above it, and without it the drift is about 390 ppm/C. The converter of the next step makes Ic follow only the resistor, so the core's own coefficient, the window's first, has to come down with it. The −40 C point of the ideal-current variant needed the ideal current ramped in after 20 ns, because its operating point at t = 0 failed with the current on from the start; the other four points were run with the current on from the start.

## Start-up

The clamp of decision 5 is drawn (section Bias), but the startup bench is not written, so the first full period after `bias` is up is not measured. In scratch decks of this session, which were not kept, the oscillation began 50 ns (fast) to 80 ns (slow) after the supply ramp at vc_mid; that span includes the bias start-up, and it is not the figure that the plan defines. The design review's runs met the startup row at the three corners and the four crossings, and found that `hold` falls at `vdda` of about 1.40 V, before the base drive works, so that the V_CE of `q_sw` side A peaks at 1.388 V at fast and vc_low and at 1.459 V at vc_high during a 1 us ramp (finding 30).

## What was tried

This step has two versions of the schematic, at commits 621727a and a9d71fd. The scratch variants run between them were not kept, so this section gives what changed and why, and the figures only where a kept run or the design review holds them.

1. The levels became I_h·R products with followers, in place of replicas fed from `vdda` in triode (commit 621727a). The first schematic pushed 55 %/V at typ (design review, finding 15); this one pushes 0.34 %/V.
2. The window became a fraction of a folded switched swing, with an input stage and a gain stage ahead of the switched stage and the `q_sw` bases on a stage of their own (commit 621727a). The linearity at fast went from 4.63 % (first schematic) to 0.35 %, and f_low at slow from 99.2 MHz to 53.2 MHz.
3. `vlevt` was the surplus current of the fold sources in an rppd strip of 1 × 33.9 um (commit 621727a). It is now the pmos follower XPFT on a replica (commit a9d71fd), whose output impedance is its 1/gm and not the strip's resistance.
4. The gate `s2` of the npn collector cascodes was two diodes and an rppd strip, fed from `pg` with a start-up device of its own (XUI4). It is now two diodes fed from the PTAT mirror, and the `pg` feed XNG got the cascode XNGK.
5. The replica feeds of `vlev1` and `gd` lost their cascodes (XMRC1, XMRCD) and got four times the width and half the resistor. The pmos sources from `pg` (fold sources, cascode gate feeds) were doubled in width, the nmos tails and the bias devices went from L = 2 um to 1 um, and the `buf` pair from 8 to 16 um, each to win saturation margin at slow.
6. `r_vi` went from six units to seven and the `m_dis` units from 4/1 um to 8/1 um, so that f_low at fast falls under 80 MHz (with six units Ic is 7/6 as large) and `m_dis` gains margin.
7. After commit 47e3ef7, XNGK three times wider, against the pushing at slow: 0.80 %/V against 0.61 %/V (section Pushing), not kept.

The misses that remain are on signoff/pending with their best figures: the drift stretch row, pushing at slow over 0.5 %/V, the window ratio over 0.11 at vc_high, the ripple of `vlevt` and `vlev1`, the dump swing at fast and 125 C, td, the supply current target at fast, and the saturation margins and V_CE below.

Run time: `bash .ci/run` on a clean clone at commit 6b21847, pinned to two cores with `taskset -c 0,1` and with an empty HOME, took 856 s, of which the spec check of `signoff run` (tune, push and drift at the three corners) took 706 s. At commit 47e3ef7 the spec check took 465 s on this 8-core machine while other simulations shared it.

## Headroom tables

The tables below are generated by `make oppoint` (scripts/oppoint.sh, benches/oppoint.sp and benches/oppoint_post.tcl) at commit 47e3ef7 and copied here unchanged, with their headings one level down.

Each case is a transient of 400 ns of benches/oppoint.sp on the schematic from power-up, with both supplies ramped from 0 V in 1 ns and a step ceiling of 50 ps. Every figure but the V_CE peak is taken over 200 ns to 400 ns, after the bias has settled. The column heads give the corner and the control voltage.

#### Node voltages and currents

Means over 200 ns to 400 ns; min and max are the extremes over the same span. Ic is the drain current of the follower in m_vi, and R_vi is V(vi) over Ic. f is taken from the rising edges of out over the same span.

| node | typ, 1.00 V | typ, 1.80 V | fast, 1.00 V | fast, 1.80 V | slow, 1.00 V | slow, 1.80 V |
|---|---|---|---|---|---|---|
| ctim min (V) | 1.187 | 1.184 | 1.197 | 1.194 | 1.111 | 1.108 |
| ctim max (V) | 1.257 | 1.260 | 1.265 | 1.268 | 1.180 | 1.183 |
| tap min (V) | 1.183 | 1.183 | 1.194 | 1.194 | 1.106 | 1.106 |
| tap max (V) | 1.256 | 1.256 | 1.264 | 1.263 | 1.180 | 1.180 |
| sa min (V) | 1.470 | 1.473 | 1.569 | 1.573 | 1.275 | 1.279 |
| sa max (V) | 2.194 | 2.193 | 2.257 | 2.256 | 2.008 | 2.008 |
| ba min (V) | 1.099 | 1.105 | 1.172 | 1.180 | 0.953 | 0.961 |
| ba max (V) | 1.481 | 1.481 | 1.536 | 1.535 | 1.335 | 1.334 |
| tail (V) | 0.716 | 0.674 | 0.702 | 0.664 | 0.671 | 0.620 |
| dump min (V) | 1.234 | 1.202 | 1.247 | 1.216 | 1.167 | 1.133 |
| dump max (V) | 1.278 | 1.286 | 1.293 | 1.301 | 1.214 | 1.222 |
| vlevt (V) | 1.151 | 1.151 | 1.152 | 1.152 | 1.087 | 1.088 |
| vlev1 (V) | 1.474 | 1.474 | 1.527 | 1.527 | 1.331 | 1.331 |
| gd (V) | 2.196 | 2.196 | 2.164 | 2.163 | 2.142 | 2.142 |
| in_top (V) | 2.420 | 2.219 | 2.725 | 2.541 | 2.146 | 1.923 |
| vi (V) | 0.273 | 0.840 | 0.271 | 0.851 | 0.301 | 0.850 |
| cp (V) | 0.690 | 0.784 | 0.691 | 0.779 | 0.654 | 0.760 |
| ngh (V) | 0.999 | 0.999 | 0.959 | 0.959 | 1.024 | 1.024 |
| pg (V) | 2.299 | 2.299 | 2.607 | 2.607 | 2.043 | 2.043 |
| pgc (V) | 1.702 | 1.702 | 1.832 | 1.832 | 1.588 | 1.589 |
| gnc (V) | 1.109 | 1.109 | 1.027 | 1.027 | 1.161 | 1.161 |
| gpc (V) | 1.607 | 1.607 | 1.974 | 1.975 | 1.240 | 1.240 |
| gcv (V) | 2.264 | 2.264 | 2.206 | 2.206 | 2.261 | 2.261 |
| gsw (V) | 2.153 | 2.153 | 2.079 | 2.079 | 2.132 | 2.132 |
| Ic (uA) | 3.79 | 11.65 | 4.21 | 13.22 | 3.73 | 10.53 |
| R_vi (kOhm) | 72.1 | 72.1 | 64.4 | 64.4 | 80.7 | 80.7 |
| I(vdda) (mA) | 0.966 | 1.045 | 1.087 | 1.176 | 0.834 | 0.902 |
| I(vddd) (mA) | 0.082 | 0.130 | 0.104 | 0.185 | 0.068 | 0.098 |
| supply total (mA) | 1.049 | 1.175 | 1.191 | 1.361 | 0.902 | 1.000 |
| f | 58.37 MHz (11 periods from 206.2 ns) | 163.91 MHz (32 periods from 202.3 ns) | 74.96 MHz (14 periods from 205.1 ns) | 215.69 MHz (42 periods from 200.7 ns) | 53.20 MHz (10 periods from 208.9 ns) | 133.95 MHz (26 periods from 203.0 ns) |

#### Saturation margins

Vds minus Vdsat in mV (rounded down), magnitudes for pmos, from the PSP operating-point outputs (vds, vdss) saved in the transient. Each figure is the 5th percentile of the margin over 200 ns to 400 ns, for the device of the row with the least margin. Figures under 100 mV are in bold.

| part | devices | typ, 1.00 V | typ, 1.80 V | fast, 1.00 V | fast, 1.80 V | slow, 1.00 V | slow, 1.80 V |
|---|---|---|---|---|---|---|---|
| m_vi follower | xm_vi XM2 | 916 | 251 | 904 | 229 | 861 | 208 |
| m_vi cascode | xm_vi XC2 | 978 | 806 | 1334 | 1175 | 663 | 476 |
| m_out input | xm_out XM4 | 365 | 119 | 353 | 120 | 367 | 110 |
| m_out input cascode | xm_outc XC1 | 104 | 338 | 158 | 370 | **-15** | 247 |
| m_out output | xm_out XM2, XM3, XM5, XM6 | 368 | 121 | 356 | 122 | 374 | 113 |
| m_out output cascode | xm_outc XC2 to XC5 | 1272 | 1303 | 1623 | 1649 | 955 | 992 |
| m_cp | xm_cp XM2 | 368 | 122 | 356 | 123 | 374 | 113 |
| m_cp cascode | xm_cp XC2 | 1832 | 1772 | 2189 | 2130 | 1473 | 1408 |
| m_dis input | xm_dis XM6 | 181 | **67** | 141 | **31** | 202 | **82** |
| m_dis input cascode | xm_dis XC6 | 218 | 340 | 299 | 408 | **90** | 229 |
| m_dis output | xm_dis XM2 to XM5, XM7 to XM10 | 180 | **65** | 141 | **29** | 201 | **78** |
| m_dis output cascode | xm_dis XC2 to XC5, XC7 to XC10 | 174 | 164 | 253 | 232 | **32** | **24** |
| cmp input-stage tail | xcmp XTP1 | **97** | **96** | **79** | **77** | **63** | **62** |
| cmp base-drive tail | xcmp XTB | 192 | 188 | 229 | 223 | **85** | **81** |
| cmp gain-stage tail | xcmp XTP2 | 217 | 213 | 249 | 242 | 119 | 115 |
| cmp switched-stage tail | xcmp XTS | 260 | 227 | 300 | 275 | 146 | 127 |
| cmp npn cascodes | xcmp XCA, XCB | 149 | 151 | 277 | 280 | **-18** | **-15** |
| cmp fold sources | xcmp XFA0 to XFA5, XFB0 to XFB5 | 263 | 263 | 422 | 422 | 124 | 123 |
| cmp fold cascodes | xcmp XFCA, XFCB | 367 | 369 | 477 | 480 | 340 | 342 |
| dump follower | XND | 1888 | 1880 | 2195 | 2186 | 1620 | 1612 |
| dump follower source | XNDB | 941 | 907 | 984 | 949 | 822 | 784 |
| buf tail | xbuf XNT | **30** | **19** | 155 | 145 | **-141** | **-146** |
| bias PTAT loop mirror | xbias XPP1, XPP2 | 343 | 343 | 540 | 540 | 134 | 134 |
| bias PTAT loop cascodes | xbias XPPC1, XPPC2 | 169 | 169 | **-5** | **-5** | 294 | 294 |
| bias Q8 collector cascode | xbias XNC8 | 1651 | 1651 | 1871 | 1871 | 1475 | 1475 |
| bias Vbe loop mirror | xbias XPN1, XPN2 | 203 | 203 | 352 | 352 | **82** | **81** |
| bias Vbe loop cascodes | xbias XPNC1, XPNC2 | 311 | 310 | 169 | 169 | 358 | 358 |
| bias Vbe loop follower | xbias XMN | 1258 | 1258 | 1481 | 1481 | 1153 | 1153 |
| bias Q5 collector cascode | xbias XNC5 | 942 | 942 | 816 | 815 | 1005 | 1005 |
| bias sum sources | xbias XSP0, XSP1, XSN0, XSN1 | 208 | 208 | 359 | 359 | **85** | **84** |
| bias sum cascodes | xbias XSPC0, XSNC0 | 1542 | 1542 | 1750 | 1750 | 1318 | 1318 |
| bias ngh mirror outputs | xbias XNG, XNGP | 164 | 164 | 295 | 295 | **-26** | **-26** |
| bias pg feed cascode | xbias XNGK | 1599 | 1599 | 1782 | 1783 | 1491 | 1491 |
| bias pg input | xbias XPG | 263 | 262 | 420 | 420 | 124 | 123 |
| bias pg input cascode | xbias XPGC | 261 | 261 | 129 | 128 | 305 | 305 |
| bias npn cascode gate feed | xbias XMS | 349 | 349 | 552 | 552 | 139 | 138 |
| bias npn cascode gate feed cascode | xbias XMSC | 1110 | 1110 | 1127 | 1127 | 1148 | 1148 |
| bias gnc feed | xbias XMG1 | 270 | 269 | 430 | 430 | 129 | 128 |
| bias gnc feed cascode | xbias XMGC1 | 1439 | 1437 | 1695 | 1692 | 1174 | 1172 |
| bias gcv feed | xbias XMG2 | 264 | 264 | 425 | 425 | 121 | 121 |
| bias gcv feed cascode | xbias XMGC2 | 297 | 297 | 527 | 527 | **89** | **89** |
| bias gsw feed | xbias XMW1 | 264 | 264 | 425 | 425 | 123 | 122 |
| bias gsw feed cascode | xbias XMWC1 | 407 | 407 | 654 | 653 | 217 | 216 |
| bias level 1 replica feed | xbias XMR1 | 381 | 380 | 715 | 715 | 155 | 155 |
| bias level 1 follower | xbias XNF1 | 1560 | 1559 | 1833 | 1834 | 1360 | 1360 |
| bias dump gate replica feed | xbias XMRD | 836 | 826 | 1189 | 1179 | 560 | 551 |
| bias level t replica feed | xbias XMRT | 1829 | 1829 | 2167 | 2167 | 1536 | 1536 |
| bias level t follower | xbias XPFT | 845 | 845 | 854 | 854 | 769 | 769 |

Mean Vds and Vdsat in V of the same devices:

| part | typ, 1.00 V | typ, 1.80 V | fast, 1.00 V | fast, 1.80 V | slow, 1.00 V | slow, 1.80 V |
|---|---|---|---|---|---|---|
| m_vi follower | 1.050 / 0.134 | 0.428 / 0.176 | 1.019 / 0.115 | 0.389 / 0.159 | 1.029 / 0.167 | 0.418 / 0.210 |
| m_vi cascode | 1.098 / 0.120 | 0.952 / 0.145 | 1.434 / 0.099 | 1.301 / 0.126 | 0.817 / 0.153 | 0.655 / 0.178 |
| m_out input | 0.565 / 0.198 | 0.424 / 0.303 | 0.530 / 0.175 | 0.398 / 0.276 | 0.610 / 0.242 | 0.462 / 0.350 |
| m_out input cascode | 0.315 / 0.209 | 0.657 / 0.316 | 0.345 / 0.185 | 0.661 / 0.289 | 0.244 / 0.258 | 0.615 / 0.366 |
| m_out output | 0.567 / 0.198 | 0.426 / 0.303 | 0.533 / 0.175 | 0.400 / 0.276 | 0.617 / 0.242 | 0.465 / 0.350 |
| m_out output cascode | 1.513 / 0.208 | 1.654 / 0.315 | 1.838 / 0.184 | 1.970 / 0.288 | 1.241 / 0.253 | 1.392 / 0.364 |
| m_cp | 0.568 / 0.198 | 0.427 / 0.303 | 0.533 / 0.175 | 0.401 / 0.276 | 0.617 / 0.242 | 0.465 / 0.350 |
| m_cp cascode | 2.042 / 0.208 | 2.089 / 0.315 | 2.375 / 0.184 | 2.420 / 0.288 | 1.728 / 0.253 | 1.774 / 0.364 |
| m_dis input | 0.329 / 0.137 | 0.258 / 0.180 | 0.269 / 0.118 | 0.204 / 0.164 | 0.385 / 0.171 | 0.309 / 0.213 |
| m_dis input cascode | 0.361 / 0.138 | 0.526 / 0.180 | 0.422 / 0.118 | 0.576 / 0.162 | 0.269 / 0.173 | 0.452 / 0.215 |
| m_dis output | 0.329 / 0.137 | 0.257 / 0.180 | 0.270 / 0.118 | 0.202 / 0.164 | 0.386 / 0.171 | 0.306 / 0.213 |
| m_dis output cascode | 0.387 / 0.138 | 0.417 / 0.180 | 0.432 / 0.118 | 0.462 / 0.162 | 0.285 / 0.173 | 0.314 / 0.216 |
| cmp input-stage tail | 0.434 / 0.302 | 0.433 / 0.302 | 0.386 / 0.272 | 0.384 / 0.272 | 0.449 / 0.352 | 0.449 / 0.352 |
| cmp base-drive tail | 0.561 / 0.303 | 0.550 / 0.303 | 0.579 / 0.274 | 0.565 / 0.274 | 0.486 / 0.353 | 0.476 / 0.353 |
| cmp gain-stage tail | 0.588 / 0.303 | 0.576 / 0.303 | 0.599 / 0.274 | 0.586 / 0.274 | 0.521 / 0.354 | 0.511 / 0.354 |
| cmp switched-stage tail | 0.676 / 0.304 | 0.669 / 0.304 | 0.673 / 0.274 | 0.667 / 0.274 | 0.617 / 0.354 | 0.607 / 0.354 |
| cmp npn cascodes | 0.580 / 0.163 | 0.596 / 0.164 | 0.683 / 0.139 | 0.695 / 0.140 | 0.436 / 0.203 | 0.457 / 0.203 |
| cmp fold sources | 0.526 / 0.260 | 0.526 / 0.260 | 0.665 / 0.239 | 0.665 / 0.239 | 0.417 / 0.290 | 0.417 / 0.290 |
| cmp fold cascodes | 0.941 / 0.214 | 0.941 / 0.214 | 1.017 / 0.202 | 1.024 / 0.202 | 0.937 / 0.236 | 0.938 / 0.236 |
| dump follower | 2.036 / 0.137 | 2.050 / 0.145 | 2.322 / 0.117 | 2.336 / 0.125 | 1.802 / 0.170 | 1.817 / 0.177 |
| dump follower source | 1.264 / 0.306 | 1.250 / 0.306 | 1.278 / 0.276 | 1.264 / 0.276 | 1.198 / 0.356 | 1.183 / 0.356 |
| buf tail | 0.466 / 0.303 | 0.492 / 0.303 | 0.563 / 0.274 | 0.595 / 0.274 | 0.336 / 0.353 | 0.353 / 0.353 |
| bias PTAT loop mirror | 0.566 / 0.219 | 0.566 / 0.219 | 0.722 / 0.177 | 0.722 / 0.177 | 0.421 / 0.285 | 0.421 / 0.285 |
| bias PTAT loop cascodes | 0.356 / 0.184 | 0.356 / 0.184 | 0.156 / 0.157 | 0.156 / 0.157 | 0.526 / 0.231 | 0.526 / 0.231 |
| bias Q8 collector cascode | 1.808 / 0.145 | 1.808 / 0.145 | 2.010 / 0.117 | 2.010 / 0.117 | 1.663 / 0.187 | 1.663 / 0.187 |
| bias Vbe loop mirror | 0.500 / 0.287 | 0.500 / 0.287 | 0.636 / 0.266 | 0.637 / 0.266 | 0.395 / 0.312 | 0.395 / 0.312 |
| bias Vbe loop cascodes | 0.551 / 0.231 | 0.551 / 0.231 | 0.404 / 0.221 | 0.404 / 0.221 | 0.607 / 0.248 | 0.607 / 0.248 |
| bias Vbe loop follower | 1.532 / 0.210 | 1.532 / 0.210 | 1.799 / 0.191 | 1.799 / 0.191 | 1.391 / 0.237 | 1.391 / 0.237 |
| bias Q5 collector cascode | 1.193 / 0.170 | 1.193 / 0.170 | 1.080 / 0.147 | 1.080 / 0.147 | 1.204 / 0.198 | 1.204 / 0.198 |
| bias sum sources | 0.505 / 0.287 | 0.505 / 0.287 | 0.644 / 0.266 | 0.644 / 0.266 | 0.399 / 0.312 | 0.398 / 0.312 |
| bias sum cascodes | 1.729 / 0.184 | 1.729 / 0.184 | 1.906 / 0.153 | 1.907 / 0.153 | 1.551 / 0.231 | 1.551 / 0.231 |
| bias ngh mirror outputs | 0.488 / 0.302 | 0.488 / 0.302 | 0.617 / 0.272 | 0.617 / 0.272 | 0.329 / 0.354 | 0.329 / 0.354 |
| bias pg feed cascode | 1.811 / 0.195 | 1.811 / 0.195 | 1.989 / 0.180 | 1.989 / 0.180 | 1.714 / 0.223 | 1.714 / 0.223 |
| bias pg input | 0.525 / 0.260 | 0.525 / 0.260 | 0.661 / 0.239 | 0.661 / 0.239 | 0.416 / 0.290 | 0.416 / 0.290 |
| bias pg input cascode | 0.476 / 0.213 | 0.476 / 0.213 | 0.332 / 0.202 | 0.332 / 0.202 | 0.541 / 0.235 | 0.541 / 0.235 |
| bias npn cascode gate feed | 0.572 / 0.219 | 0.572 / 0.219 | 0.734 / 0.177 | 0.734 / 0.177 | 0.426 / 0.285 | 0.426 / 0.285 |
| bias npn cascode gate feed cascode | 1.314 / 0.183 | 1.314 / 0.183 | 1.313 / 0.152 | 1.313 / 0.152 | 1.379 / 0.230 | 1.379 / 0.230 |
| bias gnc feed | 0.531 / 0.260 | 0.531 / 0.260 | 0.671 / 0.239 | 0.671 / 0.239 | 0.420 / 0.290 | 0.420 / 0.290 |
| bias gnc feed cascode | 1.660 / 0.212 | 1.660 / 0.212 | 1.901 / 0.199 | 1.901 / 0.199 | 1.419 / 0.234 | 1.419 / 0.234 |
| bias gcv feed | 0.526 / 0.260 | 0.526 / 0.260 | 0.666 / 0.239 | 0.666 / 0.239 | 0.413 / 0.290 | 0.413 / 0.290 |
| bias gcv feed cascode | 0.511 / 0.212 | 0.511 / 0.212 | 0.728 / 0.199 | 0.728 / 0.199 | 0.327 / 0.236 | 0.327 / 0.236 |
| bias gsw feed | 0.526 / 0.260 | 0.526 / 0.260 | 0.666 / 0.239 | 0.666 / 0.239 | 0.415 / 0.290 | 0.415 / 0.290 |
| bias gsw feed cascode | 0.621 / 0.213 | 0.621 / 0.213 | 0.855 / 0.200 | 0.855 / 0.200 | 0.453 / 0.235 | 0.453 / 0.235 |
| bias level 1 replica feed | 0.644 / 0.261 | 0.644 / 0.261 | 0.958 / 0.239 | 0.959 / 0.239 | 0.448 / 0.290 | 0.448 / 0.290 |
| bias level 1 follower | 1.826 / 0.262 | 1.826 / 0.262 | 2.073 / 0.236 | 2.073 / 0.236 | 1.669 / 0.306 | 1.669 / 0.306 |
| bias dump gate replica feed | 1.104 / 0.261 | 1.104 / 0.261 | 1.436 / 0.240 | 1.437 / 0.240 | 0.858 / 0.291 | 0.858 / 0.291 |
| bias level t replica feed | 2.091 / 0.261 | 2.091 / 0.261 | 2.408 / 0.240 | 2.408 / 0.240 | 1.827 / 0.290 | 1.827 / 0.290 |
| bias level t follower | 1.151 / 0.306 | 1.151 / 0.306 | 1.152 / 0.298 | 1.152 / 0.298 | 1.087 / 0.318 | 1.088 / 0.318 |

#### V_CE of the npn13G2 devices

Low and high are the 5th and 95th percentiles of V_CE over 200 ns to 400 ns, the two static levels. The peak is the greatest value over the whole transient, power-up included. Static values outside 0.3 V to 0.9 V and peaks over 1.3 V are in bold.

##### V_CE at typ (V)

| device | low, typ, 1.00 V | high, typ, 1.00 V | peak, typ, 1.00 V | low, typ, 1.80 V | high, typ, 1.80 V | peak, typ, 1.80 V |
|---|---|---|---|---|---|---|
| q_sw side A (XQ1, XQ4) | 0.469 | 0.591 | 0.660 | 0.497 | 0.636 | 0.728 |
| q_sw side B (XQ2, XQ3) | 0.516 | 0.639 | 0.681 | 0.519 | 0.666 | 0.722 |
| cmp XP1A | 0.687 | **0.969** | 0.995 | 0.709 | **0.955** | 0.959 |
| cmp XP1B | 0.668 | **0.989** | 0.992 | 0.695 | **0.978** | 0.980 |
| cmp XBA | 0.512 | **0.946** | 0.952 | 0.552 | **0.954** | 0.958 |
| cmp XBB | 0.504 | **0.941** | 0.946 | 0.534 | **0.943** | 0.949 |
| cmp XP2A | 0.437 | **0.914** | 0.918 | 0.459 | **0.917** | 0.923 |
| cmp XP2B | 0.433 | **0.916** | 0.922 | 0.451 | **0.918** | 0.925 |
| cmp XSA | 0.406 | 0.803 | 0.928 | 0.404 | 0.782 | 0.947 |
| cmp XSB | 0.410 | 0.809 | 0.896 | 0.414 | 0.785 | 0.905 |
| bias XQ80 to XQ87 | 0.506 | 0.522 | 0.534 | 0.506 | 0.522 | 0.534 |
| bias XQ1 | 0.703 | 0.711 | 0.799 | 0.703 | 0.711 | 0.799 |
| bias XQ5 | 0.431 | 0.591 | 0.810 | 0.432 | 0.590 | 0.810 |
| bias XQS2 | 0.691 | 0.717 | 0.800 | 0.692 | 0.717 | 0.800 |
| bias XQS1 | 0.692 | 0.717 | 0.800 | 0.692 | 0.717 | 0.800 |

##### V_CE at fast (V)

| device | low, fast, 1.00 V | high, fast, 1.00 V | peak, fast, 1.00 V | low, fast, 1.80 V | high, fast, 1.80 V | peak, fast, 1.80 V |
|---|---|---|---|---|---|---|
| q_sw side A (XQ1, XQ4) | 0.493 | 0.602 | 0.674 | 0.513 | 0.647 | 0.739 |
| q_sw side B (XQ2, XQ3) | 0.548 | 0.650 | 0.709 | 0.558 | 0.679 | 0.747 |
| cmp XP1A | 0.798 | **1.091** | 1.097 | 0.819 | **1.077** | 1.081 |
| cmp XP1B | 0.779 | **1.112** | 1.115 | 0.808 | **1.099** | 1.102 |
| cmp XBA | 0.571 | **0.997** | 1.006 | 0.617 | **0.999** | 1.014 |
| cmp XBB | 0.564 | **0.991** | 0.999 | 0.592 | **0.994** | 1.003 |
| cmp XP2A | 0.501 | **0.970** | 0.978 | 0.524 | **0.973** | 0.983 |
| cmp XP2B | 0.497 | **0.973** | 0.982 | 0.516 | **0.976** | 0.985 |
| cmp XSA | 0.410 | 0.737 | 0.891 | 0.409 | 0.731 | 0.921 |
| cmp XSB | 0.415 | 0.736 | 0.864 | 0.419 | 0.717 | 0.875 |
| bias XQ80 to XQ87 | 0.652 | 0.684 | 0.695 | 0.652 | 0.684 | 0.695 |
| bias XQ1 | 0.768 | 0.786 | 0.867 | 0.767 | 0.786 | 0.867 |
| bias XQ5 | 0.473 | 0.760 | 0.923 | 0.471 | 0.761 | 0.923 |
| bias XQS2 | 0.740 | 0.793 | 0.872 | 0.739 | 0.793 | 0.872 |
| bias XQS1 | 0.745 | 0.793 | 0.872 | 0.745 | 0.793 | 0.872 |

##### V_CE at slow (V)

| device | low, slow, 1.00 V | high, slow, 1.00 V | peak, slow, 1.00 V | low, slow, 1.80 V | high, slow, 1.80 V | peak, slow, 1.80 V |
|---|---|---|---|---|---|---|
| q_sw side A (XQ1, XQ4) | 0.437 | 0.572 | 0.622 | 0.475 | 0.632 | 0.691 |
| q_sw side B (XQ2, XQ3) | 0.486 | 0.622 | 0.647 | 0.501 | 0.663 | 0.688 |
| cmp XP1A | 0.547 | 0.781 | 0.868 | 0.565 | 0.768 | 0.796 |
| cmp XP1B | 0.528 | 0.802 | 0.804 | 0.550 | 0.790 | 0.791 |
| cmp XBA | 0.446 | 0.851 | 0.853 | 0.482 | 0.856 | 0.860 |
| cmp XBB | 0.439 | 0.847 | 0.848 | 0.467 | 0.848 | 0.850 |
| cmp XP2A | 0.364 | 0.809 | 0.811 | 0.384 | 0.811 | 0.814 |
| cmp XP2B | 0.360 | 0.812 | 0.814 | 0.377 | 0.814 | 0.816 |
| cmp XSA | 0.380 | 0.864 | 0.941 | 0.380 | 0.848 | 0.930 |
| cmp XSB | 0.386 | 0.864 | 0.900 | 0.389 | 0.841 | 0.899 |
| bias XQ80 to XQ87 | 0.316 | 0.316 | 0.333 | 0.316 | 0.316 | 0.333 |
| bias XQ1 | 0.597 | 0.597 | 0.692 | 0.597 | 0.597 | 0.692 |
| bias XQ5 | 0.368 | 0.368 | 0.646 | 0.368 | 0.368 | 0.646 |
| bias XQS2 | 0.597 | 0.598 | 0.691 | 0.597 | 0.598 | 0.691 |
| bias XQS1 | 0.597 | 0.598 | 0.691 | 0.597 | 0.598 | 0.691 |

#### Flagged values

58 values are outside their limits.

| device | rule | outside at |
|---|---|---|
| m_out input cascode (xm_outc XC1) | margin at least 100 mV | slow, 1.00 V |
| m_dis input (xm_dis XM6) | margin at least 100 mV | typ, 1.80 V; fast, 1.80 V; slow, 1.80 V |
| m_dis input cascode (xm_dis XC6) | margin at least 100 mV | slow, 1.00 V |
| m_dis output (xm_dis XM2 to XM5, XM7 to XM10) | margin at least 100 mV | typ, 1.80 V; fast, 1.80 V; slow, 1.80 V |
| m_dis output cascode (xm_dis XC2 to XC5, XC7 to XC10) | margin at least 100 mV | slow, 1.00 V; slow, 1.80 V |
| cmp input-stage tail (xcmp XTP1) | margin at least 100 mV | typ, 1.00 V; typ, 1.80 V; fast, 1.00 V; fast, 1.80 V; slow, 1.00 V; slow, 1.80 V |
| cmp base-drive tail (xcmp XTB) | margin at least 100 mV | slow, 1.00 V; slow, 1.80 V |
| cmp npn cascodes (xcmp XCA, XCB) | margin at least 100 mV | slow, 1.00 V; slow, 1.80 V |
| buf tail (xbuf XNT) | margin at least 100 mV | typ, 1.00 V; typ, 1.80 V; slow, 1.00 V; slow, 1.80 V |
| bias PTAT loop cascodes (xbias XPPC1, XPPC2) | margin at least 100 mV | fast, 1.00 V; fast, 1.80 V |
| bias Vbe loop mirror (xbias XPN1, XPN2) | margin at least 100 mV | slow, 1.00 V; slow, 1.80 V |
| bias sum sources (xbias XSP0, XSP1, XSN0, XSN1) | margin at least 100 mV | slow, 1.00 V; slow, 1.80 V |
| bias ngh mirror outputs (xbias XNG, XNGP) | margin at least 100 mV | slow, 1.00 V; slow, 1.80 V |
| bias gcv feed cascode (xbias XMGC2) | margin at least 100 mV | slow, 1.00 V; slow, 1.80 V |
| cmp XP1A | V_CE static high at most 0.9 V | typ, 1.00 V; typ, 1.80 V; fast, 1.00 V; fast, 1.80 V |
| cmp XP1B | V_CE static high at most 0.9 V | typ, 1.00 V; typ, 1.80 V; fast, 1.00 V; fast, 1.80 V |
| cmp XBA | V_CE static high at most 0.9 V | typ, 1.00 V; typ, 1.80 V; fast, 1.00 V; fast, 1.80 V |
| cmp XBB | V_CE static high at most 0.9 V | typ, 1.00 V; typ, 1.80 V; fast, 1.00 V; fast, 1.80 V |
| cmp XP2A | V_CE static high at most 0.9 V | typ, 1.00 V; typ, 1.80 V; fast, 1.00 V; fast, 1.80 V |
| cmp XP2B | V_CE static high at most 0.9 V | typ, 1.00 V; typ, 1.80 V; fast, 1.00 V; fast, 1.80 V |
