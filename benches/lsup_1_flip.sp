tu_lsup_1 flip from A at VDDL levels to X at VPWR levels

xdut a x vpwr 0 vpb 0 vddl tu_lsup_1
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vddl vddl 0 {vddl}
va a 0 pwl(0 0 2n 0 2.05n {vddl} 12n {vddl} 12.05n 0)
cload x 0 10f

.tran 2p 22n

.control
run
let level_a = v(vddl)[0] / 2
let level_x = v(vpwr)[0] / 2

* A measure that finds no crossing leaves its vector at -1, and then no time
* is printed, so that the row fails.
let t_rise = -1
let t_fall = -1
meas tran t_rise trig v(a) val=$&level_a td=1n rise=1 targ v(x) val=$&level_x td=1n rise=1
meas tran t_fall trig v(a) val=$&level_a td=11n fall=1 targ v(x) val=$&level_x td=11n fall=1
if (t_rise > 0) and (t_fall > 0)
  let t_rise_ns = t_rise * 1e9
  let t_fall_ns = t_fall * 1e9
  let t_max_ns = (t_rise_ns + t_fall_ns + abs(t_rise_ns - t_fall_ns)) / 2
  print t_rise_ns t_fall_ns t_max_ns
else
  echo "X did not follow A on both edges"
end
.endc

.end
