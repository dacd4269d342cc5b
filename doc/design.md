# VCO design notes

This page records the schematic of `vco` as it stands in blocks/vco/vco.spice, the figures it gives at the three locked corners, at the four crossings and at the MOS cross corners, and the points where it still misses the specification or the targets of the plan. It covers the second step of the core's rework (the architecture, section Order of work, item 3): the converter and the current density of decisions 8 and 9, a balanced `buf`, the startup, mc and loop benches, the crossing study and the two spec faults. The reference, the window and the start-up clamp of the first step are kept, with new sizes. It also covers the short forms of the benches that CI runs and their long forms (section Short and long forms of the benches).

Every figure below comes from the schematic, not from an extracted layout, because `vco` is not laid out yet. The design was last changed in commit 02b1841; the later commits changed the benches. The figures were made with these commands:

| figures | command | output |
|---|---|---|
| tune, push, drift, startup, mc, faults | `signoff run signoff/vco.toml --only spec,faults -j 4` on a clean clone of commit cf939ee | build/signoff/vco/spec/BENCH/CORNER/post.log, build/signoff/vco/report.json |
| long forms, MOS cross corners | `make corners JOBS=7` at commit 23f809d (table written by scripts/corners.tcl of commit cf939ee), and `signoff sim signoff/vco.toml point --schematic` with the options named in section Short and long forms of the benches, at commit cf939ee | build/corners/table.md, post.log of each run folder |
| window, loop | `signoff sim signoff/vco.toml BENCH --schematic --corner CORNER` at commit 02b1841 | post.log of the run folder |
| buf skew at 3.0 V and 3.6 V | `signoff sim signoff/vco.toml tune --schematic --corner typ --at vdd=3.0` (and 3.6) at commit aefd40e | post.log of the run folder |
| crossings | `make crossings` at commit cf939ee (the working tree differed only in doc/design.md) | build/crossings/table.md |
| operating point, headroom | `sh scripts/oppoint.sh` at commit 02b1841 (the body of `make oppoint`, run without rebuilding the cells while other runs read them) | build/oppoint/tables.md |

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
| `vlevt` | the bottom of `r_hys`, the dummy string on `sb`, the switched stage | pmos diode XPRT over XRRT (0.5 × 35 um) | pmos follower XPFT (24/0.5 um), which sinks the surplus of the fold sources, with about 2 pF (XCLT, 36 × 36 um) on the node |
| `vlev1` | the loads of the input stage, the base drive and the gain stage | nmos diode XNR1 (1/0.5 um) over XRR1 (0.5 × 200 um), fed by XMR1 (8/1 um) | nmos follower XNF1 (40/0.5 um) from `vdda`, with about 2 pF (XCL1, 36 × 36 um) |
| `gd` | the gate of the dump follower | nmos diode XNRD (1/0.5 um) over XRRD (0.5 × 132 um), fed by XMRD (8/1 um) | none; XND (200/0.5 um) follows it at the dump node |

