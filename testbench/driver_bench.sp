pod driver pull-down and pull-up resistance at vdd/2
.include ../circuits/pod_driver.sp

Vsup vdd 0 {vdd}

* control levels through a source resistance
Vlow low 0 0
Vhigh high 0 {vdd}
Rdin_low low din_low 1k
Rdin_high high din_high 1k
Ren high en 1k

* pull-down leg on, pad forced to vdd/2
Xdown din_low en pad_down vdd 0 pod_driver
Vpad_down pad_down 0 {vdd/2}

* pull-up leg on, pad forced to vdd/2
Xup din_high en pad_up vdd 0 pod_driver
Vpad_up pad_up 0 {vdd/2}

.control
op
let pulldown = v(pad_down)/(-i(vpad_down))
let pullup = (v(vdd)-v(pad_up))/i(vpad_up)
echo "pulldown_ohm = $&pulldown"
echo "pullup_ohm = $&pullup"
.endc

.end
