# Betra primitives datasheet

## 1. Design

Every primitive draws one Magic cell from the kit's device generators (sg13g2::sg13_lv_nmos
and sg13_lv_pmos, with viasrc, viadrn and viagate at 0) and wires it on Metal1 and Metal2,
with the gate's pins raised to Metal3.
The capacitor array is the exception. It draws sg13g2::cap_cmim units and wires them on
Metal5, TopMetal1 and TopMetal2, above the transistors.
A transistor is drawn as a row of fingers facing a midline. The NMOS row lies below the
midline and the PMOS row above it. The gate contacts face the midline and are joined by a
Metal1 bar. Drains drop through Via1 onto a Metal2 bar on the outer side of the row, and
sources run out on Metal1 either into the tap rail or onto a source bar of their own. The
tap rail lies outermost. It is a strip of p+ tap to VSS under the NMOS row and of n+ tap in
the n-well to VDD above the PMOS row, contacted along its whole length, so every device lies
within a row height of its tap.

Rule values are read from the loaded tech: widths and spacings through `tech drc`, contact
and via sizes with their surrounds from the tech's wiring section, and minimum metal areas
from its DRC section. Minimum device width and length come from the generators' defaults.
A value that cannot be read is an error.

## 2. Primitives

### 2.1 Inverter

`betra::inverter -wn W -wp W -l L [-nf N] -name CELL` draws an NMOS and a PMOS of the given
total widths, each split evenly into N fingers, with joined gates and drains. The output is
a Metal2 trunk over the first drain stripe of both rows. Its ports are given in the table
below.

| Port | Layer | Function |
|---|---|---|
| in | Metal1 | Both gate bars and the Metal1 between them |
| out | Metal2 | Drain trunk |
| vdd | Metal1 | n-well tap rail, PMOS source and body |
| vss | Metal1 | p+ tap rail, NMOS source and body |

### 2.2 Switch

`betra::switch -kind nmos|pmos|tgate -w W [-l L] [-nf N] [-name CELL]` draws one device or
a transmission gate of equal NMOS and PMOS widths. W is the total width of each device,
split evenly into N fingers, and L defaults to the kit's minimum. The default name is
KIND_wW with the point written as p (tgate_w1, nmos_w0p5). Wide switches, 40 um and more,
are drawn in fingers. The ports are given in the table below.

| Port | Layer | nmos | pmos | tgate |
|---|---|---|---|---|
| a | Metal2 | Drain bar | Drain bar | Drain trunk of both rows |
| b | Metal1 or Metal2 | Source bar (Metal1) | Source bar (Metal1) | Source trunk (Metal2) |
| ctl | Metal1 | Gate bar | Gate bar | NMOS gate bar |
| ctlb | Metal1 | | | PMOS gate bar |
| vdd | Metal1 | | Tap rail | Tap rail |
| vss | Metal1 | Tap rail | | Tap rail |

### 2.3 Pair

`betra::pair -type nmos|pmos -w W -l L -nf N -pattern P [-dummies D] [-name CELL]` draws two
matched devices, A and B, in one row of fingers on one diffusion. W is the total width of
each device and N its number of fingers. Each letter of the pattern is a unit of two
fingers around a drain stripe of its own, so neighbouring units share only source stripes
and any order of A and B can be drawn, ABBA and ABAB among them. The pattern repeats until
each device has its N fingers, so N must be a multiple of twice the number of A in P.
D dummy fingers (1 by default) at each end give the outer units the same neighbours as the
inner ones. Their gates are tied to the body rail and their stripes to s, so they are off,
and a schematic carries them as one device from s to s with its gate on the body. The
default name is pair_PATTERN, with _p added for PMOS (pair_abba, pair_abab_p).

Above the row lie a Via1 row onto the Metal2 gb bar, the Metal1 ga bar and the body tap
rail, and below it the da and db bars on Metal2 and the Metal1 s bar. Each A gate runs up to
the ga bar, each B gate drops onto the gb bar, and each dummy gate runs past the ends of
both bars to the rail. The ports are given in the table below.

