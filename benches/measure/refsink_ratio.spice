.control
* The figure starts from an impossible value and is printed only when both currents are there
* and the range pin sits at a logic level. The pin's level sets the ratio that the sink should
* copy, 2 in the 20 uA range and 0.5 in the 5 uA range.
setplot const
let reference = 0
let sink = 0
let level = -1
let nominal = 0
op
let reference = i(vpin)
let sink = -i(vsense)
let level = v(range) / v(vdd)
if level > -0.05 & level < 0.3
  let nominal = 2
end
if level > 0.7 & level < 1.05
  let nominal = 0.5
end
if nominal > 0 & reference > 1u & sink > 1u
  let ratio_error_pct = (sink / reference / nominal - 1) * 100
  let reference_ua = reference * 1e6
  let sink_ua = sink * 1e6
  echo "nominal_ratio = $&nominal"
  echo "reference_ua = $&reference_ua"
  echo "sink_ua = $&sink_ua"
  echo "ratio_error_pct = $&ratio_error_pct"
end
.endc
