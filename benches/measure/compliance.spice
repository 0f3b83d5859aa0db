.control
* The trim search runs first and leaves the codes in the trim sources and in codes.
setplot const
let top = high - 0.5
let moves = vector(4) * 0 - 1
let currents = vector(4) * 0 - 1

* OUTPUT SWEEP AFTER TRIM
alter vcal = 0
alter vdeliver = $&high
foreach branch 0 1 2 3
  setplot const
  dc vout$branch 0.3 $&top 0.01
  let moves[$branch] = (vecmax(i(vout$branch)) - vecmin(i(vout$branch))) / i(vout$branch)[30] * 100
  if $?write_curves
    set wr_singlescale
    set wr_vecnames
    wrdata compliance_out$branch i(vout$branch)
  end
end
if vecmin(moves) >= 0 & vecmin(codes) >= 0
  let compliance_pct = vecmax(moves)
  echo "compliance_pct = $&compliance_pct"
end

* SPREAD AT CODE 16, BEFORE TRIM
foreach branch 0 1 2 3
  foreach bit 0 1 2 3 4
    if $bit < 4
      alter vtrim$branch$bit = 0
    else
      alter vtrim$branch$bit = $&high
    end
  end
end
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
.endc