| Port | Layer | Function |
|---|---|---|
| ga, gb | Metal1, Metal2 | Gates of A and B |
| da, db | Metal2 | Drains of A and B |
| s | Metal1 | Shared source and the dummies' stripes |
| vss or vdd | Metal1 | p+ tap rail (NMOS) or n+ tap rail in the n-well (PMOS), body and dummy gates |

### 2.4 Guard ring

`betra::guardring -cell NAME -tap psub|nwell [-width W] [-name CELL]` makes a new cell that
holds NAME as an instance and a closed ring of tap around it. A psub ring is p+ tap to vss.
An nwell ring is n+ tap in an n-well ring of its own, tied to vdd. W is the width of the
ring's diffusion, by default one contact and its surround (0.3 um), and wider rings carry
several rows of contacts. Metal1 covers the whole ring, and contacts run along all four
sides. The ring keeps clear of the extent of NAME, implants included, by the largest of the
Metal1 spacing, the tap's spacings to diffusion, to gates and to the n-well, or, for the
nwell ring, by the n-well spacing plus the well's enclosure of its tap. The ports of NAME are
labelled again in the new cell, and the ring's port is vss (psub) or vdd (nwell), on the
bottom side of the ring. A psub ring and the p+ taps inside it meet in the substrate, so they
are one net. The n-well of an nwell ring is a net of its own, so the ring goes only around a
cell that holds no n-well and no vdd pin, an NMOS-only cell. Beside a well of the cell it
would need the kit's spacing of 1.8 um for wells of different nets (NW.b1), which the loaded
Magic tech does not state, and its vdd would be a second vdd of the cell. A first build of an
nwell ring around tgate_w1 failed both NW.b1 in DRC and the open port vdd in LVS
(`signoff run --only drc,lvs` of a scratch configuration holding that one cell), and such a
ring is now refused. The default name is NAME_guard.

### 2.5 Capacitor array

`betra::caparray -unit V -groups {NAME COUNT ...} [-rows R] [-centroid] [-dummyring]
[-name CELL]` draws groups of equal cap_cmim units in one grid. V is the value of one unit,
with a SPICE scale factor (50f, 0.05p). The unit is square, and its side s solves
C = C_area·s² + 4·C_perimeter·s with the area and perimeter capacitance that the library
reads from the kit's ngspice models at the typical corner (cap_carea in cornerCAP.lib and
CJSW of the model cmim_core, 1.5 fF/um² and 0.04 fF/um). The side is rounded to 10 nm so
that the generator's centred unit stays on the grid, so 50 fF gives 5.72 um. The grid holds
every unit of every group in R rows, by default in the squarest grid that the units fill
(5 x 10 for 50 units). The result carries the side in um as `unit`, beside name, bbox and
pins.

Without -centroid the groups follow one another row by row from the bottom. With -centroid
every group is symmetric about the centre of the grid, so every centroid lies on it. Where
each count fills whole rows that can be mirrored, each row holds one group (CA, CB, CA, CB,
CA for 30 and 20 units in 5 x 10). Otherwise the lower half of the grid is filled place by
place with the group furthest behind its share, the error is diffused to the places still
open so that the groups interleave, each place is mirrored through the centre, and a group
of odd count takes the centre unit. Whole rows are preferred because each row's line then
passes over its own units only, so every unit of every group sees the same wiring
(section 8).

The bottom plates of the active units lie on one Metal5 sheet. Each top plate rises through
TopVia2 to a TopMetal2 line over its row, one line for each group in the row. The lines of
the first group of -groups leave to the left, those of the second to the right, and so on
in turn, and each ends through TopVia2 on a TopMetal1 trunk of its group beside the array. The
sheet reaches as far beyond the outer units as it lies between two inner ones, so the edges
of every top plate see the same bottom plate below them. A row that holds two groups needs
two lines, each 2 um wide and 2 um from the next (TM2.a, TM2.b), which sets such rows 8 um
apart whatever the unit.

