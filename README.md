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

    leg::mirror NAME -dev hv_nmos|hv_pmos -w W -l L -ratio {in out ...} [-dummies N]

Unit devices of W × L um are placed in one row, in an order that spreads each device evenly and is symmetric where the ratio allows ({1 4} gives B B A B B). N dummies (default 1) stand at each end with gate, drain and source on the body net. The gates share one rail. The input's drain is not tied to the gate inside the cell, so you can connect the mirror as a simple or a cascoded one.

| port | meaning |
|---|---|
| `in` | drain of the input device |
| `out` (or `out1`, `out2`, ... for three or more ratio entries) | drains of the outputs |
| `g` | common gate |
| `s` | common source |
| `w` (hv_pmos) or `b` (hv_nmos) | NWell or substrate tie, and every dummy |

### leg::pair

    leg::pair NAME -dev npn13G2 [-style abba|abab] [-nx 1..10]
    leg::pair NAME -dev hv_nmos|hv_pmos [-style abba|abab] -w W -l L [-dummies N]

Four devices, two a side, in the order of the style (default abba). The npn13G2 cells come from the kit's SG13_dev PCell, drawn by leg/npn13g2.py in `klayout -zz -r` and read into Magic with `gds readonly true`, so the kit's layers are kept as the PCell drew them. The rings of neighbouring transistors are shared, and the bottom side of the rings is contacted as the substrate tie.

| port (npn13G2) | meaning |
|---|---|
| `ca`, `cb` | collectors of side A and side B |
| `ba`, `bb` | bases |
| `e` | tied emitters |
| `sub` | substrate tie |

A MOS pair has ports `da ga db gb s` and `w` or `b`, with the sources tied.

### Cell conventions

Every cell has its lower-left corner at (0, 0) and every edge on the 5 nm grid. Devices and their local wiring are on Metal1, Metal2 runs vertically and Metal3 horizontally. Each net of a cell is a Metal3 rail across the whole cell, labelled as a port at its left end, so that `leg::block` can reach it from either side. Each cell carries its own well or substrate tie.

## Sign-off

signoff/vco.toml includes the locked specification and lists every primitive cell as its own DRC and LVS item: the cells of the block script blocks/vco/vco.tcl and the test cells of tests/cases/prims.tcl. The `vco` cell is listed with no layout yet. To refresh the locked copy from the lead's lock, run `rsync -rl --exclude pending ../shared/lock/ .` in a checkout that has it beside.

## Repository

| path | content |
|---|---|
| leg/ | the Tcl package, one file a command, shared option parsing and view writers, and the KLayout PCell script |
| blocks/vco/ | vco.tcl, the leg:: calls of the block |
| tests/ | tcltest files; tests/cases/ holds inputs that the project writes |
| signoff/ | vco.toml, the locked vco.limits.toml, and pending |
| doc/ | design_review.rst, the design review of the VCO plan |
