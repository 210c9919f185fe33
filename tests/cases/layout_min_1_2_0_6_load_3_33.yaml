kit: sky130A
cell: faps_pixel
cells: 10

# Each transistor row is a device group. A group of several units is drawn and netlisted as that many
# equal instances. W and L are per unit, in um.
transistors:
  MRST: {units: 1, w_um: 0.42, l_um: 0.5, drain: VRST, gate: RST, source: PD}
  MIN: {units: 2, w_um: 1.2, l_um: 0.6, drain: NI, gate: PD, source: GND}
  MW2: {units: 1, w_um: 1.0, l_um: 0.5, drain: OW, gate: WRITE_INPUT, source: NI}
  MW1: {units: 2, w_um: 1.0, l_um: 0.5, drain: NL, gate: WRITE_LOAD, source: OW}
  MBI: {units: 4, w_um: 0.42, l_um: 3.33, drain: VDD, gate: VDD, source: NL}
  MBT0: {units: 1, w_um: 0.42, l_um: 3.33, drain: VDD, gate: TRIM0, source: NL}
  MBT1: {units: 2, w_um: 0.42, l_um: 3.33, drain: VDD, gate: TRIM1, source: NL}
  MS: {units: 1, w_um: 1.0, l_um: 0.5, drain: OW, gate: SAMPLE, source: S, per_cell: true}
  MIR: {units: 2, w_um: 2.0, l_um: 0.5, drain: VDD, gate: OW, source: SF}
  MRD: {units: 2, w_um: 2.0, l_um: 0.5, drain: SF, gate: READ, source: COL}

# MIM plates in um. The top plate is the first terminal.
capacitors:
  CM: {w_um: 8.88, l_um: 4.16, top: S, bottom: GND, per_cell: true}
  CINJ: {w_um: 1.0, l_um: 1.0, top: INJ, bottom: PD}

diode:
  D1: {area_um2: 4.0, perimeter_um: 8.0, anode: GND, cathode: PD}

# The VRST replica bias outside the array. MR repeats MIN's units, and the PMOS mirror feeds it
# the reference current that the bench draws from IREF.
vrst_bias:
  MR: {units: 2, w_um: 1.2, l_um: 0.6, drain: VRST, gate: VRST, source: GND, kind: nmos}
  MPR: {units: 2, w_um: 2.0, l_um: 2.0, drain: IREF, gate: IREF, source: VDD, kind: pmos}
  MPO: {units: 2, w_um: 2.0, l_um: 2.0, drain: VRST, gate: IREF, source: VDD, kind: pmos}

bias:
  reference_current_ua: 19.9
  column_sink_ua: 1.0
  column_sink_w_um: 8.0
  column_sink_l_um: 2.0
  trim_code: 1

# The benches read the preset share from here. It is the sized design's, because the candidate keeps
# the readout, and the candidate has not been solved.
predicted:
  note: the sized design's charge sharing at tt
  charge_sharing: 0.8056
