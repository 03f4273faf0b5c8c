tu_lsiso0_1 delay from A and from ISO, all four X edges

xdut a iso x vpwr 0 vpb 0 vddl tu_lsiso0_1
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vddl vddl 0 {vddl}
va a 0 pwl(0 0 1n 0 1.05n {vddl} 6n {vddl} 6.05n 0 11n 0 11.05n {vddl})
viso iso 0 pwl(0 0 16n 0 16.05n {vdd} 21n {vdd} 21.05n 0)
cload x 0 10f

.tran 1p 26n

.control
run
let level_a = v(vddl)[0] / 2
let level_x = v(vpwr)[0] / 2

* An X edge counts only within 4 ns of its input edge, so that a missed edge
* can't be timed to the X edge of the next input.
let window = 4n
let t_a_rise = -1
let t_a_fall = -1
let t_iso_rise = -1
let t_iso_fall = -1
meas tran t_a_rise trig v(a) val=$&level_a td=0.5n rise=1 targ v(x) val=$&level_x td=0.5n rise=1
meas tran t_a_fall trig v(a) val=$&level_a td=5.5n fall=1 targ v(x) val=$&level_x td=5.5n fall=1
meas tran t_iso_rise trig v(iso) val=$&level_x td=15.5n rise=1 targ v(x) val=$&level_x td=15.5n fall=1
meas tran t_iso_fall trig v(iso) val=$&level_x td=20.5n fall=1 targ v(x) val=$&level_x td=20.5n rise=1
let low = min(min(t_a_rise, t_a_fall), min(t_iso_rise, t_iso_fall))
let high = max(max(t_a_rise, t_a_fall), max(t_iso_rise, t_iso_fall))
if (low > 0) and (high < window)
  let t_a_rise_ps = t_a_rise * 1e12
  let t_a_fall_ps = t_a_fall * 1e12
  let t_iso_rise_ps = t_iso_rise * 1e12
  let t_iso_fall_ps = t_iso_fall * 1e12
  let t_max_ps = high * 1e12
  print t_a_rise_ps t_a_fall_ps t_iso_rise_ps t_iso_fall_ps t_max_ps
else
  echo "X did not follow A and ISO on every edge"
end
.endc

.end
