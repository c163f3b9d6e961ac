# reuprim

reuprim is a library of matched layout primitives for the SKY130 1.8 V devices
nfet_01v8, pfet_01v8 and cap_mim_m3_1. Each primitive is a Magic Tcl generator
in the package `reuprim`. You give it a parameter dictionary, and it draws a
matched structure with its dummies and guard ring, labels every port on metal
and writes a reference SPICE subcircuit beside the layout. The library will be
proved by a grounded, flux-controlled memristor-emulator synapse built only from
these primitives.

Release 0.1 (tag `v0.1`) contains all six primitives (tap guard ring,
common-centroid differential pair, ratioed mirror, two-PMOS active resistor,
transmission gate and MiM capacitor array) and a sweep of 48 instances, signed
off by `signoff run signoff/primitives.toml --release`. Its notes are in
`doc/releases.rst`. The DVCC of release 0.2 exists as a schematic
(`cells/dvcc/dvcc.spice`): X and XB take their gain from MiM capacitors that are
reset while RX is asserted, class-AB outputs drive the synapse's resistor, Z
copies the outputs' devices, and an offset sampler removes the Z error at zero
input. Its layout is not built yet, and the synapse (release 0.3) is not built
yet. What is still open is listed in `signoff/pending`.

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
| `make` | builds every primitive instance of `primitives/sweep.tcl` into `build/` as `.mag`, `.gds` and `.spice`, and writes the DVCC schematic with the primitives it places to `build/spice/dvcc.spice` |
| `make pictures` | draws the pictures of the reference instances for the user guide |
| `make sizes` | sizes the active resistor for `RESISTOR_REQ` (default 120e3 ohm) at tt and writes `cells/dvcc/resistor.tcl` (the user guide's chapter DVCC) |
| `make check-layout` | checks the rings and dummies of every built instance (the user guide's chapter Layout check) |
| `make test` | builds, runs the layout check, the study's smoke run and the tests (`pytest`), and runs `signoff run` on every configuration in `signoff/` |
| `make study-tt` | runs the bias-scheme study at the typical point (`WORKERS` runs at once); `study-corners`, `study-options`, `study-mismatch`, `study-drift`, `study-dvcc` and `study-dcsplit` run its other sets (the user guide's chapter Bias-scheme study) |

CI runs `bash .ci/run`, which installs the packages it uses, checks the tools
and calls `make test` with an empty HOME.

## Placing a primitive in Magic

Start Magic with the sky130A technology and open your layout (`load top` opens
or creates the cell `top`), then load the package and call a generator through
Magic's gencell interface:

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

The user guide's chapter Primitives lists every generator's parameters, what
it draws and its figures.

A parameter that is missing or out of range stops the batch build with an error
that names it, and no file of that cell is written.

## Layout of the repository

| Folder | Contents |
|---|---|
| `lib/reuprim` | the Tcl package: rules, geometry, painting, netlist writer, generators |
| `primitives` | the sweep of instances and the batch build |
| `checks` | the layout check |
| `cells` | the synapse's sizes, the DVCC's schematic and its sizing script with the sizes it writes |
| `benches/primitives` | ngspice testbenches of the primitives |
| `benches/dvcc` | ngspice testbenches of the DVCC (DC, AC and offset sampling) |
| `measure` | Python measurement of ngspice raw files (`python3 -m measure`) |
| `signoff` | sign-off configurations, the locked limits and the pending list |
| `tests` | pytest, with inputs in `tests/cases` and planted faults in `tests/faults` |
| `study` | the bias-scheme study (DVCC macro-model, synapse periphery, sequencer, testbenches, run driver) and the runs behind the design review |
| `doc` | user guide, CI cost and design review |
