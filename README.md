# legato-ramp

legato-ramp is a Tcl library of analog layout primitives for the IHP SG13G2 kit, and the blocks built with it. Each command draws one cell in Magic and writes its layout, a SPICE subcircuit generated from the same options, and a list of its ports. The first block is `vco`, a 3.3 V relaxation oscillator of 80 MHz to 120 MHz for a charge-pump PLL that sits beside noisy digital logic. Its specification is signoff/vco.limits.toml, a locked copy that the project never edits.

## Set-up

The project needs these tools on the PATH, and the kit under `$PDK_ROOT` (default /opt/pdk):

| tool | used for |
|---|---|
| Magic 8.3 | drawing the cells with the kit's device generators, GDS output |
| KLayout 0.30 | the kit's SG13_dev PCells (npn13G2) |
| ngspice 45 | benches |
| OpenVAF | the Verilog-A model |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows |

`signoff` is the project's sign-off tool and is installed on the machine, not in this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands on signoff/pending, which lists what is not met yet.

On a fresh machine, run the main job with

    make signoff

and the tests with

    make test

`bash .ci/run` does both from a clean build, as CI does, and prints signoff/pending at the end.

## Drawing cells

The commands run inside Magic with the kit's technology:

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

After `lappend auto_path leg; package require leg` (or through leg/run.tcl, which takes script files), you type for example

    leg::mirror m_out -dev hv_pmos -w 4 -l 1 -ratio {1 4} -dummies 1
    leg::pair q_sw -dev npn13G2 -style abba

Each call writes four files under build/ (or under `$LEG_BUILD` if it is set):

| view | path |
|---|---|
| Magic layout | build/mag/NAME.mag, with its device cells beside it |
| GDS | build/gds/NAME.gds |
| Schematic | build/spice/NAME.spice, a `.subckt NAME` written from the options |
| Ports | build/ports/NAME.ports, one line a port: name, direction, layer, box in um |

A wrong option stops the command with a one-line error that names the option, and no file of the cell is left behind.

### leg::mirror

    leg::mirror NAME -dev hv_nmos|hv_pmos -w W -l L -ratio {in out ...} [-dummies N] [-cascode LC]

Unit devices of W × L um are placed in one row, in an order that spreads each device evenly and is symmetric where the ratio allows ({1 4} gives B B A B B). N dummies (default 1) stand at each end with gate, drain and source on the body net. The gates share one rail. The input's drain is not tied to the gate inside the cell, so you can connect the mirror as a simple or a cascoded one.

With `-cascode LC`, a second row of W × LC devices is placed above the first, upside down, one over every unit, input included, so that the input and the outputs see the same drain voltage. Each unit then drains into an inner net of its output (`in_mid`, `out_mid`), and the cascode above it takes that net to the port. The cascode gates share the rail `gc`. Taps run above the upper row, below the lower row and between the two rows, so that rows of tall devices (20 um ones, as in the test cell t_tall) keep every part of their N+ within 20 um of a tie (LU.b).

| port | meaning |
|---|---|
| `in` | drain of the input device |
| `out` (or `out1`, `out2`, ... for three or more ratio entries) | drains of the outputs |
| `g` | common gate |
| `gc` | cascode gate, with `-cascode` only |
| `s` | common source |
| `w` (hv_pmos) or `sub` (hv_nmos) | NWell or substrate tie, and every dummy |

### leg::pair

    leg::pair NAME -dev npn13G2 [-style abba|abab] [-nx 1..10]
    leg::pair NAME -dev hv_nmos|hv_pmos [-style abba|abab] -w W -l L [-dummies N]

Four devices, two a side, in the order of the style (default abba). The npn13G2 cells come from the kit's SG13_dev PCell, drawn by leg/npn13g2.py in `klayout -zz -r` and read into Magic with `gds readonly true`, so the kit's layers are kept as the PCell drew them. Every KLayout run that leg starts gets a temporary folder of its own (TMPDIR), made for the run and removed after it, because the kit's PCell library writes files of fixed names there and two builds running side by side would otherwise delete each other's files. The rings of neighbouring transistors are shared, and the bottom side of the rings is contacted as the substrate tie.

| port (npn13G2) | meaning |
|---|---|
| `ca`, `cb` | collectors of side A and side B |
| `ba`, `bb` | bases |
| `e` | tied emitters |
| `sub` | substrate tie |

A MOS pair has ports `da ga db gb s` and `w` or `sub`, with the sources tied.

### leg::resarray

    leg::resarray NAME -units {a b ...} [-dev rppd] [-w W] [-l L] [-dummies N]

Unit rppd strips of W × L um (default 1 × 4 um, about 1.2 kOhm, so that r_hys settles fast against the comparator input) from the kit's generator, with `bar 0`, stand side by side in one row. Group k is a chain of its units in series, so its resistance is the group's count times the unit's. The groups are interleaved as `leg::mirror` orders its units ({1 9} puts the single unit in the middle). N dummy strips (default 1) stand at each end, with both heads on `sub`, and a p+ tie runs across the row. Magic writes rppd without the EXTBlock layer (111/0), so leg/extblock.py adds it to the GDS over every resistor body, as the kit's PCell draws it. The kit's DRC deck does not flag a missing EXTBlock, so the tests check this step.

