# Couplings into the sensitive nodes

The pixel has three kinds of node that hold a signal while row lines switch beside them. PD holds the collected charge during the burst, OW floats during each readout after its preset, and each storage node holds its sample from its write until its read. This note gives the largest wiring capacitances into them, read from signoff's extracted netlist, before and after the redraw of the pixel layout.

## Why they matter

- A sample line that couples into PD moves the diode only while that cell is sampled, so the shift lands in that one cell. At tt, 0.01 fF from a 3.3 V edge moves PD by about 2 mV, which the amplifier writes as about 4 mV. A coupling into PD must therefore be near zero or the same for every sample line.
- A sample line that couples into OW adds a pedestal to the reading of its own cell, about 3.3 V times the coupling over CM plus Cstray. Equal couplings cancel in CDS, and a spread of 0.1 fF gives about 3 mV at the column.
- A line that ends a storage interval at another level than it began shifts the stored sample. RST and READ are high during readout and low when a cell is written, so their couplings into a storage node must stay well under 0.05 fF. The sample lines and the write lines return to their level and leave no net shift.

## The redraw

- The memory switches are 1 um wide and sit four rows apart, which frees rows 40 to 48 of the cell. The diode, MRST, the input pair and the injection capacitor sit in that band, and no row line crosses it. RST and WRITE_INPUT reach their gates through short met1 drops from below.
- The grounded met3 plate of the left capacitor column covers PD. Grounded met2 rows lie between the band and the sample lines above and below it, with VDD rows on the amplifier side.
- The injection capacitor now has its met3 plate on PD and its top plate on INJ, so PD needs no island.
- Every sample line crosses OW only at the trunk of switch drains, which runs past the top gate row. The OW wiring to MW1, MW2 and the follower stays in the band.
- The storage node drops from its island to the switch source through stacked vias and has no met2 of its own. Grounded met4 strips with vias to the plate lie between the top plates of cells that sit one above the other, and the met4 of each top plate stops 0.15 um inside the capm edge that faces a strip.
- Grounded met4 strips run down both sides of the channel between the columns. They are broken where a storage tab crosses and join the strips between the plates.
- Static met2 lies between RST and READ and the islands two rows above them.

## Summary

| coupling | before the redraw | after the redraw |
|---|---|---|
| sample line into PD, greatest | SAMPLE1, 1.143 fF | SAMPLE8, 0.010 fF |
| sample line into OW, least | SAMPLE9, 0.066 fF | SAMPLE9, 0.096 fF |
| sample line into OW, greatest | SAMPLE2, 0.868 fF | SAMPLE8, 0.163 fF |
| storage node to the one above it | 0.618 to 0.622 fF | 0.010 to 0.014 fF |
| storage node to the other cell of its pair | 0.188 to 0.189 fF | 0.069 to 0.109 fF |
| RST or READ into a storage node, greatest | RST into s0, 0.189 fF | RST into s4, 0.016 fF |

## Before the redraw

The table below was written by `arupix couplings build/signoff/faps_sky130/netlists/faps_pixel.spice` on the netlist that `signoff run signoff/faps_sky130.toml` extracted from the layout of commit 70f04c7.

