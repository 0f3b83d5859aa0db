.control
* The trim search runs first, at the corner's temperature, and leaves the codes in the trim
* sources. Each current starts from an impossible value and counts only once it is replaced.

* OUTPUTS AT THE TRIM TEMPERATURE
alter vcal = 0
alter vdeliver = $&high
setplot const
let trimmed = vector(4) * 0 - 1
let trim_temperature = -1000
op
let trim_temperature = v(temperature)
let trimmed[0] = i(vout0)
let trimmed[1] = i(vout1)
let trimmed[2] = i(vout2)
let trimmed[3] = i(vout3)

* OUTPUTS AT THE OTHER END
* A corner at one end of -20 to 100 C is run at the other, and one between them at both.
setplot const
let drifts = vector(4) * 0 - 1
let ends = 0
let measured = 0
let currents = vector(4) * 0 - 1
let move = 0
foreach end -20 100
  if abs($end - trim_temperature) > 1
    let ends = ends + 1
    option temp = $end
    setplot const
    let currents = vector(4) * 0 - 1
    op
    let currents[0] = i(vout0)
    let currents[1] = i(vout1)
    let currents[2] = i(vout2)
    let currents[3] = i(vout3)
    if vecmin(currents) > 0
      let measured = measured + 1
      foreach branch 0 1 2 3
        let move = abs(currents[$branch] - trimmed[$branch]) / trimmed[$branch] * 100
        if move > drifts[$branch]
          let drifts[$branch] = move
        end
      end
    end
  end
end

* RESULTS
if trim_temperature > -100 & vecmin(codes) >= 0 & vecmin(trimmed) > 0 & ends > 0 & measured = ends
  let drift_pct = vecmax(drifts)
  echo "drift_pct = $&drift_pct"
  let branch_drift = drifts[0]
  echo "drift0_pct = $&branch_drift"
  let branch_drift = drifts[1]
  echo "drift1_pct = $&branch_drift"
  let branch_drift = drifts[2]
  echo "drift2_pct = $&branch_drift"
  let branch_drift = drifts[3]
  echo "drift3_pct = $&branch_drift"
end
.endc
