.control
* PIN VOLTAGE
* The headroom is taken against the supply at the end of the run, the corner's vdd.
let pin_max = -1
let vdd_end = -1
meas tran pin_max max v(iref)
meas tran vdd_end find v(vdd) at=2.45m
if pin_max > 0 & vdd_end > 0
  let pin_max_v = pin_max
  let pin_headroom_v = vdd_end - pin_max
  echo "pin_max_v = $&pin_max_v"
  echo "pin_headroom_v = $&pin_headroom_v"
end

* SETTLING
* Three phases: en rising twice with vdd settled, then vdd settling after a ramp with en high.
* A line counts only when its final value and its last 1% crossing were both measured, and
* a measure that fails keeps its old value, so each one starts from an impossible value.
let starts = vector(3)
let ends = vector(3)
let starts[0] = 1.1m
let ends[0] = 1.15m
let starts[1] = 1.2m
let ends[1] = 1.25m
let starts[2] = 2.4m
let ends[2] = 2.45m
let settle_worst = 0
let settle_count = 0
foreach phase 0 1 2
  let t0 = starts[$phase]
  let t1 = ends[$phase]
  let window = (time >= t0) * (time <= t1)
  foreach line iref vbnc vbp vbpc
    let final = 0
    meas tran final find $line at=$&t1
    if final > 0
      let deviation = abs($line - final) / final
      if vecmax(deviation * window) < 0.01
        let settle_count = settle_count + 1
      else
        let settle_at = 0
        meas tran settle_at when deviation=0.01 cross=last from=$&t0 to=$&t1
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
if settle_count = 12
  let settle_us = settle_worst * 1e6
  echo "settle_us = $&settle_us"
end
.endc