| node | wiring to GND (fF) | aggressor | coupling (fF) | electrons at full rail |
|---|---:|---|---:|---:|
| pd | 2.857 | SAMPLE1 | 1.143 | 23,546 |
|  |  | ni | 0.320 | 6,582 |
|  |  | INJ | 0.200 | 4,121 |
| ow | 2.736 | SAMPLE2 | 0.868 | 17,877 |
|  |  | SAMPLE4 | 0.784 | 16,146 |
|  |  | nl | 0.765 | 15,761 |
| s0 | 4.574 | s2 | 0.618 | 12,738 |
|  |  | RST | 0.189 | 3,893 |
|  |  | s1 | 0.188 | 3,879 |
| s1 | 4.606 | s3 | 0.618 | 12,719 |
|  |  | s0 | 0.188 | 3,879 |
|  |  | SAMPLE1 | 0.170 | 3,504 |
| s2 | 4.393 | s4 | 0.619 | 12,740 |
|  |  | s0 | 0.618 | 12,738 |
|  |  | ow | 0.353 | 7,275 |
| s3 | 4.458 | s1 | 0.618 | 12,719 |
|  |  | s5 | 0.618 | 12,719 |
|  |  | s2 | 0.188 | 3,882 |
| s4 | 4.447 | s6 | 0.619 | 12,749 |
|  |  | s2 | 0.619 | 12,740 |
|  |  | s5 | 0.189 | 3,885 |
| s5 | 4.473 | s3 | 0.618 | 12,719 |
|  |  | s7 | 0.618 | 12,719 |
|  |  | s4 | 0.189 | 3,885 |
| s6 | 4.506 | s8 | 0.622 | 12,803 |
|  |  | s4 | 0.619 | 12,749 |
|  |  | s7 | 0.189 | 3,899 |
| s7 | 4.463 | s9 | 0.620 | 12,770 |
|  |  | s5 | 0.618 | 12,719 |
|  |  | s6 | 0.189 | 3,899 |
| s8 | 4.668 | s6 | 0.622 | 12,803 |
|  |  | s9 | 0.189 | 3,884 |
|  |  | SAMPLE8 | 0.176 | 3,628 |
| s9 | 4.721 | s7 | 0.620 | 12,770 |
|  |  | s8 | 0.189 | 3,884 |
|  |  | SAMPLE9 | 0.170 | 3,505 |

## After the redraw

The table below was written by the same command on the netlist that `signoff run signoff/faps_sky130.toml` extracted from the layout of the commit that added this note. `make test` leaves that netlist in build/, and the command prints the table again.

| node | wiring to GND (fF) | aggressor | coupling (fF) | electrons at full rail |
|---|---:|---|---:|---:|
| pd | 3.513 | INJ | 0.172 | 3,544 |
|  |  | ni | 0.119 | 2,456 |
|  |  | RST | 0.110 | 2,256 |
| ow | 2.550 | WRITE_LOAD | 0.578 | 11,908 |
|  |  | nl | 0.405 | 8,350 |
|  |  | sf | 0.379 | 7,807 |
| s0 | 5.550 | SAMPLE0 | 0.123 | 2,524 |
|  |  | s1 | 0.109 | 2,250 |
|  |  | ow | 0.099 | 2,040 |
| s1 | 5.347 | SAMPLE1 | 0.119 | 2,456 |
|  |  | ow | 0.112 | 2,316 |
|  |  | s0 | 0.109 | 2,250 |
| s2 | 6.020 | ow | 0.096 | 1,968 |
|  |  | SAMPLE2 | 0.082 | 1,690 |
|  |  | s3 | 0.069 | 1,422 |
| s3 | 5.984 | ow | 0.103 | 2,120 |
|  |  | SAMPLE3 | 0.078 | 1,610 |
|  |  | s2 | 0.069 | 1,422 |
| s4 | 6.024 | SAMPLE4 | 0.121 | 2,494 |
|  |  | ow | 0.098 | 2,018 |
|  |  | s5 | 0.069 | 1,422 |
| s5 | 5.997 | SAMPLE5 | 0.118 | 2,433 |
|  |  | ow | 0.107 | 2,196 |
|  |  | s4 | 0.069 | 1,422 |
| s6 | 5.996 | SAMPLE6 | 0.121 | 2,496 |
|  |  | ow | 0.100 | 2,061 |
|  |  | s7 | 0.069 | 1,422 |
| s7 | 6.112 | ow | 0.107 | 2,195 |
|  |  | SAMPLE7 | 0.078 | 1,610 |
|  |  | s6 | 0.069 | 1,422 |
| s8 | 5.343 | INJ | 0.148 | 3,045 |
|  |  | SAMPLE8 | 0.118 | 2,436 |
|  |  | ow | 0.115 | 2,376 |
| s9 | 5.510 | INJ | 0.143 | 2,955 |
|  |  | ow | 0.103 | 2,116 |
|  |  | s8 | 0.100 | 2,054 |

