.control
save v(sense) v(feedback) i(vinject)
op
let vsense = v(sense)

* voltage injection, then current injection
alter vinject acmag=1
ac dec 40 10 10g
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 10 10g

* Tian's combination of the two runs
let tv = -ac1.v(feedback)/ac1.v(sense)
let ti = -ac2.i(vinject)/(1+ac2.i(vinject))
let loop = (tv*ti-1)/(tv+ti+2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)

* A failed measure keeps the sentinel, so nothing is printed for a loop without a crossing, a
* loop that is positive feedback at low frequency, or a railed sense node.
let fu = -1
let low_phase = loopph[0]
meas ac fu when loopdb=0 fall=1
meas ac phu find loopph at=fu
if fu > 0 & abs(low_phase) < 90
  if op1.vsense > 0.4 & op1.vsense < 0.9
    let pm = 180 + phu
    echo "phase_margin_deg = $&pm"
  end
end
.endc
