TAC window decision sweep across a clock edge
.include ../spice/tac_core.spice
.include ../spice/tac_bias.spice

.param tclk=6.25n
.param tedge={2n + tclk}

* Supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* Clock and trigger through 1 kOhm
vclk clk_src 0 pulse(0 {vdd} {2n - 50p} 100p 100p {tclk/2 - 100p} {tclk})
rclk clk_src clk 1k
vtrig trig_src 0 pulse(0 {vdd} {tedge - 50p} 100p 100p 2n 1u)
rtrig trig_src trig 1k

* Control inputs as kit buffer outputs
varm arm_src 0 {vdd}
rarm arm_src arm 300
vrst_req rst_req_src 0 0
rrst_req rst_req_src rst_req 300
vrst_n rst_n_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
rrst_n rst_n_src rst_n 300

xwin vdd vss trig clk arm rst_req rst_n chg chg_b rstcap stop tac_window

* Next stage, the core itself with the channel's wire loads, because the
* decision boundary rests on the load of chg against the replica's
ib vdd ibias 8u
xbias vdd vss ibias pbias vxref nbias ndis vcasn tac_bias
vrng rng 0 0
vdis dis 0 0
xcore vdd vss pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc vgc tac_core
cw_chg chg 0 10f
cw_chg_b chg_b 0 10f
cw_rstcap rstcap 0 5f
cstop stop 0 5f

* KLU factors the matrix faster than the default solver, on the same time points
.option klu

.control
set wr_singlescale
set wr_vecnames

* Build the trigger offsets from edge 1
setplot const
compose near start=-200e-12 stop=200e-12 step=10e-12
compose far values (-3e-9) (-2e-9) (-1e-9) 1e-9 2e-9 3e-9
let count_near = length(near)
let count = count_near + length(far)
let probe = count_near
let step = 0

* The trigger moves by altering its source, so the netlist is read and
* expanded once (a reset costs about 2 s of each 10 s transient)
let trig_pulse = @vtrig[pulse]
let trig_low = trig_pulse[0]
let trig_high = trig_pulse[1]
let trig_rise = trig_pulse[3]
let trig_fall = trig_pulse[4]
let trig_width = trig_pulse[5]
let trig_period = trig_pulse[6]

while step < count
  if step < count_near
    let offset = near[step]
  else
    let offset = far[step - count_near]
  end
  let trig_delay = trig_pulse[2] + offset
  alter @vtrig[pulse] = [ $&trig_low $&trig_high $&trig_delay $&trig_rise $&trig_fall $&trig_width $&trig_period ]
  save trig clk chg stop vdd
  tran 200p 28.5n

  * Name the file with a three-digit step index
  if step < 10
    set pad = "00"
  else
    if step < 100
      set pad = "0"
    else
      set pad = ""
    end
  end
  set index = $&step
  let trig = v(trig)
  let clk = v(clk)
  let chg = v(chg)
  let stop = v(stop)
  wrdata window_{$pad}{$index}.dat trig clk chg stop
  echo "window step $index offset $&offset written"

  * Measure the trigger and stop paths once, half a cycle before the edge
  if step = probe
    let half = 0.5 * mean(v(vdd))
    meas tran tcq_chg trig v(trig) val=$&half rise=1 targ v(chg) val=$&half rise=1
    meas tran stop_to_chg_fall trig v(stop) val=$&half rise=1 targ v(chg) val=$&half fall=1
    let tcq_chg_ps = tcq_chg * 1e12
    let stop_to_chg_fall_ps = stop_to_chg_fall * 1e12
    print tcq_chg_ps
    print stop_to_chg_fall_ps
  end

  destroy all
  let step = step + 1
end
.endc

.end
