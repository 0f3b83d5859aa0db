.control
* The figure starts from an impossible value and is printed only when both currents are there.
setplot const
let reference = 0
let sink = 0
op
let reference = i(vpin)
let sink = -i(vsense)
if reference > 1u & sink > 1u
  let ratio_error_pct = (sink / reference / 2 - 1) * 100
  let reference_ua = reference * 1e6
  let sink_ua = sink * 1e6
  echo "reference_ua = $&reference_ua"
  echo "sink_ua = $&sink_ua"
  echo "ratio_error_pct = $&ratio_error_pct"
end
.endc