| port | meaning |
|---|---|
| `r1a`, `r1b` | ends of group 1 |
| `r2a`, `r2b`, ... | ends of the following groups |
| `sub` | substrate tie and every dummy |

### leg::capbank

    leg::capbank NAME -units N [-unit W] [-centroid] [-dev cap_cmim]

N square cap_cmim units of W um a side (default 14.7 um, about 326 fF each) are placed in a grid as square as the count allows, all in parallel. Without `-centroid` the units fill the grid row by row from the lower left. With `-centroid` they fill the slots nearest the centre first, each together with its mirror image through the centre, so that the bank is symmetric about its centre. The bottom plates stand on one Metal5 sheet, and the top plates are joined by TopMetal1 straps along every row and column. Both nets come down to Metal3 rails at the bottom of the cell. For `c_tim` (16 units), the area and edge terms of the kit's cap_cmim model give 5.2 pF at the typical corner.

| port | meaning |
|---|---|
| `top` | top plates (TopMetal1) |
| `bot` | bottom plates (Metal5) |

### leg::ring

    leg::ring NAME -around {CELL ...} [-kind psub|nwell]

The named cells, which must be built already, are placed in a row inside a closed ring, and the result is the cell NAME. A `psub` ring (the default) is p+ diffusion with contacts and Metal1 on net `sub`, and every enclosed port named `sub` joins it, because both tie the same substrate. An `nwell` ring is n+ diffusion in NWell on net `well`. The ring's pin is on Metal2 at its lower-left corner. Every other port of an enclosed cell is labelled again in NAME as CELL_PORT (for example `q_sw_ca`), and the schematic of NAME carries the subcircuits of the enclosed cells. The ring's outline is written to build/ring/NAME.ring for the ring check.

### Cell conventions

Every cell has its lower-left corner at (0, 0) and every edge on the 5 nm grid. Devices and their local wiring are on Metal1, Metal2 runs vertically and Metal3 horizontally. Each net of a cell is a Metal3 rail across the whole cell, labelled as a port at its left end, so that `leg::block` can reach it from either side. Each cell carries its own well or substrate tie.

## Own layout checks

Some properties are checked by the project's own scripts, beside the kit's DRC deck that `signoff` runs.

| check | command | passes when |
|---|---|---|
| Ring | `make ring-check` (checks/ring.tcl) | every ring of build/ring is one piece of diffusion and one of Metal1, each closing exactly one hole that holds the enclosed cells |
| LU.b | `make rule-check` (checks/lub.py FILE.gds [CELL]) | no part of an N+ active outside NWell lies more than 20 um from a substrate tie (p+ active outside NWell) |
| Wide-metal spacing | `make rule-check` (checks/wide_metal.py FILE.gds [CELL]) | Metal1 wider than 0.3 um keeps 0.22 um and Metal2 to Metal5 wider than 0.39 um keep 0.24 um over runs above 1 um, 0.6 um where width and run pass 10 um, and TopMetal2 wider than 5 um keeps 5 um over runs above 50 um |
| Supply | `magic ... checks/supply.tcl BUILD CELL` | the `vdda` and `vddd` pins of the cell are on different nets, found by selecting the net of `vdda` in a flattened copy |

A check that cannot run (a missing layout, record or pin, or a line it cannot read) exits with 2, never with a pass. The supply check runs on test cases until `vco` is laid out.

The LU.b script is stricter than the kit's deck on one point. The deck flags an N+ region only when no part of it lies within 20 um of a tie, while the script flags every part beyond 20 um, as the rule's text asks. The tests hold cases (an N+ strip reaching 20.05 um) that the script fails and the deck passes.

## Benches

The benches are ngspice decks in benches/ with a `.control` script, run by `signoff` on the vco netlist at each locked corner, and tclsh post scripts that turn their waveforms into figures.

The benches that `signoff run` runs are short forms. Tune, mc and push each run one transient from power-up and step their control voltage or supply inside it, and a node `point` of the deck counts the steps. Each point is measured by a count of periods, never by a time: a fixed number of full periods after power-up or after its step is left to settle, and the next ones are measured (f, duty and the supply current over whole periods). Every bench that `signoff run` runs solves with KLU (`option klu`), which gives the figures of the default solver in less time. A point whose output stops prints f = 0 and the duty of the level where it stuck; a point that still toggles but holds too few periods stops the post script, because the step is then too short to decide.

