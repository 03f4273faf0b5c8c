tu_iso0_1 input capacitance of A and ISO, matched by the delay of a driver

* One input edge reaches identical inverters on VPWR. One drives pin A with
* ISO at 0, one drives pin ISO with A at VPWR, and the others drive capacitors
* of known value. Each inverter is timed from its input at half of VPWR to its
* output at half of VPWR, on both edges, and each figure is named after the
* edge of the output.
.subckt driver in out supply
xp out in supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=1
xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends

vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vin in 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)

* pin A
xdrive_a in a vpwr driver
xdut_a a 0 x_a vpwr 0 vpb 0 tu_iso0_1
cload_a x_a 0 10f

* pin ISO
xdrive_iso in iso vpwr driver
xdut_iso vpwr iso x_iso vpwr 0 vpb 0 tu_iso0_1
cload_iso x_iso 0 10f

* known loads
xdrive_hi0 in hi0 vpwr driver
xdrive_hi1 in hi1 vpwr driver
xdrive_hi2 in hi2 vpwr driver
xdrive_hi3 in hi3 vpwr driver
xdrive_hi4 in hi4 vpwr driver
xdrive_hi5 in hi5 vpwr driver
xdrive_hi6 in hi6 vpwr driver
xdrive_hi7 in hi7 vpwr driver
xdrive_hi8 in hi8 vpwr driver
xdrive_hi9 in hi9 vpwr driver
chi0 hi0 0 0.5f
chi1 hi1 0 1f
chi2 hi2 0 1.5f
chi3 hi3 0 2f
chi4 hi4 0 2.5f
chi5 hi5 0 3f
chi6 hi6 0 4f
chi7 hi7 0 5f
chi8 hi8 0 6f
chi9 hi9 0 8f

.tran 1p 7n

.control
run
let half = v(vpwr)[0] / 2
foreach net a iso hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9
  meas tran fall_$net trig v(in) val=$&half td=0.5n rise=1 targ v($net) val=$&half td=0.5n fall=1
  meas tran rise_$net trig v(in) val=$&half td=3.5n fall=1 targ v($net) val=$&half td=3.5n rise=1
  let fall_ps_$net = fall_$net * 1e12
  let rise_ps_$net = rise_$net * 1e12
  print fall_ps_$net rise_ps_$net
end
let load_ff_hi0 = @chi0[capacitance] * 1e15
let load_ff_hi1 = @chi1[capacitance] * 1e15
let load_ff_hi2 = @chi2[capacitance] * 1e15
let load_ff_hi3 = @chi3[capacitance] * 1e15
let load_ff_hi4 = @chi4[capacitance] * 1e15
let load_ff_hi5 = @chi5[capacitance] * 1e15
let load_ff_hi6 = @chi6[capacitance] * 1e15
let load_ff_hi7 = @chi7[capacitance] * 1e15
let load_ff_hi8 = @chi8[capacitance] * 1e15
let load_ff_hi9 = @chi9[capacitance] * 1e15
print load_ff_hi0 load_ff_hi1 load_ff_hi2 load_ff_hi3 load_ff_hi4 load_ff_hi5 load_ff_hi6 load_ff_hi7 load_ff_hi8 load_ff_hi9
.endc

.end
