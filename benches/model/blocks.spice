* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 100meg
cref iref 0 5p
ven en 0 {vdd}
vcal cal 0 {vdd}
vdeliver deliver 0 0
vaz az 0 {vdd}

* BIAS AND SINK
* range_5u = 1 selects the 5 uA range.
.param range_5u=0
vrange range 0 {range_5u * vdd}
xbias iref vbnc vbp vbpc en range vdd 0 tismira_biasgen
xsink iref vbnc sense cal range vdd 0 tismira_refsink
vsense sense 0 0.6

* ARRAY
* Every branch takes the same code. The shift source moves the array's gates away from vbp to
* give the mirrors' gm/Id, and the meters take each branch's current at d and at the pin.
vshift vbp_array vbp 0
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
xarray vbp_array vbpc deliver cal bit0 bit1 bit2 bit3 bit4 bit0 bit1 bit2 bit3 bit4
+ bit0 bit1 bit2 bit3 bit4 bit0 bit1 bit2 bit3 bit4 out0 out1 out2 out3 d0 d1 d2 d3 vdd 0 tismira_array
vd0 d0 drains 0
vd1 d1 drains 0
vd2 d2 drains 0
vd3 d3 drains 0
vdrains drains 0 0.6
vo0 out0 outputs 0
vo1 out1 outputs 0
vo2 out2 outputs 0
vo3 out3 outputs 0
voutputs outputs 0 0.6

* COMPARATOR
* Held in autozero, so its input settles at the trip point.
vshift_load vbp_load vbp 0
xcomparator probe probe az cal range cmp vbp_load vdd 0 tismira_comparator

.control
set num_threads=1
set numdgt=10

* TRIP POINT
* Every operating point starts from the const plot, so one that fails leaves no node voltage or
* current to read, and the lines that read it fail.
op
let level = v(probe)
let supply_level = v(vdd)
setplot const
let trip = op1.level
let supply = op1.supply_level
let shift = 2m
let step = 50m
let trip_up = trip + step
let top_level = supply - 0.5
print trip supply shift step
alter vdrains = $&trip
alter vsense = $&trip

* CODE 0
setplot const
op
let sink = -i(vsense)
let pin = v(iref)
print sink pin
foreach branch 0 1 2 3
  let main$branch = i(vd$branch)
  print main$branch
end

* CODE 31
foreach bit 0 1 2 3 4
  alter vbit$bit = $&supply
end
setplot const
op
foreach branch 0 1 2 3
  let full$branch = i(vd$branch)
  print full$branch
end

* GATE SHIFTS AT CODES 31 AND 0
alter vshift = $&shift
alter vshift_load = $&shift
setplot const
op
let trip_shift_up = v(probe)
print trip_shift_up
foreach branch 0 1 2 3
  let full_shift_up$branch = i(vd$branch)
  print full_shift_up$branch
end
alter vshift = -$&shift
alter vshift_load = -$&shift
setplot const
op
let trip_shift_down = v(probe)
print trip_shift_down
foreach branch 0 1 2 3
  let full_shift_down$branch = i(vd$branch)
  print full_shift_down$branch
end
foreach bit 0 1 2 3 4
  alter vbit$bit = 0
end
setplot const
op
foreach branch 0 1 2 3
  let main_shift_down$branch = i(vd$branch)
  print main_shift_down$branch
end
alter vshift = $&shift
setplot const
op
foreach branch 0 1 2 3
  let main_shift_up$branch = i(vd$branch)
  print main_shift_up$branch
end
alter vshift = 0
alter vshift_load = 0

* REFERENCE PIN
alter iref = 10.2u
setplot const
op
let pin_up = v(iref)
print pin_up
alter iref = 9.8u
setplot const
op
let pin_down = v(iref)
print pin_down
alter iref = 10u

* CODE 16 AT THE TRIP POINT AND ABOVE IT
alter vbit4 = $&supply
setplot const
op
let sink_mid = -i(vsense)
let vbp_mid = v(vbp)
let vbpc_mid = v(vbpc)
let vbnc_mid = v(vbnc)
print sink_mid vbp_mid vbpc_mid vbnc_mid
foreach branch 0 1 2 3
  let mid$branch = i(vd$branch)
  print mid$branch
end
alter vdrains = $&trip_up
alter vsense = $&trip_up
setplot const
op
let sink_up = -i(vsense)
print sink_up
foreach branch 0 1 2 3
  let mid_up$branch = i(vd$branch)
  print mid_up$branch
end

* CODE 16 AT 0.6 V, CALIBRATING
alter vdrains = 0.6
setplot const
op
foreach branch 0 1 2 3
  let calibrating$branch = i(vd$branch)
  print calibrating$branch
end

* CODE 16 DELIVERING, FROM 0.3 V TO VDD - 0.5 V
alter vcal = 0
alter vdeliver = $&supply
alter vdrains = $&trip
alter voutputs = 0.3
setplot const
op
foreach branch 0 1 2 3
  let low$branch = i(vo$branch)
  print low$branch
end
alter voutputs = 0.5
setplot const
op
foreach branch 0 1 2 3
  let under$branch = i(vo$branch)
  print under$branch
end
alter voutputs = 0.6
setplot const
op
foreach branch 0 1 2 3
  let centre$branch = i(vo$branch)
  print centre$branch
end
alter voutputs = 0.7
setplot const
op
foreach branch 0 1 2 3
  let over$branch = i(vo$branch)
  print over$branch
end
alter voutputs = $&top_level
setplot const
op
foreach branch 0 1 2 3
  let top$branch = i(vo$branch)
  print top$branch
end
.endc
