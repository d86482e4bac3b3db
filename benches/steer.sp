TAC steering pair, charge current over the ramp and end-of-charge crossing
.include ../spice/tac_core.spice
* The window's outputs are stood in for by kit inverters, as its flip-flop
* outputs would drive the pair. Currents come from the slope of v(cap), so the
* deck also runs the extracted core, where device currents cannot be probed.

.param charge_level=1
.param charge_time=6.25n
.param calibration_current=0

* supply and bias
Vdd vdd 0 {vdd}
Ib vdd ibias 8u
Xbias vdd 0 ibias pbias vxref nbias ndis vcasn tac_bias

* steering drive
Vchg chg_src 0 pulse(0 {charge_level*vdd} 20n 100p 100p {charge_time} 1)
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

* calibration current
* With the source parked in the replica, a known 64 uA for 16 ns takes the
* capacitor past the top of the long charge, so the post script can turn every
* level of the charge runs into charge, junction capacitances included.
Ical 0 cap pulse(0 {calibration_current} 20n 100p 100p 16n 1)

.save v(chg) v(cap) v(rep)

.control
set wr_singlescale
set wr_vecnames

* map charge to voltage with the source parked
let calibration = 64u
alterparam charge_level = 0
alterparam calibration_current = $&calibration
echo "* steer bench calibration" > steer.par
echo "calibration_current = $&calibration" >> steer.par
echo "calibration_start = 20.1e-9" >> steer.par
echo "calibration_stop = 36.1e-9" >> steer.par
reset
tran 5p 45n
let chg = v(chg)
let cap = v(cap)
let rep = v(rep)
wrdata steer_calibration.dat chg cap rep
destroy all

* charge for T and 2T
alterparam charge_level = 1
alterparam calibration_current = 0
let index = 0
foreach charge 6.25n 12.5n
  alterparam charge_time = $charge
  reset
  tran 5p 60n
  let chg = v(chg)
  let cap = v(cap)
  let rep = v(rep)
  if index = 0
    wrdata steer_short.dat chg cap rep
  else
    wrdata steer_long.dat chg cap rep
  end
  destroy all
  let index = index + 1
end
.endc
.end
