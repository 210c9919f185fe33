* faps_pixel transient proof, 1000 e every 200 ns, ten samples 100 ns apart, read at 1 MHz
.include $ROOT/build/sky130/transient_stimulus.spice

* SUPPLY
vvdd vdd 0 {vdd}

* PIXEL
xdut vdd 0 vrst rst inj write_load write_input
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9
+ read trim0 trim1 col faps_pixel

* VRST REPLICA BIAS
xreference vdd 0 iref vrst vrst_bias

* COLUMN
* The reference current is ideal because it belongs to the bench. The mirror's saturation voltage
* stays under 0.2 V at the sized sink current, and the capacitor stands for the line and its sampler.
isink_reference vdd sink_gate {column_sink_current}
xsink_reference sink_gate sink_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={column_sink_w} l={column_sink_l}
xsink col sink_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={column_sink_w} l={column_sink_l}
ccolumn col 0 200f

.control
set num_threads=1
save v(col) v(xdut.ow) @m.xsink.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
tran 0.1n $&stop 0 1n

* COLUMN SAMPLES
* Every measure prints its own name = value line, which arupix/benches/proof.py reads. A failed measure prints
* no line, so the proof fails.
let k = 0
while k < cells
  let first = read_start + k * read_slot + read_first
  let second = read_start + k * read_slot + read_second
  meas tran column_first_{$&k}_v find v(col) at=$&first
  meas tran column_second_{$&k}_v find v(col) at=$&second
  let k = k + 1
end

* CELL 0 READ
let first = read_start + read_first
let second = read_start + read_second
meas tran ow_preset_v find v(xdut.ow) at=$&first
meas tran ow_reset_v find v(xdut.ow) at=$&second
meas tran sink_saturation_first_v find @m.xsink.msky130_fd_pr__nfet_g5v0d10v5[vdsat] at=$&first
meas tran sink_saturation_second_v find @m.xsink.msky130_fd_pr__nfet_g5v0d10v5[vdsat] at=$&second
.endc
.end
