# reuprim

reuprim is a library of matched layout primitives for the SKY130 1.8 V devices
nfet_01v8, pfet_01v8 and cap_mim_m3_1. Each primitive is a Magic Tcl generator
in the package `reuprim`. You give it a parameter dictionary, and it draws a
matched structure with its dummies and guard ring, labels every port on metal
and writes a reference SPICE subcircuit beside the layout. The library will be
proved by a grounded, flux-controlled memristor-emulator synapse built only from
these primitives.

Release 0.1 is in progress. All six primitives are built (tap guard ring,
common-centroid differential pair, ratioed mirror, two-PMOS active resistor,
transmission gate and MiM capacitor array) and pass drc and pex in sign-off,
and every instance with devices passes lvs. What is still open is listed in
`signoff/pending`.

## What you need

- Magic 8.3, netgen, ngspice 45 and KLayout on PATH
- the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`)
- Python 3 with numpy and pytest
- `signoff`, the project's sign-off command, on PATH

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every primitive instance of `primitives/sweep.tcl` into `build/` as `.mag`, `.gds` and `.spice` |
| `make check-layout` | checks the rings and dummies of every built instance (the user guide's chapter Layout check) |
| `make test` | builds, runs the layout check, the study's smoke run and the tests (`pytest`), and runs `signoff run` on every configuration in `signoff/` |
| `make study-tt` | runs the bias-scheme study at the typical point (`WORKERS` runs at once); `study-corners`, `study-options`, `study-mismatch`, `study-drift`, `study-dvcc` and `study-dcsplit` run its other sets (the user guide's chapter Bias-scheme study) |

CI runs `bash .ci/run`, which installs the packages it uses, checks the tools
and calls `make test` with an empty HOME.

## Placing a primitive in Magic

Start Magic with the sky130A technology, load the package and call a generator
through Magic's gencell interface:

```tcl
lappend auto_path /path/to/reuprim/lib
package require reuprim
magic::gencell reuprim::ccpair xpair1 type n w 3 l 1 nf 4 rows 2 ring 0.5
```

The cell keeps its parameters as a property, so you can change them later with
`magic::gencell reuprim::ccpair xpair1 nf 2`, as with a device of the PDK. Each
draw writes the cell's reference netlist to `$reuprim::netlist_dir` (the current
folder unless you set it). Note that gencell only prints a parameter error and
draws the cell anyway, so call `reuprim::ccpair_check` first where an error must
stop you. The batch build (`primitives/build.tcl`) does this, and it names each
cell after its parameters.

### Common-centroid differential pair (`ccpair`)

| Parameter | Meaning | Legal values |
|---|---|---|
| `type` | device | `n` (nfet_01v8) or `p` (pfet_01v8) |
| `w` | width of one finger, um | at least 0.42, in steps of 0.01 |
| `l` | gate length, um | at least 0.15, in steps of 0.01 |
| `nf` | fingers per side | even, at least 2 |
| `rows` | rows of fingers | 1 (A B B A along one row) or 2 (second row with the sides exchanged) |
| `ring` | width of the guard ring, um | at least 0.41, in steps of 0.01 |

One finger of each side shares a source diffusion, and these pairs of fingers
alternate in direction along the row, so neighbours share a drain. A dummy
finger sits at each row end, with its gate on the body and both diffusions on
the drain beside it. The ports are `D1 D2 G1 G2 S B`, where `B` is the ring
(p-tap ring in the substrate for `n`, n-tap ring in the n-well for `p`). Note
that in one row both row ends are drains of side 1, so `D1` carries the
dummies' junction and overlap capacitance. Use two rows where both drains must
see the same load.

### Ratioed mirror (`mirror`)

| Parameter | Meaning | Legal values |
|---|---|---|
| `type` | device | `n` (nfet_01v8) or `p` (pfet_01v8) |
| `w` | width of one finger, um | at least 0.42, in steps of 0.01 |
| `l` | gate length, um | at least 0.15, in steps of 0.01 |
| `ratio` | units of the input and of the output branch | two integers from 1 to 16 |
| `cascode` | cascode devices above the mirror devices | 0 or 1 |
| `ring` | width of the guard ring, um | at least 0.41, in steps of 0.01 |

A unit is two fingers that share a drain, with sources between the units and
at both row ends, so the dummy at each end has its gate on `B` and both
diffusions on `S`. The units are placed in an order that reads the same from
either end, so both branches share their centroid. When both counts of the
ratio are odd no such order exists, and each branch gets twice its count of
units. In a cascode unit the four fingers are mirror, cascode, cascode,
mirror, so both branches see the same drain wiring. The ports are
`D1 D2 G S B` (input drain, output drain, gate, source, ring), with `GC` after
`G` for the cascode gate.

### Matched two-PMOS active resistor (`actres`)

| Parameter | Meaning | Legal values |
|---|---|---|
| `w` | width of one finger, um | at least 0.42, in steps of 0.01 |
| `l` | gate length, um | at least 0.15, in steps of 0.01 |
| `nf` | fingers of each PMOS | 1 to 16 |
| `ring` | width of the n-tap ring, um | at least 0.41, in steps of 0.01 |

Both pfet_01v8 share both terminals `A` and `B`, with their gates `G1` and
`G2` in the order G1 G2 G2 G1 along the row. The n-well is the ring's port
`W`, so that you can tie it to XREF or drive it. The synapse drives the
resistor in antiphase (A and B at XREF plus and minus v, both gates on VP).

### Transmission gate (`tgate`)

| Parameter | Meaning | Legal values |
|---|---|---|
| `wn`, `wp` | width of one nfet and one pfet finger, um | at least 0.42, in steps of 0.01 |
| `l` | gate length of both, um | at least 0.15, in steps of 0.01 |
| `nfn`, `nfp` | fingers of the nfet and of the pfet | 1 to 32 |
| `ring` | width of both rings, um | at least 0.41, in steps of 0.01 |
| `iso` | nfet in an isolated p-well | 0 or 1 |

The nfet row sits in a p-tap ring (`VSS`) and the pfet row above it in an
n-tap ring and its n-well (`VDD`). Every finger lies between `A` and `B`, and
met3 straps join `A` and `B` of both rows. `EN` drives the nfet gates and `ENB`
the pfet gates. The dummy at each row end has its gate on its ring. With
`iso 1` the nfet's p-tap ring is its body `BN` in a deep n-well, which an
n-well and n-tap guard ring (`DNW`) surrounds, and the ports are
`A B EN ENB BN DNW VDD`. Use it for nodes that go below VSS, with `BN` on the
switched node and the gate held at VSS when off. The pfet row then sits 4.5 um
from the deep n-well.

### MiM capacitor array (`mimarray`)

| Parameter | Meaning | Legal values |
|---|---|---|
| `unit` | side of one cap_mim_m3_1 unit, um | at least 2, in steps of 0.01 |
| `ratio` | units of `C1` and of `C2` | two integers from 1 to 32 |

The units of both capacitors fill a grid in pairs that are point-symmetric
about its centre, so both share their centroid, and a ring of dummy units
surrounds them, each with its top plate tied to the bottom plate. When both
counts are odd, both are doubled. The bottom plates form one net `BOT` on met3,
in a band under each row. The top plates connect on met4: units of `C1` up
into the channel above their row, units of `C2` down into the channel below,
with tracks that stay off the bottom plate. The array takes two capacitors
only, because each row has one channel above and one below. Draw no device
under the array, since the PDK's full rules forbid diffusion, poly and wells
under a MiM capacitor.

### Tap guard ring (`ring`)

| Parameter | Meaning | Legal values |
|---|---|---|
| `tap` | ring type | `p` (p-tap in the substrate) or `n` (n-tap in an n-well) |
| `width` | ring width, um | at least 0.41, in steps of 0.01 |
| `box` | inner edges of the ring, `x1 y1 x2 y2` in um | at least 0.5 um on each side |
| `cell` | a loaded cell to enclose instead of `box` | |
| `clearance` | space between that cell and the ring, um | at least 0.3 |

The ring has li and met1 over its whole width and one port, `B`. An n-tap ring
draws its n-well over everything inside it.

A parameter that is missing or out of range stops the batch build with an error
that names it, and no file of that cell is written.

## Layout of the repository

| Folder | Contents |
|---|---|
| `lib/reuprim` | the Tcl package: rules, geometry, painting, netlist writer, generators |
| `primitives` | the sweep of instances and the batch build |
| `checks` | the layout check |
| `benches/primitives` | ngspice testbenches of the primitives |
| `measure` | Python measurement of ngspice raw files (`python3 -m measure`) |
| `signoff` | sign-off configurations, the locked limits and the pending list |
| `tests` | pytest, with inputs in `tests/cases` and planted faults in `tests/faults` |
| `study` | the bias-scheme study (DVCC macro-model, synapse periphery, sequencer, testbenches, run driver) and the runs behind the design review |
| `doc` | user guide, CI cost and design review |
