# Betra primitives datasheet

## 1. Design

Every primitive draws one Magic cell from the kit's device generators (sg13g2::sg13_lv_nmos
and sg13_lv_pmos, with viasrc, viadrn and viagate at 0) and wires it on Metal1 and Metal2.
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

### 2.3 Options

The checks below are made before anything is drawn. A failing check gives one error that
names the option and the rule.

| Check | Rule |
|---|---|
| Width or length | A decimal number of um, greater than zero, on the kit's 5 nm grid |
| Finger width (W/N) | At least the generator's wmin, and on the grid |
| Length | At least the generator's lmin |
| -nf | A whole number of at least 1 |
| -kind | nmos, pmos or tgate |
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

The size sweep of signoff/sweep.toml draws each primitive at twelve sets of sizes, 48
cells in all, from the kit's minimum width to L = 1 um and four fingers. tools/sweep.tcl
writes each cell's script and schematic from its name, and `make sweep` builds them and runs
`signoff run signoff/sweep.toml --only drc,lvs,pex`, in which all 48 passed DRC, LVS and
extraction. The first build of inv_l05 showed that narrow fingers bring the generator's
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

The peak gains of inv_a1 and inv_l05 at tt, 17 and 36, agree with the figures of the plan's
error budget for L = 0.13 um and 0.5 um (Betra architecture, section 3.4). Only the
on-resistance of the two wide tgates is bound, to the 2.3 kΩ that the plan's sizing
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
