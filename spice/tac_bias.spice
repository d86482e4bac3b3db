* TAC bias generator
* ibias is 8 uA pushed in by the bench. Diffusion: ad/as = 0.29 um x W, pd/ps = 2 (W + 0.29).
.subckt tac_bias vdd vss ibias pbias vxref nbias ndis vcasn

* input diode
* long device for flicker, Vgs near 0.75 V at 8 uA
* XMN1 and XMN2 copy it 1:1 into the pbias diode and the vxref resistor
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 vxref ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pbias diode, half a charge unit
* same L as the units so the 2:1 ratio holds; 8 uA at Vsg near 1.2 V
XMP0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24.2 l=2.8 ad=7.02 as=7.02 pd=48.98 ps=48.98
* pbias capacitance, about 15 pF
* 1320 um2 of PMOS gate here and the 281 um2 of the discharge reference give 13 pF, the unit gates the
* rest. XMC4 is cut by the reference's area, so pbias and the charge start-up keep their speed.
XMC1 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC3 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC4 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode reference
* 8 uA through 30 um of high-resistance poly puts vxref 0.25 V under vdd (0.20 V at ss_cold), room for
* the units' Vdsat of 0.14 V at ss_cold and as much as possible for the cascode and switch above them
XRX vdd vxref vss sky130_fd_pr__res_high_po_0p35 l=30

* general NMOS bias, 8 uA
* the same half unit on pbias as the pbias diode, into an 8/8 diode like the input's, for the comparator
XMP3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=2.8 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMN4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* discharge reference, 0.5 uA
* Eight 12.55/2.8 PMOS in series act as one 12.55/22.4 device of 281 um2: the charge units' length and
* 1/128 of their W/L, so the ratio tracks over corners, and its mismatch (about 0.3%) is near the
* units' own. W sets 0.503 uA at tt, the current of the single device it replaces.
XMR1 mr1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12.55 l=2.8 ad=3.639 as=3.639 pd=25.68 ps=25.68
XMR2 mr2 pbias mr1 vdd sky130_fd_pr__pfet_01v8 w=12.55 l=2.8 ad=3.639 as=3.639 pd=25.68 ps=25.68
XMR3 mr3 pbias mr2 vdd sky130_fd_pr__pfet_01v8 w=12.55 l=2.8 ad=3.639 as=3.639 pd=25.68 ps=25.68
XMR4 mr4 pbias mr3 vdd sky130_fd_pr__pfet_01v8 w=12.55 l=2.8 ad=3.639 as=3.639 pd=25.68 ps=25.68
XMR5 mr5 pbias mr4 vdd sky130_fd_pr__pfet_01v8 w=12.55 l=2.8 ad=3.639 as=3.639 pd=25.68 ps=25.68
XMR6 mr6 pbias mr5 vdd sky130_fd_pr__pfet_01v8 w=12.55 l=2.8 ad=3.639 as=3.639 pd=25.68 ps=25.68
XMR7 mr7 pbias mr6 vdd sky130_fd_pr__pfet_01v8 w=12.55 l=2.8 ad=3.639 as=3.639 pd=25.68 ps=25.68
XMR8 dref pbias mr7 vdd sky130_fd_pr__pfet_01v8 w=12.55 l=2.8 ad=3.639 as=3.639 pd=25.68 ps=25.68

* reference stacks
* Four unit stacks, each under a cascode like the units' own, so their drains sit at the units' level.
* The loop below sets their gates so that together they carry the reference current.
XMD1A r1 ndis md1a vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD1B md1a ndis md1b vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD1C md1b ndis md1c vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD1D md1c ndis vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD2A r2 ndis md2a vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD2B md2a ndis md2b vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD2C md2b ndis md2c vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD2D md2c ndis vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD3A r3 ndis md3a vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD3B md3a ndis md3b vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD3C md3b ndis md3c vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD3D md3c ndis vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD4A r4 ndis md4a vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD4B md4a ndis md4b vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD4C md4b ndis md4c vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD4D md4c ndis vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMK1 dref vcasn r1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2 dref vcasn r2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK3 dref vcasn r3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK4 dref vcasn r4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ndis driver
* The follower charges the 32 long gates on ndis, so they do not slow the loop. lvt, so dref sits about
* 0.6 V above ndis and leaves the PMOS stack 0.3 V at ss_cold. 40/1 gives 0.7 mS, which puts the pole
* on ndis near 8 MHz, far above the loop.
XMF vdd dref ndis vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 40 uA, five input diodes. ndis falls from its start-up level at about 3 V/us, fast enough that cz is
* not run down below its own level on the way (24 uA undershot at ff_hot).
XMS ndis ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* loop compensation
* 3 pF behind 100 kOhm puts the crossover near 400 kHz with 75 deg of margin at every corner. The
* reference stacks themselves lag 42 deg at 400 kHz, so a faster loop rings.
XRZ dref cz vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6
XMCE vss cz vss vss sky130_fd_pr__nfet_01v8 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up
* XMA holds cz at vdd from power-up until the timer node comes within a threshold of vdd, about
* 1.2 us after the supply starts to rise. ndis then falls to its level from above, where the
* reference stacks carry more than their current and respond fast. Once the timer sits at vdd, XMA is
* off for good.
* 3.8 uA, about a quarter of a unit on pbias, into 0.8 pF of NMOS gate
XMT timer pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2.8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCT vss timer vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10/0.5 holds cz at vdd through the supply ramp, and 0.5 um keeps its leakage at femtoamperes once off
XMA cz timer vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode gate for the discharge units
* 0.8 uA into a 0.5/4 diode puts vcasn near 0.80 V, so the unit drains sit at 0.18 to 0.19 V at every
* corner. Lower, the units leave saturation and their current follows the cascodes' drain over the
* ramp; higher, the cascodes run out of headroom at the replica level.
XMP2 vcasn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=2.8 ad=0.45 as=0.45 pd=3.7 ps=3.7
XMV vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
* vcasn bypass, about 1 pF
* The discharge cascodes kick vcasn at every ramp start. With the drawn block's 60 fF of wiring on
* vcasn the range-0 loss growth read 0.10% at ff_hot, and 120 um2 of gate brings it to 0.08%. A
* 2 pF bypass (0.06%) slowed vcasn's start-up on the diode's 0.8 uA enough that the charge current
* took 2.2 us to settle at ss_cold.
XMCV vss vcasn vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends tac_bias
