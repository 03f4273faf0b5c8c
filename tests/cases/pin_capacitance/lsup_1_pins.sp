tu_lsup_1 input capacitance of A, matched by the delay of a driver

* One input edge reaches identical inverters on VDDL. One drives pin A and the
* others drive capacitors of known value. Each inverter is timed from its input
* at half of VDDL to its output at half of VDDL, on both edges, and each
* figure is named after the edge of the output.
.subckt driver in out supply
xp out in supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=1
xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends

vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vddl vddl 0 {vddl}
vin in 0 pwl(0 0 1n 0 1.05n {vddl} 6n {vddl} 6.05n 0)

* pin A
xdrive_a in a vddl driver
xdut_a a x_a vpwr 0 vpb 0 vddl tu_lsup_1
cload_a x_a 0 10f

* known loads
xdrive_lo0 in lo0 vddl driver
xdrive_lo1 in lo1 vddl driver
xdrive_lo2 in lo2 vddl driver
xdrive_lo3 in lo3 vddl driver
xdrive_lo4 in lo4 vddl driver
xdrive_lo5 in lo5 vddl driver
xdrive_lo6 in lo6 vddl driver
xdrive_lo7 in lo7 vddl driver
xdrive_lo8 in lo8 vddl driver
xdrive_lo9 in lo9 vddl driver
clo0 lo0 0 1f
clo1 lo1 0 2f
clo2 lo2 0 3f
clo3 lo3 0 4f
clo4 lo4 0 5f
clo5 lo5 0 6f
clo6 lo6 0 7f
clo7 lo7 0 8f
clo8 lo8 0 10f
clo9 lo9 0 12f

.tran 1p 11n

.control
run
let half = v(vddl)[0] / 2
foreach net a lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9
  meas tran fall_$net trig v(in) val=$&half td=0.5n rise=1 targ v($net) val=$&half td=0.5n fall=1
  meas tran rise_$net trig v(in) val=$&half td=5.5n fall=1 targ v($net) val=$&half td=5.5n rise=1
  let fall_ps_$net = fall_$net * 1e12
  let rise_ps_$net = rise_$net * 1e12
  print fall_ps_$net rise_ps_$net
end
let load_ff_lo0 = @clo0[capacitance] * 1e15
let load_ff_lo1 = @clo1[capacitance] * 1e15
let load_ff_lo2 = @clo2[capacitance] * 1e15
let load_ff_lo3 = @clo3[capacitance] * 1e15
let load_ff_lo4 = @clo4[capacitance] * 1e15
let load_ff_lo5 = @clo5[capacitance] * 1e15
let load_ff_lo6 = @clo6[capacitance] * 1e15
let load_ff_lo7 = @clo7[capacitance] * 1e15
let load_ff_lo8 = @clo8[capacitance] * 1e15
let load_ff_lo9 = @clo9[capacitance] * 1e15
print load_ff_lo0 load_ff_lo1 load_ff_lo2 load_ff_lo3 load_ff_lo4 load_ff_lo5 load_ff_lo6 load_ff_lo7 load_ff_lo8 load_ff_lo9
.endc

.end
