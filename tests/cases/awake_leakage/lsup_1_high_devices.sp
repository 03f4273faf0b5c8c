tu_lsup_1 drain currents with VDDL on and A held at VDDL

xdut a x vpwr 0 vpb 0 vddl tu_lsup_1
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vddl vddl 0 {vddl}
va a 0 {vddl}

.option gmin=1e-18

.control
op

* each device's drain current, whatever its direction
let xin_p_pa = abs(@m.xdut.xin_p.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e12
let xin_n_pa = abs(@m.xdut.xin_n.msky130_fd_pr__nfet_01v8[id]) * 1e12
let xdown_q_pa = abs(@m.xdut.xdown_q.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e12
let xdown_q_b1_pa = abs(@m.xdut.xdown_q_b1.msky130_fd_pr__nfet_01v8[id]) * 1e12
let xdown_q_b2_pa = abs(@m.xdut.xdown_q_b2.msky130_fd_pr__nfet_01v8[id]) * 1e12
let xdown_q_b3_pa = abs(@m.xdut.xdown_q_b3.msky130_fd_pr__nfet_01v8[id]) * 1e12
let xdown_q_b4_pa = abs(@m.xdut.xdown_q_b4.msky130_fd_pr__nfet_01v8[id]) * 1e12
let xdown_q_b5_pa = abs(@m.xdut.xdown_q_b5.msky130_fd_pr__nfet_01v8[id]) * 1e12
let xup_q_pa = abs(@m.xdut.xup_q.msky130_fd_pr__pfet_01v8_hvt[id]) * 1e12
let xup_q_b_pa = abs(@m.xdut.xup_q_b.msky130_fd_pr__pfet_01v8[id]) * 1e12
let xout_p_pa = abs(@m.xdut.xout_p.msky130_fd_pr__pfet_01v8_hvt[id]) * 1e12
let xout_n_pa = abs(@m.xdut.xout_n.msky130_fd_pr__nfet_01v8[id]) * 1e12
print xin_p_pa xin_n_pa xdown_q_pa xdown_q_b1_pa xdown_q_b2_pa xdown_q_b3_pa xdown_q_b4_pa xdown_q_b5_pa xup_q_pa xup_q_b_pa xout_p_pa xout_n_pa
.endc

.end
