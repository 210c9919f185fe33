# Arupix

Arupix sizes, netlists, lays out and signs off the FAPS pixel, an NMOS-only burst-capture pixel, on sky130A and on IHP SG13G2 at 3.3 V. The sensing diode drives an inverting write amplifier with a 2-bit trimmed load, which writes a burst of samples 100 ns apart into ten in-pixel MIM memory cells. A source follower reads the cells out destructively onto the column line at 1 MHz. The pixel is 25 um square, uses no PMOS and no n-well, and abuts in both directions. Its reset level VRST comes from the cell vrst_bias outside the array, a diode-connected copy of the pixel's input transistor fed by a reference current through a PMOS mirror, so that the input transistor carries the same current at reset at every corner. The ports, timing and budgets are given in "Arupix architecture", and the findings against it in "Design review of the architecture". We keep our own table of those findings in doc/design_review.rst.

## Getting started

On a fresh machine with the tools below, two commands build and check the design:

```
make build
make test
```

`make build` creates the virtual environment build/venv from the package registry, installs arupix into it, and builds the spec of each kit, specs/faps_sky130.yaml and specs/faps_sg13g2.yaml. The schematics and layouts of faps_pixel and vrst_bias, and the transient stimulus, are written to build/sky130/ and build/ihp-sg13g2/.

`make test` builds first, then runs the tests with pytest, the sizing tests in a second pytest beside the others, prints signoff/pending and runs signoff on signoff/faps_sky130.toml and then on signoff/faps_sg13g2.toml. The output of both runs is held back until `arupix cost` has printed the core-minutes that each bench took on each kit and their sum, and then printed in full, so that the last line is the SG13G2 verdict and the sky130 verdict stands above it. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, which CI prints before the sign-off. The make target fails when pytest or either sign-off fails, or when the cost table cannot be made, and CI runs `make test` through .ci/run. It sets ARUPIX_DEVICE_CACHE to the project's build/devices, so that signoff's copies of the project, in which it plants the faults, read the device tables that pytest and the spec run have characterised.

`make signoff` runs only the two sign-offs after a build, and `make clean` removes build/.

On sky130, signoff checks both cells in DRC, LVS and extraction, and runs six benches on the extracted pixel, with the extracted vrst_bias on its VRST line, at every corner.

| bench | command | what it measures |
|---|---|---|
| gain | `arupix gain` | the gain sweep at the four trim codes with a dark burst subtracted, the chosen code, the column gain, its slope at zero signal, the linear range, the trim error, the follower margin and the dark signal per slot |
| settling | `arupix settling` | the write error at the end of each slot, with cells alternating between zero and full scale |
| transient | `arupix deck benches/transient.sp` | the transient proof of the burst |
| noise | `arupix noise` | ENC after CDS of zero-signal cell pairs, neighbouring cells and cells 9 and 0, with the channel and flicker noise of every device, and the ENC that the equations predict |
| droop | `arupix droop` | the change of a mid-range and a full-scale cell over the 100 us hold, at 27 C and at 85 C |
| predict | `arupix predict` | the equations' figures against ngspice .op, .ac and .noise |

Besides the locked corners, every row also runs at fs_cold, the slowest thick-oxide NMOS (fs) at 3.135 V and -20 C with high capacitors, which the crossing study added. signoff runs the gain bench at ff_hot with a 3.135 V supply and at ss_cold and fs_cold at 85 C, and the gain and transient benches on ten mismatch samples at tt. The row follower_margin holds the follower margin at or above zero at every corner. A mismatch sample runs at the trim code that the sweep chose at tt without mismatch, because the trim is global. The gain sweep at the four trim codes runs once per corner and extracted netlist. The first pixel bench that needs it runs it and keeps its result in build/trim, and the others read the code that it chose there. doc/gain_and_settling.md describes the gain, settling and transient benches, and doc/noise.md the noise and droop benches. The predict bench characterises the devices of the extracted pixel that have no table yet on its first run at a corner and keeps them in build/devices. A table is found again under signoff's header of the same corner, because its key leaves out comment lines and the random seed. doc/prediction.md describes the tables, the equations and the agreement.

