.control
* PIN VOLTAGE
* Nothing on the pin has a junction to vdd. The clamp PMOS has its well on the pin and the NMOS
* drains sit in the p-substrate, so the pin may stand above a ramping or absent supply. Every
* device on it sees the pin against vss or a node between vss and vdd, and 1.95 V is the highest
* drain and gate voltage at which the kit's 1.8 V MOS models are valid ("Device Details",
* SkyWater SKY130 PDK documentation). The pin is held below the lower of that and the corner's
* supply at the end of the run, so that it also stays below vdd in operation.
let model_limit = 1.95
let pin_max = -1
let vdd_end = -1
meas tran pin_max max v(iref)
meas tran vdd_end find v(vdd) at=2.64m
if pin_max > 0 & vdd_end > 0
  let pin_limit = vdd_end
  if model_limit < vdd_end
    let pin_limit = model_limit
  end
  let pin_max_v = pin_max
  let pin_headroom_v = pin_limit - pin_max
  echo "pin_max_v = $&pin_max_v"
  echo "pin_headroom_v = $&pin_headroom_v"
end

* PIN ABOVE THE INSTANTANEOUS SUPPLY
let pin_above = -1000
let pin_over_vdd = v(iref) - v(vdd)
meas tran pin_above max pin_over_vdd
if pin_above > -1000
  let pin_above_vdd_v = pin_above
  echo "pin_above_vdd_v = $&pin_above_vdd_v"
end

* SETTLING
* Four cases, each timed from the later of vdd settling and en rising: en rising with vdd
* settled, en rising at the end of a 2 us supply ramp, the end of a 1 ms ramp with en high, and
* en rising after the range changed while en was low, with the core settled in the other range
* before en fell. A branch settles at the last time its output current leaves 0.1% of its value
* at the end of the case. A measure that fails keeps its old value, so each one starts from an
* impossible value.
let starts = vector(4)
let ends = vector(4)
let starts[0] = 1.1m
let ends[0] = 1.15m
let starts[1] = 1.302m
let ends[1] = 1.352m
let starts[2] = 2.5m
let ends[2] = 2.55m
let starts[3] = 2.59m
let ends[3] = 2.64m
let settle_worst = 0
let settle_count = 0
foreach case 0 1 2 3
  let t0 = starts[$case]
  let t1 = ends[$case]
  let window = (time >= t0) * (time <= t1)
  foreach branch 0 1 2 3
    let final = 0
    meas tran final find i(vout$branch) at=$&t1
    if final > 0
      let deviation = abs(i(vout$branch) - final) / final
      if vecmax(deviation * window) < 0.001
        let settle_count = settle_count + 1
      else
        let settle_at = 0
        meas tran settle_at when deviation=0.001 cross=last from=$&t0 to=$&t1
        if settle_at > t0
          if settle_at - t0 > settle_worst
            let settle_worst = settle_at - t0
          end
          let settle_count = settle_count + 1
        end
      end
    end
  end
end
if settle_count = 16
  let settle_us = settle_worst * 1e6
  echo "settle_us = $&settle_us"
end
.endc
