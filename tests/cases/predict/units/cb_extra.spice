* The netlist of netlist.spice with one Cb unit more (XCB m=11), for tests/predict.test
.subckt sampler VDD VSS INP INN VCM PH1 PH2 SP SN BP BN
*.PININFO VDD:B VSS:B INP:I INN:I VCM:I PH1:I PH2:I SP:B SN:B BP:B BN:B
XINV1_P P1B PH1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=9 nf=1 m=1
XINV1_N P1B PH1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3 nf=1 m=1
XINV2_P CDB P1B VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.4 W=4 nf=1 m=1
XINV2_N CDB P1B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3 nf=1 m=1
XINV3_P PH2B PH2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
XINV3_N PH2B PH2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XINV7_P P1B2 PH1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.4 W=5 nf=1 m=1
XINV7_N P1B2 PH1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XNANDP1 TGC PH1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XNANDP2 TGC CDB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 m=1
XNANDN1 TGC PH1 NAND_MID VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3 nf=1 m=1
XNANDN2 NAND_MID CDB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3 nf=1 m=1
XINV4_P PH1DB GB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 m=1
XINV4_N PH1DB GB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XCD CDT CDB sky130_fd_pr__cap_mim_m3_1 W=6.75 L=6.75 m=6
XDCLAMP CDT GB VDD CDT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 m=1
XDUP GB P1B CDT CDT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 m=1
XDDOWN GB P1B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=8 nf=1 m=1
XBOTP BP GB VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3 nf=1 m=1
XBOTN BN GB VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3 nf=1 m=1
XHP VDD VSS INP SP GP CBTP CBBP GB PH1DB P1B2 TGC PH2B RCHP bootstrap_switch
XHN VDD VSS INN SN GN CBTN CBBN GB PH1DB P1B2 TGC PH2B RCHN bootstrap_switch
XCSP BP SP sky130_fd_pr__cap_mim_m3_1 W=6.75 L=6.75 m=4
XCSN BN SN sky130_fd_pr__cap_mim_m3_1 W=6.75 L=6.75 m=4
.ends

* expanding   symbol:  bootstrap_switch.sym # of pins=13
.subckt bootstrap_switch VDD VSS IN S G CBT CBB GB PH1DB P1B TGC PH2B RCH
*.PININFO VDD:B VSS:B IN:B S:B G:O CBT:B CBB:B GB:I PH1DB:I P1B:I TGC:I PH2B:I RCH:O
XCLAMP CBT G VDD CBT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 m=1
XCONN G TGC CBT CBT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 m=1
XHELP CBT GB G VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XCB CBT CBB sky130_fd_pr__cap_mim_m3_1 W=6.75 L=6.75 m=11
XPLATE CBB G IN BD sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 m=1
XMAIN S G IN BD sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2.0 nf=1 m=2
XBODYT BD G IN BD sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XRECH CBB RCH VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3 nf=1 m=1
XBODYH BD RCH VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XDISU G PH1DB DIS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 m=1
XDISL DIS P1B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 m=1
XNORP1 NOR_MID PH2B VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 m=1
XNORP2 RCH G NOR_MID VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 m=1
XNORN1 RCH PH2B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XNORN2 RCH G VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
.ends

