TAC core, end-of-charge voltage over 16 charge times
* The window's outputs are stood in for by kit inverters driven through 1 kOhm.
* Charge times are spread over T to 2T of range 0, as the inl bench's phases are.
.include ../spice/tac_bias.spice
.include ../spice/tac_comp.spice

* The first charge time is T + T/32; the control section steps it by T/16
.param charge_step={6.25n/16}
.param charge_time={6.25n + 0.5*charge_step}
.csparam charge_step={charge_step}

* supply and bias
Vdd vdd 0 {vdd}
Ib vdd ibias 8u
Xbias vdd 0 ibias pbias vxref nbias ndis vcasn tac_bias

* steering drive
Vchg chg_src 0 pulse(0 {vdd} 20n 100p 100p {charge_time} 1)
Rchg chg_src chg_in 1k
Xinv1 chg_in 0 0 vdd vdd chg_n sky130_fd_sc_hd__inv_1
Xinv2 chg_n 0 0 vdd vdd chg sky130_fd_sc_hd__inv_1
Xinv3 chg_in 0 0 vdd vdd chg_b sky130_fd_sc_hd__inv_1

* reset opened just before the charge, discharge parked on the replica
Vrst rst_src 0 pwl(0 {vdd} 19.9n {vdd} 20n 0)
Rrst rst_src rstcap 1k
Vrng rng 0 0
Vdis dis_src 0 0
Rdis dis_src dis 1k

Xcore vdd 0 pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc vgc tac_core
Xcomp vdd 0 nbias cap rep trip tac_comp

.save v(chg) v(cap) v(rep)

.control
set wr_singlescale
set wr_vecnames

* The charge time moves by altering the steering source, so the netlist is
* read and expanded once. The 15 ps step cap holds the 16 voltages within
* 0.04 mV (0.02 LSB) of a 10 ps cap at tt and ss_cold (doc/simulation.rst).
let chg_pulse = @vchg[pulse]
let chg_low = chg_pulse[0]
let chg_high = chg_pulse[1]
let chg_delay = chg_pulse[2]
let chg_rise = chg_pulse[3]
let chg_fall = chg_pulse[4]
let chg_period = chg_pulse[6]
let index = 0
while index < 16
  let chg_width = chg_pulse[5] + index*charge_step
  alter @vchg[pulse] = [ $&chg_low $&chg_high $&chg_delay $&chg_rise $&chg_fall $&chg_width $&chg_period ]
  tran 15p 60n
  let chg = v(chg)
  let cap = v(cap)
  let rep = v(rep)
  if index < 10
    wrdata core_0{$&index}.dat chg cap rep
  else
    wrdata core_{$&index}.dat chg cap rep
  end
  destroy all
  let index = index + 1
end
.endc
.end
