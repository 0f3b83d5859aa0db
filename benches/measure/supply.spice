.control
* Each figure starts from an impossible value and is printed only when every branch replaced it.
setplot const
let worst = vector(4) * 0 - 1
ac dec 20 1 10meg
let worst[0] = vecmax(abs(i(vout0)))
let worst[1] = vecmax(abs(i(vout1)))
let worst[2] = vecmax(abs(i(vout2)))
let worst[3] = vecmax(abs(i(vout3)))
if $?write_curves
  set wr_singlescale
  set wr_vecnames
  wrdata supply_out abs(i(vout0)) abs(i(vout1)) abs(i(vout2)) abs(i(vout3))
end
if vecmin(worst) >= 0
  let psrr_ua_per_v = vecmax(worst) * 1e6
  echo "psrr_ua_per_v = $&psrr_ua_per_v"
end
.endc
