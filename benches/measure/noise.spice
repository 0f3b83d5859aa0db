.control
* Each analysis starts from the const plot, so a failed one leaves no stale total behind, and
* the figure is printed only when all four totals replaced their impossible start.
setplot const
let totals = vector(4) * 0 - 1
noise v(sense0) vsupply dec 20 1k 10meg
let totals[0] = onoise_total
setplot const
noise v(sense1) vsupply dec 20 1k 10meg
let totals[1] = onoise_total
setplot const
noise v(sense2) vsupply dec 20 1k 10meg
let totals[2] = onoise_total
setplot const
noise v(sense3) vsupply dec 20 1k 10meg
let totals[3] = onoise_total
if vecmin(totals) >= 0
  let noise_na = vecmax(totals) * 1e9
  echo "noise_na = $&noise_na"
end
.endc