With -dummyring a ring of dummy units surrounds the grid. Each dummy's top plate is tied by
a TopMetal1 tab and a TopVia1 to the dummy's own Metal5, and the dummies' Metal5 forms a
ring of its own, kept 0.6 um (M5.f, the spacing of wide Metal5) from the sheet. The dummies
are therefore shorted and add no capacitance to any pin, and the outer units couple to the
ring's net, not to bottom. The ring lies further out than the pitch by that spacing and the
dummy's own Metal5 margin. The net dummy is meant to be tied to a quiet net such as VSS. The
ports are given in the table below.

| Port | Layer | Function |
|---|---|---|
| NAME of each group | TopMetal1 | Trunk joining the group's top plates |
| bottom | Metal5 | Sheet under the active units, their common bottom plate |
| dummy | Metal5 | Ring under the dummies, with -dummyring only |

The default name is caparray_ followed by each name and count in lower case
(caparray_ca30cb20). The kit's KLayout deck has no rule MIM.i (no Via4 within 0.81 um of
a MIM), and the array uses no Via4, so the rule holds by construction.
tools/check_layout.tcl checks it on the built arrays (section 9).

### 2.6 Gate

`betra::gate -kind inv|nand2|nand3|nor2 -wn W -wp W -l L [-nfn N] [-nfp N] [-name CELL]`
draws the logic gates of a phase generator on the same rows as the inverter. Each input is
one finger of the NMOS row and one finger of the PMOS row, in the order a, b, c from the
left, so the NMOS and PMOS gate contacts of an input lie on one column and are joined by
Metal1 across the midline. -wn and -wp are the widths of each device, and an inverter (-kind
inv) splits them over -nfn and -nfp fingers, which may differ (a driver with its PMOS in two
fingers). The series devices of a NAND's NMOS and of a NOR's PMOS are fingers of one
generated device, so they share their diffusion. The stripes between them keep the
generator's contacts and are left unwired. Input a lies next to the output in a NAND stack
and next to VDD in a NOR stack.

The stacks are drawn by the library rather than in a layout script, because every gate of
ramp_phase then comes from one tested generator, the size sweep can hold each kind, and the
pitch of fingers, the access to the inputs and the output trunk are solved once. The kit's
standard cells are neither instanced nor copied.

Each input rises through Via1 and Via2 to a Metal3 pad at the midline. The drain bars of
both rows run right to a Metal2 trunk placed one Metal3 pitch (0.41 um) to the right of the
last input, and the trunk rises through Via2 to a Metal3 pad at the PMOS drain bar. A row of
gates can therefore be wired over the top in Metal3 and Metal4 without touching the Metal1
and Metal2 inside. The ports are given in the table below.

| Port | Layer | Function |
|---|---|---|
| in, or a, b and c | Metal3 | Input pad over the gate column |
| out | Metal3 | Output pad over the trunk |
| vdd | Metal1 | n-well tap rail, PMOS source and body |
| vss | Metal1 | p+ tap rail, NMOS source and body |

Besides name, bbox and pins, the result holds the n-well as `well`, so a row of gates can
join the wells of its neighbours. A NAND or NOR needs fingers of equal pitch in both rows.
Fingers under 0.3 um get a wider diffusion at their contacts and a larger pitch, so
-wn 0.2 with -wp 0.3 is refused. The default name is the kind followed by -wn and -wp, and
by the length where it is over the minimum (inv_1_2, nand3_0p6_0p6_l0p5).

### 2.7 Options

The checks below are made before anything is drawn. A failing check gives one error that
names the option and the rule.

