.control
* RESULTS
* Every analysis starts from the const plot, so one that fails leaves no stale vector to read,
* and each figure starts from an impossible value in the const plot.
setplot const
let top_total = vector(4) * 0 - 1
let top_pin = vector(4) * 0 - 1
let top_bias = vector(4) * 0 - 1
let peak_total = vector(4) * 0 - 1
let peak_pin = vector(4) * 0 - 1
let peak_bias = vector(4) * 0 - 1
let peak_frequency = vector(4) * 0 - 1
let top_frequency = vector(1) * 0 - 1
let line_move = vector(3) * 0 + 1

* TOTAL, THE SUPPLY BENCH'S CIRCUIT
ac dec 20 1 10meg
set total_plot = $curplot
let total0 = i(vout0)
let total1 = i(vout1)
let total2 = i(vout2)
let total3 = i(vout3)

* PIN PATH, BIAS LINES HELD TO VDD
* The hold is checked on the lines themselves, so a hold that was not set prints no figure.
setplot const
alter chold_vbp = 1
alter chold_vbpc = 1
alter chold_vbnc = 1
ac dec 20 1 10meg
set pin_plot = $curplot
let pin0 = i(vout0)
let pin1 = i(vout1)
let pin2 = i(vout2)
let pin3 = i(vout3)
let line_move[0] = vecmax(abs(v(vbp) - v(vdd)) / abs(v(vdd)))
let line_move[1] = vecmax(abs(v(vbpc) - v(vdd)) / abs(v(vdd)))
let line_move[2] = vecmax(abs(v(vbnc) - v(vdd)) / abs(v(vdd)))

* BIAS PATH, THE COMPLEX DIFFERENCE
* Both sweeps have the same points. The peak is that of the total, and the pin and bias parts
* are read at its frequency.
setplot $total_plot
let last = length(frequency) - 1
let top_frequency[0] = real(frequency)[last]
* Each figure reads its branch's vectors itself, so a branch whose vector is missing keeps its
* impossible value rather than the previous branch's.
foreach branch 0 1 2 3
  let top_total[$branch] = abs(total$branch)[last]
  let top_pin[$branch] = abs({$pin_plot}.pin$branch)[last]
  let top_bias[$branch] = abs(total$branch - {$pin_plot}.pin$branch)[last]
  let at_peak = abs(total$branch) >= vecmax(abs(total$branch))
  let peak_total[$branch] = vecmax(abs(total$branch))
  let peak_pin[$branch] = vecmax(abs({$pin_plot}.pin$branch) * at_peak)
  let peak_bias[$branch] = vecmax(abs(total$branch - {$pin_plot}.pin$branch) * at_peak)
  let peak_frequency[$branch] = vecmax(real(frequency) * at_peak)
end

* WORST OUTPUT AT 10 MHZ AND AT THE PEAK
setplot const
if vecmin(top_total) >= 0 & vecmin(top_pin) >= 0 & vecmin(top_bias) >= 0 & vecmax(line_move) < 1e-3
  if abs(top_frequency / 10meg - 1) < 1e-3
    let worst = top_total >= vecmax(top_total)
    let total_ua_per_v_10meg = vecmax(top_total) * 1e6
    let pin_ua_per_v_10meg = vecmax(top_pin * worst) * 1e6
    let bias_ua_per_v_10meg = vecmax(top_bias * worst) * 1e6
    echo "total_ua_per_v_10meg = $&total_ua_per_v_10meg"
    echo "pin_ua_per_v_10meg = $&pin_ua_per_v_10meg"
    echo "bias_ua_per_v_10meg = $&bias_ua_per_v_10meg"
  end
end
if vecmin(peak_total) >= 0 & vecmin(peak_pin) >= 0 & vecmin(peak_bias) >= 0 & vecmin(peak_frequency) > 0 & vecmax(line_move) < 1e-3
  let worst = peak_total >= vecmax(peak_total)
  let total_ua_per_v_peak = vecmax(peak_total) * 1e6
  let pin_ua_per_v_peak = vecmax(peak_pin * worst) * 1e6
  let bias_ua_per_v_peak = vecmax(peak_bias * worst) * 1e6
  let peak_hz = vecmax(peak_frequency * worst)
  echo "total_ua_per_v_peak = $&total_ua_per_v_peak"
  echo "pin_ua_per_v_peak = $&pin_ua_per_v_peak"
  echo "bias_ua_per_v_peak = $&bias_ua_per_v_peak"
  echo "peak_hz = $&peak_hz"
end
.endc
