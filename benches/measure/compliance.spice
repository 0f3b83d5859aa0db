.control
op
let supply_level = v(vdd)

* RESULTS
* Vectors in the const plot outlive the plots that each analysis makes. Every analysis starts
* from the const plot, so one that fails leaves no stale node voltage to read.
setplot const
let high = op1.supply_level
let top = high - 0.5
let codes = vector(4) * 0 - 1
let code = 0
let decided = 0
let moves = vector(4) * 0 - 1
let currents = vector(4) * 0 - 1

* SPREAD AT CODE 16, BEFORE TRIM
alter vcal = 0
alter vdeliver = $&high
setplot const
op
let currents[0] = i(vout0)
let currents[1] = i(vout1)
let currents[2] = i(vout2)
let currents[3] = i(vout3)
if vecmin(currents) > 0
  let spread_pct = vecmax(abs(currents - 20u) / 20u * 100)
  echo "spread_pct = $&spread_pct"
end

* DC TRIM SEARCH
* Each decision is an operating point with the autozero switch open, so the sense node settles
* on the side of the trip point that the current difference drives it to.
alter vdeliver = 0
alter vcal = $&high
foreach branch 0 1 2 3
  alter vsel$branch = $&high
  alter vpark$branch = 0
  let code = 16
  foreach bit 4 3 2 1 0
    if $bit < 4
      alter vtrim$branch$bit = $&high
      let code = code + 2 ^ $bit
    end
    setplot const
    let decided = -1
    op
    let decided = v(cmp) / high
    if decided < 0
      let codes[$branch] = -100
    end
    if decided > 0.5
      alter vtrim$branch$bit = 0
      let code = code - 2 ^ $bit
    end
  end
  if codes[$branch] > -100
    let codes[$branch] = code
  end
  alter vpark$branch = $&high
  alter vsel$branch = 0
end
if vecmin(codes) >= 0
  let code_value = codes[0]
  echo "code0 = $&code_value"
  let code_value = codes[1]
  echo "code1 = $&code_value"
  let code_value = codes[2]
  echo "code2 = $&code_value"
  let code_value = codes[3]
  echo "code3 = $&code_value"
end

* OUTPUT SWEEP AFTER TRIM
alter vcal = 0
alter vdeliver = $&high
foreach branch 0 1 2 3
  setplot const
  dc vout$branch 0.3 $&top 0.01
  let moves[$branch] = (vecmax(i(vout$branch)) - vecmin(i(vout$branch))) / i(vout$branch)[30] * 100
end
if vecmin(moves) >= 0 & vecmin(codes) >= 0
  let compliance_pct = vecmax(moves)
  echo "compliance_pct = $&compliance_pct"
end
.endc
