* Resistor-capacitor stand-in for the sampler, written by hand for tests/predict.test
* While PH1 is high, the main switch of each half is a level-1 NMOS with its
* gate 10 V above its source, so gds = kp * 10 V = 1e-4 S (10 kOhm) at its own
* 27 C whatever the corner, and the bottom plate is tied to VCM. In hold its
* gate is at VSS. With Cs of 0.65 pF and the 50 fF of wire_out_ff from the
* stand-in design point, tau = 10 kOhm * 0.7 pF = 7.0 ns. The gate node sits
* 0.6 V - 0.1 (Vin - 0.35 V) above the input, so VGS is 625 mV at 0.1 V and
* 575 mV at 0.6 V. GB is a node of its own, only so that the wiring allowance of
* the doubler has somewhere to go.
.subckt sampler VDD VSS INP INN VCM PH1 PH2 SP SN BP BN
XHP VDD VSS INP SP GP CBTP CBBP PH1 VSS VSS VSS VSS VSS bootstrap_switch
XHN VDD VSS INN SN GN CBTN CBBN PH1 VSS VSS VSS VSS VSS bootstrap_switch
SBOTP BP VCM PH1 VSS track
SBOTN BN VCM PH1 VSS track
CSP BP SP 0.65p
CSN BN SN 0.65p
RGB GB VSS 1meg
.model track sw vt=0.35 vh=0 ron=1m roff=1e12
.ends

.subckt bootstrap_switch VDD VSS IN S G CBT CBB GB PH1DB P1B TGC PH2B RCH
XMAIN S DRIVE IN BD fake_nfet L=0.35 W=10 nf=5
BDRIVE DRIVE VSS V = (V(IN) + 10) * V(GB) / 0.7
BGATE G IN V = (0.6 - 0.1 * (V(IN) - 0.35)) * V(GB) / 0.7
RBODY BD IN 1
RTOP CBT VSS 1meg
RBOTTOM CBB VSS 1meg
.ends

.subckt fake_nfet d g s b L=1 W=1 nf=1
Mfake_nfet d g s b fake_level1 W=1 L=1 temp=27
.model fake_level1 nmos level=1 vto=0 kp=1e-5 gamma=0 lambda=0
.ends