| Check | Rule |
|---|---|
| Width or length | A decimal number of um, greater than zero, on the kit's 5 nm grid |
| Finger width (W/N) | At least the generator's wmin, and on the grid |
| Length | At least the generator's lmin |
| -nf | A whole number of at least 1, and for a pair a multiple of twice the A in -pattern |
| -kind | nmos, pmos or tgate for a switch, inv, nand2, nand3 or nor2 for a gate |
| -nfn, -nfp | A whole number of at least 1, for -kind inv only |
| -type | nmos or pmos |
| -pattern | Only the letters A and B, as many of one as of the other |
| -dummies | A whole number, 0 allowed |
| -tap | psub or nwell |
| -cell | A cell in memory, and for -tap nwell one without n-well and without a vdd pin |
| Ring width | At least one contact and its surround |
| -unit | A capacitance with at most one SPICE factor and nothing after it, whose side lies between the generator's 2 um and 30 um |
| -groups | Pairs of a name and a count. The name is a letter followed by letters, digits or _, neither bottom nor dummy, and given once in any case. The count is a whole number of at least 1 |
| -rows | A whole number of at least 1 that the units fill |
| -centroid | Every count even, or exactly one odd count on a grid with a centre unit |
| -name | A letter followed by letters, digits or _, and no cell of that name yet |
| Tech | ihp-sg13g2 only |

## 3. Showcase cells

The cells below are built by `make` from cells/CELL.tcl and signed off by
`signoff run signoff/betra.toml`, clean in DRC, LVS and extraction. The areas were printed
by that run.

| Cell | Command | Area (um2) |
|---|---|---|
| inv_a1 | `betra::inverter -wn 0.5 -wp 1.6 -l 0.13 -name inv_a1` | 9.053 |
| inv_l05 | `betra::inverter -wn 0.45 -wp 1.8 -l 0.5 -nf 3 -name inv_l05` | 14.04 |
| inv_min | `betra::inverter -wn 0.15 -wp 0.15 -l 0.13 -name inv_min` | 6.383 |
| tgate_w1 | `betra::switch -kind tgate -w 1.0` | 10.35 |
| tgate_w20 | `betra::switch -kind tgate -w 20 -nf 10` | 49.60 |
| tgate_w40 | `betra::switch -kind tgate -w 40 -nf 20` | 87.45 |
| tgate_min | `betra::switch -kind tgate -w 0.15 -name tgate_min` | 7.919 |
| nmos_w1 | `betra::switch -kind nmos -w 1.0` | 2.729 |
| pmos_w2 | `betra::switch -kind pmos -w 2 -nf 2` | 6.595 |
| pair_abba | `betra::pair -type nmos -w 1.0 -l 0.5 -nf 4 -pattern ABBA -dummies 1` | 27.82 |
| pair_abab_p | `betra::pair -type pmos -w 2.0 -l 0.3 -nf 4 -pattern ABAB -dummies 2` | 31.41 |
| inv_guarded | `betra::inverter -wn 0.5 -wp 1.6 -l 0.13 -name inv_core`, then `betra::guardring -cell inv_core -tap psub -name inv_guarded` | 19.57 |
| caparray_ca30cb20 | `betra::caparray -unit 50f -groups {CA 30 CB 20} -centroid -dummyring` | 5279 |
| caparray_a1b4c4 | `betra::caparray -unit 20f -groups {A 1 B 4 C 4} -centroid -dummyring` | 1746 |
| gate_nand3 | `betra::gate -kind nand3 -wn 0.6 -wp 0.6 -l 0.13 -name gate_nand3` | 11.25 |
| gate_nand2 | `betra::gate -kind nand2 -wn 1 -wp 1 -l 0.13 -name gate_nand2` | 11.23 |
| gate_nor2 | `betra::gate -kind nor2 -wn 0.3 -wp 1.2 -l 0.13 -name gate_nor2` | 10.02 |
| gate_drv | `betra::gate -kind inv -wn 1 -wp 2 -nfp 2 -l 0.13 -name gate_drv` | 11.23 |
| gate_dly | `betra::gate -kind inv -wn 0.3 -wp 0.6 -l 0.5 -name gate_dly` | 8.071 |

