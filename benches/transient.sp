* faps_pixel transient proof, 1000 e every 200 ns, ten samples 100 ns apart, read at 1 MHz
.include $ROOT/build/sky130/transient_stimulus.spice

* SUPPLY
vvdd vdd 0 {vdd}

* PIXEL
xdut vdd 0 vrst rst inj write_load write_input
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9
+ read trim0 trim1 col faps_pixel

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
* Each reading is the second sample less the preset's share of the first, which removes the preset
* level that OW carries into the cell. A failed measure leaves its let undone, so the count of
* readings falls short and no figure is printed.
let reading = vector(cells)
let measured = 0
let k = 0
while k < cells
  let first = read_start + k * read_slot + read_first
  let second = read_start + k * read_slot + read_second
  meas tran col_first_$&k find v(col) at=$&first
  meas tran col_second_$&k find v(col) at=$&second
  let reading[$&k] = col_second_$&k - preset_share * col_first_$&k
  let measured = measured + 1 + 0 * col_second_$&k * col_first_$&k
  let k = k + 1
end

* PRESET LEVEL AND FOLLOWER MARGIN
* The follower margin is COL less the sink's saturation voltage on the read of cell 0, which holds the
* lowest level of the burst. It takes the lower of the two column samples, because the preset level
* can sit below the reset level.
let first = read_start + read_first
let second = read_start + read_second
meas tran ow_preset_v find v(xdut.ow) at=$&first
meas tran ow_reset_v find v(xdut.ow) at=$&second
meas tran sink_saturation_first find @m.xsink.msky130_fd_pr__nfet_g5v0d10v5[vdsat] at=$&first
meas tran sink_saturation_second find @m.xsink.msky130_fd_pr__nfet_g5v0d10v5[vdsat] at=$&second
let margin_first = col_first_0 - sink_saturation_first
let margin_second = col_second_0 - sink_saturation_second
let follower_margin_v = margin_second
if margin_first < margin_second
  let follower_margin_v = margin_first
end

let complete = 0
if measured = cells
  let complete = 1 + 0 * ow_preset_v * ow_reset_v * margin_first * margin_second
end

* STEP PATTERN
* Cells 2j and 2j+1 hold the same charge and each next pair one step more. A pair breaks the pattern
* when its step is off its expected value (zero or the mean step) by more than a quarter of the mean
* step. A mean step under half the target gain breaks every stepping pair, because a clipped or
* cut-off chain can look uniform.
let steps = 0
let step_sum = 0
let k = 1
while k < cells - 1
  let next = k + 1
  let step_sum = step_sum + reading[$&next] - reading[$&k]
  let steps = steps + 1
  let k = k + 2
end
let mean_step = step_sum / steps
let tolerance = 0.25 * mean_step

let errors = 0
let k = 0
while k < cells - 1
  let next = k + 1
  let difference = reading[$&next] - reading[$&k]
  if k % 2 = 0
    if abs(difference) > tolerance
      let errors = errors + 1
    end
  else
    if abs(difference - mean_step) > tolerance
      let errors = errors + 1
    else
      if mean_step < least_step
        let errors = errors + 1
      end
    end
  end
  let k = k + 1
end

* FIGURES
if complete = 1
  let k = 1
  while k < cells
    let cds_uv = (reading[$&k] - reading[0]) * 1e6
    echo "cds_{$&k}_uv = $&cds_uv"
    let k = k + 1
  end
  let mean_step_uv = mean_step * 1e6
  let tolerance_uv = tolerance * 1e6
  echo "mean_step_uv = $&mean_step_uv"
  echo "step_tolerance_uv = $&tolerance_uv"
  echo "follower_margin_v = $&follower_margin_v"
  echo "trim_code = $&trim_code"
  echo "step_errors = $&errors"
else
  echo "Error: transient: a measure failed, so no figure is printed"
end
.endc
.end
