# kagen-tiles

The supply of a batteryless tag on two open PDKs, SKY130 and SG13G2. One low-dropout regulator makes vdd1 = 1.0 V from the clamped rectifier output, and vdd2 = 0.5 V is taken from a divider on vdd1. A subthreshold self-biased current reference biases it, an NMOS-diode stack clamps its input, MIM capacitors decouple both rails, and a double guard ring surrounds the amplifier and reference. A 16x16 NOR ROM read path loads vdd1.

Every layout is drawn by kagen, the project's Python layout library on klayout.db, with its own device primitives on both kits. At present kagen holds the SKY130 and SG13G2 kit tables and three primitives (MOS with fingers, via stack, double guard ring), each with test cells at three sizes on both kits. The reference manual is in doc/.

## Commands

    make          # every layout into build/
    make test     # unit tests, then signoff run on every configuration, then the open items

Nothing needs to be installed first. The Makefile runs kagen from the tree through PYTHONPATH, and installs klayout and pytest into the Python that it runs only when they are missing. `make test` prints the time of each sign-off run and ends by printing signoff/pending, the list of every figure, row, cell, view and fault that is not met or not built yet.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the benches on the extracted netlists |
| KLayout (klayout.db in Python 3) | drawing, and the kit's DRC deck |
| Magic, Netgen | the extraction and the LVS comparison, run by signoff |
| ngspice | every bench |
| the sky130A and ihp-sg13g2 kits under PDK_ROOT | rules, device models, decks |
| Python 3.11 or newer, with pytest | kagen and its unit tests |

Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending.

LVS on both kits is the sign-off command's Magic extraction followed by a netgen comparison. The request named KLayout for LVS on SG13G2, and that is not what runs.

## Layout of the repository

| path | contents |
|---|---|
| kagen/ | the layout library: kit tables in kagen/kits, shapes and ports, primitives |
| designs/primitives | the script that draws the primitive test cells of a kit |
| benches/primitives | the primitive benches, generated from the test-cell schematics |
| signoff/ | configurations, the locked limits copies, pending |
| studies/ | the project's own studies outside sign-off, such as the clamp stack study and the range of the MOS models |
| tests/ | unit tests, and in tests/cases the test-cell schematics and other inputs the project writes |
| doc/ | the reference manual and the design review table |

CI runs .ci/run, which installs make and then runs the two commands above.
