* faps_pixel transient proof, 1000 e every 200 ns, ten samples 100 ns apart, read at 1 MHz
.include transient_stimulus.spice

* SUPPLY
vvdd vdd 0 {vdd}

* PIXEL
xdut vdd 0 vrst rst inj write_load write_input
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9
+ read trim0 trim1 col faps_pixel

* VRST REPLICA BIAS
xreference vdd 0 iref vrst vrst_bias

* COLUMN
* The stimulus holds the column sink in the kit's device, and the capacitor stands for the line and
* its sampler.
ccolumn col 0 200f

.control
set num_threads=1
save v(col) v(xdut.ow)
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
.endc
.end
