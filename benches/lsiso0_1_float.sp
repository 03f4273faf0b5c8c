tu_lsiso0_1 supply current with ISO asserted, VDDL at 0 V and A swept to 1.32 V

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

* both latch states
.nodeset v(xlow.q)=0 v(xlow.q_b)={vdd} v(xhigh.q)={vdd} v(xhigh.q_b)=0
.option gmin=1e-18
.dc va 0 1.32 0.01

.control
run

* Each supply counts only the current it delivers, so that current flowing
* from VPWR into the grounded VDDL can't cancel out of the sum.
let vpwr_low_a = -i(vpwr_low) - i(vpb_low)
let vddl_low_a = -i(vddl_low)
let vpwr_high_a = -i(vpwr_high) - i(vpb_high)
let vddl_high_a = -i(vddl_high)
let low = (vpwr_low_a + abs(vpwr_low_a)) / 2 + (vddl_low_a + abs(vddl_low_a)) / 2
let high = (vpwr_high_a + abs(vpwr_high_a)) / 2 + (vddl_high_a + abs(vddl_high_a)) / 2
let i_low_pa = vecmax(low) * 1e12
let i_high_pa = vecmax(high) * 1e12
let a_last_v = v(a)[length(v(a)) - 1]
let a_points = length(v(a))
let x_max_v = max(vecmax(v(x_low)), vecmax(v(x_high)))
print a_last_v a_points x_max_v i_low_pa i_high_pa

* print no figure when the sweep stops short of 1.32 V, so that the row fails
if a_last_v > 1.32 - 1e-6
  let i_max_pa = max(i_low_pa, i_high_pa)
  print i_max_pa
else
  echo "the sweep of A ended below 1.32 V"
end
.endc

.end
