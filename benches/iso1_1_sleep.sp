tu_iso1_1 sleep current, ISO asserted, A at 0 and at VPWR

xdut a iso x vpwr 0 vpb 0 tu_iso1_1
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
viso iso 0 {vdd}
va a 0 0

.option gmin=1e-18

.control
op

* VPB counts with VPWR, as the row's tap ties the two.
let i_low = -i(vpwr) - i(vpb)
let level = v(vpwr)
alter va dc = level
op
let i_high = -i(vpwr) - i(vpb)
let a_high_v = v(a)
let i_a0_pa = op1.i_low * 1e12
let i_a1_pa = i_high * 1e12
let i_max_pa = (i_a0_pa + i_a1_pa + abs(i_a0_pa - i_a1_pa)) / 2
print a_high_v i_a0_pa i_a1_pa i_max_pa
.endc

.end