| bench | runs | settles, then measures (full periods) | prints |
|---|---|---|---|
| tune | nine control voltages from 0.55 V to 1.65 V in one transient of 2.235 us | 7 after power-up or 6 after a step, then 5 | vc_low_v, vc_high_v, f_low_mhz, f_high_mhz, nonlin_pct, duty_min_pct, duty_max_pct, idd_max_ma, vce_max_v over the whole run, and buf_skew_ps at vc_high (the difference of the mean delays from the zero crossing of `ba − bb` to the rising and to the falling edges of `out`) |
| push | vc_mid (1.1 V) with both supplies at 3.0 V, then stepped in 20 ns to 3.3 V and 3.6 V, 940 ns in all | 7 after power-up or 10 after a step, then 8 | f at each supply, pushing_pct_per_v, vce_max_v |
| drift | vc_mid at -40, 0, 27, 85 and 125 C, each 350 ns from power-up | 7, then 5 | f and the Vbe of an npn13G2 diode at each temperature, ppm_per_c, vce_max_v; fails when the Vbe does not fall by 0.9 to 1.6 mV/K, which shows that each temperature took effect |
| mc | vc_low, then vc_high, in one transient of 595 ns a mismatch sample | 7 after power-up or 10 after the step, then 5 | f_low_mhz, f_high_mhz, duty_min_pct, duty_max_pct, vce_max_v |
| startup | both supplies ramped from 0 V in 1 us with vctrl at vc_low, 1.6 us in all | | cycles (full-swing cycles of `out` from 1.1 us to 1.6 us), vce_max_v over the whole run |
| window | vc_low and vc_high, each at -40, 27 and 125 C | | the two thresholds at the capacitor, the window, the swing of `sb` and their ratio, the ripple of `vlevt`, `vlev1` and `gd`, the swing of the dump node and the loop delay td |
| loop | the converter alone at vc_low and vc_high, with the capacitor node and the tail held at their levels, ac from 1 kHz to 10 GHz | | phase margin, unity-gain frequency and gain at 1 kHz at each end, and the least phase margin |
| point | one control voltage (`vcin`, 1.1 V unless set) from power-up, 800 ns at a 25 ps step ceiling: the long form of the others | 16, then 8 | vctrl_v, f_mhz, duty_pct, idd_ma, vce_max_v |
| oppoint | `make oppoint`, at typ, fast and slow and both ends of the range | | node voltages, saturation margins, overdrive of the Ic mirrors and V_CE tables in build/oppoint/tables.md |
| crossings | `make crossings`, tune and startup at four crossings of the corners through signoff/crossings.toml, outside CI | | a table of the rows at each crossing in build/crossings/table.md |
| corners | `make corners` (JOBS corners at a time, 2 unless set), the point bench at 17 control voltages from 0.55 V to 1.65 V at typ, fast, slow and the MOS cross corners sf and fs with the passives at both extremes (signoff/corners.toml), outside CI | | a table of the tune figures at each corner and of f at each point in build/corners/table.md |

The mc deck is sized for the typical corner, where `signoff run` runs its samples. At fast or slow, give it more time with `--at stretch=1.25`, which lengthens both of its points by a quarter.

`signoff run` runs the benches that a row of the specification uses (tune, push, drift, startup and mc); window, loop and point have no row, so they run only with `signoff sim`. To run one bench at one corner on the schematic, type `signoff sim signoff/vco.toml tune --schematic --corner typ`, and to run the long form at some control voltages, `signoff sim signoff/vco.toml point --schematic --corner slow --at vcin=0.55,1.65`. Every bench takes its V_CE columns from benches/vce.inc, one `let` line for each npn13G2 device, read into the deck's `.control` script with `.include $ROOT/benches/vce.inc`. benches/charge_time.tcl holds the first-order period calculation, and benches/ideal.sp the ideal-element deck that its test compares against. The design and its figures are described in doc/design.md.

## Sign-off

signoff/vco.toml includes the locked specification and lists every primitive cell as its own DRC and LVS item: the cells of the block script blocks/vco/vco.tcl and the test cells of tests/cases/. The `vco` cell is listed with no layout yet. Five planted faults are listed as `[[fault]]` entries, each a patch in tests/faults/ that signoff applies to a copy of the project: one side of every ring left out (the ring check must fail), one `c_tim` unit with its plates shorted (LVS must fail), the `m_dis` outputs at half width (row duty_min must fail, because the oscillator stops) and `m_out` at ratio {1 2} (rows f_high and duty_max must fail, as two entries). To refresh the locked copy from the lead's lock, run `rsync -rl --exclude pending ../shared/lock/ .` in a checkout that has it beside.

## Repository

| path | content |
|---|---|
| leg/ | the Tcl package, one file a command, shared option parsing and view writers, and the KLayout PCell script |
| blocks/vco/ | vco.tcl, the leg:: calls of the block, and vco.spice, the schematic, written directly as SPICE (bias, cmp, buf, m_outc and the top level) |
| benches/ | ngspice decks and their tclsh post scripts |
| scripts/ | oppoint.sh, which runs the operating-point bench at every corner, crossings.tcl, which tabulates the crossing runs, and corners.tcl, which tabulates the runs of `make corners` |
| checks/ | the project's own layout checks (ring, supply, LU.b, wide-metal spacing) |
| tests/ | tcltest files; tests/cases/ holds inputs that the project writes, tests/faults/ the planted faults |
| signoff/ | vco.toml, crossings.toml (vco.toml with the crossing corners), corners.toml (vco.toml with the MOS cross corners), the locked vco.limits.toml, and pending |
| doc/ | design.md, the design notes, and design_review.rst, the design review of the VCO plan |