The size sweep of signoff/sweep.toml draws the inverter and the three switches at twelve
sets of sizes, from the kit's minimum width to L = 1 um and four fingers, eight pairs from
fingers of 0.15 um at L = 0.13 um to L = 1 um, with patterns AB, BA, ABBA, ABAB, AABB and
BAAB and 0 to 3 dummies, four rings, psub and nwell, 0.3 um to 1 um wide, and eight
capacitor arrays. The arrays run from the kit's smallest unit (6.32 fF, 2 um square) to
units of 1 pF, with one to three groups, in whole rows and in mirrored places, with and
without -centroid and -dummyring. Each array's name states the unit's side worked by hand
from the kit's model, and LVS holds the drawn units to it. Nine gates run from NAND2 and NOR2
at the kit's minimum width to a NAND3 of 5 um at L = 1 um, with gate inverters whose NMOS or
PMOS has more fingers than the other. That is 77 cells.
tools/sweep.tcl writes each cell's script and schematic from its name, and `make sweep`
builds them and runs `signoff run signoff/sweep.toml --only drc,lvs,pex`, in which all 77
passed DRC, LVS and extraction. The first build of inv_l05 showed that narrow fingers bring the generator's
diffusion contacts within the Metal1 spacing of its gate contacts, which is why the gate
bar meets the gate contacts from the midline side.

## 4. Measured figures

The figures below are taken from the extracted cells at the three locked corners by
`signoff run signoff/betra.toml` (build/signoff/betra/spec/values.csv). The trip point is
the input at which the output equals the input, and the gain is the peak magnitude of
dVout/dVin. On-resistance is measured with 10 mV across the closed switch, centred on
0.6 V.

| Figure | tt, 1.2 V, 27 °C | ss, 1.08 V, 85 °C | ff, 1.32 V, -40 °C | Unit |
|---|---|---|---|---|
| inv_a1 trip_v | 0.6448 | 0.5748 | 0.7158 | V |
| inv_a1 gain | 17.35 | 18.02 | 16.76 | |
| inv_l05 trip_v | 0.5639 | 0.5198 | 0.6125 | V |
| inv_l05 gain | 36.38 | 42.17 | 31.53 | |
| inv_min trip_v | 0.5717 | 0.5185 | 0.6270 | V |
| tgate_min ron | 28.01 | 137.4 | 8.119 | kΩ |
| tgate_w1 ron | 7.048 | 21.36 | 2.527 | kΩ |
| tgate_w20 ron | 0.3129 | 1.005 | 0.1145 | kΩ |
| tgate_w40 ron | 0.1565 | 0.5024 | 0.05724 | kΩ |
| nmos_w1 ron | 11.17 | 162.3 | 3.011 | kΩ |
| pmos_w2 ron | 9.555 | 12.30 | 7.866 | kΩ |
| pair_abba σ(ΔV_T), 40 samples | 8.445 | | | mV |
| pair_abab_p σ(ΔV_T), 40 samples | 4.149 | | | mV |
| gate logic error | 7.03e-5 | 1.32e-4 | 4.07e-5 | of VDD |
| gate_nand3 fall, a last | 78.24 | 122.4 | 55.97 | ps |
| gate_nor2 rise | 65.22 | 97.91 | 45.00 | ps |
| gate_drv fall | 31.50 | 43.88 | 24.76 | ps |
| gate_dly fall | 102.4 | 158.6 | 69.46 | ps |

The threshold difference of a pair is taken at a constant current. benches/pair.sp
diode-connects A and B, feeds each 100 nA times its W/L and prints the gate-voltage difference
A - B. The rows hold the spread of 40 fixed mismatch samples at tt, which signoff runs at the
typical corner only.

