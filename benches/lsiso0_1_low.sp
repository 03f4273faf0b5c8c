tu_lsiso0_1 supply current with ISO at 0, VDDL on and A held at 0

xdut a iso x vpwr 0 vpb 0 vddl tu_lsiso0_1
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vddl vddl 0 {vddl}
viso iso 0 0
va a 0 0

.option gmin=1e-18

.control
op

* Each supply counts only the current it delivers, VPB with VPWR as the row's
* tap ties the two, so that current flowing into a supply can't cancel out.
let i_vpwr_pa = (-i(vpwr) - i(vpb)) * 1e12
let i_vddl_pa = -i(vddl) * 1e12
let i_max_pa = (i_vpwr_pa + abs(i_vpwr_pa)) / 2 + (i_vddl_pa + abs(i_vddl_pa)) / 2
let x_v = v(x)
print x_v i_vpwr_pa i_vddl_pa i_max_pa
.endc

.end
