* Supply ripple of the held outputs, per volt of supply and relative to each output's DC current.
* Needs, in the current AC plot, vout0#branch to vout7#branch (sources 0 to 3, sinks 4 to 6, the tail 7)
* from a 1 V AC supply and held_dc, their eight DC currents. Writes each group's curve to $ripple_file.
* No figure comes out when an output carries no DC current.
let ripple_dc = abs(held_dc)
let ripple_count = length(ripple_dc)
if (ripple_count ne 8) or (vecmin(ripple_dc) lt 1e-9)
  echo ripple: held_dc is not eight nonzero currents, no figure
else
  let ripple_frequency = real(frequency)

  * LARGEST MEMBER OF EACH GROUP
  let ripple_source = 100 * abs(vout0#branch) / ripple_dc[0]
  foreach output 1 2 3
    let ripple_member = 100 * abs(vout{$output}#branch) / ripple_dc[$output]
    let ripple_source = ripple_source * (ripple_source ge ripple_member) + ripple_member * (ripple_member gt ripple_source)
  end
  let ripple_sink = 100 * abs(vout4#branch) / ripple_dc[4]
  foreach output 5 6
    let ripple_member = 100 * abs(vout{$output}#branch) / ripple_dc[$output]
    let ripple_sink = ripple_sink * (ripple_sink ge ripple_member) + ripple_member * (ripple_member gt ripple_sink)
  end
  let ripple_tail = 100 * abs(vout7#branch) / ripple_dc[7]

  * FIGURES AT 1 KHZ, 100 KHZ, 1 MHZ AND 10 MHZ
  * A failed measure keeps its old value, so each starts below zero and is tested before anything is
  * printed. A frequency outside the sweep fails its measure.
  let ripple_source_1khz_pct = -1
  let ripple_source_100khz_pct = -1
  let ripple_source_1mhz_pct = -1
  let ripple_source_10mhz_pct = -1
  let ripple_sink_1khz_pct = -1
  let ripple_sink_100khz_pct = -1
  let ripple_sink_1mhz_pct = -1
  let ripple_sink_10mhz_pct = -1
  let ripple_tail_1khz_pct = -1
  let ripple_tail_100khz_pct = -1
  let ripple_tail_1mhz_pct = -1
  let ripple_tail_10mhz_pct = -1
  meas ac ripple_source_1khz_pct find ripple_source at=1e3
  meas ac ripple_source_100khz_pct find ripple_source at=1e5
  meas ac ripple_source_1mhz_pct find ripple_source at=1e6
  meas ac ripple_source_10mhz_pct find ripple_source at=1e7
  meas ac ripple_sink_1khz_pct find ripple_sink at=1e3
  meas ac ripple_sink_100khz_pct find ripple_sink at=1e5
  meas ac ripple_sink_1mhz_pct find ripple_sink at=1e6
  meas ac ripple_sink_10mhz_pct find ripple_sink at=1e7
  meas ac ripple_tail_1khz_pct find ripple_tail at=1e3
  meas ac ripple_tail_100khz_pct find ripple_tail at=1e5
  meas ac ripple_tail_1mhz_pct find ripple_tail at=1e6
  meas ac ripple_tail_10mhz_pct find ripple_tail at=1e7
  let ripple_missing = (ripple_source_1khz_pct lt 0) + (ripple_source_100khz_pct lt 0)
  let ripple_missing = ripple_missing + (ripple_source_1mhz_pct lt 0) + (ripple_source_10mhz_pct lt 0)
  let ripple_missing = ripple_missing + (ripple_sink_1khz_pct lt 0) + (ripple_sink_100khz_pct lt 0)
  let ripple_missing = ripple_missing + (ripple_sink_1mhz_pct lt 0) + (ripple_sink_10mhz_pct lt 0)
  let ripple_missing = ripple_missing + (ripple_tail_1khz_pct lt 0) + (ripple_tail_100khz_pct lt 0)
  let ripple_missing = ripple_missing + (ripple_tail_1mhz_pct lt 0) + (ripple_tail_10mhz_pct lt 0)

  if ripple_missing eq 0
    print ripple_source_1khz_pct ripple_source_100khz_pct ripple_source_1mhz_pct ripple_source_10mhz_pct
    print ripple_sink_1khz_pct ripple_sink_100khz_pct ripple_sink_1mhz_pct ripple_sink_10mhz_pct
    print ripple_tail_1khz_pct ripple_tail_100khz_pct ripple_tail_1mhz_pct ripple_tail_10mhz_pct

    * LARGEST GROUP
    let ripple_1mhz_pct = ripple_source_1mhz_pct
    if ripple_sink_1mhz_pct gt ripple_1mhz_pct
      let ripple_1mhz_pct = ripple_sink_1mhz_pct
    end
    if ripple_tail_1mhz_pct gt ripple_1mhz_pct
      let ripple_1mhz_pct = ripple_tail_1mhz_pct
    end
    let ripple_100khz_pct = ripple_source_100khz_pct
    if ripple_sink_100khz_pct gt ripple_100khz_pct
      let ripple_100khz_pct = ripple_sink_100khz_pct
    end
    if ripple_tail_100khz_pct gt ripple_100khz_pct
      let ripple_100khz_pct = ripple_tail_100khz_pct
    end
    print ripple_1mhz_pct ripple_100khz_pct

    * CURVES
    * A plot of its own gives the file a single, real frequency column.
    set ripple_ac_plot = $curplot
    setplot new
    let frequency = {$ripple_ac_plot}.ripple_frequency
    let source = {$ripple_ac_plot}.ripple_source
    let sink = {$ripple_ac_plot}.ripple_sink
    let tail = {$ripple_ac_plot}.ripple_tail
    setscale frequency
    set wr_singlescale
    set wr_vecnames
    wrdata $ripple_file source sink tail
    setplot $ripple_ac_plot
  else
    echo ripple: a frequency lies outside the sweep, no figure
  end
end
