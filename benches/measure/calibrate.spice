.control
* EDGES
* A measure that fails keeps the value it had, so each starts from an impossible one.
let t_reset = -1
let t_done = -1
let t_edge = -1
meas tran t_reset when v(rst_n)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
if t_reset > 0
  meas tran t_edge when v(clk)=0.9 rise=1 td=$&t_reset
end

* RANGE
* The range_5u pin is read at the end of the run as a share of the clock's high level, which is
* the corner supply. A level more than a tenth of the supply from both rails selects no nominal,
* so no error is printed.
let last = length(time) - 1
let supply_level = vecmax(v(clk))
let range_level = -1
let range_level = v(range_5u)[last] / supply_level
let nominal = -1
if range_level > -0.1 & range_level < 0.1
  let nominal = 20u
end
if range_level > 0.9 & range_level < 1.1
  let nominal = 5u
end
if nominal > 0
  let nominal_ua = nominal * 1e6
  echo "nominal_ua = $&nominal_ua"
end

if t_reset > 0 & t_done > t_reset & t_edge > 0
  * CYCLES FROM RESET RELEASE TO DONE
  let cycles = 1 + floor((t_done - t_edge) / 1u + 0.5)
  echo "cycles = $&cycles"

  * BRANCH CURRENTS OVER THE LAST 10 US
  let t_end = t_done + 20u
  let t_window = t_end - 10u
  let currents = vector(4) * 0 - 1
  let i0 = -1
  let i1 = -1
  let i2 = -1
  let i3 = -1
  meas tran i0 avg i(vout0) from=$&t_window to=$&t_end
  meas tran i1 avg i(vout1) from=$&t_window to=$&t_end
  meas tran i2 avg i(vout2) from=$&t_window to=$&t_end
  meas tran i3 avg i(vout3) from=$&t_window to=$&t_end
  let currents[0] = i0
  let currents[1] = i1
  let currents[2] = i2
  let currents[3] = i3
  if vecmin(currents) > 0 & t_end <= vecmax(time)
    if nominal > 0
      let error_pct = vecmax(abs(currents - nominal) / nominal * 100)
      echo "error_pct = $&error_pct"
    end
    let branch_ua = currents[0] * 1e6
    echo "branch0_ua = $&branch_ua"
    let branch_ua = currents[1] * 1e6
    echo "branch1_ua = $&branch_ua"
    let branch_ua = currents[2] * 1e6
    echo "branch2_ua = $&branch_ua"
    let branch_ua = currents[3] * 1e6
    echo "branch3_ua = $&branch_ua"

    * SUPPLY CURRENT LESS THE DELIVERED OUTPUTS
    * The output pin currents are taken out at each instant, so the branches parked during
    * calibration count as the IP's own draw. Calibration and the steady state after done are
    * weighted equally.
    let idd_own = i(vidd) - i(vout0) - i(vout1) - i(vout2) - i(vout3)
    let idd_cal = -1
    let idd_steady = -1
    meas tran idd_cal avg idd_own from=$&t_reset to=$&t_done
    meas tran idd_steady avg idd_own from=$&t_done to=$&t_end
    if idd_cal > 0 & idd_steady > 0
      let idd_ua = 0.5 * (idd_cal + idd_steady) * 1e6
      echo "idd_ua = $&idd_ua"
    end

    * SUPPLY CURRENT BY PHASE
    * Settling ends at the sixth clock edge after the reset release, where the sequencer hands
    * branch 0 to the sense node. The phase after done is the steady window above.
    let t_handover = t_edge + 5u
    let idd_settle = -1
    let idd_search = -1
    meas tran idd_settle avg idd_own from=$&t_reset to=$&t_handover
    meas tran idd_search avg idd_own from=$&t_handover to=$&t_done
    if idd_cal > 0
      let idd_phase_ua = idd_cal * 1e6
      echo "idd_cal_ua = $&idd_phase_ua"
    end
    if idd_settle > 0 & idd_search > 0 & idd_steady > 0
      let idd_phase_ua = idd_settle * 1e6
      echo "idd_settle_ua = $&idd_phase_ua"
      let idd_phase_ua = idd_search * 1e6
      echo "idd_search_ua = $&idd_phase_ua"
      let idd_phase_ua = idd_steady * 1e6
      echo "idd_done_ua = $&idd_phase_ua"
    end

    * OUTPUTS AFTER DONE
    * Each output is averaged over consecutive 100 ns windows from done rising, because the
    * aggressor's edges reach the pins as spikes that carry no net charge. A window's mean is the
    * change of the output's charge across it, interpolated linearly at the window's edges, in a
    * plot of its own whose scale is those edges.
    let window = 100n
    let window_count = 200
    let charge0 = integ(i(vout0))
    let charge1 = integ(i(vout1))
    let charge2 = integ(i(vout2))
    let charge3 = integ(i(vout3))
    let deviations = vector(4) * 0 - 1
    let lows = vector(4) * 0 + 1e9
    set tranplot = $curplot
    set polydegree = 1
    setplot new
    set windowplot = $curplot
    let window_edges = vector({$tranplot}.window_count + 1) * {$tranplot}.window + {$tranplot}.t_done
    setscale window_edges
    let last_edge = length(window_edges) - 1
    let edge_charge = interpolate({$tranplot}.charge0)
    let means = (edge_charge[1,last_edge] - edge_charge[0,last_edge - 1]) / {$tranplot}.window
    let deviation0 = vecmax(abs(means - {$tranplot}.i0)) / {$tranplot}.i0 * 100
    let low0 = vecmin(means)
    let edge_charge = interpolate({$tranplot}.charge1)
    let means = (edge_charge[1,last_edge] - edge_charge[0,last_edge - 1]) / {$tranplot}.window
    let deviation1 = vecmax(abs(means - {$tranplot}.i1)) / {$tranplot}.i1 * 100
    let low1 = vecmin(means)
    let edge_charge = interpolate({$tranplot}.charge2)
    let means = (edge_charge[1,last_edge] - edge_charge[0,last_edge - 1]) / {$tranplot}.window
    let deviation2 = vecmax(abs(means - {$tranplot}.i2)) / {$tranplot}.i2 * 100
    let low2 = vecmin(means)
    let edge_charge = interpolate({$tranplot}.charge3)
    let means = (edge_charge[1,last_edge] - edge_charge[0,last_edge - 1]) / {$tranplot}.window
    let deviation3 = vecmax(abs(means - {$tranplot}.i3)) / {$tranplot}.i3 * 100
    let low3 = vecmin(means)
    setplot $tranplot
    let deviations[0] = {$windowplot}.deviation0
    let deviations[1] = {$windowplot}.deviation1
    let deviations[2] = {$windowplot}.deviation2
    let deviations[3] = {$windowplot}.deviation3
    let lows[0] = {$windowplot}.low0
    let lows[1] = {$windowplot}.low1
    let lows[2] = {$windowplot}.low2
    let lows[3] = {$windowplot}.low3
    if vecmin(deviations) >= 0 & vecmax(lows) < 1e9
      let done_settled_pct = vecmax(deviations)
      echo "done_settled_pct = $&done_settled_pct"
      let out_low_ua = vecmin(lows) * 1e6
      echo "out_low_ua = $&out_low_ua"
    end

    * FINAL CODES
    * The codes are static after done, so they are read at the last time point. Every level
    * starts below any real one, so a missing code line prints no code.
    let levels = vector(20) * 0 - 1
    let levels[0] = v(code0_0)[last]
    let levels[1] = v(code0_1)[last]
    let levels[2] = v(code0_2)[last]
    let levels[3] = v(code0_3)[last]
    let levels[4] = v(code0_4)[last]
    let levels[5] = v(code1_0)[last]
    let levels[6] = v(code1_1)[last]
    let levels[7] = v(code1_2)[last]
    let levels[8] = v(code1_3)[last]
    let levels[9] = v(code1_4)[last]
    let levels[10] = v(code2_0)[last]
    let levels[11] = v(code2_1)[last]
    let levels[12] = v(code2_2)[last]
    let levels[13] = v(code2_3)[last]
    let levels[14] = v(code2_4)[last]
    let levels[15] = v(code3_0)[last]
    let levels[16] = v(code3_1)[last]
    let levels[17] = v(code3_2)[last]
    let levels[18] = v(code3_3)[last]
    let levels[19] = v(code3_4)[last]
    let bits = floor(levels / supply_level + 0.5)
    let codes = vector(4)
    let codes[0] = bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3] + 16 * bits[4]
    let codes[1] = bits[5] + 2 * bits[6] + 4 * bits[7] + 8 * bits[8] + 16 * bits[9]
    let codes[2] = bits[10] + 2 * bits[11] + 4 * bits[12] + 8 * bits[13] + 16 * bits[14]
    let codes[3] = bits[15] + 2 * bits[16] + 4 * bits[17] + 8 * bits[18] + 16 * bits[19]
    if vecmin(levels) > -0.1
      let code_min = vecmin(codes)
      let code_max = vecmax(codes)
      echo "code_min = $&code_min"
      echo "code_max = $&code_max"
      let code = codes[0]
      echo "code0 = $&code"
      let code = codes[1]
      echo "code1 = $&code"
      let code = codes[2]
      echo "code2 = $&code"
      let code = codes[3]
      echo "code3 = $&code"
    end
  end
end

* LOWEST SENSE VOLTAGE
* Taken over the whole run, the supply ramp included.
let sense_low = 1e9
meas tran sense_low min v(xdut.xcore.sense)
if sense_low < 1e9
  let sense_min_v = sense_low
  echo "sense_min_v = $&sense_min_v"
end
.endc
