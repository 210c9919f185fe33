# A provisional design for the first SG13G2 layout, written before the sizing solver ran on this kit
kit: ihp-sg13g2
cell: faps_pixel
cells: 10

# The groups, unit counts, W and L of the sky130 sized design, all of which are legal for sg13_hv_nmos.
# Each transistor row is a device group. A group of several units is drawn and netlisted as that many
# equal instances. W and L are per unit, in um.
transistors:
  MRST: {units: 1, w_um: 0.42, l_um: 0.5, drain: VRST, gate: RST, source: PD}
  MIN: {units: 2, w_um: 1.0, l_um: 0.5, drain: NI, gate: PD, source: GND}
  MW2: {units: 1, w_um: 1.0, l_um: 0.5, drain: OW, gate: WRITE_INPUT, source: NI}
  MW1: {units: 2, w_um: 1.0, l_um: 0.5, drain: NL, gate: WRITE_LOAD, source: OW}
  MBI: {units: 4, w_um: 0.42, l_um: 3.0, drain: VDD, gate: VDD, source: NL}
  MBT0: {units: 1, w_um: 0.42, l_um: 3.0, drain: VDD, gate: TRIM0, source: NL}
  MBT1: {units: 2, w_um: 0.42, l_um: 3.0, drain: VDD, gate: TRIM1, source: NL}
  MS: {units: 1, w_um: 1.0, l_um: 0.5, drain: OW, gate: SAMPLE, source: S, per_cell: true}
  MIR: {units: 2, w_um: 2.0, l_um: 0.5, drain: VDD, gate: OW, source: SF}
  MRD: {units: 2, w_um: 2.0, l_um: 0.5, drain: SF, gate: READ, source: COL}

# MIM plates in um. The top plate is the first terminal. CM fills the kit's cap slot, and CINJ is the
# smallest plate that MIM.a and MIM.f allow.
capacitors:
  CM: {w_um: 9.33, l_um: 4.28, top: S, bottom: GND, per_cell: true}
  CINJ: {w_um: 1.14, l_um: 1.145, top: INJ, bottom: PD}

diode:
  D1: {area_um2: 4.0, perimeter_um: 8.0, anode: GND, cathode: PD}

# The VRST replica bias outside the array, with the sky130 sizes
vrst_bias:
  MR: {units: 2, w_um: 1.0, l_um: 0.5, drain: VRST, gate: VRST, source: GND, kind: nmos}
  MPR: {units: 2, w_um: 2.0, l_um: 2.0, drain: IREF, gate: IREF, source: VDD, kind: pmos}
  MPO: {units: 2, w_um: 2.0, l_um: 2.0, drain: VRST, gate: IREF, source: VDD, kind: pmos}

bias:
  reference_current_ua: 28.7
  column_sink_ua: 1.0
  column_sink_w_um: 2.0
  column_sink_l_um: 2.0
  trim_code: 1