The switched tails (the four tails of `cmp`, the `buf` tail and the dump follower's bias XNDB) take their gate from `nght`, a copy of `ngh` through an rppd strip of 1 × 19.8 um and a 24 × 24 um cap_cmim, so that their switching does not kick `ngh`. The cascode gate `gpc` of `m_out` and `m_cp` is a pmos diode (XPGP, 1/1.8 um) fed from `ngh` by XNGP. The cascode gate `gca` of the converter amplifier is a long nmos diode (XNE2, 1/6 um) fed from `pg`, and the gate `gsw` of the npn cascodes of the switched stage is a replica nmos diode standing on `vlevt`.

The start-up clamp of decision 5 is the net `hold`. A long pmos (XHP, 0.5/8 um) and a capacitor to `vdda` (XCH) pull it up with the supply, and it falls only when both XHN (gate `ngh`) and XHN2 (gate `vlevt`) conduct, that is when the bias current and `vlevt` are up. While `hold` is high, XKC and XKD (10/0.5 um) tie `ctim` and the dump node to `vlevt`, and its inverse `holdb` (XHIP, XHIN) turns on the precharge of the converter (section Converter).

### Comparator and switch

`cmp` has four emitter-coupled npn13G2 stages, each with an nmos tail on `nght`:

| stage | devices | input | output | loads |
|---|---|---|---|---|
| input | XP1A, XP1B, tail XTP1 (22/1 um) | `ctim` and `tap` | `p1a`, `p1b` | rppd 1 × 7.9 um to `vlev1` |
| base drive | XBA, XBB, tail XTB (12/1 um) | `p1a`, `p1b` | `ba`, `bb`, the bases of `q_sw` and the inputs of `buf` | rppd 1 × 15.3 um to `vlev1`, about 0.35 V of swing |
| gain | XP2A, XP2B, tail XTP2 (8/1 um) | `p1a`, `p1b` | `p2a`, `p2b` | rppd 1 × 26.1 um to `vlev1` |
| switched | XSA, XSB, tail XTS (9/1 um) | `p2a`, `p2b` | `sa`, `sb` through the nmos cascodes XCA, XCB (gate `gsw`) | fold sources (five 8/1 um pmos on each side, cascoded by XFCA, XFCB of 40/0.5 um) into `r_hys` on `sa` and a matching string of ten units on `sb`, both to `vlevt` |

The switched stage is folded: each output takes a constant current from its fold source, and the npn side that is on draws the whole tail out of it, so the output swings by I_tail·R between two levels above `vlevt`, set by the bias and the rppd loads and not by the supply. `r_hys` has one unit from `vlevt` to `tap` and nine from `sa` to `tap`.

`q_sw` steers the tail of `m_dis` (8·Ic) either out of `ctim` (side A, base `ba`) or out of the dump node (side B, base `bb`). The dump node is the source of XND, whose gate is `gd`; XNDB keeps a current in it while side B is off.

### Converter

The converter of decision 9 sets Ic = vctrl/R_vi, with V0 = 0. The amplifier `ota_vi` is a folded cascode with a pmos input pair (XIA, XIB, 8/1 um) on a tail XT (8/1 um, gate `pg`), nmos sinks XSA, XSB (3/1 um, gate `ngh`), nmos cascodes XCA, XCB (4/1 um, gate `gca`) and a pmos mirror XMA, XMB (4/2 um). vctrl drives XIB and the top of `r_vi` (net `vi`) drives XIA, on the side of the mirror diode, so that the output `pgv` rises with `vi`. `pgv` is the common gate of the five units of `m_out` and of `m_cp`. The input unit of `m_out` sources Ic into `r_vi` through the cascode XC1 of `m_outc`, which closes the loop.

| part | devices | value at typ |
|---|---|---|
| `r_vi` | five rppd strips of 0.5 × 18.5 um in series (`leg::resarray`) | 47.7 kOhm |
| compensation | XCV, a 28 × 28 um cap_cmim from `pgv` to `vdda` | about 1.2 pF |
| precharge | XPU (1/1 um, gate `holdb`) ties `pgv` to `pre`, a pmos diode XPD (4/1 um) under `vdda` | off once `hold` falls |

The dominant pole is at `pgv`. The precharge holds `pgv` one pmos threshold under `vdda` while the bias starts, so that little Ic flows before the bias is up and the loop starts near its working point. Because `vi` is the only node that carries vctrl, the offset of the loop is that of the input pair and not a threshold, and the temperature dependence of Ic is that of `r_vi`.

### Mirrors and buffer

`m_out` is exactly the user's command, `leg::mirror m_out -dev hv_pmos -w 4 -l 1 -ratio {1 4} -dummies 1`, and `m_outc` stacks a 4/0.5 um cascode (gate `gpc`) over each of its units. Its outputs source 4·Ic into `ctim`. `m_cp` (4/1 um, cascode 4/0.5 um) copies Ic into the input of `m_dis` (units 8/4 um, ratio {1 8}), whose eight outputs sink 8·Ic as the tail of `q_sw`. `m_dis` has no cascode: its drain is the tail node, which `q_sw` holds a Vbe under the capacitor or the dump node and not near a supply (decision 4).

`buf` turns `ba − bb` into the CMOS clock on `vddd`. Its nmos pair (14/0.45 um, tail XNT 5/1 um on `nght`) has two pmos diode loads, and each side compares a copy of one diode current with a mirrored copy of the other (XP3 to XP6, XN3 to XN6). The two results drive two chains of inverters joined by weak cross-coupled inverters (XKA, XKB, XKC, XKD), and one chain drives the output inverter (XA4N 3/0.45 um, XA4P 6/0.4 um). A rising and a falling edge of `out` thus pass through the same kind of mirror and inverter, which the single mirror load of the first schematic did not give.

`cmp`, `bias`, `ota_vi`, `buf`, the cascode row `m_outc` and the top level are subcircuits written directly in blocks/vco/vco.spice. Every other cell is generated by the leg:: calls of blocks/vco/vco.tcl.

### Departures from the plan

Each of these is a row of signoff/pending. The first five come from the first step and are unchanged. The schematic of the first step had one design review in this session (design review, findings 25 to 30), and the converter, the current density and the `buf` of this step have had none.

| departure | plan | reason |
|---|---|---|
| `q_sw` bases from a differential stage of their own (XBA, XBB) | a follower stage with 0.3 V to 0.4 V of swing | The stage gives the swing of the plan (about 0.35 V) referred to `vlev1`, and the V_CE of `q_sw` stays 0.36 V to 0.66 V static and at most 0.75 V peak at every corner and both ends of the range (headroom tables). Review finding 28 shows the cost: fed from the input stage beside the Schmitt loop, the base drive lets an offset of about 3σ park `ctim` at balance. |
| switched swing 0.66 V to 0.75 V | 1 V | The swing sets the window (0.1 of it), and C and Ic were sized against the window it gives. |
| folded switched stage, `vlevt` held by a pmos follower | loads returned to the level reference | The loads still return to `vlevt`. The folding keeps the npn13G2 devices of the stage out of saturation while the outputs swing above the level, and the follower absorbs the constant current of the fold sources. |
| dump follower gate `gd` from a replica of its own | a buffered copy of the level | A replica of its own sets the dump level apart from `vlevt`, so that the window's level carries none of the dump current. |
| `nght`, a filtered copy of `ngh`, for the switched tails | not in the plan | It keeps the edges of the switched tails off `ngh` and the levels fed from it. |
| `c_tim` of 5.2 pF (16 units of 14.7 um) | 3 to 5 pF | With R_vi of 47.7 kOhm and the range of 0.55 V to 1.65 V, f at vc_low at fast must stay under 80 MHz, and the measured td adds to the period only at the top of the range. A smaller C moves f_low at fast towards the row. |
| the loop bench holds its own copy of the converter | not in the plan | The amplifier loop can be broken only inside the block, so benches/loop.sp repeats the devices of `ota_vi`, `r_vi`, XCV, the precharge, `m_out`, `m_outc`, `m_cp` and `m_dis` with the bias, and must be changed with blocks/vco/vco.spice whenever the converter changes. It runs on the schematic only. |

## Operating point

From the operating-point tables (section Headroom tables) and, for the window and td, the window bench at 27 C:

| quantity | typ, vc_low (0.55 V) | typ, vc_high (1.65 V) | fast, vc_low | slow, vc_high | note |
|---|---|---|---|---|---|
| V(vi) | 0.551 V | 1.650 V | 0.550 V | 1.648 V | the loop's offset is within 2 mV at every corner and end |
| Ic | 11.55 uA | 34.61 uA | 12.92 uA | 30.89 uA | at least 10 uA at vc_low (10.32 uA at slow); span 3.00 at every corner |
| R_vi | 47.7 kOhm | 47.7 kOhm | 42.6 kOhm | 53.4 kOhm | five units of rppd, 0.5 × 18.5 um |
| overdrive of the Ic mirrors | 363 mV | 611 mV | 351 mV | 673 mV | least of `m_out`, `m_cp` and `m_dis`; at least 250 mV at vc_low (decision 8) |
| K, C | 4, 5.22 pF | | | | C from the kit's cap_cmim model, 16 units of 14.7 um |
| `vlevt`, `vlev1`, `gd` | 1.275 V, 1.651 V, 2.219 V | same | 1.289 V, 1.717 V, 2.190 V | 1.186 V, 1.472 V, 2.153 V | |
| `ctim` between | 1.291 V and 1.364 V | 1.288 V and 1.367 V | 1.313 V and 1.384 V | 1.189 V and 1.266 V | |
| supply current | 0.974 mA | 1.260 mA | 1.117 mA | 1.072 mA | 1.465 mA at fast and vc_high (limit 1.5 mA, target 1.15 mA) |

## Converter loop

The loop bench (benches/loop.sp) runs the converter alone at vc_low and vc_high, with `ctim` held at 1.3 V and the tail at 0.7 V, so that `m_out`, `m_cp` and `m_dis` see the drain voltages of the oscillator and the amplifier sees the gate load of the five `m_out` units and `m_cp`. The loop is closed at DC. Two copies of the converter, each with its own bias, take a voltage injected in series between `vi` and the amplifier input `fb`, and a current injected into `vi`. Middlebrook's double injection combines them into the loop gain with the load of `fb` on `vi` kept:

T = (Tv·iy − ix) / ((Tv + 2)·ix + iy)

where Tv = −v(vi)/v(fb) in the first copy, and ix and iy = 1 − ix are the parts of the injected current that flow into `fb` and into `vi` in the second. The operating point is reached by a supply ramp of 200 ns (ngspice's `optran`), because gmin and source stepping fail on this circuit. benches/loop_post.tcl reads the unity-gain frequency, the phase margin there and the gain at 1 kHz. The test case tests/cases/two_pole.sp is an ideal two-pole loop broken between a 2 MOhm source and a 2 MOhm load; the same formula gives the hand figures (51.9° and 65.7°, tests/loop.test), where a voltage injection alone reads 53.2° and 70.6° and twice the gain.

`signoff run` does not run the loop bench, because no row of the specification uses it, so the figures below come from `signoff sim signoff/vco.toml loop --schematic --corner CORNER` at commit 02b1841 (the design has not changed since):

| corner | phase margin at vc_low (deg) | at vc_high (deg) | unity-gain frequency at vc_low (MHz) | at vc_high (MHz) | gain at 1 kHz, vc_low (dB) | vc_high (dB) |
|---|---|---|---|---|---|---|
| typ | 76.9 | 69.6 | 16.9 | 27.1 | 60.6 | 67.7 |
| fast | 72.0 | 62.5 | 26.4 | 41.8 | 63.2 | 70.2 |
| slow | 81.5 | 76.4 | 9.5 | 15.1 | 55.1 | 63.2 |

The least margin is 62.5°, at fast and vc_high, where Ic and the gm of the pair are greatest. XCV sets the dominant pole at `pgv` (section What was tried, item 5, shows the margin following its size). No run covers the extracted netlist.

## Results of the tune bench

`signoff run signoff/vco.toml --only spec,faults -j 4` on a clean clone of commit cf939ee, rows held to the schematic at every corner:

| figure | limit | typ | fast | slow |
|---|---|---|---|---|
| vc_low_v | at least 0.2 V | 0.55 | 0.55 | 0.55 |
| vc_high_v | at most 1.8 V | 1.65 | 1.65 | 1.65 |
| f_low_mhz | at most 80 | 59.5 | 76.6 | 49.6 |
| f_high_mhz | at least 120 | 160.7 | 208.4 | 129.1 |
| nonlin_pct | at most 3 | 2.17 | 2.23 | 2.37 |
| duty_min_pct | at least 47 | 49.54 | 49.47 | 49.34 |
| duty_max_pct | at most 53 | 49.89 | 49.77 | 50.04 |
| idd_max_ma | at most 1.5 | 1.259 | 1.465 | 1.073 |
| vce_max_v | at most 1.5 | 1.342 | 1.396 | 1.209 |
| buf_skew_ps | (no row; 15 ps in the plan) | 15.3 | 13.8 | 20.7 |

Frequency in MHz at each control voltage:

| vctrl (V) | 0.55 | 0.6875 | 0.825 | 0.9625 | 1.1 | 1.238 | 1.375 | 1.512 | 1.65 |
|---|---|---|---|---|---|---|---|---|---|
| typ | 59.5 | 73.1 | 86.5 | 99.5 | 112.3 | 124.7 | 137.0 | 149.0 | 160.7 |
| fast | 76.6 | 94.4 | 111.8 | 128.8 | 145.4 | 161.6 | 177.6 | 193.1 | 208.4 |
| slow | 49.6 | 60.5 | 71.0 | 81.3 | 91.3 | 101.0 | 110.5 | 119.9 | 129.1 |

Duty in % at each control voltage:

| duty (%) | 0.55 | 0.6875 | 0.825 | 0.9625 | 1.1 | 1.238 | 1.375 | 1.512 | 1.65 |
|---|---|---|---|---|---|---|---|---|---|
| typ | 49.89 | 49.80 | 49.74 | 49.69 | 49.62 | 49.62 | 49.59 | 49.56 | 49.54 |
| fast | 49.77 | 49.74 | 49.65 | 49.58 | 49.60 | 49.62 | 49.47 | 49.55 | 49.47 |
| slow | 50.04 | 49.89 | 49.77 | 49.70 | 49.64 | 49.55 | 49.49 | 49.41 | 49.34 |

Every tune row is met at the three corners. The span f_high/f_low is 2.7 at typ and fast and 2.6 at slow; Ic itself spans exactly 3.00 (section Operating point), and the rest is the fixed 4·td of the period, which also bends the curve at its top: the linearity is 2.2 % to 2.4 % against the design's target of 1.5 %. f_low at fast (76.6 MHz) and f_high at slow (129.1 MHz) keep 3.4 MHz and 9.1 MHz of margin, short of the plan's targets of 70 MHz and 130 MHz. The supply current at fast and vc_high is 1.465 mA, under the row's 1.5 mA and over the plan's 1.15 mA.

At slow these figures differ from those of the earlier per-point form (commit aefd40e: f_low 49.2 MHz, f_high 128.0 MHz, linearity 2.65 %, duty 48.87 % to 49.51 %), because that form measured from 200 ns, and at slow the oscillator gives its first full period only at about 212 ns after a 1 ns supply ramp, so its first periods were still settling. The short form counts its periods from the first edge (section Short and long forms of the benches), and the long form agrees with it there. The 60 ps step ceiling reads f low at fast (same section), so the true f_low at fast is about 0.5 % above the 76.6 MHz printed.

Two hand calculations check these figures at typ and vc_high:

- Period. The charge-time calculation (benches/charge_time.tcl, `chargetime::timing -c 5.223e-12 -charge 138.44e-6 -discharge 138.44e-6 -window 0.0788 -delay 0`, with K·Ic = 4 × 34.61 uA and the window of the window bench at 27 C, which holds the overshoot) gives 168.2 MHz; the tune bench measures 160.7 MHz. The 4.4 % gap is what about 0.25 pF on `ctim` beside `c_tim` would give; the device capacitance and the error of the mirror ratios are not separated.
- Span. f rises from 59.5 MHz to 160.7 MHz, 2.70 times, for an Ic span of 3.00. With T = a/Ic + 4·td and td = 224 ps (window bench, typ, 27 C, vc_low) and 215 ps (vc_high), 4·td is 0.90 ns and 0.86 ns, so the calculated ratio is (16.83 − 0.90)/3 + 0.86 = 6.17 ns against 6.22 ns measured at vc_high.

### Buffer skew

The tune bench prints buf_skew_ps at vc_high, the difference of the mean delays from the zero crossing of `ba − bb` to the rising and to the falling edges of `out`:

| run | rise delay (ps) | fall delay (ps) | skew (ps) |
|---|---|---|---|
| typ | 1206.95 | 1191.69 | 15.26 |
| fast | 1042.12 | 1028.28 | 13.84 |
| slow | 1501.17 | 1480.43 | 20.74 |
| typ at 3.0 V | | | 17.6 |
| typ at 3.6 V | | | 18.5 |

The short form takes the delays over the 5 measured periods of vc_high, widened by a quarter period, so over 6 rising and 5 falling edges. The 3.0 V and 3.6 V runs are `signoff sim signoff/vco.toml tune --schematic --corner typ --at vdd=3.0` (and 3.6) at commit aefd40e, with the earlier per-point form, and were not run again. The plan's 15 ps is met only at fast. The rise is later than the fall in every run, by an amount that hardly moves with the supply, so what is left is an imbalance between the two sides of the stage rather than a supply effect. At 160.7 MHz, 15.3 ps is 0.25 duty points. The tail XNT keeps 139 mV of margin at slow (headroom tables). The skew measurement is checked against an ideal deck, tests/cases/skew30.sp, whose pulse sources put 30 ps between the two edges in both orders (tests/measure.test).

## Crossings

`make crossings` runs the short form of tune and the startup bench once at each of the four crossings of the plan, through signoff/crossings.toml (signoff/vco.toml with the crossing corners), and writes the table below, copied here unchanged:

| crossing | process | hbt | res | cap | temp (C) | vdd (V) | tune.f_low_mhz | tune.f_high_mhz | tune.nonlin_pct | tune.duty_min_pct | tune.duty_max_pct | tune.idd_max_ma | tune.vce_max_v | startup.cycles | startup.vce_max_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | | | | | | | at most 80 | at least 120 | at most 3 | at least 47 | at most 53 | at most 1.5 | at most 1.5 | at least 5 | at most 1.5 |
| slow_cold | ss | wcs | wcs | wcs | -40 | 3.0 | 52.1403 | 142.4520 | 2.0779 | 49.4316 | 49.6262 | 1.13219 | 1.4872 | 25 | 1.3600 |
| fast_hot | ff | bcs | bcs | bcs | 125 | 3.0 | 71.9551 | 187.2023 | 2.3246 | 49.3412 | 49.9539 | 1.33029 | 1.1313 | 36 | 1.1396 |
| fast_dev_slow_rc | ff | bcs | wcs | wcs | 27 | 3.3 | 49.9428 | 136.4793 | 1.9723 | 49.6346 | 49.9565 | 1.15705 | 1.3006 | 25 | 1.2275 |
| slow_dev_fast_rc | ss | wcs | bcs | bcs | 27 | 3.3 | 71.9003 | 191.9607 | 2.3587 | 49.4212 | 49.8305 | 1.38776 | 1.3694 | 36 | 1.3464 |

A figure in bold misses the limit of the specification.
Commit cf939ee + changes. Each run is `signoff sim signoff/crossings.toml BENCH --schematic --corner CROSSING --out build/crossings/BENCH_CROSSING`, started by `make crossings`. The working tree differed from the commit in doc/design.md only.

Every row is met at the four crossings: f_low is at most 72.0 MHz (fast and hot at 3.0 V, where the review's runs of the first schematic gave 89.1 MHz) and f_high at least 136 MHz. The runs use the stepped tune bench with the default solver. The greatest V_CE of the tune bench at slow and cold, 1.487 V, is 13 mV under the row's 1.5 V; it is the comparator's input device XP1A about 54 ns after power-up, as in the drift bench at slow and −40 C.

## Mismatch

`signoff run` runs the mc bench in 40 samples at typ, sample k with seed k, and each sample runs vc_low and then vc_high in one transient (benches/mc.sp). `signoff run signoff/vco.toml --only spec,faults -j 4` on a clean clone of commit cf939ee:

| figure | least | greatest | mean | sigma |
|---|---|---|---|---|
| f_low_mhz | 55.239 | 67.913 | 59.883 | 2.589 |
| f_high_mhz | 152.894 | 176.880 | 161.054 | 4.763 |
| duty_min_pct | 47.425 | 52.142 | 49.677 | 0.986 |
| duty_max_pct | 48.829 | 52.551 | 50.332 | 0.853 |
| vce_max_v | 1.273 | 1.389 | 1.334 | 0.027 |
| duty at vc_low | 48.83 | 52.21 | 50.26 | 0.83 |
| duty at vc_high | 47.43 | 52.55 | 49.75 | 1.05 |

Every mc row is met at typ. The design's target of a duty within 50 ± 1.5 % in every sample is missed in 7 of 40: samples 2 (52.14 % and 52.55 % at vc_low and vc_high), 15 (48.44 % at vc_high), 20 (52.21 % at vc_high), 21 (51.51 % at vc_high), 31 (47.43 % at vc_high), 34 (47.86 % at vc_high) and 37 (51.96 % and 52.18 %). The earlier per-point form (commit aefd40e) gave 6 of 40, with sample 21 at 51.49 %. To check that `--at stretch=1.25` gives the mc bench time enough at the other corners, `signoff sim signoff/vco.toml mc --schematic --corner fast --samples 3 --at stretch=1.25` (and slow) was run at commit cf939ee: every point of the six samples was measured. At slow the three samples meet every mc row. In 40 samples at slow, f_high falls under 120 MHz in some samples, so mc_f_high fails at slow. At fast sample 3 gives f_low = 83.05 MHz and sample 2 a duty of 53.17 %, so mc_f_low and mc_duty_max fail at fast, as finding 27 of the design review found. At commit f29f6d4, with `m_dis` units of 4/2 um, sample 2 gave 53.07 % and failed the row mc_duty_max.

## Duty budget

The plan's budget is for the worst of 40 samples at the highest frequency. The terms are not measured one by one: the mismatch runs apply every device's mismatch at once. What was measured is below.

| term | budget (points) | figure | how it was found |
|---|---|---|---|
| `buf` skew | 0.3 (15 ps) | 0.25 at typ (15.5 ps), 0.28 at fast (13.6 ps at 208 MHz), 0.27 at slow (20.9 ps at 128 MHz) | tune bench, buf_skew_ps over the period |
| comparator asymmetry and the systematic part of the mirrors | 0.3 | 0.22 at typ: the nominal duty at vc_high is 49.53 %, 0.47 points under 50 %, of which the skew gives 0.25 | tune bench |
| `m_cp` and `m_dis` | 0.5 | about 2.1 with `m_dis` at 4/2 um and about 1.0 at 8/4 um, as 2.25 σ | estimated from two runs of the same 12 seeds (duty σ of about 1.2 and 0.9 points), assuming that only the `m_dis` term changed and that it halved with four times the area |
| `m_out` and the rest | 1.8 | about 1.7, as 2.25 σ of 0.77 points | the same estimate |
| total, worst of 40 | 2.9 | 2.99 above and 2.10 below the nominal 49.53 % at vc_high | mc bench, 40 samples |

The duty moves by 50·(ε_dis − ε_out) points for relative current errors ε_dis of the discharge path (`m_cp` and `m_dis`) and ε_out of the four output units of `m_out` against the input unit, because the charge current is 4·Ic and the net discharge current 8·Ic − 4·Ic. The input unit of `m_out` sets both, so its own error cancels.

## Window, ripple and loop delay

`signoff sim signoff/vco.toml window --schematic --corner CORNER` at commit 02b1841 (the design has not changed since; the window bench keeps its 50 ps step). `signoff run` does not run this bench, because no row uses it. The temperature of each run is set by the bench; process, passives and supply are the corner's. Ripple and dump swing are peak to peak over the second half of each 400 ns run.

| corner | temp (C) | vctrl (V) | window (mV) | swing of sb (mV) | window over swing | ripple vlevt (mV) | ripple vlev1 (mV) | ripple gd (mV) | dump swing (mV) | td (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | -40 | 0.55 | 70.2 | 693.5 | 0.1011 | 1.48 | 1.69 | 47.6 | 85.6 | 243.9 |
| typ | -40 | 1.65 | 75.8 | 668.8 | 0.1133 | 1.11 | 1.73 | 88.9 | 162.8 | 199.8 |
| typ | 27 | 0.55 | 72.8 | 729.4 | 0.0997 | 1.69 | 1.90 | 51.3 | 94.5 | 224.4 |
| typ | 27 | 1.65 | 78.8 | 706.0 | 0.1116 | 1.16 | 1.86 | 93.4 | 176.1 | 215.2 |
| typ | 125 | 0.55 | 70.9 | 743.6 | 0.0953 | 2.18 | 3.24 | 60.1 | 110.8 | 202.8 |
| typ | 125 | 1.65 | 78.5 | 715.1 | 0.1098 | 1.72 | 3.28 | 111.0 | 208.0 | 232.3 |
| fast | -40 | 0.55 | 70.3 | 693.1 | 0.1014 | 1.50 | 1.93 | 50.2 | 88.8 | 205.2 |
| fast | -40 | 1.65 | 76.0 | 663.1 | 0.1146 | 1.33 | 2.63 | 96.5 | 171.4 | 167.5 |
| fast | 27 | 0.55 | 73.1 | 730.1 | 0.1001 | 1.68 | 2.17 | 52.4 | 96.4 | 190.9 |
| fast | 27 | 1.65 | 79.2 | 701.5 | 0.1129 | 1.13 | 1.79 | 99.4 | 183.5 | 180.7 |
| fast | 125 | 0.55 | 72.0 | 749.0 | 0.0962 | 1.85 | 2.87 | 58.4 | 111.1 | 175.6 |
| fast | 125 | 1.65 | 79.8 | 714.9 | 0.1116 | 1.35 | 2.24 | 110.5 | 210.2 | 198.4 |
| slow | -40 | 0.55 | 69.3 | 688.0 | 0.1007 | 1.74 | 1.41 | 47.4 | 84.1 | 281.7 |
| slow | -40 | 1.65 | 74.8 | 662.5 | 0.1129 | 1.26 | 1.39 | 86.7 | 159.3 | 234.2 |
| slow | 27 | 0.55 | 71.8 | 725.0 | 0.0991 | 1.89 | 1.69 | 50.0 | 92.0 | 251.4 |
| slow | 27 | 1.65 | 77.8 | 703.7 | 0.1105 | 1.54 | 1.68 | 96.1 | 176.1 | 251.4 |
| slow | 125 | 0.55 | 69.7 | 739.1 | 0.0943 | 2.14 | 2.34 | 60.3 | 106.5 | 232.4 |
| slow | 125 | 1.65 | 77.2 | 714.5 | 0.1081 | 1.92 | 2.97 | 118.8 | 206.5 | 266.7 |

Against the targets of the plan:

- The window is 0.094 to 0.115 of the swing, where 0.09 to 0.11 is asked. It is over 0.11 at vc_high at every corner at −40 C and 27 C, and at fast and 125 C. At vc_high the overshoot K·Ic·td/C on each side is about 6 mV, 7 % of the window.
- The ripple on `vlevt` is 1.1 mV to 2.2 mV and on `vlev1` 1.4 mV to 3.3 mV, over the 1 mV target at every point.
- The dump node swings 84 mV to 210 mV. The tail is now 8·Ic, up to 310 uA at fast and vc_high, through the 200/0.5 um follower XND, and the swing is over the 100 mV target at vc_high everywhere and at vc_low at 125 C. The V_CE of side B stays 0.36 V to 0.66 V static (headroom tables).
- td is 168 ps to 282 ps. At typ and 27 C it is 224 ps and 215 ps against the 150 ps target, and at slow 232 ps to 282 ps against at most 200 ps. The fixed 4·td of the period bends the tuning curve at its top, which is why the linearity is 2.2 % to 2.5 % and not the 1.5 % asked.

The window check by calculation, at typ, 27 C and vc_high: the window should exceed the tap's step (70.6 mV, printed by the window bench) by the overshoot on both sides, 2·K·Ic·td/C = 2 × 138.4 uA × 215.2 ps / 5.22 pF = 11.4 mV, less what the finite loop gain gives away. It exceeds it by 8.2 mV. Twice the td would predict 22.8 mV.

## Pushing

The push bench runs vctrl = 1.1 V with both supplies at 3.0 V, then stepped together to 3.3 V and 3.6 V in one transient. `signoff run signoff/vco.toml --only spec,faults -j 4` on a clean clone of commit cf939ee:

| corner | f at 3.0 V (MHz) | f at 3.3 V (MHz) | f at 3.6 V (MHz) | pushing (%/V) | vce_max_v |
|---|---|---|---|---|---|
| typ | 112.6480 | 112.2737 | 112.3028 | 1.111 | 1.368 |
| fast | 145.5792 | 145.2677 | 145.4118 | 0.715 | 1.429 |
| slow | 91.2856 | 91.0332 | 90.9754 | 0.924 | 1.209 |

The row's limit of 2 %/V is met at every corner; the design's target of 0.5 %/V is missed at every corner. At every corner the step from 3.0 V to 3.3 V is the larger, and f falls as the supply rises over it. The earlier per-point form gave 1.576 %/V at slow (91.0788, 90.6503 and 90.6898 MHz at commit aefd40e), and the same with a 25 ps ceiling, because it measured from 200 ns while the oscillator at slow starts at about 212 ns and starts later at the lower supply. The long form, each supply from power-up with 16 periods left to settle at 25 ps, gives 0.956 %/V at slow (section Short and long forms of the benches). The four terms of the pushing budget are not measured apart.

## Drift

Drift bench, vctrl = 1.1 V at the corner's process and supply, each temperature a run of 350 ns from power-up. `signoff run signoff/vco.toml --only spec,faults -j 4` on a clean clone of commit cf939ee:

| corner | −40 C | 0 C | 27 C | 85 C | 125 C | drift (ppm/C) | vce_max_v |
|---|---|---|---|---|---|---|---|
| typ | 118.4767 | 114.6053 | 112.2695 | 109.1835 | 108.7953 | 522.6 | 1.430 |
| fast | 145.4201 | 140.4516 | 137.5157 | 132.7300 | 132.1141 | 586.4 | 1.396 |
| slow | 99.1191 | 95.8223 | 93.8870 | 91.6676 | 91.2864 | 505.6 | 1.487 |

f in MHz. The stretch row (at most 250 ppm/C) is missed at every corner, and by more than in the first step (191 to 395 ppm/C). f now falls with temperature, by 8.2 % from −40 C to 125 C at typ. Ic is vctrl over the rppd of `r_vi`, so it follows that resistor's temperature coefficient (R_vi is 42.6 kOhm at fast and −40 C and 53.4 kOhm at slow and 125 C, process included), and the window grows by 1 % at vc_low and 4 % at vc_high over the same span at typ (window bench). The two have not been separated by a run. Decision 9 allows V0 from the reference, and a V0 or an R_vi whose temperature coefficient cancels the rest is the next thing to try. The binding row vce_drift (at most 1.5 V) is met, with 1.487 V at slow; its greatest V_CE is that of the comparator's input device XP1A at about 54 ns into the −40 C run.

## Start-up

Startup bench, `signoff run signoff/vco.toml --only spec,faults -j 4` on a clean clone of commit cf939ee (the bench itself is unchanged since commit aefd40e and gives the same figures): both supplies ramp from 0 V in 1 us with vctrl at vc_low, and full-swing cycles of `out` are counted from 1.1 us to 1.6 us.

| corner | cycles | vce_max_v | first full period after the supply is up |
|---|---|---|---|
| typ | 29 | 1.280 | 1014.4990 ns to 1031.2920 ns |
| fast | 38 | 1.405 | 1010.3341 ns to 1023.3365 ns |
| slow | 25 | 1.192 | 1014.1485 ns to 1034.2542 ns |

The row (at least 5 cycles) and vce_startup (at most 1.5 V) are met at vc_low. The first full period after the supply reaches its top ends 23 ns to 34 ns after it. The plan's figure, the first full period within 50 ns of `bias` being up, needs the time at which `hold` falls, which the bench does not record, so it is not measured. The V_CE peaks come during the ramp, and at fast the peak of 1.405 V is over the plan's 1.3 V target.

With vctrl at vc_high during the 1 us ramp, the V_CE of `q_sw` side A exceeds the specification's 1.5 V at fast and at slow and −40 C, so vce_startup fails there (design review, finding 30). `hold` falls before `vlev1` is high enough for the base drive to work, the `q_sw` bases hold the tail near 0 V, and `m_out` charges `ctim` meanwhile. The startup bench holds vctrl at vc_low, so `signoff run` does not see this case.

The V_CE rows are met with both supplies rising together from 0 V in 1 us with vctrl at vc_low, and in the 1 ns power-up of the other benches. Ramps of 20 ns to 100 ns at slow and −40 C, of 100 ns at fast, and of 10 us at fast and at slow and −40 C take the V_CE of an npn13G2 over the specification's 1.5 V. In the shorter of these ramps `vlev1` is up before `vlevt`, and `hold` ties `ctim` and `tap` to `vlevt`, so the emitters of the comparator's input pair stay near 0 V and XP1A takes about `vlev1` across it. In the 10 us ramp `hold` falls early, as at vc_high above, and the peak is on `q_sw` side A. These cases were found on the schematic with the extracted primitive cells, 50 fF on `out`, ideal supplies and vctrl from a DC source through 10 kOhm, and no bench of the project covers them.

## Planted faults

Five `[[fault]]` entries are run by `signoff run`, each a patch in tests/faults/ applied to a copy of the project. The results are those of `signoff run signoff/vco.toml --only spec,faults -j 4` on a clean clone of commit cf939ee:

| fault | patch | must fail | caught |
|---|---|---|---|
| ring_segment | one side of every ring left out | the ring check | yes, the ring check exits with 2 and prints 'is open' |
| cap_short | one `c_tim` unit with its plates shorted | LVS of `c_tim` | yes, the ports top and bot are shorted |
| discharge_half | `m_dis` with four outputs in place of eight | spec:duty_min | yes, 0 % at all three corners |
| output_ratio_f_high | `m_out` at ratio {1 2} | spec:f_high | yes, 98.64 MHz at slow (typ and fast stay over 120 MHz) |
| output_ratio_duty | the same patch | spec:duty_max | yes, 74.72 % to 75.23 % at all three corners |

With `m_dis` at half width the tail equals the charge current, the capacitor is no longer discharged and `out` stops, so the tune bench reads a duty of 0 %. That meets the row duty_max, and at commit f29f6d4 the entry named duty_max and signoff reported that it could catch nothing; it now names duty_min. With `m_out` at {1 2} the charge current is 2·Ic against a tail of 8·Ic, so f falls to three quarters and the duty goes to about 75 %. f_high then misses only at slow, by 21 MHz; a faster core would stop that entry from catching. Under this fault the stepped tune bench still measures all nine points at slow, because each point is sized for 13 periods at 0.72 times the unfaulted frequency at slow.

## Short and long forms of the benches

The benches that `signoff run` runs are short forms, so that CI keeps inside its hour. Tune, mc and push each run one transient from power-up and step their control voltage or supply inside it, and a node `point` of the deck counts the steps. Drift keeps one run a temperature, cut to 350 ns, and startup keeps its 1 us ramp and its count window from 1.1 us to 1.6 us, which is also where it ends, so it was not shortened. The long form is the point bench: one control voltage a run, each from power-up, 800 ns at a 25 ps step ceiling with 16 periods left to settle and 8 measured. `make corners` runs it at 17 control voltages and seven corners.

### Settling counts

The counts come from scratch runs of the schematic (a copy of the tune deck with 250 ns at each of the nine points and then a step from 1.65 V to 0.55 V and back, 60 ps ceiling, at slow, typ and fast), read period by period against the mean of the last periods of each point:

| event | corner | error of f in the periods after it | count chosen |
|---|---|---|---|
| power-up, 1 ns supply ramp, 0.55 V | slow | out rises with the supply at about 1 ns, and the first full period begins at about 212 ns; then −5.0 %, −1.5 %, −0.5 %, −0.17 % and under 0.05 % from the fifth | 7 periods from the start, which leaves 6 full periods of the oscillation |
| step of 0.1375 V at 0.6875 V | slow | −11.6 %, −4.5 %, −1.6 %, −0.6 %, −0.20 %, −0.08 %, −0.03 % | 6 |
| step of 0.1375 V at 1.65 V | slow | −6.5 %, −3.7 %, −1.9 %, −0.9 %, −0.45 %, −0.21 %, −0.08 %, −0.05 % | 6 |
| step from 0.55 V to 1.65 V | slow | −0.31 % in the 8th period, −0.10 % in the 9th, −0.05 % in the 10th; the duty reaches 49.35 % of its final 49.37 % in the 11th | 10 (mc) |
| step of 0.1375 V | fast | within 0.2 % from the 5th period, with a period-to-period spread of about ±0.3 % at the 60 ps ceiling | 6 |

The duty settles more slowly than f: after the step to 0.6875 V at slow it reads 46.5 %, 48.0 %, 49.1 %, 49.6 %, 49.8 %, 49.87 % and 49.90 %, against a final 49.91 %. The supply steps of the push bench take 20 ns, because the capacitor XCH of the start-up clamp couples the supply edge into `hold`: at slow a 2 ns step from 3.3 V to 3.6 V lifted `hold` from 0.11 V to 0.27 V, a 20 ns step to 0.16 V. The step from 3.0 V to 3.3 V lifted it to 0.12 V and 0.13 V. The threshold of the clamp devices was not read in these runs. After a 20 ns step f was within 0.02 % of its final value from about the 10th period after the step began, so push leaves 10 and measures 8, more than the 5 of the others because the pushing is a difference of two frequencies. These runs were made on scratch decks that are not kept.

Each point of tune lasts 13 periods at 0.72 times the frequency that slow gives there, because the output_ratio fault runs the tune bench at about three quarters of the frequency, and the post script stops where a point that still toggles holds too few periods. mc is sized for typ, where `signoff run` runs its samples (14 periods at 0.85 times the frequency of typ, for the mismatch); at fast and slow it takes `--at stretch=1.25`.

### Agreement with the long form

Each short form was compared with its long form at one corner against these tolerances: f within 0.3 %, duty within 0.2 points, supply current within 1 %, pushing within 0.1 %/V and V_CE within 10 mV.

Tune at slow, the short form of the `signoff run` at commit cf939ee named at the top of this page against `make corners` at commit 23f809d, whose benches are the same (the nine points of the short form are every other point of the long one):

| vctrl (V) | f short (MHz) | f long (MHz) | f (%) | duty short (%) | duty long (%) | duty (points) | idd short (mA) | idd long (mA) | idd (%) |
|---|---|---|---|---|---|---|---|---|---|
| 0.55 | 49.6242 | 49.6052 | +0.038 | 50.036 | 50.045 | −0.009 | 0.83268 | 0.83254 | +0.017 |
| 0.6875 | 60.4970 | 60.4741 | +0.038 | 49.888 | 49.911 | −0.023 | 0.86330 | 0.86314 | +0.019 |
| 0.825 | 71.0390 | 71.0069 | +0.045 | 49.775 | 49.809 | −0.034 | 0.89373 | 0.89358 | +0.017 |
| 0.9625 | 81.2889 | 81.2472 | +0.051 | 49.704 | 49.725 | −0.021 | 0.92402 | 0.92384 | +0.020 |
| 1.1 | 91.2737 | 91.2267 | +0.052 | 49.640 | 49.652 | −0.012 | 0.95417 | 0.95395 | +0.023 |
| 1.2375 | 101.0144 | 100.9676 | +0.046 | 49.551 | 49.585 | −0.033 | 0.98412 | 0.98392 | +0.020 |
| 1.375 | 110.5481 | 110.4952 | +0.048 | 49.485 | 49.521 | −0.036 | 1.01398 | 1.01376 | +0.022 |
| 1.5125 | 119.8881 | 119.8360 | +0.043 | 49.412 | 49.455 | −0.043 | 1.04370 | 1.04350 | +0.019 |
| 1.65 | 129.0559 | 129.0306 | +0.020 | 49.337 | 49.387 | −0.050 | 1.07337 | 1.07320 | +0.016 |

The greatest V_CE is 1.2092 V in the short form and 1.2091 V over the 17 runs of the long one. At typ the same comparison gives f +0.05 % to +0.10 %, duty −0.004 to −0.038 points, idd +0.09 % to +0.13 % and V_CE 1.3423 V against 1.3429 V, all inside the tolerances.

At fast the short form misses the tolerance on f: it reads 0.40 % to 0.60 % under the long form (76.5968 against 77.0578 MHz at 0.55 V, 208.4034 against 209.3578 MHz at 1.65 V), with the duty within 0.09 points, idd 0.41 % to 0.58 % high and V_CE 1.3956 V against 1.3920 V. Settling is not the cause: the point bench at fast and 0.55 V with its own 16 periods of settling reads 76.659 MHz at a 60 ps ceiling, 76.887 MHz at 40 ps, 77.058 MHz at 25 ps and 77.185 MHz at 10 ps (scratch copies of benches/point.sp, `signoff sim` at commit cf939ee), and at 1.65 V 208.51 MHz at 60 ps and 208.99 MHz at 40 ps. The error is that of the 60 ps step ceiling, which the benches in CI share, and it shrinks only slowly with the step: even 25 ps reads 0.17 % under 10 ps at fast. Tightening the accuracy instead made it worse (76.407 MHz with trtol = 1 and 76.353 MHz with reltol = 1e-4, both at 60 ps). At typ and slow the short forms read 0.02 % to 0.10 % high against the long form. A 40 ps ceiling read 0.22 % and 0.18 % under 25 ps at the two points run at fast, inside the tolerance, but it takes 1.5 times as many steps, so it would cost about half as much time again in every bench, which CI cannot afford. The miss is a row of signoff/pending.

Push at slow, the short form of the run above against `signoff sim signoff/vco.toml point --schematic --corner slow --at vdd=3.0,3.3,3.6` at commit cf939ee:

| supply (V) | f short (MHz) | f long (MHz) | f (%) |
|---|---|---|---|
| 3.0 | 91.2856 | 91.2270 | +0.064 |
| 3.3 | 91.0332 | 90.9660 | +0.074 |
| 3.6 | 90.9754 | 90.9070 | +0.075 |
| pushing (%/V) | 0.924 | 0.956 | −0.032 %/V |

The greatest V_CE is 1.2092 V and 1.2091 V.

Drift at slow, the short form of the run above against `signoff sim signoff/vco.toml point --schematic --corner slow --at temp=-40,0,27,85,125` at commit cf939ee: f agrees within −0.053 % to +0.10 % at the five temperatures (99.1191 against 99.172 MHz at −40 C, 93.887 against 93.793 MHz at 27 C), the drift is 505.6 against 513.4 ppm/C, and the greatest V_CE 1.4872 V against 1.4855 V.

Mc at typ, samples 1 to 3 of the run above against `signoff sim signoff/vco.toml point --schematic --corner typ --samples 3 --at vcin=0.55,1.65` at commit cf939ee (the same seeds give the same mismatch):

| sample | f_low short / long (MHz) | duty short / long at vc_low (%) | f_high short / long (MHz) | duty short / long at vc_high (%) | V_CE short / long (V) |
|---|---|---|---|---|---|
| 1 | 58.0979 / 58.0883 | 51.056 / 51.069 | 161.7594 / 161.6459 | 49.812 / 49.893 | 1.3386 / 1.3388 |
| 2 | 57.7540 / 57.7230 | 52.142 / 52.139 | 155.7613 / 155.6072 | 52.551 / 52.518 | 1.3204 / 1.3207 |
| 3 | 64.0480 / 64.0143 | 49.349 / 49.384 | 169.3190 / 169.1548 | 49.297 / 49.320 | 1.3394 / 1.3393 |

The greatest differences are +0.099 % in f and 0.081 points in duty.

### Measurements checked against ideal sources

The post scripts share benches/measure.tcl. The stepped measurement is checked against tests/cases/steps.sp, two pulse sources switched by a point count from 100 MHz at 40 % to 200 MHz at 60 %: the tests read both within 0.1 % in f and 0.2 points in duty, and 0.4 mA and 0.6 mA for a source of 1 mA while high; an inverted output reads 60 % and 40 % and is refused (tests/measure.test). tests/cases/pulse40.sp and skew30.sp check the unstepped measurement and the buffer delays as before.

### Corners of the long form

`make corners JOBS=7` at commit 23f809d, table written by scripts/corners.tcl at commit cf939ee, copied here unchanged:

| corner | process | hbt | res | cap | temp (C) | vdd (V) | f_low_mhz | f_high_mhz | nonlin_pct | duty_min_pct | duty_max_pct | idd_max_ma | vce_max_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | | | | | | | at most 80 | at least 120 | at most 3 | at least 47 | at most 53 | at most 1.5 | at most 1.5 |
| typ | tt | typ | typ | typ | 27 | 3.3 | 59.4394 | 160.6105 | 2.3167 | 49.5574 | 49.8944 | 1.25744 | 1.3429 |
| fast | ff | bcs | bcs | bcs | -40 | 3.6 | 77.0578 | 209.3578 | 2.3413 | 49.5178 | 49.7945 | 1.45914 | 1.3920 |
| slow | ss | wcs | wcs | wcs | 125 | 3.0 | 49.6052 | 129.0306 | 2.5433 | 49.3866 | 50.0446 | 1.07320 | 1.2091 |
| sf_bcs | sf | typ | bcs | bcs | 27 | 3.3 | 72.5210 | 194.6162 | 2.4324 | 49.4938 | 49.8170 | 1.39194 | 1.3301 |
| sf_wcs | sf | typ | wcs | wcs | 27 | 3.3 | 49.7560 | 135.3708 | 2.1963 | 49.5695 | 49.8978 | 1.14390 | 1.3468 |
| fs_bcs | fs | typ | bcs | bcs | 27 | 3.3 | 72.2738 | 193.7781 | 2.4418 | 49.5214 | 49.8750 | 1.39675 | 1.3235 |
| fs_wcs | fs | typ | wcs | wcs | 27 | 3.3 | 49.5763 | 134.7791 | 2.2056 | 49.6076 | 49.9646 | 1.14769 | 1.3389 |

| f (MHz) at vctrl (V) | 0.5500 | 0.6188 | 0.6875 | 0.7562 | 0.8250 | 0.8937 | 0.9625 | 1.0313 | 1.1000 | 1.1687 | 1.2375 | 1.3063 | 1.3750 | 1.4437 | 1.5125 | 1.5813 | 1.6500 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 59.4394 | 66.3137 | 73.0957 | 79.7985 | 86.4197 | 92.9633 | 99.4329 | 105.8298 | 112.1634 | 118.4397 | 124.6221 | 130.7746 | 136.8417 | 142.8663 | 148.8356 | 154.7491 | 160.6105 |
| fast | 77.0578 | 86.0503 | 94.9254 | 103.6856 | 112.3289 | 120.9026 | 129.3490 | 137.7190 | 146.0332 | 154.1963 | 162.3013 | 170.3205 | 178.2811 | 186.1512 | 193.9737 | 201.6694 | 209.3578 |
| slow | 49.6052 | 55.0851 | 60.4741 | 65.7795 | 71.0069 | 76.1615 | 81.2472 | 86.2689 | 91.2267 | 96.1253 | 100.9676 | 105.7567 | 110.4952 | 115.1873 | 119.8360 | 124.4476 | 129.0306 |
| sf_bcs | 72.5210 | 80.8574 | 89.0807 | 97.1939 | 105.2128 | 113.1143 | 120.9298 | 128.6549 | 136.2964 | 143.8446 | 151.3048 | 158.6704 | 166.0196 | 173.2608 | 180.4410 | 187.5529 | 194.6162 |
| sf_wcs | 49.7560 | 55.5430 | 61.2607 | 66.9064 | 72.4981 | 78.0279 | 83.4865 | 88.9052 | 94.2620 | 99.5689 | 104.8248 | 110.0313 | 115.1857 | 120.2963 | 125.3518 | 130.3852 | 135.3708 |
| fs_bcs | 72.2738 | 80.5726 | 88.7634 | 96.8400 | 104.8124 | 112.6854 | 120.4617 | 128.1501 | 135.7501 | 143.2571 | 150.6924 | 158.0346 | 165.3229 | 172.5323 | 179.6749 | 186.7490 | 193.7781 |
| fs_wcs | 49.5763 | 55.3383 | 61.0285 | 66.6549 | 72.2148 | 77.7162 | 83.1601 | 88.5480 | 93.8798 | 99.1578 | 104.3857 | 109.5638 | 114.6957 | 119.7766 | 124.8251 | 129.8216 | 134.7791 |

A figure in bold misses the limit of the specification.
Commit 23f809d + changes. Each corner is `signoff sim signoff/corners.toml point --schematic --corner CORNER --at vcin=... -j 1 --out build/corners/CORNER`, started by `make corners`.

Every tune row is met at the MOS cross corners, where f_low is at most 72.5 MHz (sf with the passives at bcs) and f_high at least 134.8 MHz (fs with the passives at wcs). The fast row reads 0.2 % to 0.4 % under what a 10 ps ceiling would give (section Agreement with the long form).

## Run time and the CI budget

CPU time of one run of each bench on the schematic, measured with `/usr/bin/time signoff sim signoff/vco.toml BENCH --schematic --corner CORNER -j 1` at commit cf939ee with the default solver, four runs at a time on this machine (AMD EPYC, eight cores, one thread a run):

| bench | simulated | typ (s) | fast (s) | slow (s) | in `signoff run` (s) |
|---|---|---|---|---|---|
| tune | 2.235 us | 117.3 | 154.6 | 106.0 | 378 |
| push | 0.94 us | 50.6 | 66.0 | 44.4 | 161 |
| drift | 5 × 0.35 us | 89.3 | 97.4 | 86.8 | 274 |
| startup | 1.6 us | 68.7 | 87.6 | 63.8 | 220 |
| mc, one sample | 0.595 us | 34.1 | | | 1362 for 40 samples |
| faults | | | | | about 1134: three spec entries, each the tune bench at the three corners |

The whole spec check and the faults, `/usr/bin/time signoff run signoff/vco.toml --only spec,faults -j 4` on clean clones, both runs at the same time on this machine:

| commit | benches | CPU time of spec and faults |
|---|---|---|
| 96c04b9 | one run from power-up for each point, each supply and each mc point | 5133 s, 85.6 minutes |
| cf939ee | the short forms above, default solver | 3498 s, 58.3 minutes |

The short forms take 32 % less. With KLU (commit c187c0c), side-by-side runs of the same bench took 5 % to 8 % less for drift, push and startup at typ and 5 % to 15 % less for tune; the figures were the same to the printed digit for push, drift and startup at the three corners and for two mc samples, and for tune within 0.03 % in f, 0.03 points in duty and 0.06 % in current, with the buf skew at fast moving from 13.8 ps to 11.3 ps. The design's target of at most 25 CPU minutes for the spec check and the faults is missed, and it cannot be met by these benches at a 60 ps ceiling. The startup bench runs 1.6 us at three corners by the specification; each mc sample needs about 170 ns of power-up at typ before its first full period, 12 periods at vc_low and 15 at vc_high, about 465 ns with no margin at all; and each of the 12 tune runs (three corners and three spec faults) needs 140 ns to 210 ns of power-up and 12 periods at each of nine points, 1.0 us to 1.5 us. With drift and push that is about 44 us of simulated time, about 40 CPU minutes at the rate of the short forms (58.3 minutes for 63.5 us). These are estimates from the periods and start times above, not runs. Going further needs a shorter power-up of the circuit (decision 5 asks for the first period within 50 ns of `bias` being up) or a coarser step, and the step already costs accuracy at fast (section Short and long forms of the benches). This is a row of signoff/pending.

`bash .ci/run` on a clean clone of commit c187c0c, with ../shared beside it, an empty HOME and `taskset -c 0,1`, passed in 2008 s (in `signoff run`: spec 1190 s, faults 664 s, DRC 135 s), against 3394 s at commit abafecd with the earlier benches. The plan's budget assumed 10 s for a 300 ns transient of the extracted block; the schematic alone takes about 50 s a microsecond at the 60 ps ceiling, and extraction will add parasitic nodes. With a factor k for the extracted netlist's run time over the schematic's, the spec check and the faults take about 58·k CPU minutes, so at k = 2 CI will not end within 60 minutes on two cores once `vco` is laid out, before the ripple, noise and model benches are added. The first bench that runs on the extracted block measures k.

## What was tried

The scratch variants of this step were run on copies of the working tree between commits 8a05f11 and f29f6d4 and were not kept, so this section gives what changed and why, with the figures of those runs where they decided a choice. Each figure is from `signoff sim` of the named bench on the copy.

1. The follower of the first schematic was replaced by the amplifier loop of decision 9, with V0 = 0. Eight versions of the converter and core were run in scratch decks before the sizes above; the last of them, with the `ota_vi` pair at 4/2 um, gave 59.1 and 157.0 MHz at typ, 76.0 and 202.2 MHz at fast and 49.0 and 126.4 MHz at slow.
2. At slow and vc_low the first versions had not settled by 200 ns, the start of every measurement, so the precharge XPU, XPD was added: it holds `pgv` a pmos threshold under `vdda` while `hold` is high.
3. The loop bench first broke the loop with a 1 MH inductor and a 1 F capacitor. Its operating point did not converge at slow, and where it was reached from a supply ramp the capacitor held the amplifier input at 0 V, a wrong state with a loop gain of −40 dB. The bench now closes the loop at DC, finds the operating point from a 200 ns supply ramp and reads the loop gain from two injections (section Converter loop).
4. With the pair at 4/2 um the amplifier tail XT was in triode at slow and vc_high (margin −83 mV), and `m_out` and `m_cp` had 18 mV, 36 mV and −8 mV of margin at vc_high at typ, fast and slow. The pair went to 8/1 um, which lifted the tail to 214 mV, and the `gpc` diode XPGP from 1/1.3 um to 1/1.8 um, which lifted `m_out` and `m_cp` to 185 mV to 211 mV.
5. The wider pair doubled the unity-gain frequency, and with XCV at 20 × 20 um the phase margin at vc_high fell to 55.2° at typ and 45.8° at fast. XCV at 32 × 32 um gave 73.7° and 67.9° but had not settled at slow and vc_high by 200 ns (110.5 MHz at 223 ns, 127.0 MHz at 255 ns and 127.8 MHz from 286 ns), so that the tune bench read 3.66 % of nonlinearity at slow. An 8/2 um pair with XCV at 24 × 24 um gave 62.6° and 53.7°. XCV at 28 × 28 um with the 8/1 um pair was kept: 69.4° at typ and 62.4° at fast at vc_high in the scratch run, and 2.45 % at slow.
6. `buf`: the first schematic's single mirror load gave 20.7, 41.2 and 67.0 ps of skew at typ, fast and slow, with its tail in triode at slow (−4 mV and −17 mV at the two ends). A symmetric stage with two diode loads and two cross-coupled latches gave 12.2, 7.5 and 21.5 ps with 8/1 um of tail and full-size branches, but took idd at fast to 1.521 mA, over the row. Halving the branches, a 5/1 um tail and a lighter output stage gave 16.4, 8.8 and 28.7 ps at 1.450 mA, and a first inverter of the output chain at two thirds of that width (kept) 16.1, 13.2 and 21.8 ps at 1.446 mA. Resistive feedback on the first inverter, a clamp between the two load nodes, a wider pair on the old load and a dummy load on the second latch side were worse on skew, current or f_high.
7. The pgc feed XNGC was lengthened from 0.5/8 um to 0.5/16 um during the converter work, which put the Vbe loop mirror and the sum sources of `bias` at 5 mV and 8 mV of margin at typ and raised the pushing at typ to 1.66 %/V (commit f29f6d4). In a scratch run with XNGC back at 0.5/8 um and the `m_dis` units still at 4/2 um, the pushing was 0.67 %/V at typ and 0.62 %/V at slow. Commit 02b1841 took this change and that of item 8 together, and gives 1.13 %/V and 1.58 %/V (section Pushing).
8. `m_dis` units went from 4/2 um to 8/4 um at the same W/L, four times the area for the same overdrive. On the same 12 mismatch seeds at typ the worst duty went from 53.07 % to 52.48 % and the duty σ from 1.2 to about 0.9 points.
9. The benches that `signoff run` runs went from a 50 ps to a 60 ps step ceiling to keep CI inside its hour (section Run time and the CI budget). A 75 ps ceiling (commit ea07a76) stopped three tune points at fast with a timestep too small in the npn13G2 models. In scratch runs of the fast tune deck, 100 ps stopped one of those three points, and 80 ps ran them but stopped another point. Gear integration at 75 ps ran but read f 2.6 % low, and the KLU solver took longer than the default. On one tune point at typ and vc_high, against a 25 ps ceiling, 50 ps read f 0.06 % high, 60 ps 0.10 % and 75 ps 0.17 %.
10. The step ceiling of the stepped tune bench was tried at 100 ps and 120 ps on scratch copies: 120 ps stopped at typ and fast with a timestep too small in the npn13G2 devices of the bias (XQ80), 100 ps stopped at fast at 1.45 us, and 100 ps at typ ran in 91 s against 117 s at 60 ps.
11. The KLU solver (`option klu` before the transient) was timed against the default solver on the same benches side by side and kept from commit c187c0c (section Run time and the CI budget). In an earlier scratch run of one 400 ns tune point it took longer than the default.

## Headroom tables

The tables below are generated by `make oppoint` (scripts/oppoint.sh, benches/oppoint.sp and benches/oppoint_post.tcl) at commit 02b1841 and copied here unchanged, with their headings one level down.

Each case is a transient of 400 ns of benches/oppoint.sp on the schematic from power-up, with both supplies ramped from 0 V in 1 ns and a step ceiling of 50 ps. Every figure but the V_CE peak is taken over 200 ns to 400 ns, after the bias has settled. The column heads give the corner and the control voltage.

#### Node voltages and currents

Means over 200 ns to 400 ns; min and max are the extremes over the same span. Ic is the drain current of the input unit of m_out (xm_out XM4), and R_vi is V(vi) over Ic. I(XPU) is the drain current of the pgv precharge device, which is off while holdb is high. f is taken from the rising edges of out over the same span.

| node | typ, 0.55 V | typ, 1.65 V | fast, 0.55 V | fast, 1.65 V | slow, 0.55 V | slow, 1.65 V |
|---|---|---|---|---|---|---|
| ctim min (V) | 1.291 | 1.288 | 1.313 | 1.309 | 1.193 | 1.189 |
| ctim max (V) | 1.364 | 1.367 | 1.384 | 1.386 | 1.263 | 1.266 |
| tap min (V) | 1.289 | 1.289 | 1.311 | 1.311 | 1.188 | 1.188 |
| tap max (V) | 1.363 | 1.362 | 1.382 | 1.382 | 1.263 | 1.263 |
| sa min (V) | 1.412 | 1.414 | 1.514 | 1.515 | 1.213 | 1.214 |
| sa max (V) | 2.144 | 2.144 | 2.210 | 2.209 | 1.954 | 1.953 |
| ba min (V) | 1.300 | 1.303 | 1.387 | 1.389 | 1.113 | 1.117 |
| ba max (V) | 1.652 | 1.651 | 1.718 | 1.717 | 1.471 | 1.467 |
| tail (V) | 0.862 | 0.820 | 0.868 | 0.833 | 0.772 | 0.716 |
| dump min (V) | 1.264 | 1.201 | 1.281 | 1.218 | 1.195 | 1.113 |
| dump max (V) | 1.359 | 1.377 | 1.369 | 1.389 | 1.301 | 1.319 |
| vlevt (V) | 1.275 | 1.275 | 1.289 | 1.289 | 1.186 | 1.186 |
| vlev1 (V) | 1.651 | 1.651 | 1.717 | 1.716 | 1.472 | 1.472 |
| gd (V) | 2.219 | 2.219 | 2.190 | 2.190 | 2.156 | 2.153 |
| vi (V) | 0.551 | 1.650 | 0.550 | 1.650 | 0.551 | 1.648 |
| pgv (V) | 2.225 | 1.891 | 2.549 | 2.248 | 1.933 | 1.545 |
| ota_vi cs (V) | 1.440 | 2.536 | 1.441 | 2.539 | 1.382 | 2.476 |
| cp (V) | 0.937 | 1.187 | 0.922 | 1.145 | 0.929 | 1.229 |
| ngh (V) | 0.999 | 0.999 | 0.959 | 0.959 | 1.024 | 1.024 |
| pg (V) | 2.299 | 2.299 | 2.607 | 2.607 | 2.043 | 2.043 |
| pgc (V) | 1.702 | 1.702 | 1.832 | 1.832 | 1.588 | 1.588 |
| gpc (V) | 1.196 | 1.196 | 1.589 | 1.589 | 0.787 | 0.787 |
| gca (V) | 1.609 | 1.609 | 1.535 | 1.535 | 1.677 | 1.677 |
| gsw (V) | 2.294 | 2.294 | 2.233 | 2.233 | 2.246 | 2.246 |
| holdb (V) | 3.300 | 3.300 | 3.600 | 3.600 | 3.000 | 3.000 |
| pre (V) | 2.866 | 2.866 | 3.108 | 3.108 | 2.700 | 2.700 |
| Ic (uA) | 11.55 | 34.61 | 12.92 | 38.72 | 10.32 | 30.89 |
| R_vi (kOhm) | 47.7 | 47.7 | 42.6 | 42.6 | 53.4 | 53.4 |
| I(XPU) (A) | 8.1e-22 | 8.1e-22 | 1.1e-27 | 1.2e-27 | 8.5e-16 | 8.6e-16 |
| I(vdda) (mA) | 0.882 | 1.111 | 0.999 | 1.256 | 0.756 | 0.960 |
| I(vddd) (mA) | 0.092 | 0.149 | 0.118 | 0.209 | 0.074 | 0.112 |
| supply total (mA) | 0.974 | 1.260 | 1.117 | 1.465 | 0.830 | 1.072 |
| f | 59.43 MHz (11 periods from 201.1 ns) | 160.72 MHz (32 periods from 200.3 ns) | 76.77 MHz (15 periods from 202.5 ns) | 208.72 MHz (41 periods from 201.7 ns) | 49.21 MHz (9 periods from 212.3 ns) | 127.96 MHz (25 periods from 200.4 ns) |

#### Saturation margins

Vds minus Vdsat in mV (rounded down), magnitudes for pmos, from the PSP operating-point outputs (vds, vdss) saved in the transient. Each figure is the 5th percentile of the margin over 200 ns to 400 ns, for the device of the row with the least margin. Figures under 100 mV are in bold.

| part | devices | typ, 0.55 V | typ, 1.65 V | fast, 0.55 V | fast, 1.65 V | slow, 0.55 V | slow, 1.65 V |
|---|---|---|---|---|---|---|---|
| ota_vi tail | xota_vi XT | 1599 | 502 | 1918 | 821 | 1327 | 232 |
| ota_vi input pair | xota_vi XIA, XIB | 647 | 1748 | 694 | 1795 | 528 | 1618 |
| ota_vi sinks | xota_vi XSA, XSB | 279 | 279 | 283 | 282 | 262 | 258 |
| ota_vi cascodes | xota_vi XCA, XCB | 1102 | 1068 | 1526 | 1477 | 662 | 640 |
| ota_vi mirror output | xota_vi XMB | 612 | 945 | 640 | 941 | 526 | 914 |
| m_out input | xm_out XM4 | 566 | 200 | 551 | 208 | 597 | 183 |
| m_out input cascode | xm_outc XC1 | 1636 | 577 | 1998 | 933 | 1226 | 178 |
| m_out output | xm_out XM2, XM3, XM5, XM6 | 561 | 202 | 547 | 210 | 592 | 193 |
| m_out output cascode | xm_outc XC2 to XC5 | 833 | 866 | 1175 | 1203 | 524 | 565 |
| m_cp | xm_cp XM2 | 564 | 204 | 549 | 211 | 594 | 193 |
| m_cp cascode | xm_cp XC2 | 1251 | 1037 | 1628 | 1435 | 845 | 591 |
| m_dis input | xm_dis XM6 | 642 | 736 | 646 | 725 | 584 | 708 |
| m_dis output | xm_dis XM2 to XM5, XM7 to XM10 | 464 | 253 | 500 | 301 | 336 | **99** |
| cmp input-stage tail | xcmp XTP1 | 208 | 206 | 199 | 197 | 153 | 151 |
| cmp base-drive tail | xcmp XTB | 419 | 418 | 462 | 460 | 283 | 281 |
| cmp gain-stage tail | xcmp XTP2 | 430 | 429 | 470 | 468 | 298 | 295 |
| cmp switched-stage tail | xcmp XTS | 426 | 402 | 482 | 456 | 281 | 261 |
| cmp npn cascodes | xcmp XCA, XCB | **-26** | **-24** | **91** | **92** | **-163** | **-160** |
| cmp fold sources | xcmp XFA0 to XFA4, XFB0 to XFB4 | 263 | 263 | 423 | 423 | 124 | 124 |
| cmp fold cascodes | xcmp XFCA, XFCB | 417 | 418 | 525 | 527 | 394 | 396 |
| dump follower | XND | 1826 | 1808 | 2137 | 2117 | 1552 | 1533 |
| dump follower source | XNDB | 967 | 901 | 1010 | 945 | 848 | 769 |
| buf tail | xbuf XNT | 374 | 364 | 517 | 505 | 147 | 139 |
| bias PTAT loop mirror | xbias XPP1, XPP2 | 343 | 343 | 540 | 540 | 134 | 134 |
| bias PTAT loop cascodes | xbias XPPC1, XPPC2 | 169 | 169 | **-5** | **-5** | 294 | 294 |
| bias Q8 collector cascode | xbias XNC8 | 1651 | 1651 | 1871 | 1871 | 1475 | 1475 |
| bias Vbe loop mirror | xbias XPN1, XPN2 | 203 | 203 | 352 | 352 | **82** | **81** |
| bias Vbe loop cascodes | xbias XPNC1, XPNC2 | 311 | 310 | 169 | 169 | 358 | 357 |
| bias Vbe loop follower | xbias XMN | 1259 | 1258 | 1481 | 1480 | 1153 | 1153 |
| bias Q5 collector cascode | xbias XNC5 | 942 | 942 | 816 | 816 | 1005 | 1005 |
| bias sum sources | xbias XSP0, XSP1, XSN0, XSN1 | 208 | 208 | 359 | 359 | **85** | **84** |
| bias sum cascodes | xbias XSPC0, XSNC0 | 1543 | 1542 | 1750 | 1750 | 1319 | 1318 |
| bias ngh mirror outputs | xbias XNG, XNGP | 163 | 163 | 295 | 295 | **-25** | **-25** |
| bias pg feed cascode | xbias XNGK | 1599 | 1599 | 1782 | 1782 | 1491 | 1491 |
| bias pg input | xbias XPG | 263 | 262 | 420 | 420 | 124 | 124 |
| bias pg input cascode | xbias XPGC | 261 | 261 | 129 | 128 | 305 | 305 |
| bias npn cascode gate feed | xbias XMS | 349 | 349 | 552 | 552 | 139 | 139 |
| bias npn cascode gate feed cascode | xbias XMSC | 1110 | 1110 | 1127 | 1127 | 1148 | 1148 |
| bias gca feed | xbias XMG2 | 268 | 268 | 429 | 429 | 128 | 127 |
| bias gca feed cascode | xbias XMGC2 | 949 | 948 | 1195 | 1195 | 670 | 669 |
| bias gsw feed | xbias XMW1 | 263 | 263 | 424 | 424 | 121 | 121 |
| bias gsw feed cascode | xbias XMWC1 | 267 | 266 | 500 | 500 | 103 | 102 |
| bias level 1 replica feed | xbias XMR1 | 212 | 212 | 529 | 530 | **32** | **33** |
| bias level 1 follower | xbias XNF1 | 1407 | 1407 | 1666 | 1667 | 1246 | 1246 |
| bias dump gate replica feed | xbias XMRD | 799 | 777 | 1147 | 1124 | 530 | 508 |
| bias level t replica feed | xbias XMRT | 1650 | 1650 | 1980 | 1980 | 1374 | 1374 |
| bias level t follower | xbias XPFT | 999 | 999 | 1020 | 1020 | 899 | 899 |

Mean Vds and Vdsat in V of the same devices:

| part | typ, 0.55 V | typ, 1.65 V | fast, 0.55 V | fast, 1.65 V | slow, 0.55 V | slow, 1.65 V |
|---|---|---|---|---|---|---|
| ota_vi tail | 1.860 / 0.261 | 0.764 / 0.260 | 2.159 / 0.240 | 1.061 / 0.239 | 1.618 / 0.290 | 0.524 / 0.290 |
| ota_vi input pair | 0.852 / 0.204 | 1.952 / 0.202 | 0.880 / 0.184 | 1.980 / 0.183 | 0.761 / 0.232 | 1.859 / 0.231 |
| ota_vi sinks | 0.585 / 0.303 | 0.584 / 0.303 | 0.559 / 0.273 | 0.558 / 0.273 | 0.617 / 0.354 | 0.616 / 0.354 |
| ota_vi cascodes | 1.342 / 0.238 | 1.308 / 0.239 | 1.739 / 0.211 | 1.690 / 0.211 | 0.950 / 0.286 | 0.929 / 0.287 |
| ota_vi mirror output | 1.075 / 0.462 | 1.409 / 0.463 | 1.051 / 0.410 | 1.352 / 0.410 | 1.067 / 0.540 | 1.455 / 0.541 |
| m_out input | 0.867 / 0.300 | 0.692 / 0.490 | 0.825 / 0.272 | 0.661 / 0.450 | 0.943 / 0.345 | 0.742 / 0.556 |
| m_out input cascode | 1.882 / 0.244 | 0.958 / 0.378 | 2.225 / 0.225 | 1.289 / 0.353 | 1.506 / 0.278 | 0.610 / 0.427 |
| m_out output | 0.863 / 0.300 | 0.695 / 0.490 | 0.820 / 0.272 | 0.663 / 0.450 | 0.938 / 0.345 | 0.752 / 0.556 |
| m_out output cascode | 1.110 / 0.245 | 1.278 / 0.376 | 1.432 / 0.225 | 1.590 / 0.353 | 0.835 / 0.279 | 1.020 / 0.421 |
| m_cp | 0.865 / 0.300 | 0.696 / 0.490 | 0.823 / 0.272 | 0.664 / 0.450 | 0.940 / 0.345 | 0.752 / 0.556 |
| m_cp cascode | 1.498 / 0.244 | 1.416 / 0.376 | 1.856 / 0.225 | 1.790 / 0.352 | 1.131 / 0.279 | 1.019 / 0.421 |
| m_dis input | 0.937 / 0.294 | 1.187 / 0.450 | 0.922 / 0.274 | 1.145 / 0.419 | 0.929 / 0.333 | 1.229 / 0.511 |
| m_dis output | 0.862 / 0.294 | 0.820 / 0.449 | 0.868 / 0.274 | 0.833 / 0.419 | 0.772 / 0.333 | 0.716 / 0.511 |
| cmp input-stage tail | 0.549 / 0.303 | 0.547 / 0.303 | 0.509 / 0.274 | 0.508 / 0.274 | 0.541 / 0.353 | 0.541 / 0.353 |
| cmp base-drive tail | 0.780 / 0.304 | 0.773 / 0.304 | 0.802 / 0.275 | 0.793 / 0.275 | 0.678 / 0.354 | 0.671 / 0.354 |
| cmp gain-stage tail | 0.792 / 0.304 | 0.784 / 0.304 | 0.811 / 0.275 | 0.802 / 0.275 | 0.693 / 0.354 | 0.686 / 0.354 |
| cmp switched-stage tail | 0.851 / 0.304 | 0.844 / 0.304 | 0.861 / 0.275 | 0.855 / 0.275 | 0.753 / 0.354 | 0.743 / 0.354 |
| cmp npn cascodes | 0.413 / 0.167 | 0.426 / 0.167 | 0.504 / 0.140 | 0.515 / 0.141 | 0.295 / 0.218 | 0.315 / 0.215 |
| cmp fold sources | 0.527 / 0.260 | 0.527 / 0.260 | 0.665 / 0.239 | 0.665 / 0.239 | 0.417 / 0.290 | 0.417 / 0.290 |
| cmp fold cascodes | 0.991 / 0.214 | 0.995 / 0.214 | 1.070 / 0.202 | 1.073 / 0.202 | 0.985 / 0.236 | 0.992 / 0.236 |
| dump follower | 1.984 / 0.123 | 2.008 / 0.134 | 2.272 / 0.102 | 2.295 / 0.114 | 1.746 / 0.155 | 1.777 / 0.166 |
| dump follower source | 1.316 / 0.306 | 1.292 / 0.306 | 1.328 / 0.276 | 1.305 / 0.276 | 1.254 / 0.356 | 1.223 / 0.356 |
| buf tail | 0.753 / 0.304 | 0.746 / 0.304 | 0.864 / 0.275 | 0.856 / 0.275 | 0.566 / 0.354 | 0.556 / 0.354 |
| bias PTAT loop mirror | 0.566 / 0.219 | 0.566 / 0.219 | 0.722 / 0.177 | 0.722 / 0.177 | 0.421 / 0.285 | 0.421 / 0.285 |
| bias PTAT loop cascodes | 0.356 / 0.184 | 0.356 / 0.184 | 0.156 / 0.157 | 0.156 / 0.157 | 0.526 / 0.231 | 0.526 / 0.231 |
| bias Q8 collector cascode | 1.808 / 0.145 | 1.808 / 0.145 | 2.010 / 0.117 | 2.010 / 0.117 | 1.663 / 0.187 | 1.663 / 0.187 |
| bias Vbe loop mirror | 0.500 / 0.287 | 0.500 / 0.287 | 0.636 / 0.266 | 0.637 / 0.266 | 0.395 / 0.312 | 0.395 / 0.312 |
| bias Vbe loop cascodes | 0.551 / 0.231 | 0.551 / 0.231 | 0.404 / 0.221 | 0.404 / 0.221 | 0.607 / 0.248 | 0.607 / 0.248 |
| bias Vbe loop follower | 1.532 / 0.210 | 1.532 / 0.210 | 1.799 / 0.191 | 1.799 / 0.191 | 1.391 / 0.237 | 1.391 / 0.237 |
| bias Q5 collector cascode | 1.194 / 0.170 | 1.194 / 0.170 | 1.081 / 0.147 | 1.080 / 0.147 | 1.204 / 0.198 | 1.204 / 0.198 |
| bias sum sources | 0.505 / 0.287 | 0.505 / 0.287 | 0.644 / 0.266 | 0.644 / 0.266 | 0.398 / 0.312 | 0.398 / 0.312 |
| bias sum cascodes | 1.729 / 0.184 | 1.729 / 0.184 | 1.906 / 0.153 | 1.907 / 0.153 | 1.551 / 0.231 | 1.551 / 0.231 |
| bias ngh mirror outputs | 0.488 / 0.302 | 0.488 / 0.302 | 0.617 / 0.272 | 0.617 / 0.272 | 0.329 / 0.354 | 0.329 / 0.354 |
| bias pg feed cascode | 1.811 / 0.195 | 1.811 / 0.195 | 1.989 / 0.180 | 1.989 / 0.180 | 1.714 / 0.223 | 1.714 / 0.223 |
| bias pg input | 0.525 / 0.260 | 0.525 / 0.260 | 0.661 / 0.239 | 0.661 / 0.239 | 0.416 / 0.290 | 0.416 / 0.290 |
| bias pg input cascode | 0.476 / 0.213 | 0.476 / 0.213 | 0.332 / 0.202 | 0.332 / 0.202 | 0.541 / 0.235 | 0.541 / 0.235 |
| bias npn cascode gate feed | 0.572 / 0.219 | 0.572 / 0.219 | 0.734 / 0.177 | 0.734 / 0.177 | 0.426 / 0.285 | 0.426 / 0.285 |
| bias npn cascode gate feed cascode | 1.314 / 0.183 | 1.314 / 0.183 | 1.313 / 0.152 | 1.313 / 0.152 | 1.379 / 0.230 | 1.379 / 0.230 |
| bias gca feed | 0.530 / 0.260 | 0.530 / 0.260 | 0.670 / 0.239 | 0.670 / 0.239 | 0.419 / 0.290 | 0.419 / 0.290 |
| bias gca feed cascode | 1.162 / 0.211 | 1.162 / 0.211 | 1.395 / 0.199 | 1.395 / 0.199 | 0.905 / 0.233 | 0.905 / 0.233 |
| bias gsw feed | 0.525 / 0.260 | 0.525 / 0.260 | 0.665 / 0.239 | 0.665 / 0.239 | 0.413 / 0.290 | 0.413 / 0.290 |
| bias gsw feed cascode | 0.481 / 0.213 | 0.481 / 0.213 | 0.701 / 0.200 | 0.702 / 0.200 | 0.342 / 0.236 | 0.342 / 0.236 |
| bias level 1 replica feed | 0.473 / 0.260 | 0.473 / 0.260 | 0.770 / 0.239 | 0.771 / 0.239 | 0.323 / 0.290 | 0.324 / 0.290 |
| bias level 1 follower | 1.649 / 0.240 | 1.649 / 0.240 | 1.883 / 0.216 | 1.884 / 0.216 | 1.528 / 0.281 | 1.528 / 0.282 |
| bias dump gate replica feed | 1.081 / 0.260 | 1.081 / 0.260 | 1.410 / 0.239 | 1.410 / 0.239 | 0.844 / 0.290 | 0.847 / 0.290 |
| bias level t replica feed | 1.912 / 0.261 | 1.912 / 0.261 | 2.221 / 0.240 | 2.221 / 0.240 | 1.666 / 0.290 | 1.666 / 0.290 |
| bias level t follower | 1.275 / 0.275 | 1.275 / 0.275 | 1.289 / 0.268 | 1.289 / 0.268 | 1.186 / 0.287 | 1.186 / 0.287 |

#### Overdrive of the Ic mirrors, Vgs minus Vth from the PSP outputs vgs and vth

Vgs minus Vth in mV (rounded down), magnitudes for pmos, from the PSP operating-point outputs vgs and vth saved in the transient. Each figure is the 5th percentile of the overdrive over 200 ns to 400 ns, for the device of the row with the least overdrive. Figures under 250 mV at vc_low are in bold.

| part | devices | typ, 0.55 V | typ, 1.65 V | fast, 0.55 V | fast, 1.65 V | slow, 0.55 V | slow, 1.65 V |
|---|---|---|---|---|---|---|---|
| m_out input | xm_out XM4 | 400 | 729 | 374 | 671 | 443 | 824 |
| m_out output | xm_out XM2, XM3, XM5, XM6 | 400 | 729 | 374 | 671 | 443 | 824 |
| m_cp | xm_cp XM2 | 400 | 729 | 374 | 671 | 443 | 824 |
| m_dis input | xm_dis XM6 | 363 | 611 | 351 | 573 | 371 | 673 |
| m_dis output | xm_dis XM2 to XM5, XM7 to XM10 | 363 | 611 | 351 | 573 | 371 | 673 |

Mean Vgs and Vth in V of the same devices:

| part | typ, 0.55 V | typ, 1.65 V | fast, 0.55 V | fast, 1.65 V | slow, 0.55 V | slow, 1.65 V |
|---|---|---|---|---|---|---|
| m_out input | 1.075 / 0.674 | 1.409 / 0.679 | 1.051 / 0.677 | 1.352 / 0.681 | 1.067 / 0.622 | 1.455 / 0.628 |
| m_out output | 1.075 / 0.674 | 1.409 / 0.679 | 1.051 / 0.677 | 1.352 / 0.681 | 1.067 / 0.622 | 1.455 / 0.628 |
| m_cp | 1.075 / 0.674 | 1.409 / 0.679 | 1.051 / 0.677 | 1.352 / 0.681 | 1.067 / 0.622 | 1.455 / 0.628 |
| m_dis input | 0.937 / 0.571 | 1.187 / 0.572 | 0.922 / 0.567 | 1.145 / 0.569 | 0.929 / 0.531 | 1.229 / 0.533 |
| m_dis output | 0.937 / 0.571 | 1.187 / 0.572 | 0.922 / 0.567 | 1.145 / 0.569 | 0.929 / 0.531 | 1.229 / 0.533 |

#### V_CE of the npn13G2 devices

Low and high are the 5th and 95th percentiles of V_CE over 200 ns to 400 ns, the two static levels. The peak is the greatest value over the whole transient, power-up included. Static values outside 0.3 V to 0.9 V and peaks over 1.3 V are in bold.

##### V_CE at typ (V)

| device | low, typ, 0.55 V | high, typ, 0.55 V | peak, typ, 0.55 V | low, typ, 1.65 V | high, typ, 1.65 V | peak, typ, 1.65 V |
|---|---|---|---|---|---|---|
| q_sw side A (XQ1, XQ4) | 0.420 | 0.574 | 0.642 | 0.458 | 0.635 | 0.680 |
| q_sw side B (XQ2, XQ3) | 0.392 | 0.558 | 0.621 | 0.361 | 0.602 | 0.672 |
| cmp XP1A | 0.806 | **1.053** | **1.342** | 0.819 | **1.045** | **1.342** |
| cmp XP1B | 0.802 | **1.065** | 1.291 | 0.817 | **1.058** | 1.290 |
| cmp XBA | 0.474 | 0.892 | 0.894 | 0.489 | 0.894 | 0.897 |
| cmp XBB | 0.478 | 0.889 | 0.893 | 0.496 | 0.892 | 0.895 |
| cmp XP2A | 0.415 | 0.876 | 0.880 | 0.429 | 0.879 | 0.882 |
| cmp XP2B | 0.411 | 0.878 | 0.881 | 0.422 | 0.880 | 0.884 |
| cmp XSA | 0.341 | 0.768 | 0.892 | 0.341 | 0.740 | 0.897 |
| cmp XSB | 0.341 | 0.741 | 0.892 | 0.341 | 0.728 | 0.899 |
| bias XQ80 to XQ87 | 0.506 | 0.522 | 0.534 | 0.506 | 0.522 | 0.534 |
| bias XQ1 | 0.703 | 0.711 | 0.800 | 0.703 | 0.711 | 0.800 |
| bias XQ5 | 0.432 | 0.590 | 0.802 | 0.432 | 0.591 | 0.802 |
| bias XQS2 | 0.692 | 0.717 | 0.800 | 0.691 | 0.717 | 0.800 |
| bias XQS1 | 0.692 | 0.717 | 0.800 | 0.692 | 0.717 | 0.800 |

##### V_CE at fast (V)

| device | low, fast, 0.55 V | high, fast, 0.55 V | peak, fast, 0.55 V | low, fast, 1.65 V | high, fast, 1.65 V | peak, fast, 1.65 V |
|---|---|---|---|---|---|---|
| q_sw side A (XQ1, XQ4) | 0.441 | 0.578 | 0.656 | 0.471 | 0.632 | 0.750 |
| q_sw side B (XQ2, XQ3) | 0.404 | 0.557 | 0.630 | 0.368 | 0.585 | 0.677 |
| cmp XP1A | 0.918 | **1.173** | **1.395** | 0.931 | **1.166** | **1.395** |
| cmp XP1B | 0.913 | **1.184** | **1.360** | 0.929 | **1.178** | **1.360** |
| cmp XBA | 0.540 | **0.950** | 0.955 | 0.555 | **0.953** | 0.959 |
| cmp XBB | 0.544 | **0.948** | 0.953 | 0.561 | **0.951** | 0.957 |
| cmp XP2A | 0.484 | **0.938** | 0.943 | 0.498 | **0.940** | 0.946 |
| cmp XP2B | 0.481 | **0.939** | 0.945 | 0.492 | **0.942** | 0.948 |
| cmp XSA | 0.352 | 0.695 | 0.844 | 0.352 | 0.682 | 0.846 |
| cmp XSB | 0.352 | 0.675 | 0.860 | 0.352 | 0.660 | 0.849 |
| bias XQ80 to XQ87 | 0.652 | 0.684 | 0.695 | 0.652 | 0.684 | 0.695 |
| bias XQ1 | 0.768 | 0.786 | 0.867 | 0.767 | 0.786 | 0.867 |
| bias XQ5 | 0.473 | 0.760 | 0.910 | 0.472 | 0.760 | 0.910 |
| bias XQS2 | 0.740 | 0.793 | 0.869 | 0.740 | 0.793 | 0.869 |
| bias XQS1 | 0.745 | 0.793 | 0.868 | 0.745 | 0.793 | 0.868 |

##### V_CE at slow (V)

| device | low, slow, 0.55 V | high, slow, 0.55 V | peak, slow, 0.55 V | low, slow, 1.65 V | high, slow, 1.65 V | peak, slow, 1.65 V |
|---|---|---|---|---|---|---|
| q_sw side A (XQ1, XQ4) | 0.402 | 0.566 | 0.615 | 0.453 | 0.643 | 0.663 |
| q_sw side B (XQ2, XQ3) | 0.404 | 0.590 | 0.631 | 0.377 | 0.654 | 0.686 |
| cmp XP1A | 0.649 | 0.855 | 1.209 | 0.658 | 0.847 | 1.209 |
| cmp XP1B | 0.643 | 0.869 | 1.155 | 0.657 | 0.862 | 1.155 |
| cmp XBA | 0.397 | 0.789 | 0.790 | 0.412 | 0.789 | 0.791 |
| cmp XBB | 0.402 | 0.787 | 0.788 | 0.420 | 0.786 | 0.788 |
| cmp XP2A | 0.336 | 0.770 | 0.771 | 0.350 | 0.771 | 0.773 |
| cmp XP2B | 0.331 | 0.771 | 0.772 | 0.341 | 0.773 | 0.774 |
| cmp XSA | **0.297** | 0.826 | 0.926 | 0.304 | 0.810 | 0.932 |
| cmp XSB | **0.298** | 0.838 | 0.910 | 0.306 | 0.806 | 0.929 |
| bias XQ80 to XQ87 | 0.316 | 0.316 | 0.333 | 0.316 | 0.316 | 0.333 |
| bias XQ1 | 0.597 | 0.597 | 0.693 | 0.597 | 0.597 | 0.693 |
| bias XQ5 | 0.368 | 0.368 | 0.613 | 0.368 | 0.368 | 0.613 |
| bias XQS2 | 0.597 | 0.598 | 0.691 | 0.597 | 0.598 | 0.691 |
| bias XQS1 | 0.597 | 0.598 | 0.691 | 0.597 | 0.598 | 0.691 |

#### Flagged values

41 values are outside their limits.

| device | rule | outside at |
|---|---|---|
| m_dis output (xm_dis XM2 to XM5, XM7 to XM10) | margin at least 100 mV | slow, 1.65 V |
| cmp npn cascodes (xcmp XCA, XCB) | margin at least 100 mV | typ, 0.55 V; typ, 1.65 V; fast, 0.55 V; fast, 1.65 V; slow, 0.55 V; slow, 1.65 V |
| bias PTAT loop cascodes (xbias XPPC1, XPPC2) | margin at least 100 mV | fast, 0.55 V; fast, 1.65 V |
| bias Vbe loop mirror (xbias XPN1, XPN2) | margin at least 100 mV | slow, 0.55 V; slow, 1.65 V |
| bias sum sources (xbias XSP0, XSP1, XSN0, XSN1) | margin at least 100 mV | slow, 0.55 V; slow, 1.65 V |
| bias ngh mirror outputs (xbias XNG, XNGP) | margin at least 100 mV | slow, 0.55 V; slow, 1.65 V |
| bias level 1 replica feed (xbias XMR1) | margin at least 100 mV | slow, 0.55 V; slow, 1.65 V |
| cmp XP1A | V_CE static high at most 0.9 V | typ, 0.55 V; typ, 1.65 V; fast, 0.55 V; fast, 1.65 V |
| cmp XP1A | V_CE peak at most 1.3 V | typ, 0.55 V; typ, 1.65 V; fast, 0.55 V; fast, 1.65 V |
| cmp XP1B | V_CE static high at most 0.9 V | typ, 0.55 V; typ, 1.65 V; fast, 0.55 V; fast, 1.65 V |
| cmp XP1B | V_CE peak at most 1.3 V | fast, 0.55 V; fast, 1.65 V |
| cmp XBA | V_CE static high at most 0.9 V | fast, 0.55 V; fast, 1.65 V |
| cmp XBB | V_CE static high at most 0.9 V | fast, 0.55 V; fast, 1.65 V |
| cmp XP2A | V_CE static high at most 0.9 V | fast, 0.55 V; fast, 1.65 V |
| cmp XP2B | V_CE static high at most 0.9 V | fast, 0.55 V; fast, 1.65 V |
| cmp XSA | V_CE static low at least 0.3 V | slow, 0.55 V |
| cmp XSB | V_CE static low at least 0.3 V | slow, 0.55 V |
