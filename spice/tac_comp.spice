* TAC ramp comparator
* Diffusion: ad/as = 0.29 um x W, pd/ps = 2 (W + 0.29).
.subckt tac_comp vdd vss nbias inp inn trip

* PMOS bias from nbias, 8 uA
* the 8/8 NMOS copies the bias generator's nbias diode, so it carries its 8 uA
XMB1 pb nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input stage, 10 uA tail
* lvt pair so the tail keeps headroom with inputs at the replica level at 1.62 V
* tail at 5/4 of the bias diode; short pair for gm, 1 um mirror load for a first-stage gain near 16
XMT tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1 d1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 o1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, 8 uA
* PMOS load copies the bias diode. The NMOS is 8/5 of the mirror device at the same L, so it sinks
* those 8 uA with o1 at the mirror's level and the static trip point sits on inn.
* On the ramp bench at tt the former 4/0.5 NMOS tripped at -1.6 mV (range 0) and +0.6 mV (range 1)
* from a static offset of +1.9 mV, and this one trips at -3.7 and -1.4 mV from the lag alone.
XM5 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.93 as=0.93 pd=6.98 ps=6.98
XM6 o2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output
* trip rises when inp falls below inn
X1 o2 vss vss vdd vdd trip sky130_fd_sc_hd__inv_1
.ends tac_comp
