TAC window sequence check at tt

* Kit models and cells
* tests/test_window.py fills in $ROOT, as signoff does for benches.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/tac_window.spice
.param vdd=1.8
.temp 27

* Clock edges and control timing
.param tclk=6.25n
.param t0=2n
.param tout=200p
.param trig_a={t0 + 2*tclk + 3n}
.param trig_b={t0 + 6*tclk + 2n}
.param trig_c={t0 + 10*tclk + 3n}
.param arm_on={t0 + 5*tclk + tout}
.param arm_off={t0 + 9*tclk + tout}
.param trip={t0 + 16*tclk + tout}

* Supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* Clock and trigger through 1 kOhm
vclk clk_src 0 pulse(0 {vdd} {t0 - 50p} 100p 100p {tclk/2 - 100p} {tclk})
rclk clk_src clk 1k
vtrig trig_src 0 pwl(0 0
+ {trig_a - 50p} 0 {trig_a + 50p} {vdd} {trig_a + 2n} {vdd} {trig_a + 2.1n} 0
+ {trig_b - 50p} 0 {trig_b + 50p} {vdd} {trig_b + 2n} {vdd} {trig_b + 2.1n} 0
+ {trig_c - 50p} 0 {trig_c + 50p} {vdd} {trig_c + 2n} {vdd} {trig_c + 2.1n} 0)
rtrig trig_src trig 1k

* Control outputs as kit buffer outputs
* Trigger A comes while arm is low after reset, B is the real one, and C
* comes during HOLD.
varm arm_src 0 pwl(0 0 {arm_on} 0 {arm_on + 100p} {vdd} {arm_off} {vdd} {arm_off + 100p} 0)
rarm arm_src arm 300
vrst_req rst_req_src 0 pwl(0 {vdd} {arm_on} {vdd} {arm_on + 100p} 0 {trip} 0 {trip + 100p} {vdd})
rrst_req rst_req_src rst_req 300
vrst_n rst_n_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
rrst_n rst_n_src rst_n 300

xwin vdd vss trig clk arm rst_req rst_n chg chg_b rstcap stop tac_window

* Next-stage loads
cchg chg 0 20f
cchg_b chg_b 0 20f
crstcap rstcap 0 10f
cstop stop 0 5f

.control
save vdd trig clk chg stop rstcap
tran 20p 115n

* Set the levels and the edge times
let period = 6.25e-9
let start = 2e-9
let half = 0.5 * mean(v(vdd))
let low = 0.1 * mean(v(vdd))
let high = 0.9 * mean(v(vdd))
let edge2 = start + 8 * period
let edge3 = start + 9 * period
let edge4 = start + 10 * period
let trip = start + 16 * period + 200e-12
let checks = 0
let passes = 0

* Preset every result so that a failed measure fails its check
let chg_armed_low = 1e3
let stop_armed_low = 1e3
let chg_in_hold = 1e3
let rstcap_armed = -1e3
let rstcap_open = 1e3
let rstcap_closed = -1e3
let t_trig_b = -1
let t_chg_rise = -1
let t_stop_rise = -1
let t_chg_fall = -1
let t_stop_fall = -1
let stop_at_edge3 = -1e3
let stop_at_edge4 = -1e3
let t_rstcap_open = -1

* Trigger A while arm is low
meas tran chg_armed_low max v(chg) from=1n to=30n
meas tran stop_armed_low max v(stop) from=1n to=30n
let checks = checks + 1
if chg_armed_low < low and stop_armed_low < low
  let passes = passes + 1
  echo "pass: trigger with arm low leaves chg and stop low"
else
  echo "FAIL: trigger with arm low, chg max $&chg_armed_low V, stop max $&stop_armed_low V"
end

* Trigger B starts the charge
meas tran t_trig_b when v(trig)=$&half rise=2
meas tran t_chg_rise when v(chg)=$&half rise=1
let tcq_chg_ps = (t_chg_rise - t_trig_b) * 1e12
let checks = checks + 1
if tcq_chg_ps > 0 and tcq_chg_ps < 1000
  let passes = passes + 1
  echo "pass: chg rises $&tcq_chg_ps ps after trigger B"
else
  echo "FAIL: chg rise at $&t_chg_rise s"
end

* Stop rises just after edge 2 and ends the charge
meas tran t_stop_rise when v(stop)=$&half rise=1
meas tran t_chg_fall when v(chg)=$&half fall=1
let stop_rise_ps = (t_stop_rise - edge2) * 1e12
let checks = checks + 1
if stop_rise_ps > 0 and stop_rise_ps < 1000 and t_chg_fall > t_stop_rise and t_chg_fall < edge3
  let passes = passes + 1
  echo "pass: stop rises $&stop_rise_ps ps after edge 2, chg falls before edge 3"
else
  echo "FAIL: stop rise at $&t_stop_rise s, chg fall at $&t_chg_fall s"
end

* Stop is high at edges 3 and 4 and falls just after edge 4
meas tran stop_at_edge3 find v(stop) at=$&edge3
meas tran stop_at_edge4 find v(stop) at=$&edge4
meas tran t_stop_fall when v(stop)=$&half fall=1
let stop_fall_ps = (t_stop_fall - edge4) * 1e12
let checks = checks + 1
if stop_at_edge3 > high and stop_at_edge4 > high and stop_fall_ps > 0 and stop_fall_ps < 1000
  let passes = passes + 1
  echo "pass: stop high at edges 3 and 4, falls $&stop_fall_ps ps after edge 4"
else
  echo "FAIL: stop $&stop_at_edge3 V at edge 3, $&stop_at_edge4 V at edge 4, falls at $&t_stop_fall s"
end

* Trigger C during HOLD
meas tran chg_in_hold max v(chg) from=$&edge3 to=115n
let checks = checks + 1
if chg_in_hold < low
  let passes = passes + 1
  echo "pass: trigger during HOLD leaves chg low"
else
  echo "FAIL: trigger during HOLD, chg max $&chg_in_hold V"
end

* Reset switch closed while armed, open before chg rises and until the trip
let b_start = t_trig_b + 1e-9
let trip_end = trip + 1e-9
meas tran rstcap_armed min v(rstcap) from=1n to=$&t_trig_b
meas tran t_rstcap_open when v(rstcap)=$&half fall=1
meas tran rstcap_open max v(rstcap) from=$&b_start to=$&trip
meas tran rstcap_closed min v(rstcap) from=$&trip_end to=115n
let rstcap_open_ps = (t_rstcap_open - t_trig_b) * 1e12
let checks = checks + 1
if rstcap_armed > high and rstcap_open < low and rstcap_closed > high and rstcap_open_ps > 0 and t_rstcap_open < t_chg_rise
  let passes = passes + 1
  echo "pass: rstcap opens $&rstcap_open_ps ps after trigger B and closes at the trip"
else
  echo "FAIL: rstcap opens $&rstcap_open_ps ps after trigger B, min $&rstcap_armed V armed, max $&rstcap_open V open, min $&rstcap_closed V after trip"
end

* Report the result
* Exit with status 1 unless every check passed, so a measure that failed or
* never ran counts against the deck.
echo "window sequence: $&passes of $&checks checks passed"
if passes = checks
  quit 0
else
  quit 1
end
.endc

.end
