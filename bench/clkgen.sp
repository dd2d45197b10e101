clkgen phase sets, dead time, overlap, skew and reset release
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/clkgen.sp
.param vdd=1.8 rst_skew=0

* SUPPLY AND DRIVE
vdd vdd 0 {vdd}
vck ck_src 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
rck ck_src ck 100
* rst falls on the ck edge at 15 us, later by rst_skew (the logic's skew between the two)
vrst rst_src 0 pwl(0 {vdd} {15u+rst_skew} {vdd} {15.002u+rst_skew} 0)
rrst rst_src rst 100

xdut ck rst q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b vdd 0 clkgen

* SWITCH LOADS
* The phases drive the core itself, its switches held at their working voltages,
* through an estimated 20 fF of routing each.
.include ../netlist/core.sp
vmid mid 0 {vdd/2}
vvg vg 0 0.3
vtail tail 0 1.0
vfold fold 0 0.34
vtop top 0 {vdd-0.3}
vgate gate 0 1.0
cap ap 0 10p
can an 0 10p
cbp bp 0 0.1p
cbn bn 0 0.1p
xcore mid mid ap an vg vg tail fold fold fold fold top top top top gate gate gate gate mid mid bp bn
+ q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b vdd 0 core
cwq1 q1 0 20f
cwq1b q1b 0 20f
cwq2 q2 0 20f
cwq2b q2b 0 20f
cwp1 p1 0 20f
cwp1b p1b 0 20f
cwp2 p2 0 20f
cwp2b p2b 0 20f
cwf1 f1 0 20f
cwf1b f1b 0 20f
cwf2 f2 0 20f
cwf2b f2b 0 20f

.control
* Tight truncation control keeps the sub-ns crossing times within 10 ps of a 50 ps fixed step.
option trtol=1
save ck rst q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b vdd i(vdd)
tran 1n 40u

meas tran vsupply find v(vdd) at=1u
let half = vsupply/2
let low = 0.1*vsupply
let high = 0.9*vsupply

* Crossing times at the falling ck edge (20 us, window a) and the rising one (25 us, window b).
foreach line q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b
  meas tran ta_$line when v($line)=$&half cross=1 td=19u
  meas tran tb_$line when v($line)=$&half cross=1 td=24u
  meas tran la_$line when v($line)=$&low cross=1 td=19u
  meas tran ha_$line when v($line)=$&high cross=1 td=19u
  meas tran lb_$line when v($line)=$&low cross=1 td=24u
  meas tran hb_$line when v($line)=$&high cross=1 td=24u
end

* DEAD TIME AND OVERLAP
let dead_q_ns = 1e9*(ta_q2 - ta_q1)
if tb_q1 - tb_q2 < ta_q2 - ta_q1
  let dead_q_ns = 1e9*(tb_q1 - tb_q2)
end
let dead_p_ns = 1e9*(ta_p2 - ta_p1)
if tb_p1 - tb_p2 < ta_p2 - ta_p1
  let dead_p_ns = 1e9*(tb_p1 - tb_p2)
end
let overlap_f_min_ns = 1e9*(ta_f1 - ta_f2)
let overlap_f_max_ns = 1e9*(tb_f2 - tb_f1)
if tb_f2 - tb_f1 < ta_f1 - ta_f2
  let overlap_f_min_ns = 1e9*(tb_f2 - tb_f1)
  let overlap_f_max_ns = 1e9*(ta_f1 - ta_f2)
end

* SKEW AND EDGES
let skew_ns = 0
let edge_ns = 0
foreach pair q1 q2 p1 p2 f1 f2
  let skew_a = 1e9*abs(ta_$pair - ta_{$pair}b)
  let skew_b = 1e9*abs(tb_$pair - tb_{$pair}b)
  if skew_a > skew_ns
    let skew_ns = skew_a
  end
  if skew_b > skew_ns
    let skew_ns = skew_b
  end
end
foreach line q1 q1b q2 q2b p1 p1b p2 p2b f1 f1b f2 f2b
  let edge_a = 1e9*abs(ha_$line - la_$line)
  let edge_b = 1e9*abs(hb_$line - lb_$line)
  if edge_a > edge_ns
    let edge_ns = edge_a
  end
  if edge_b > edge_ns
    let edge_ns = edge_b
  end
end

* RESET HOLD AND RELEASE
* Both the q and the p set must be fully on while rst is high.
let reset_droop_v = 0
foreach line q1 q2 p1 p2
  meas tran reset_min_$line min v($line) from=1u to=14.9u
  if vsupply - reset_min_$line > reset_droop_v
    let reset_droop_v = vsupply - reset_min_$line
  end
end
foreach line q1b q2b p1b p2b
  meas tran reset_max_$line max v($line) from=1u to=14.9u
  if reset_max_$line > reset_droop_v
    let reset_droop_v = reset_max_$line
  end
end
meas tran hold_q1_min min v(q1) from=14.9u to=19.9u
meas tran hold_p1_min min v(p1) from=14.9u to=19.9u
meas tran t_rst when v(rst)=$&half fall=1
meas tran t_release_q1 when v(q1)=$&half fall=1 td=14u
meas tran t_release_q2 when v(q2)=$&half fall=1 td=14u
meas tran t_release_p2 when v(p2)=$&half fall=1 td=14u
let t_release = t_release_q1
if t_release_q2 < t_release_q1
  let t_release = t_release_q2
end
let rst_release_ns = 1e9*(t_release - t_rst)
let rst_release_p_ns = 1e9*(t_release_p2 - t_rst)
let release_dip_v = vsupply - hold_q1_min
if vsupply - hold_p1_min > release_dip_v
  let release_dip_v = vsupply - hold_p1_min
end

* SUPPLY CURRENT
meas tran supply_avg avg i(vdd) from=19.95u to=39.95u
meas tran static_avg avg i(vdd) from=27u to=29u
let supply_ua = -1e6*supply_avg
let static_na = -1e9*static_avg

print dead_q_ns dead_p_ns overlap_f_min_ns overlap_f_max_ns rst_release_ns rst_release_p_ns skew_ns edge_ns
print reset_droop_v release_dip_v supply_ua static_na
.endc
.end