benches/gate.sp counts a, b and c up in binary, one state every 2 ns, and reads every output
of the five showcase gates 1.5 ns into each of the eight states. The logic error is the
largest distance of an output from its expected level as a fraction of VDD, and its row
allows 0.1. tests/gate_bench.test runs the deck on the schematics of the showcase gates and
requires a NOR2 put in place of the NAND2, and a driver that does not invert, to give more
than 0.9. The delays are
taken at the 50 % points from ideal inputs with 50 ps edges and with 5 fF on each output,
and gate nothing.

The peak gains of inv_a1 and inv_l05 at tt, 17 and 36, agree with the figures of the plan's
error budget for L = 0.13 um and 0.5 um (Betra architecture, section 3.4). Besides the gates'
logic, only the on-resistance of the two wide tgates is bound, to the 2.3 kΩ that the plan's sizing
step 2 sets for the VIN and C_A plate switches of ramp (Betra architecture, section 3.3).
The other rows are printed and gate nothing. The 40 um gate measures half the 20 um gate at
every corner to four digits, as its doubled width predicts.

At the slow and cold crossing (ss, 1.08 V, -40 °C), which the locked corners do not hold,
`signoff sim signoff/betra.toml tgate --corner ss --at temp=-40` printed 74.73 kΩ for
tgate_w1, 3.415 kΩ for tgate_w20 and 1.708 kΩ for tgate_w40. A switch sized at ss and
85 °C therefore misses the 2.3 kΩ rule when cold, and the switches of ramp must be sized at
the worse of the two temperatures. The 40 um gate meets the rule at both.

## 5. Trip point against the schematic

The trip point of the extracted inv_a1 at tt was compared once with the DC sweep of its
schematic. `signoff sim signoff/betra.toml inv --corner tt` printed trip_v = 0.64476 V on
the extracted netlist, and the same command with `--schematic` printed 0.64476 V. The same
schematic with the NMOS and PMOS exchanged, run by the same command in a copy of the
project, printed trip_v = 0.55903 V and gain = -0.28839, so an exchange moves the trip
point by 86 mV and turns the sign of the gain. A comparison within 5 mV separates the two.

## 6. Matching against the Pelgrom figure

The kit's models draw each transistor's threshold shift with a standard deviation of
A_VT/sqrt(W·L), with A_VT given by sg13g2_lv_nmos_delvto_mm = 0.0039 V·um and
sg13g2_lv_pmos_delvto_mm = 0.0022 V·um in the kit's MOS mismatch library. The difference of
two devices of W·L each then has σ = sqrt(2)·A_VT/sqrt(W·L). The extracted pair holds each
finger as a device of its own, but the fingers of one device average to the same figure. The
table below compares this with `signoff run signoff/betra.toml`.

| Cell | W·L (um2) | Pelgrom σ(ΔV_T) | Signoff, 40 samples | Ratio |
|---|---|---|---|---|
| pair_abba | 1.0 · 0.5 | 7.800 mV | 8.445 mV | 1.083 |
| pair_abab_p | 2.0 · 0.3 | 4.017 mV | 4.149 mV | 1.033 |

