* run at ss, 1.47 V, -20 C, res high, cap high
.param vdd=1.47
.param range_5u=1.0
.include cells.spice
.param range_5u=0
vrange range_source 0 {range_5u * vdd}
.control
set num_threads=1
.endc
.control
op
let codes = vector(4) * 0 + 15
let code_value = codes[0]
echo "code0 = $&code_value"
.endc
.control
dc vout0 0.3 1 0.01
.endc
.param vdd=1.47
.param range_5u=1.0
.end
