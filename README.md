# Betra

Betra is a Magic Tcl library of layout primitives for the IHP SG13G2 1.2 V CMOS process.
It draws inverters, logic gates, switches, matched pairs, common-centroid MIM capacitor arrays
and guard rings from the kit's own device generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim), places and
wires them on Metal1 and Metal2, the capacitors on Metal5 and the two top metals, and labels
every port on metal in the top cell. The library
is proved by `ramp`, a duty-cycled ring-amplifier switched-capacitor gain stage with a gain of
1.5, which is signed off after extraction at three corners and under mismatch.

All six primitives are built, with the guard-ring, dummy-ring, MIM.i and well-spacing checks
of tools/check_layout.tcl. The showcase array caparray_ca30cb20 draws C_A and C_B of ramp.
ramp exists as a transistor-level schematic, design/ramp/ramp.spice, which signoff holds to
every row of the specification as ROW/schematic. Of its layout, the phase logic (ramp_phase),
the bootstrap (ramp_boot) and the analog core (ramp_core, which places three ramp_boot inside
a guard ring) are drawn by the scripts of design/ramp and signed off as cells of ramp. The
capacitor array and the whole block follow, and every row of ramp stands open in
signoff/pending until the extracted block meets it.

## 1. Tools

The project needs the tools below, all taken from the machine and none copied into the
repository.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction and the specification table. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in signoff/pending. |
| Magic 8.3 with the kit's magicrc | Layout drawing and GDS output |
| ngspice 45 | Benches and studies, with `PDK=ihp-sg13g2` |
| KLayout Python (`$PYTHON_EXE`) | GDS cross-checks in tests/xcheck |
| tclsh 8.6 with tcllib | Option parsing (cmdline), tests (tcltest), tools |

Every package that the project uses is served on this machine or by Debian's packages, so
no substitute was needed. `.ci/run` installs tcl, tcllib, make and patch with apt-get where
they are missing. patch applies the planted faults of tests/faults to copies.

## 2. Commands

`make` is the main job. It builds every layout and netlist into build/ and runs
`signoff run` on signoff/betra.toml and signoff/ramp.toml, then DRC, LVS and extraction of
the size sweep. `make test` runs the project's own tests and ends with the line
`N passed, N failed`.

| Command | Action |
|---|---|
| `make` | Build all cells, then `signoff run` on both configurations and the sweep |
| `make sweep` | Build the 77 cells of signoff/sweep.toml, then `signoff run --only drc,lvs,pex` |
| `make check-layout` | tools/check_layout.tcl on the built cells: the guard rings of inv_guarded and ramp_core, the dummy rings of the capacitor arrays, the n-well spacing of ramp_phase, ramp_boot and ramp_core and MIM.i on ramp_boot and ramp_core |
| `make test` | tcltest suites in Magic and tclsh, the planted guard-ring and dummy-ring copies, GDS cross-checks in KLayout Python |
| `make drc CONFIG=betra` | `signoff run signoff/betra.toml --only drc` (CONFIG defaults to ramp) |
| `make lvs CONFIG=betra` | The same for LVS |
| `make pex CONFIG=betra` | `signoff extract`, extracted netlists into build/extracted |
| `make spec CONFIG=betra CORNER=ss` | `signoff sim` of each bench at tt, ss, ff or all |
| `make lock` | Copy the locked limits from ../shared/lock for a developer (CI never calls it) |
| `make spec CONFIG=ramp CORNER=all` | The ramp benches on the schematic, at every corner and at the crossing rows |
| `tclsh tools/ramp_study.tcl STUDY` | Sizing studies of the ramp schematic, one file each in tools/study, described in doc/studies.md |
| `tclsh tools/ramp_study.tcl stress ?NETLIST?` | Oxide voltages and n-well bias of every bootstrapped device, at each condition, on the schematic or on a netlist whose core is extracted |
| `tclsh tools/ramp_study.tcl compare NETLIST` | amp, wake and off on the schematic and on another netlist, run by run |
| `tclsh tools/ramp_study.tcl extracted ?CELL ...?` | The same with ramp_phase and ramp_core (or the cells named) taken from build/extracted: the margins of rows 1 and 3, the core's wiring on the C_A branch, the amp run times against the schematic, and the band of the C_A branch at ss and -40 C |
| `tclsh tools/ramp_study.tcl phase ?NETLIST?` | Delays of the copies of P1 and of P2 inside, their order margins and a hand check |

## 3. Using the library

Magic is started with the kit's magicrc, and the library is sourced from the project root.

    magic -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    % source betra/betra.tcl

The six primitives are called as below. The generated device cells are saved into a
folder of their own, by default under TMPDIR, which `betra::celldir FOLDER` changes.

    betra::inverter -wn 0.5 -wp 1.6 -l 0.13 -name inv_a1
    betra::pair -type nmos -w 1.0 -l 0.5 -nf 4 -pattern ABBA -dummies 1
    betra::caparray -unit 50f -groups {CA 30 CB 20} -centroid -dummyring
    betra::switch -kind tgate -w 1.0
    betra::gate -kind nand3 -wn 0.6 -wp 0.6 -l 0.13
    betra::guardring -cell ramp_core -tap psub

Each primitive draws one cell and returns `{name CELL bbox {x0 y0 x1 y1} pins {NET {layer L
box {x0 y0 x1 y1}} ...}}` in um, and the capacitor array adds the side of its unit as
`unit` and a gate its n-well as `well`. The bbox includes the implants that the GDS output grows
around taps. A bad option gives one error that names the option and the rule, and nothing
is drawn. Every primitive refuses any tech but ihp-sg13g2. The cells, their options and
their measured figures are described in doc/betra.md.

## 4. Repository

The folders hold the following.

| Folder | Contents |
|---|---|
| betra/ | The library, and build.tcl, the batch build of one cell |
| cells/ | One Magic Tcl script and one hand-written SPICE schematic per showcase cell |
| design/ramp/ | The hand-written ramp schematic and the layout scripts of ramp_phase, ramp_boot and ramp_core |
| benches/ | ngspice decks of the showcase cells and of ramp, and study/ for studies |
| signoff/ | betra.toml, ramp.toml, sweep.toml, the locked limits files and pending |
| tests/ | tcltest suites, xcheck/ (KLayout Python), cases/, faults/ (planted patches) |
| tools/ | Analysis tools and the layout check, and study/ for the ramp studies |
| doc/ | The library datasheet, design_review.rst and studies.md |
| build/ | Every generated file, never committed |
