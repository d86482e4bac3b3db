TAC bias generator start-up after a supply ramp, block alone
.include ../spice/tac_bias.spice
* The outputs carry copies of what the channel hangs on them, made of kit
* devices of the same sizes: tac_isrc and tac_idis in range 0, the steering
* switches and replica of tac_steer, the capacitor and reset switch of tac_cap,
* and the comparator's bias branch on nbias. Unit 1 of each source is measured.
* Both sources are steered into the capacitor node, which is held at the
* corner's own mid-ramp level: the replica copy's level with both sources
* parked in it, plus 400 fC over the capacitance the deck measures on the node.

* supply ramp, 1 us
* The dc values give the operating point at the full supply, with both sources
* parked in the replica, that sets the held level before the transient.
Vdd vdd 0 dc {vdd} pwl(0 0 100n 0 1.1u {vdd})
Ib vdd ibias 8u
Xbias vdd 0 ibias pbias vxref nbias ndis vcasn tac_bias

* wire loads between the blocks
Cw10 pbias 0 20f
Cw11 ndis 0 5f
Cw12 vcasn 0 5f
Cw13 vxref 0 5f
Cw14 nbias 0 5f

* range 0, charge into the capacitor and discharge out of it once the supply is up
Vrng rng 0 0
Vgcap gcap 0 dc {vdd} pwl(0 0 1u 0)
Vgrep grep 0 dc 0 pwl(0 0 100n 0 1.1u {vdd})
Vdis dis 0 dc 0 pwl(0 0 100n 0 1.1u {vdd})
Vrst rstcap 0 0

* charge source, a copy of tac_isrc
XCU1 u1m pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2.8 ad=14.5 as=14.5 pd=100.58 ps=100.58
Vcu1 u1m u1 0
XCU2 u2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2.8 ad=14.5 as=14.5 pd=100.58 ps=100.58
XCU3 u3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2.8 ad=14.5 as=14.5 pd=100.58 ps=100.58
XCU4 u4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2.8 ad=14.5 as=14.5 pd=100.58 ps=100.58
XCS1 x 0 u1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCS2 x rng u2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCS3 x rng u3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCS4 x rng u4 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCD2 u2 rng 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD3 u3 rng 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD4 u4 rng 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCC src vgc x vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCF1 vdd x xs 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCF2 vdd vxref rs 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCF3 xs nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCF4 rs nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB1 nb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCB2 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2.8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA1 da rs tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCA2 vgc xs tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCL1 da da 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL2 vgc da 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCCC vgc vdd vgc 0 sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* steering pair and replica, a copy of tac_steer with its drivers left out
XSC cap gcap src vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSR rep grep src vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSP rep rep 0 0 sky130_fd_pr__nfet_01v8_lvt w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58

* discharge source, a copy of tac_idis
XDU1A m1 ndis d1a 0 sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XDU1B d1a ndis d1b 0 sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XDU1C d1b ndis d1c 0 sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XDU1D d1c ndis 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XDU2A m2 ndis d2a 0 sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XDU2B d2a ndis d2b 0 sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XDU2C d2b ndis d2c 0 sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XDU2D d2c ndis 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XDU3A m3 ndis d3a 0 sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XDU3B d3a ndis d3b 0 sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XDU3C d3b ndis d3c 0 sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XDU3D d3c ndis 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XDU4A m4 ndis d4a 0 sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XDU4B d4a ndis d4b 0 sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XDU4C d4b ndis d4c 0 sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XDU4D d4c ndis 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XDK1 dout vcasn m1k 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vdu1 m1k m1 0
XDK2 dout gk m2 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDK3 dout gk m3 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDK4 dout gk m4 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDI1 rng_b rng 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XDI2 rng_b rng vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDG1 vcasn rng_b gk 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDG2 gk rng 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDJ2 j2 vcasn m2 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDJ3 j3 vcasn m3 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDJ4 j4 vcasn m4 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDD2 vdd rng j2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDD3 vdd rng j3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDD4 vdd rng j4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDI3 dis_b dis 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XDI4 dis_b dis vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDSC cap dis dout 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDSR rep dis_b dout 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* capacitor and reset switch, a copy of tac_cap, on the held node
XP1 cap 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XP2 cap 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XP3 cap 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XP4 cap 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XPR cap rstcap rep 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vcap cap 0 dc 0 ac 0

* comparator bias branch on nbias, a copy of the first two devices of tac_comp
XNB1 pb nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(vdd) v(rep) v(pbias) v(ndis) v(vxref) v(vcasn) v(xbias.dref) v(xbias.cz) i(vcap) i(vcu1) i(vdu1)

.control
set wr_singlescale
set wr_vecnames

* replica level and capacitance, with the operating point checked
* res_xhigh_po can give an operating point far outside the supply, which would void every figure.
op
let top = v(vdd)
let sane = 1
if (v(rep) < 0.1) | (v(rep) > 1)
  let sane = 0
end
if (v(pbias) < 0) | (v(pbias) > top) | (v(ndis) < 0) | (v(ndis) > top)
  let sane = 0
end
if (v(vxref) < 0) | (v(vxref) > top) | (v(vcasn) < 0) | (v(vcasn) > top)
  let sane = 0
end
if (v(xbias.dref) < 0) | (v(xbias.dref) > top) | (v(xbias.cz) < 0) | (v(xbias.cz) > top)
  let sane = 0
end
let replica = v(rep)
let gate = v(pbias)
let sink = v(ndis)
let reference = v(xbias.dref)
let loop = v(xbias.cz)
let follower = v(vxref)
let cascode = v(vcasn)
set replica_volts = $&replica
set sane_flag = $&sane
echo "operating point: rep $&replica, pbias $&gate, ndis $&sink, vxref $&follower, vcasn $&cascode"
echo "operating point: dref $&reference, cz $&loop, within the supply $&sane"
alter vcap dc = $replica_volts
alter vcap ac = 1
ac lin 1 1e6 1e6
let capacitance = mag(i(vcap))/(2*pi*1e6)
let level = $replica_volts + 400e-15/capacitance
set level_volts = $&level
echo "capacitance $&capacitance F, unit drains held at $level_volts V"

* both sources steered into the held node as the supply rises
if $sane_flag = 1
  alter vcap dc = $level_volts
  alter vcap ac = 0
  tran 2n 12u
  let ichg = i(vcu1)
  let idis = i(vdu1)
  wrdata bias.dat vdd ichg idis vxref vcasn
else
  echo "error: operating point outside the supply, no record written"
end
.endc
.end
