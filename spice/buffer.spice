* Output buffer, gain of 2

.subckt buffer INP OUT FB FBG IB EN AVDD VSS

* bias diode, two lvt units of 2.5 uA
* lvt keeps IB at 1 V or more above VSS at 1.62 V and -40 C
XPB1 IB IB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB2 IB IB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* tail, 8 units for 20 uA
XPT TAIL IB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=8

* sink gate bias, 2.5 uA into 1/8 of a folding sink
XPB3 VBN IB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XNB1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 as=0.73 ad=0.73 ps=6.58 pd=6.58

* NMOS cascode gate, long diode puts the folding nodes near 0.3 V
XPB4 VBNC IB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XNB2 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output sink gate, dense enough to stay saturated at 0.1 V out
XPB6 VBO IB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XNB4 VBO VBO VSS VSS sky130_fd_pr__nfet_01v8 w=16.8 l=2 as=4.87 ad=4.87 ps=34.18 pd=34.18

* PMOS cascode gate
* The diode runs at four times the mirror's current density, so the mirror
* keeps about 1.4 times its saturation voltage at every corner.
XNB3 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=5 as=0.73 ad=0.73 ps=6.58 pd=6.58
XPB5 VBPC VBPC AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* input pair, 255 um2 each for offset
* n-well at AVDD, whose body effect keeps the pair saturated at 0.05 V in
XP1A XA FBG TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=170 l=1.5 as=24.65 ad=24.65 ps=172 pd=172
XP1B XB INP TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=170 l=1.5 as=24.65 ad=24.65 ps=172 pd=172

* folding sinks, 20 uA each, 100 um2 for offset
XN1A XA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XN1B XB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 as=5.8 ad=5.8 ps=40.58 pd=40.58

* NMOS cascodes
XN2A D1 VBNC XA VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XN2B O1 VBNC XB VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* PMOS cascode mirror, 144 um2 each for offset
XP3A Y1A D1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=48 l=3 as=13.92 ad=13.92 ps=96.58 pd=96.58
XP3B Y1B D1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=48 l=3 as=13.92 ad=13.92 ps=96.58 pd=96.58
XP4A D1 VBPC Y1A AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=2 as=46.4 ad=46.4 ps=320.58 pd=320.58
XP4B O1 VBPC Y1B AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=2 as=46.4 ad=46.4 ps=320.58 pd=320.58

* output stage, 60 uA sink
* The output device is a standard-Vt pfet_01v8, whose higher Vsg keeps O1 low
* enough for the PMOS cascode at ff_hot and 0.1 V out. It is wide so that it
* still sources 280 uA at 1.1 V out, 1.62 V and -40 C with O1 above the NMOS
* cascodes' headroom.
XP6 OUT O1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=120 l=0.35 as=17.4 ad=17.4 ps=124 pd=124
XN7 OUT VBO VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401 pd=401

* Miller compensation, 3 pF for 6.7 V/us at 20 uA, 5 kOhm nulling resistor
* Cc is four plates of 19.3 um, since the kit's MIM generator stops at 30 um.
XRZ O1 CZ VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XCC1 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3
XCC2 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3
XCC3 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3
XCC4 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3

* feedback network, two 20 kOhm units each side
* Each unit is four 5 kOhm segments, the ladder's segment.
XRF1A OUT RF1_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRF1B RF1_1 RF1_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRF1C RF1_2 RF1_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRF1D RF1_3 RF VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRF2A RF RF2_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRF2B RF2_1 RF2_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRF2C RF2_2 RF2_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRF2D RF2_3 FB VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRG1A FB RG1_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRG1B RG1_1 RG1_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRG1C RG1_2 RG1_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRG1D RG1_3 RG VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRG2A RG RG2_1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRG2B RG2_1 RG2_2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRG2C RG2_2 RG2_3 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99
XRG2D RG2_3 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=86.99

* power-down: inverted enable from AVDD
* The lvt PMOS lets ENB follow AVDD early in a supply ramp with EN low, so the
* output pull-down is on before the O1 clamp. It is 1 um long because at
* 0.35 um it leaks 0.4 uA at ff_hot with EN high.
XENP ENB EN AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* power-down: bias and mirror gates to AVDD
XOFB IB EN AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XOFM D1 EN AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* power-down: folding sinks off
* Without it the lvt bias sources' leakage, mirrored eight times into the
* sinks, draws about 40 nA from AVDD at ff_hot through the clamps and tail.
XOFN VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* power-down: output device gate clamp, a tenth of its W/L and more
XOFO O1 EN AVDD AVDD sky130_fd_pr__pfet_01v8 w=14 l=0.35 as=4.06 ad=4.06 ps=28.58 pd=28.58

* power-down: VOUT pull-down, 1 uA below 10 mV at AVDD = 0.5 V
* Once the clamp conducts, O1 follows AVDD and Cc injects about 0.5 uA into
* VOUT, which this device must sink before the clamp turns on.
XOFD OUT ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 as=17.4 ad=17.4 ps=120.58 pd=120.58

.ends buffer
