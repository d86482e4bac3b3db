* TAC charge source
* Diffusion: ad/as = 0.29 um x W, pd/ps = 2 (W + 0.29).
.subckt tac_isrc vdd vss pbias vxref rng src vgc_amp vgc

* charge units, 16 uA each
* 140 um2 each for 0.5% matching at Vov near 0.2 V, as separate instances so each draws its own mismatch
XMU1 u1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2.8 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMU2 u2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2.8 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMU3 u3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2.8 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMU4 u4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2.8 ad=14.5 as=14.5 pd=100.58 ps=100.58

* range switches
* Range 1 dumps three units to vss at their drains. Their gates stay on pbias, so a range change
* does not pull pbias and the bias settles in a fraction of the time gate switching needs.
* Unit 1 has an always-on switch of the same size, so all four see the same drop.
* 10/0.15 PMOS drop about 5 mV at 16 uA; the 1/0.15 NMOS only has to hold a dumped drain near vss.
XMS1 x vss u1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS2 x rng u2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS3 x rng u3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS4 x rng u4 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD2 u2 rng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 u3 rng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 u4 rng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regulated cascode
* The loop closes outside the cell (vgc_amp to vgc), so the stability bench can break it without a probe inside.
* lvt so its gate stays near 0.6 V at ss, inside the amplifier's output range; 40 um for a low Vdsat.
* At the ss_cold ramp top src is only 0.1 V under x, so it works in triode there and the saturated
* steering switch cascodes the units.
XMC src vgc x vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* level shifters
* NMOS followers move x and vxref down by about 0.8 V so a PMOS pair can compare them
* equal 2/1 followers keep the shift matched, 2/4 sinks set 1.6 uA each
XMF1 vdd x xs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2 vdd vxref rs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF3 xs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF4 rs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower bias, 1.6 uA
* 1/10 of a charge unit on pbias into a diode of the sinks' own size
XMB1 nb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2.8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* error amplifier, 3.2 uA tail
* x drives the output side, so a rising x pulls vgc down and the cascode takes more current
* tail is 1/5 of a unit on pbias; 4/1 lvt pair and 2/2 mirror give a loop gain near 30
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2.8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA1 da rs tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 vgc_amp xs tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1 da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 vgc_amp da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop compensation
* 2 pF of MOS gate on the amplifier output sets the dominant pole well below the pole at x
XMCC vgc_amp vdd vgc_amp vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends tac_isrc
