* Waveform of wave_first and wave_second against time, 200 points from the first to the last, written
* to $wave_file for the datasheet's plots. Points are taken by index, so they gather where the solver
* took small steps. Nothing is written when either vector is missing or of another length.
let wave_valid = 0
let wave_valid = (length(wave_first) eq length(time)) and (length(wave_second) eq length(time))
if wave_valid
  let wave_length = length(time)
  let wave_count = 200
  if wave_length lt wave_count
    let wave_count = wave_length
  end
  let wave_time = vector(wave_count)
  let wave_a = vector(wave_count)
  let wave_b = vector(wave_count)
  let wave_index = 0
  while wave_index lt wave_count
    let wave_pick = floor(wave_index * (wave_length - 1) / (wave_count - 1) + 0.5)
    let wave_time[wave_index] = time[wave_pick]
    let wave_a[wave_index] = wave_first[wave_pick]
    let wave_b[wave_index] = wave_second[wave_pick]
    let wave_index = wave_index + 1
  end

  * OWN PLOT
  * A plot of its own gives the file a single time column.
  set wave_source = $curplot
  setplot new
  let time = {$wave_source}.wave_time
  let first = {$wave_source}.wave_a
  let second = {$wave_source}.wave_b
  setscale time
  set wr_singlescale
  set wr_vecnames
  wrdata $wave_file first second
  let wave_points = length(first)
  let wave_last = second[wave_points - 1]
  print wave_points wave_last
  setplot $wave_source
else
  echo waveform: wave_first or wave_second missing or of another length, nothing written
end
