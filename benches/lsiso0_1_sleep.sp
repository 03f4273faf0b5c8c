tu_lsiso0_1 sleep current, ISO asserted, VDDL at 0 V and A at 0

xlow a iso x_low vpwr_low 0 vpb_low 0 vddl_low tu_lsiso0_1
vpwr_low vpwr_low 0 {vdd}
vpb_low vpb_low 0 {vdd}
vddl_low vddl_low 0 0

xhigh a iso x_high vpwr_high 0 vpb_high 0 vddl_high tu_lsiso0_1
vpwr_high vpwr_high 0 {vdd}
vpb_high vpb_high 0 {vdd}
vddl_high vddl_high 0 0

viso iso 0 {vdd}
va a 0 0

* The clamp should bring both copies to q at 0, and the larger current counts
* whether or not it does.
.nodeset v(xlow.q)=0 v(xlow.q_b)={vdd} v(xhigh.q)={vdd} v(xhigh.q_b)=0
.option gmin=1e-18

.control
op

* Each supply counts only the current it delivers, VPB with VPWR as the row's
* tap ties the two, so that current flowing from VPWR into the grounded VDDL
* can't cancel out of the sum.
let vpwr_low_a = -i(vpwr_low) - i(vpb_low)
let vddl_low_a = -i(vddl_low)
let vpwr_high_a = -i(vpwr_high) - i(vpb_high)
let vddl_high_a = -i(vddl_high)
let i_low_pa = ((vpwr_low_a + abs(vpwr_low_a)) / 2 + (vddl_low_a + abs(vddl_low_a)) / 2) * 1e12
let i_high_pa = ((vpwr_high_a + abs(vpwr_high_a)) / 2 + (vddl_high_a + abs(vddl_high_a)) / 2) * 1e12
let i_max_pa = max(i_low_pa, i_high_pa)
let x_low_v = v(x_low)
let x_high_v = v(x_high)
print x_low_v x_high_v i_low_pa i_high_pa i_max_pa
.endc

.end
