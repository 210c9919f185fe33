# Arupix

Arupix sizes, netlists, lays out and signs off the FAPS pixel, an NMOS-only burst-capture pixel on sky130A at 3.3 V. The sensing diode drives an inverting write amplifier with a 2-bit trimmed load, which writes a burst of samples 100 ns apart into ten in-pixel MIM memory cells. A source follower reads the cells out destructively onto the column line at 1 MHz. The pixel is 25 um square, uses no PMOS and no n-well, and abuts in both directions. Its reset level VRST comes from the cell vrst_bias outside the array, a diode-connected copy of the pixel's input transistor fed by a reference current through a PMOS mirror, so that the input transistor carries the same current at reset at every corner. The ports, timing and budgets are given in "Arupix architecture", and the findings against it in "Design review of the architecture". We keep our own table of those findings in doc/design_review.rst.

## Getting started

On a fresh machine with the tools below, two commands build and check the design:

```
make build
make test
```

`make build` creates the virtual environment build/venv from the package registry, installs arupix into it, and builds the default spec on sky130A. The schematics and layouts of faps_pixel and vrst_bias, and the transient stimulus, are written to build/sky130/.

`make test` builds first, then runs the tests with pytest, prints signoff/pending and runs signoff on signoff/faps_sky130.toml. signoff's output is held back until `arupix cost build/signoff/faps_sky130` has printed the core-minutes that each bench took, and then printed in full, so that the last line is signoff's verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, which CI prints before the sign-off. The make target fails when pytest or signoff fails, or when the cost table cannot be made, and CI runs `make test` through .ci/run.

`make signoff` runs only the sign-off after a build, and `make clean` removes build/.

signoff checks both cells in DRC, LVS and extraction, and runs six benches on the extracted pixel, with the extracted vrst_bias on its VRST line, at every corner.

| bench | command | what it measures |
|---|---|---|
| gain | `arupix gain` | the gain sweep at the four trim codes, the chosen code, the column gain, its slope at zero signal, the linear range, the trim error and the follower margin |
| settling | `arupix settling` | the write error at the end of each slot, with cells alternating between zero and full scale |
| transient | `arupix deck benches/transient.sp` | the transient proof of the burst |
| noise | `arupix noise` | ENC after CDS of zero-signal cell pairs, with a noise source on every device, and the ENC that the equations predict |
| droop | `arupix droop` | the change of a mid-range and a full-scale cell over the 100 us hold, at 27 C and at 85 C |
| predict | `arupix predict` | the equations' figures against ngspice .op, .ac and .noise |

Besides the locked corners, signoff runs the gain bench at ff_hot with a 3.135 V supply, and the gain and transient benches on ten mismatch samples at tt. A mismatch sample runs at the trim code that the sweep chose at tt without mismatch, because the trim is global. The gain sweep at the four trim codes runs once per corner and extracted netlist. The first pixel bench that needs it runs it and keeps its result in build/trim, and the others read the code that it chose there. doc/gain_and_settling.md describes the gain, settling and transient benches, and doc/noise.md the noise and droop benches. The predict bench characterises the device tables on its first run at a corner, which took about 80 s a corner on this machine, and keeps them in build/devices. doc/prediction.md describes the tables, the equations and the agreement.

`arupix size specs/faps_sky130.yaml` sizes the pixel against the wiring in designs/faps_sky130.loads.yaml and writes designs/faps_sky130.sized.yaml with its predicted figures and sizing conditions. It solves five corners, the three locked ones and tt and ff_hot at 3.135 V, and from the device table cache it took 30 s with `--processes 5` on this machine. An empty build/devices adds the characterisation of the three locked corners' tables, about 160 s a corner in parallel. `arupix loads` writes the loads view from signoff's extraction of the layout. doc/sizing.md describes the solver and what it found.

After a sign-off run, `build/venv/bin/arupix crossings specs/faps_sky130.yaml` runs the gain, transient and settling benches on signoff's extracted cells at the crossings of process, supply, temperature and the capacitor corners that the locked corners leave out, and prints a table of the rows that each one meets. It runs outside CI, and `make crossings` runs it on four processes. doc/crossings.md gives its results.

After a sign-off run, `build/venv/bin/arupix couplings build/signoff/faps_sky130/netlists/faps_pixel.spice` prints the largest couplings of signoff's extracted netlist into PD, OW and the storage nodes. doc/couplings.md explains them. With `--lines` it tabulates every switching row line against PD, OW, NL and the storage nodes instead.

`arupix layout tests/cases/faps_sg13g2_first.yaml` renders the schematic and draws the layout of the SG13G2 pixel from a provisional design into build/ihp-sg13g2/, and `signoff run signoff/faps_sg13g2.toml --only drc,lvs,pex` checks them. doc/layout_sg13g2.md describes that layout.

## Tools

The project needs these from the machine. None of them is installed by the project.

| tool | use |
|---|---|
| Python 3.11 | the arupix package and its tests |
| ngspice | the benches |
| Magic | extraction and DRC under signoff |
| Netgen | LVS under signoff |
| KLayout | DRC under signoff |
| signoff | the sign-off, on the PATH |
| $PDK_ROOT | must hold sky130A |

The Python packages, laygo2 and the klayout module among them, come from the registry into build/venv.

## Folders

| folder | holds |
|---|---|
| arupix/ | the package and its command line: spec and design readers, kit data, schematic and stimulus rendering, the ngspice runner, device tables, equations, the loads view, the sizing and trim solvers and the benches |
| arupix/layout/ | the pixel and vrst_bias layouts on laygo2 templates and grids, with klayout.db for the shapes laygo2 cannot draw, and in sg13g2/ the SG13G2 pixel and vrst_bias |
| arupix/templates/ | jinja2 templates of the pixel and vrst_bias schematics and the transient stimulus |
| benches/ | ngspice decks that the benches run on the extracted pixel |
| designs/ | sized design files and the loads view they were sized against, committed and generated, from which every netlist and layout is rendered |
| specs/ | pixel specs in YAML |
| signoff/ | the signoff configuration, the locked limits files and the pending list |
| tests/ | pytest tests, their input cases and the planted faults |
| doc/ | engineering notes: the design review table, the coupling note, the prediction note, the sizing note, the bench notes and the crossing study |

build/ holds everything that is generated, the virtual environment and signoff's reports included. It is never committed.
