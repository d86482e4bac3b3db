TAC steering pair, source step and end-of-charge crossing
.include ../spice/tac_core.spice
* The window's outputs are stood in for by kit inverters, as its flip-flop
* outputs would drive the pair. Currents are read from the devices.

.param charge_time=6.25n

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

* charge path, range 0, reset opened at the charge start
Vrng rng 0 0
Xcore vdd 0 pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc vgc tac_core
Vrst rst_src 0 pwl(0 {vdd} 19.9n {vdd} 20n 0)
Rrst rst_src rstcap 1k
Vdis dis 0 0
Xcomp vdd 0 nbias cap rep trip tac_comp

.save v(chg) @m.xcore.x2.xmsc.msky130_fd_pr__pfet_01v8[id] @m.xcore.x2.xmsr.msky130_fd_pr__pfet_01v8[id]
+ @m.xcore.x1.xmc.msky130_fd_pr__pfet_01v8_lvt[id] v(src) v(cap) v(rep)

.control
set wr_singlescale
set wr_vecnames
let index = 0
foreach charge 6.25n 12.5n
  alterparam charge_time = $charge
  reset
  tran 5p 60n
  let icap = @m.xcore.x2.xmsc.msky130_fd_pr__pfet_01v8[id]
  let irep = @m.xcore.x2.xmsr.msky130_fd_pr__pfet_01v8[id]
  let isrc = @m.xcore.x1.xmc.msky130_fd_pr__pfet_01v8_lvt[id]
  let chg = v(chg)
  let src = v(src)
  let cap = v(cap)
  let rep = v(rep)
  if index = 0
    wrdata steer_short.dat chg icap irep isrc src cap rep
  else
    wrdata steer_long.dat chg icap irep isrc src cap rep
  end
  destroy all
  let index = index + 1
end
.endc
.end