A standard deviation from 40 samples lies within 0.85 to 1.23 times the true value nine
times in ten, so both agree, and a factor of 2 (a lost sqrt(2), or the area of one finger in
place of the device) lies far outside. The kit also varies W by 4 nm, L by 2 nm and the
current factor of each finger. At 100 nA·W/L the pair_abba devices are in weak inversion
(gm/I_D = 27.8 /V in an ngspice operating point of the schematic's device at tt), where these
shift the gate voltage by Δβ/β divided by gm/I_D, 0.55 mV for the 1.5 % of Δβ/β that they
give, which adds less than 0.3 % to σ in quadrature.

## 7. Guard-ring check

tools/check_layout.tcl checks a built cell in Magic. With CHECK=guard it reads the GDS,
flattens the cell and finds the psub ring in three steps. The p+ tap and its contacts are
split into connected groups. Pieces that meet at a corner only are apart. The plane is cut at every
edge of a group and of the gates into cells, and the cells outside the group are flooded
from a frame around everything, diagonally too. The ring is the largest group that keeps
every cell of every gate from the flood, so a gap anywhere in it, even of one grid step or
at a corner, lets the flood reach a gate. tests/check_layout.test holds these cases on drawn
rectangles. The ring's contacts are then given to the side of the ring that they lie
nearest, and each side must carry at least one. The check prints one line per check and exits
with status 1 on a failure. A missing layout, a cell not in it, a file that is no GDS or a
tech without the tap layers is a failure. `make check-layout` runs it on inv_guarded and on
ramp_core, the analog core of ramp.

`make test` builds inv_guarded twice more from copies of the library patched by
tests/faults/guard_cut_showcase.patch, which leaves the right side of the ring out, and
tests/faults/guard_contacts_showcase.patch, which leaves the right side's contacts out. The
check passes the showcase and fails both copies, the first with "guard ring open". It also
fails inv_a1, which has no ring, and an nwell ring, and passes a 1 um ring around a tgate.
tests/xcheck/guard.py reads the same GDS files with KLayout Python. It merges Activ and pSD
outside the n-well into tap polygons and takes as the ring the largest polygon with a hole
that holds every gate, then gives each contact in it to the nearest side with numpy. It
finds the same verdicts and the same contacts per side, 9, 9, 15 and 15 on the showcase
(bottom, top, left, right) and 9, 9, 15 and 0 on the copy without contacts on the right.
The ring size that the check prints for inv_guarded, 3.170 x 6.000 um, is the extent of
inv_core, 1.910 x 4.740 um, grown on each side by the 0.33 um clearance (the tap's spacing
to an NMOS gate, the largest of the rules) and the 0.3 um ring.

## 8. Capacitor array ratio and mismatch

benches/caparray.sp drives one plate of each array at a time with 1 V of AC at 1 MHz and
holds every other pin at AC ground through a 0 V source. Each capacitance is read from the
charge that a source takes, and the charge that reaches no pin went to the substrate. The
capacitance that sets the gain of ramp is the one between a group's plate and bottom,
wiring between those two nets included. The table below gives the figures of
caparray_ca30cb20 that `signoff run signoff/betra.toml` printed on the extracted cell.

| Figure | tt, 1.2 V, 27 °C | ss, 1.08 V, 85 °C | ff, 1.32 V, -40 °C | Unit |
|---|---|---|---|---|
| CA to bottom | 1521.58 | 1669.17 | 1374.04 | fF |
| CB to bottom | 1014.47 | 1112.86 | 916.107 | fF |
| CA/CB | 1.499877 | 1.499892 | 1.499868 | |
| σ of CA/CB, 40 samples | 0.000805 | | | |
| CA to CB | 28.46 | 28.46 | 28.46 | fF |
| CA to substrate | 7.609 | 7.609 | 7.609 | fF |
| CB to substrate | 2.878 | 2.878 | 2.878 | fF |
| bottom to substrate | 18.54 | 18.54 | 18.54 | fF |

The extraction gives its wiring capacitances as fixed values, so only the units follow the
corners, by the kit's factors of 1.1 (cap_wcs) and 0.9 (cap_bcs). CA and CB couple by
28.5 fF, across the boundaries of neighbouring rows and between their lines. In ramp this
loads VOUT from the C_A plate and does not enter the gain. bottom, which is V_X in ramp,
carries 18.5 fF to the substrate and 20.2 fF to dummy (the netlist's Cw7), 38.7 fF in all
once dummy is tied to VSS. The same bench prints B/A and C/B
of caparray_a1b4c4, 3.9942 and 1.0006 at tt.

The ratio was compared once with the count ratio corrected by hand. A unit of 5.72 um
holds 1.5·5.72² + 0.04·4·5.72 = 49.993 fF. The extracted netlist of the same run adds
21.799 fF between CA and bottom and 14.616 fF between CB and bottom. CA is then
30·49.993 + 21.799 = 1521.58 fF and CB is 20·49.993 + 14.616 = 1014.47 fF, and CA/CB is
1.499877, the bench's figure to all its digits. The wiring adds 0.7266 fF to each unit of
CA and 0.7308 fF to each unit of CB, which leaves the ratio 0.008 % under 1.5 and moves
the output of ramp by 0.03 mV at V_IN = 0.25 V. Earlier draws of the array, extracted by
signoff on a scratch configuration that was not kept, left the ratio 0.12 % to 0.17 % low.
With both groups in every row, each group's line crossed the gaps between units once per
row, which weighs more per unit in the smaller group. With a sheet that ended 0.6 um past
the outer units, those units coupled less to bottom than the inner ones. Whole rows and a
sheet that reaches a pitch past the outer units removed both. caparray_a1b4c4 cannot be
drawn in whole rows, and its B/A stands 0.15 % under 4.

The kit's mismatch model gives each cap_cmim a relative error of 1 %/sqrt(W·L/um²), the
cap_carea_mm of capacitors_mod_mismatch.lib, which is 0.1748 % for the 5.72 um unit. The
units of the extracted array are devices of their own and draw apart, so
σ(CA)/CA = 0.1748 %·sqrt(30)·49.993/1521.58 = 0.0315 %, σ(CB)/CB = 0.0385 %, and σ of
CA/CB is 1.4999·sqrt(0.0315² + 0.0385²) % = 0.000746. The 40-sample figure of 0.000805 is
1.08 times that, and a σ from 40 samples lies within 0.85 and 1.23 times the true value
nine times in ten. At V_IN = 0.25 V one σ moves the output of ramp by 0.20 mV. The ramp
schematic writes C_A as one device with m=30, which draws one error for all 30 units.
`signoff sim signoff/betra.toml caparray --corner tt --schematic` gives σ of CA/CB as
0.00334 on the showcase schematic, 4.1 times the drawn array's, so the Monte Carlo of the
ramp schematic overstates the mismatch of C_A against C_B.

## 9. Dummy-ring check

With CHECK=dummies, tools/check_layout.tcl reads the GDS, flattens the cell and finds its
MIM units, each a group of touching mimcap and Vmim shapes. It joins Metal5, TopMetal1 and
TopMetal2 into nets through TopVia1 and TopVia2, and gives each unit the net of its Vmim
(top) and of the Metal5 under it (bottom). A unit whose top and bottom are one net is a
dummy. A unit whose top plate joins nothing is untied, and every other unit is active. The
active units of one bottom net form one array. Three lines are printed for each array.

| Line | Passes when |
|---|---|
| dummy ring complete | Every active unit has a unit beside it on each of its eight sides |
| dummy ring tied | The units around the array are all dummies, and all on one net |
| mim via4 | No Via4 lies within 0.81 um of a MIM (MIM.i, read from the Magic tech) |

A unit lies beside another where it overlaps it by half a side and its edge gap is at most
the larger of one side and one and a half pitches less one side, the pitch being the
array's own in that direction, or the other direction's where the array has one row or
column. Routing sets the rows of caparray_a1b4c4 8 um apart for units of 3.6 um, which is
why the reach follows the pitch. The check exits with status 1 on a failure. A missing
layout, a cell not in it, a file that is no GDS, a tech without the layers and a cell
without MIM each fail. tests/check_layout.test holds its cases on drawn rectangles, and
tests/dummies.test builds the showcase arrays and two planted copies.
tests/faults/dummies_missing.patch leaves the second dummy of the bottom row out, and the
check fails "dummy ring complete" for the two active units beside it.
tests/faults/dummies_untied.patch leaves out that dummy's TopVia1, and the check fails
"dummy ring tied". An array drawn without -dummyring fails "dummy ring complete".
tests/xcheck/caparray.py reads the same GDS files with KLayout Python and numpy.
`make check-layout` runs the check on both showcase arrays.

