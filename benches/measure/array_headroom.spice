.control
op
let supply_level = v(vdd)
let reference = vector(4) * 0 - 1
let reference[0] = -i(vout0)
let reference[1] = -i(vout1)
let reference[2] = -i(vout2)
let reference[3] = -i(vout3)

* HEADROOM OF EVERY BRANCH
* The headroom is vdd less the output voltage at which the branch has lost 1% of its current
* at 0.6 V. The sweep starts from the const plot, where every crossing holds an impossible value,
* so a branch that never loses 1% leaves no figure. A failed measure or read keeps the old
* value, so the crossing and the current are reset before each branch.
setplot const
let high = op1.supply_level
let start = high - 0.6
let headroom = vector(4) * 0 - 1
let crossing = -1
if vecmin(op1.reference) > 1e-6
  dc vtop $&start $&high 0.005
  foreach branch 0 1 2 3
    let crossing = -1
    let relative = 0
    let relative = -i(vout$branch) / op1.reference[$branch]
    meas dc crossing when relative=0.99 fall=1
    if crossing > 0
      let const.headroom[$branch] = const.high - crossing
    end
  end
end
setplot const
if vecmin(headroom) > 0
  let headroom_v = vecmax(headroom)
  echo "headroom_v = $&headroom_v"
end
.endc
