TAC core, end-of-charge voltage over 16 charge times
* The window's outputs are stood in for by kit inverters driven through 1 kOhm.
* Charge times are spread over T to 2T of range 0, as the inl bench's phases are.
.include ../spice/tac_bias.spice
.include ../spice/tac_comp.spice

.param charge_index=0
.param charge_time={6.25n + (charge_index + 0.5)*6.25n/16}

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
let index = 0
while index < 16
  alterparam charge_index = $&index
  reset
  tran 10p 60n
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
