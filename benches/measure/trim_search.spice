.control
op
let supply_level = v(vdd)

* RESULTS
* Vectors in the const plot outlive the plots that each analysis makes. Every analysis starts
* from the const plot, so one that fails leaves no stale node voltage to read.
setplot const
let high = op1.supply_level
let codes = vector(4) * 0 - 1
let code = 0
let decided = 0

* DC TRIM SEARCH
* Each decision is an operating point with the autozero switch open, so the sense node settles
* on the side of the trip point that the current difference drives it to. The search leaves
* the trim sources at the codes found, with every branch parked.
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
.endc
