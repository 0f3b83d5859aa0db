.control
* The trim search runs first and leaves the codes in the trim sources and in codes.
setplot const
let top = high - 0.5
let moves = vector(4) * 0 - 1
let currents = vector(4) * 0 - 1

* OUTPUT SWEEP AFTER TRIM
* Each output in turn ramps from 0.3 V to vdd - 0.5 V over 1 ms of transient, the others held at
* 0.6 V, and its move is taken against its current at 0.6 V. A DC sweep would serve as well, but
* in the HSPICE compatibility mode that the sign-off runs ngspice in, a DC sweep solves every
* point from scratch, which took 38 s a sweep on the core against about 1 s for the ramp. At
* 1.2 V per ms the pin's wiring and junctions, some 65 fF, carry 0.08 nA, 0.002% of 5 uA. Each
* output source is a pwl at 0.6 V that the ramp replaces and then restores.
alter vcal = 0
alter vdeliver = $&high
setplot const
let centre = vector(4) * 0
op
let centre[0] = i(vout0)
let centre[1] = i(vout1)
let centre[2] = i(vout2)
let centre[3] = i(vout3)
foreach branch 0 1 2 3
  setplot const
  alter vout$branch pwl = [ 0 0.3 1m $&top ]
  tran 10u 1m 0 10u
  let moves[$branch] = (vecmax(i(vout$branch)) - vecmin(i(vout$branch))) / centre[$branch] * 100
  if $?write_curves
    set wr_singlescale
    set wr_vecnames
    wrdata compliance_out$branch v(out$branch) i(vout$branch)
  end
  alter vout$branch pwl = [ 0 0.6 1m 0.6 ]
end
if vecmin(moves) >= 0 & vecmin(codes) >= 0 & vecmin(centre) > 0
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
let range_level = vector(1) * 0 - 1
op
let currents[0] = i(vout0)
let currents[1] = i(vout1)
let currents[2] = i(vout2)
let currents[3] = i(vout3)
let range_level[0] = v(range) / high

* NOMINAL FROM THE RANGE NODE
* A range level more than a tenth of the supply from both rails selects no nominal, so no spread
* is printed.
setplot const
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
if vecmin(currents) > 0 & nominal > 0
  let spread_pct = vecmax(abs(currents - nominal) / nominal * 100)
  echo "spread_pct = $&spread_pct"
end
.endc
