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
* four 20x20 PMOS gates give 13 pF, the unit gates the rest
XMC1 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC3 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC4 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode reference
* 8 uA through 30 um of high-resistance poly puts vxref 0.25 V under vdd (0.20 V at ss_cold), room for
* the units' Vdsat of 0.14 V at ss_cold and as much as possible for the cascode and switch above them
XRX vdd vxref vss sky130_fd_pr__res_high_po_0p35 l=30

* general NMOS bias, 8 uA
* the same half unit on pbias as the pbias diode, into an 8/8 diode like the input's, for the comparator
XMP3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=2.8 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMN4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* discharge reference, 0.5 uA
* Tuned at tt to 0.5 uA, because narrow-width effects made a plain 1/32 copy of a unit run 65% high.
* The diode is four unit stacks, so the units see their own geometry. The larger stacks sit ndis 5 mV
* lower, and the range-0 current at tt is now 0.502 uA; the model takes the measured current.
XMP1 ndis pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.03 l=3.7 ad=0.3 as=0.3 pd=2.64 ps=2.64
XMD1A ndis ndis md1a vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMD1B md1a ndis md1b vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMD1C md1b ndis md1c vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMD1D md1c ndis vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMD2A ndis ndis md2a vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMD2B md2a ndis md2b vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMD2C md2b ndis md2c vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMD2D md2c ndis vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMD3A ndis ndis md3a vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMD3B md3a ndis md3b vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMD3C md3b ndis md3c vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMD3D md3c ndis vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMD4A ndis ndis md4a vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMD4B md4a ndis md4b vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMD4C md4b ndis md4c vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMD4D md4c ndis vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=13.5 ad=1.39 as=1.39 pd=10.18 ps=10.18

* cascode gate for the discharge units
* 0.8 uA into a 0.5/4 diode puts vcasn near 0.80 V, so the unit drains sit at 0.18 to 0.19 V at every
* corner. Lower, the units leave saturation and their current follows the cascodes' drain over the
* ramp; higher, the cascodes run out of headroom at the replica level.
XMP2 vcasn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=2.8 ad=0.45 as=0.45 pd=3.7 ps=3.7
XMV vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends tac_bias
