tu_lsiso0_1 input capacitance of A and ISO, matched by the delay of a driver

* One input edge reaches identical inverters on VDDL and another, at the same
* time, identical inverters on VPWR. An inverter on VDDL drives pin A with ISO
* at 0, one on VPWR drives pin ISO with A at VDDL, and the others drive
* capacitors of known value. Each inverter is timed from its input at half of
* its supply to its output at half of its supply, on both edges, and each
* figure is named after the edge of the output.
.subckt driver in out supply
xp out in supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=1
xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends

vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vddl vddl 0 {vddl}
vin_lo in_lo 0 pwl(0 0 1n 0 1.05n {vddl} 6n {vddl} 6.05n 0)
vin_hi in_hi 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)

* pin A
xdrive_a in_lo a vddl driver
xdut_a a 0 x_a vpwr 0 vpb 0 vddl tu_lsiso0_1
cload_a x_a 0 10f

* pin ISO
xdrive_iso in_hi iso vpwr driver
xdut_iso vddl iso x_iso vpwr 0 vpb 0 vddl tu_lsiso0_1
cload_iso x_iso 0 10f

* known loads on VDDL
xdrive_lo0 in_lo lo0 vddl driver
xdrive_lo1 in_lo lo1 vddl driver
xdrive_lo2 in_lo lo2 vddl driver
xdrive_lo3 in_lo lo3 vddl driver
xdrive_lo4 in_lo lo4 vddl driver
xdrive_lo5 in_lo lo5 vddl driver
xdrive_lo6 in_lo lo6 vddl driver
xdrive_lo7 in_lo lo7 vddl driver
xdrive_lo8 in_lo lo8 vddl driver
xdrive_lo9 in_lo lo9 vddl driver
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

* known loads on VPWR
xdrive_hi0 in_hi hi0 vpwr driver
xdrive_hi1 in_hi hi1 vpwr driver
xdrive_hi2 in_hi hi2 vpwr driver
xdrive_hi3 in_hi hi3 vpwr driver
xdrive_hi4 in_hi hi4 vpwr driver
xdrive_hi5 in_hi hi5 vpwr driver
xdrive_hi6 in_hi hi6 vpwr driver
xdrive_hi7 in_hi hi7 vpwr driver
xdrive_hi8 in_hi hi8 vpwr driver
xdrive_hi9 in_hi hi9 vpwr driver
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

.tran 1p 11n

.control
run
let half = v(vddl)[0] / 2
foreach net a lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9
  meas tran fall_$net trig v(in_lo) val=$&half td=0.5n rise=1 targ v($net) val=$&half td=0.5n fall=1
  meas tran rise_$net trig v(in_lo) val=$&half td=5.5n fall=1 targ v($net) val=$&half td=5.5n rise=1
  let fall_ps_$net = fall_$net * 1e12
  let rise_ps_$net = rise_$net * 1e12
  print fall_ps_$net rise_ps_$net
end
let half = v(vpwr)[0] / 2
foreach net iso hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9
  meas tran fall_$net trig v(in_hi) val=$&half td=0.5n rise=1 targ v($net) val=$&half td=0.5n fall=1
  meas tran rise_$net trig v(in_hi) val=$&half td=5.5n fall=1 targ v($net) val=$&half td=5.5n rise=1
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