`arupix size specs/faps_sky130.yaml` sizes the pixel against the wiring in designs/faps_sky130.loads.yaml and writes designs/faps_sky130.sized.yaml with its predicted figures and sizing conditions. It solves the three locked corners, tt and ff_hot at 3.135 V, and the crossings that the spec lists under sizing_crossings, ten corners in all. From the device table cache it took 73 s with `--processes 5` on this machine. An empty cache adds the characterisation of the tables of each process, temperature and capacitor corner, 94 to 111 s of ngspice a corner. `arupix loads` writes the loads view from signoff's extraction of the layout. doc/sizing.md describes the solver and what it found.

After a sign-off run, `build/venv/bin/arupix crossings specs/faps_sky130.yaml` runs the gain, transient and settling benches on signoff's extracted cells at the 40 crossings of the kit's five process corners, both supply ends, both temperature ends and both capacitor corners, and prints a table of the rows that each one misses and its core-minutes. It takes the corners, the rows and the simulator options from signoff/faps_sky130.toml. It runs outside CI, and `make crossings` runs it for both kits on four processes. doc/crossings.md gives its results.

After a sign-off run, `build/venv/bin/arupix couplings build/signoff/faps_sky130/netlists/faps_pixel.spice` prints the largest couplings of signoff's extracted netlist into PD, OW and the storage nodes. doc/couplings.md explains them. With `--lines` it tabulates every switching row line against PD, OW, NL and the storage nodes instead.

On SG13G2, signoff checks both cells in DRC, LVS and extraction and runs the transient, predict and gain benches at the three locked corners. The row dark_signal_against_the_diode holds the gain bench's dark signal against the kit diode's own leakage at ff_hot. The noise, settling and droop benches, the crossing rows and the faults do not run on SG13G2 yet, and signoff/pending lists their rows. `arupix size specs/faps_sg13g2.yaml` sizes the SG13G2 pixel against designs/faps_sg13g2.loads.yaml, which came from signoff's extraction of the layout of the provisional design tests/cases/faps_sg13g2_first.yaml, drawn with `arupix layout`. The sized design has the same geometry as that design. doc/sg13g2.md compares the two kits, and doc/layout_sg13g2.md describes the SG13G2 layout.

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
| $PDK_ROOT | must hold sky130A and ihp-sg13g2 |

The Python packages, laygo2 and the klayout module among them, come from the registry into build/venv.

### Which tools ran

"Arupix architecture" names KLayout LVS on SG13G2. signoff extracts with Magic and matches with netgen on both kits, so KLayout's LVS deck did not run. The table gives what signoff ran in each kit's sign-off, as its logs under build/signoff/NAME/drc and build/signoff/NAME/cells/CELL show.

| kit | DRC | extraction | LVS |
|---|---|---|---|
| sky130A | the kit's KLayout deck, and Magic's full rules | Magic | netgen |
| ihp-sg13g2 | the kit's KLayout decks, the main deck and sg13g2_maximal.drc | Magic | netgen |

Neither kit ran density or antenna rules, as signoff's notes say.

## Folders

| folder | holds |
|---|---|
| arupix/ | the package and its command line: spec and design readers, schematic rendering, the ngspice runner, device tables, equations, the loads view, the cost table and the crossing study |
| arupix/kits/ | one module a kit, with its device names, model lines, vector names and instance parameters |
| arupix/layout/ | the shared GDS writer and drawing helpers, and one technology folder a kit, sky130/ and sg13g2/, with its layer map, rules, laygo2 templates and grids and the builders of faps_pixel and vrst_bias |
| arupix/benches/ | the pixel benches (gain, settling, transient proof, noise, droop, predict) and the burst stimulus they share |
| arupix/solvers/ | the sizing solver and the trim solver |
| arupix/templates/ | jinja2 templates of the pixel and vrst_bias schematics and the transient stimulus |
| benches/ | ngspice decks that the benches run on the extracted pixel |
| designs/ | sized design files and the loads view they were sized against, committed and generated, from which every netlist and layout is rendered |
| specs/ | pixel specs in YAML |
| signoff/ | the signoff configuration, the locked limits files and the pending list |
| tests/ | pytest tests, their input cases and the planted faults |
| doc/ | engineering notes: the design review table, the coupling note, the prediction note, the sizing note, the bench notes and the crossing study |

build/ holds everything that is generated, the virtual environment and signoff's reports included. It is never committed.
