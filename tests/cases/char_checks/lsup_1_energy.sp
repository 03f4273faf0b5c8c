tu_lsup_1 energy from VPWR and from VDDL over each edge of A

* A swings from 0 to VDDL in 50 ps, a 30 ps slew between 20 % and 80 %. It
* rises at 1 ns and falls at 11 ns, and each edge owns the 10 ns up to the
* next. VPB has its own source and its charge is counted with VPWR.
xdut a x vpwr 0 vpb 0 vddl tu_lsup_1
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vddl vddl 0 {vddl}
va a 0 pwl(0 0 1n 0 1.05n {vddl} 11n {vddl} 11.05n 0)
cload x 0 10f

.tran 1p 21n 0 2p

.control
run

* charge delivered in each window
meas tran q_vpwr_rise integ i(vpwr) from=1n to=11n
meas tran q_vpb_rise integ i(vpb) from=1n to=11n
meas tran q_vddl_rise integ i(vddl) from=1n to=11n
meas tran q_vpwr_fall integ i(vpwr) from=11n to=21n
meas tran q_vpb_fall integ i(vpb) from=11n to=21n
meas tran q_vddl_fall integ i(vddl) from=11n to=21n

* A transient has no operating point in the state after each edge, so the
* leakage is the mean current over the last 1 ns of the edge's window, long
* after X has settled.
meas tran i_vpwr_high avg i(vpwr) from=10n to=11n
meas tran i_vpb_high avg i(vpb) from=10n to=11n
meas tran i_vddl_high avg i(vddl) from=10n to=11n
meas tran i_vpwr_low avg i(vpwr) from=20n to=21n
meas tran i_vpb_low avg i(vpb) from=20n to=21n
meas tran i_vddl_low avg i(vddl) from=20n to=21n

* where X stands as each window ends
meas tran x_rise find v(x) at=10.95n
meas tran x_fall find v(x) at=20.95n

let q_vpwr_a_rise_fc = -(q_vpwr_rise + q_vpb_rise) * 1e15
let q_vddl_a_rise_fc = -q_vddl_rise * 1e15
let q_vpwr_a_fall_fc = -(q_vpwr_fall + q_vpb_fall) * 1e15
let q_vddl_a_fall_fc = -q_vddl_fall * 1e15
let i_vpwr_a_high_pa = -(i_vpwr_high + i_vpb_high) * 1e12
let i_vddl_a_high_pa = -i_vddl_high * 1e12
let i_vpwr_a_low_pa = -(i_vpwr_low + i_vpb_low) * 1e12
let i_vddl_a_low_pa = -i_vddl_low * 1e12
let x_a_rise_v = x_rise
let x_a_fall_v = x_fall
let load_ff = @cload[capacitance] * 1e15
print q_vpwr_a_rise_fc q_vddl_a_rise_fc q_vpwr_a_fall_fc q_vddl_a_fall_fc
print i_vpwr_a_high_pa i_vddl_a_high_pa i_vpwr_a_low_pa i_vddl_a_low_pa
print x_a_rise_v x_a_fall_v load_ff
.endc

.end