## What stays

- The two cells that share a capacitor row still couple by 0.07 to 0.11 fF through the islands and the switch column, where no shield fits. A cell written from 0 V therefore lifts the other by 1 to 2 mV in the first burst after power-up.
- The sample lines next to the front-end band, SAMPLE7 and SAMPLE8, still reach OW with about 0.04 fF more than the others, and SAMPLE9 with about 0.02 fF less.
- PD keeps 3.5 fF of wiring to GND, most of it the shield rows and the plate above. This is part of the 15.5 fF input capacitance that the design file was sized against.
- INJ adds 0.17 fF of wiring to PD beside CINJ, so a 1000 e step of the bench injects about 6% more charge than its nominal 2.65 fF plate.
- The storage nodes of pixels that abut in a column are not shielded from each other across the cell edge.

## SG13G2

The table below was written by `arupix couplings build/signoff/faps_sg13g2/netlists/faps_pixel.spice --lines` on the netlist that `signoff run signoff/faps_sg13g2.toml --only drc,lvs,pex` extracted from the layout of the commit that added this note. It gives every switching row line against PD, OW, NL and the storage nodes, in fF.

| line | pd | ow | nl | s0 | s1 | s2 | s3 | s4 | s5 | s6 | s7 | s8 | s9 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| RST | 0.148 | 0.029 | 0.023 | 0.000 | 0.000 | 0.000 | 0.000 | 0.006 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| INJ | 0.319 | 0.035 | 0.022 | 0.000 | 0.000 | 0.005 | 0.018 | 0.000 | 0.024 | 0.025 | 0.095 | 0.024 | 0.075 |
| WRITE_INPUT | 0.048 | 0.226 | 0.021 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.019 | 0.000 | 0.000 | 0.000 |
| WRITE_LOAD | 0.000 | 0.128 | 0.045 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.022 | 0.009 |
| READ | 0.000 | 0.060 | 0.062 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.003 | 0.000 | 0.000 |
| SAMPLE0 | 0.000 | 0.105 | 0.001 | 0.151 | 0.051 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| SAMPLE1 | 0.000 | 0.107 | 0.031 | 0.047 | 0.072 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| SAMPLE2 | 0.000 | 0.102 | 0.020 | 0.000 | 0.000 | 0.145 | 0.051 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| SAMPLE3 | 0.000 | 0.102 | 0.033 | 0.000 | 0.000 | 0.004 | 0.025 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| SAMPLE4 | 0.000 | 0.110 | 0.024 | 0.000 | 0.000 | 0.000 | 0.000 | 0.151 | 0.051 | 0.000 | 0.000 | 0.000 | 0.000 |
| SAMPLE5 | 0.000 | 0.104 | 0.034 | 0.000 | 0.000 | 0.000 | 0.000 | 0.047 | 0.072 | 0.000 | 0.000 | 0.000 | 0.000 |
| SAMPLE6 | 0.001 | 0.101 | 0.026 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.031 | 0.028 | 0.000 | 0.000 |
| SAMPLE7 | 0.005 | 0.130 | 0.027 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.025 | 0.000 | 0.000 |
| SAMPLE8 | 0.004 | 0.136 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.094 | 0.000 |
| SAMPLE9 | 0.000 | 0.099 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.136 | 0.156 |

- No sample line reaches PD by more than 0.005 fF, and RST and READ reach no storage node by more than 0.006 fF, well under the 0.05 fF that this note asks above.
- The sample lines reach OW by 0.099 to 0.136 fF, a spread of 0.037 fF against 0.067 fF on sky130.
- NL sees no line above 0.062 fF. Before the VDD shields of the load chains, SAMPLE0 to SAMPLE2 reached it by 0.31 to 0.63 fF.
- Each cell's own sample line reaches its storage node by up to 0.156 fF through its switch and drop.
