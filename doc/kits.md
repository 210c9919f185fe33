# Kit modules

Each kit has one module under arupix/kits, which builds a Kit from its device names, its smallest sizes, its MIM figures and a set of functions. Every deck that the package writes takes its model lines, its instance parameters and the names of the vectors it reads from the kit, so the device tables, predict, the noise bench and the bench stimulus run unchanged on sky130A and on ihp-sg13g2. Nothing outside the kit modules names a kit's operating-point or noise vector.

## The interface

| member | what it gives | sky130A | ihp-sg13g2 |
|---|---|---|---|
| model_lines(root, corner, mismatch) | the model lines of a corner, as signoff's header holds them | combined model files, MC_MM_SWITCH | MOSlv, MOShv, RES, CAP, HBT and DIO sections, bondpad include |
| nominal_header(kit, header) | a mismatch sample's header with mismatch off | MC_MM_SWITCH back to 0 | every _mismatch section back to its nominal one |
| spiceinit(root) | the lines of the start-up file that the runner writes beside a deck | none | one osdi line a library, by whole path |
| device_terms(path, quantity) | (factor, vector) pairs whose sum is a table quantity | one term | a sign or a sum where PSP differs |
| device_vector, junction_vector | the one vector of a quantity, where one exists | BSIM4 names | PSP names, and an error for a quantity that needs terms |
| noise_terms(path, part) | the .noise vectors whose squares add up to the thermal or flicker part | id, 1overf | idid and igig, flicker |
| noise_vector(path, part) | the one .noise vector of a part, where one exists | id, 1overf | flicker, and an error for the thermal part |
| transistor_parameters, junction_parameters, diode_parameters, plate_parameters | instance parameters from sizes in um and um2 | w l, ad pd, area perim, w l in um | w l, ad pd, dev_a dev_p, w l in metres |
| extracted_parameters(kind, parameters, where) | an extracted element's parameters in um and um2 | as written | converted from metres |
| processes | the process corners of the crossing study | tt, ss, ff, sf, fs | tt, ss, ff, sf, fs |
| passive_ends | the two passive corners of the crossing study, each with its res and cap | low and high, res following cap | bcs and wcs |

A caller that reads an operating-point quantity sums its terms, and a caller that reads a channel noise density adds the squares of its noise vectors, on both kits. A noise deck writes its vectors by name. A deck that writes `all` from a noise plot on ihp-sg13g2 holds two vectors named flicker, the channel's and the edge device's, and spicelib refuses such a raw file.

## ihp-sg13g2 models

The model lines of tt, ss_cold and ff_hot equal the lines of the headers that signoff writes, and tests/fixtures/sg13g2_headers.spice holds a copy of those headers. The diode section follows the transistor process and has no mismatch section.

The kit's start-up file names its OSDI libraries through $PDK_ROOT and $PDK, and fails where $PDK names another kit. The runner therefore writes its own start-up file with whole paths into each run folder.

sg13_hv_nmos is a PSP model. PSP gives the off-diagonal capacitances with the opposite sign to BSIM4, and its cgg leaves out the gate-bulk overlap, which it reports as lp_cgbov. Its own cbd is an intrinsic term, and the drain junction is cjd. The table quantities map as follows.

| table | PSP terms |
|---|---|
| id, vdsat | ids, vdss |
| gm, gmb, gds, cdd, css, vth | the same names |
| cgg | cgg + lp_cgbov |
| cgs, cgd, cds, csd | minus the same names |
| cgso, cgdo | cgsol, cgdol |
| junction | cjd |

The kit's subcircuit computes all four diffusions of a transistor itself whenever its as is not above 1e-50 m2, and then ignores the given ad and pd. A transistor that must have no junction, or only a drain junction, is therefore written with as=1e-24, which is 1e-12 um2. A transistor written without diffusions has none, as on sky130.

Magic writes pre_layout=0 on every extracted transistor. The model then takes the wiring's fringe out of its overlap capacitances, and cgso of a w 1 l 0.5 device falls from 0.405 to 0.238 fF at tt. Every transistor that the package writes carries pre_layout=0, so the tables describe the extracted devices, and an extracted transistor without it is refused.

PSP splits the channel noise into idid and igig. With the gate held, the sum of their squares is the drain current noise. A fully-on w 1 l 0.45 switch reads 1.007 of 4kT gds in the tables at tt, so the switch noise of this kit needs no correction.

cap_cmim has an area density of 1.5 fF/um2 at tt and an edge density of 40 aF/um, and does not widen the drawn plate. The Kit's mim_side_growth_um of 0.0533 um on each of w and l stands for the edge term, which keeps the injection capacitance estimate within 1% of the model for plates from the smallest up to the memory plate.

## Extracted netlists

signoff extract of a test cell with one of each device writes these lines, which tests/cases/sg13g2_extracted.spice holds.

| device | extracted instance | read as |
|---|---|---|
| sg13_hv_nmos | ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0 | w 1, l 0.45, ad 0.34, pd 2.68, as 0.34, ps 2.68 |
| dantenna | l=2u w=2u | area 4, perim 8 |
| cap_cmim | l=5u w=5u | w 5, l 5 |

The perimeter includes the gate side, as the kit's model takes it. A dantenna given by a and p reads its area and perimeter directly. A transistor with ng or m other than 1 is refused, because the tables hold single devices.
