tu_lsiso0_1 drain currents with ISO at 0, VDDL on and A held at 0

xdut a iso x vpwr 0 vpb 0 vddl tu_lsiso0_1
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vddl vddl 0 {vddl}
viso iso 0 0
va a 0 0

.option gmin=1e-18

.control
op

* each device's drain current, whatever its direction
let xin_p_pa = abs(@m.xdut.xin_p.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e12
let xin_n_pa = abs(@m.xdut.xin_n.msky130_fd_pr__nfet_01v8[id]) * 1e12
let xiso_p_pa = abs(@m.xdut.xiso_p.msky130_fd_pr__pfet_01v8_hvt[id]) * 1e12
let xiso_n_pa = abs(@m.xdut.xiso_n.msky130_fd_pr__nfet_01v8[id]) * 1e12
let xdown_q_pa = abs(@m.xdut.xdown_q.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e12
let xclamp_q_pa = abs(@m.xdut.xclamp_q.msky130_fd_pr__nfet_01v8[id]) * 1e12
let xcut_pa = abs(@m.xdut.xcut.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e12
let xdown_q_b_pa = abs(@m.xdut.xdown_q_b.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e12
let xup_q_pa = abs(@m.xdut.xup_q.msky130_fd_pr__pfet_01v8_hvt[id]) * 1e12
let xup_q_b_pa = abs(@m.xdut.xup_q_b.msky130_fd_pr__pfet_01v8[id]) * 1e12
let xout_p_pa = abs(@m.xdut.xout_p.msky130_fd_pr__pfet_01v8_hvt[id]) * 1e12
let xout_n_pa = abs(@m.xdut.xout_n.msky130_fd_pr__nfet_01v8[id]) * 1e12
print xin_p_pa xin_n_pa xiso_p_pa xiso_n_pa xdown_q_pa xclamp_q_pa xcut_pa xdown_q_b_pa xup_q_pa xup_q_b_pa xout_p_pa xout_n_pa
.endc

.end
