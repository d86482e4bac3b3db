TAC charge lost at the start of the ramp
.include ../spice/tac_core.spice
* The charge source fills the capacitor for a quarter or the whole of full scale
* (2T), holds for four clock periods, and a kit buffer raises dis. The loss is the
* held voltage less the steady ramp extrapolated back to the dis edge.

.param range_select=0
.param fill=1
.param period={range_select > 0.5 ? 25n : 6.25n}
.param charge_start=30n
.param charge_time={fill*2*period}
.param ramp_start={charge_start + charge_time + 4*period}

* supply and bias
Vdd vdd 0 {vdd}
Ib vdd ibias 8u
Xbias vdd 0 ibias pbias vxref nbias ndis vcasn tac_bias

* steering drive, as the window's flip-flop outputs would give it
Vchg chg_src 0 pulse(0 {vdd} {charge_start} 100p 100p {charge_time} 1)
Rchg chg_src chg_in 1k
Xinv1 chg_in 0 0 vdd vdd chg_n sky130_fd_sc_hd__inv_1
Xinv2 chg_n 0 0 vdd vdd chg sky130_fd_sc_hd__inv_1
Xinv3 chg_in 0 0 vdd vdd chg_b sky130_fd_sc_hd__inv_1

* reset opened just before the charge
Vrst rst_src 0 pwl(0 {vdd} {charge_start - 2n} {vdd} {charge_start - 1.9n} 0)
Rrst rst_src rstcap 1k

* dis through the buffer that the control drives it with
Vdis dis_src 0 pulse(0 {vdd} {ramp_start} 100p 100p 1 2)
Rdis dis_src dis_in 1k
Xdis dis_in 0 0 vdd vdd dis sky130_fd_sc_hd__buf_2

* core, comparator and wire loads
Vrng rng 0 {range_select*vdd}
Xcore vdd 0 pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc vgc tac_core
Xcomp vdd 0 nbias cap rep trip tac_comp
Cw1 chg 0 10f
Cw2 chg_b 0 10f
Cw3 rstcap 0 5f
Cw4 dis 0 5f
Cw11 ndis 0 5f
Cw12 vcasn 0 5f

.save v(cap) v(rep) v(dis)

.control
set wr_singlescale
set wr_vecnames

* time run past the dis edge, and the longest step
let ramp_run = 300n
let max_step = 20p

foreach range 0 1
  foreach fill 0.25 1
    alterparam range_select = $range
    alterparam fill = $fill
    reset

    let period = 6.25n
    if $range = 1
      let period = 25n
    end
    let stop_time = 30n + $fill*2*period + 4*period + ramp_run
    tran 20p $&stop_time 0 $&max_step

    if $fill = 1
      set level = high
    else
      set level = low
    end
    let cap = v(cap)
    let rep = v(rep)
    let dis = v(dis)
    wrdata rampstart_r{$range}_{$level}.dat cap rep dis
    destroy all
  end
end
.endc
.end
