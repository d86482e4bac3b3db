TAC capacitance at the capacitor node
.include ../spice/tac_core.spice
* A bench current of 8 uA for 100 ns lifts the capacitor through the full-scale
* level with both sources parked, so the junctions of the switches and the
* comparator's input count as they do in the channel.

.param bench_current=8u

* supply and bias
Vdd vdd 0 {vdd}
Ib vdd ibias 8u
Xbias vdd 0 ibias pbias vxref nbias ndis vcasn tac_bias

* sources parked, reset opened before the bench current starts
Vchg chg_src 0 0
Rchg chg_src chg_in 1k
Xinv1 chg_in 0 0 vdd vdd chg_n sky130_fd_sc_hd__inv_1
Xinv2 chg_n 0 0 vdd vdd chg sky130_fd_sc_hd__inv_1
Xinv3 chg_in 0 0 vdd vdd chg_b sky130_fd_sc_hd__inv_1
Vrst rst_src 0 pwl(0 {vdd} 19.9n {vdd} 20n 0)
Rrst rst_src rstcap 1k
Vdis dis_src 0 0
Rdis dis_src dis_in 1k
Xdis dis_in 0 0 vdd vdd dis sky130_fd_sc_hd__buf_2

* core and comparator
Vrng rng 0 0
Xcore vdd 0 pbias vxref ndis vcasn rng chg chg_b dis rstcap cap rep vgc vgc tac_core
Xcomp vdd 0 nbias cap rep trip tac_comp
Cw3 rstcap 0 5f
Cw4 dis 0 5f

* bench current
Ibench 0 cap pulse(0 {bench_current} 30n 100p 100p 100n 1)

.save v(cap) v(rep)
.tran 50p 140n

.control
set wr_singlescale
set wr_vecnames
run
let cap = v(cap)
let rep = v(rep)
wrdata model_cap.dat cap rep
echo "* capacitance bench" > model_cap.par
echo "bench_current = 8e-6" >> model_cap.par
echo "current_start = 30.1e-9" >> model_cap.par
echo "current_stop = 130.1e-9" >> model_cap.par
.endc
.end
