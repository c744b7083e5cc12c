v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential bootstrapped sampler} -560 -760 0 0 0.6 0.6 {}
T {phase inverters} -40 -720 0 0 0.4 0.4 {}
T {delayed phase PH1DB} -40 -120 0 0 0.4 0.4 {}
T {TGC NAND2} 1560 -720 0 0 0.4 0.4 {}
T {clock doubler} -40 480 0 0 0.4 0.4 {}
T {bottom-plate switches} 1560 480 0 0 0.4 0.4 {}
T {bootstrapped switches and sampling capacitors} -40 830 0 0 0.4 0.4 {}
N 20 -570 20 -540 {lab=P1B}
N -60 -600 -20 -600 {lab=PH1}
N 20 -660 20 -630 {lab=VDD}
N 20 -600 120 -600 {lab=VDD}
N 20 -390 20 -360 {lab=P1B}
N -60 -330 -20 -330 {lab=PH1}
N 20 -300 20 -270 {lab=VSS}
N 20 -330 120 -330 {lab=VSS}
N 420 -570 420 -540 {lab=CDB}
N 340 -600 380 -600 {lab=P1B}
N 420 -660 420 -630 {lab=VDD}
N 420 -600 520 -600 {lab=VDD}
N 420 -390 420 -360 {lab=CDB}
N 340 -330 380 -330 {lab=P1B}
N 420 -300 420 -270 {lab=VSS}
N 420 -330 520 -330 {lab=VSS}
N 820 -570 820 -540 {lab=PH2B}
N 740 -600 780 -600 {lab=PH2}
N 820 -660 820 -630 {lab=VDD}
N 820 -600 920 -600 {lab=VDD}
N 820 -390 820 -360 {lab=PH2B}
N 740 -330 780 -330 {lab=PH2}
N 820 -300 820 -270 {lab=VSS}
N 820 -330 920 -330 {lab=VSS}
N 1220 -570 1220 -540 {lab=P1B2}
N 1140 -600 1180 -600 {lab=PH1}
N 1220 -660 1220 -630 {lab=VDD}
N 1220 -600 1320 -600 {lab=VDD}
N 1220 -390 1220 -360 {lab=P1B2}
N 1140 -330 1180 -330 {lab=PH1}
N 1220 -300 1220 -270 {lab=VSS}
N 1220 -330 1320 -330 {lab=VSS}
N 1620 -570 1620 -540 {lab=TGC}
N 1540 -600 1580 -600 {lab=PH1}
N 1620 -660 1620 -630 {lab=VDD}
N 1620 -600 1720 -600 {lab=VDD}
N 2020 -570 2020 -540 {lab=TGC}
N 1940 -600 1980 -600 {lab=CDB}
N 2020 -660 2020 -630 {lab=VDD}
N 2020 -600 2120 -600 {lab=VDD}
N 1620 -390 1620 -360 {lab=TGC}
N 1540 -330 1580 -330 {lab=PH1}
N 1620 -300 1620 -270 {lab=NAND_MID}
N 1620 -330 1720 -330 {lab=VSS}
N 2020 -390 2020 -360 {lab=NAND_MID}
N 1940 -330 1980 -330 {lab=CDB}
N 2020 -300 2020 -270 {lab=VSS}
N 2020 -330 2120 -330 {lab=VSS}
N 820 30 820 60 {lab=PH1DB}
N 740 0 780 0 {lab=GB}
N 820 -60 820 -30 {lab=VDD}
N 820 0 920 0 {lab=VDD}
N 820 210 820 240 {lab=PH1DB}
N 740 270 780 270 {lab=GB}
N 820 300 820 330 {lab=VSS}
N 820 270 920 270 {lab=VSS}
N 0 540 0 570 {lab=CDT}
N 0 630 0 660 {lab=CDB}
N 420 630 420 660 {lab=CDT}
N 340 600 380 600 {lab=GB}
N 420 540 420 570 {lab=VDD}
N 420 600 520 600 {lab=CDT}
N 820 630 820 660 {lab=GB}
N 740 600 780 600 {lab=P1B}
N 820 540 820 570 {lab=CDT}
N 820 600 920 600 {lab=CDT}
N 1220 540 1220 570 {lab=GB}
N 1140 600 1180 600 {lab=P1B}
N 1220 630 1220 660 {lab=VSS}
N 1220 600 1320 600 {lab=VSS}
N 1620 540 1620 570 {lab=BP}
N 1540 600 1580 600 {lab=GB}
N 1620 630 1620 660 {lab=VCM}
N 1620 600 1720 600 {lab=VSS}
N 2020 540 2020 570 {lab=BN}
N 1940 600 1980 600 {lab=GB}
N 2020 630 2020 660 {lab=VCM}
N 2020 600 2120 600 {lab=VSS}
N 200 910 200 940 {lab=VDD}
N 200 1260 200 1290 {lab=VSS}
N 10 1000 50 1000 {lab=INP}
N 350 1020 380 1020 {lab=SP}
N 350 1060 380 1060 {lab=GP}
N 350 1100 380 1100 {lab=CBTP}
N 350 1140 380 1140 {lab=CBBP}
N 10 1040 50 1040 {lab=GB}
N 10 1080 50 1080 {lab=PH1DB}
N 10 1120 50 1120 {lab=P1B2}
N 10 1160 50 1160 {lab=TGC}
N 10 1200 50 1200 {lab=PH2B}
N 350 1180 380 1180 {lab=RCHP}
N 900 910 900 940 {lab=VDD}
N 900 1260 900 1290 {lab=VSS}
N 710 1000 750 1000 {lab=INN}
N 1050 1020 1080 1020 {lab=SN}
N 1050 1060 1080 1060 {lab=GN}
N 1050 1100 1080 1100 {lab=CBTN}
N 1050 1140 1080 1140 {lab=CBBN}
N 710 1040 750 1040 {lab=GB}
N 710 1080 750 1080 {lab=PH1DB}
N 710 1120 750 1120 {lab=P1B2}
N 710 1160 750 1160 {lab=TGC}
N 710 1200 750 1200 {lab=PH2B}
N 1050 1180 1080 1180 {lab=RCHN}
N 1600 1040 1600 1070 {lab=BP}
N 1600 1130 1600 1160 {lab=SP}
N 2000 1040 2000 1070 {lab=BN}
N 2000 1130 2000 1160 {lab=SN}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -500 -480 0 0 {name=p4 lab=INN}
C {ipin.sym} -500 -440 0 0 {name=p5 lab=VCM}
C {ipin.sym} -500 -400 0 0 {name=p6 lab=PH1}
C {ipin.sym} -500 -360 0 0 {name=p7 lab=PH2}
C {iopin.sym} -500 -320 0 0 {name=p8 lab=SP}
C {iopin.sym} -500 -280 0 0 {name=p9 lab=SN}
C {iopin.sym} -500 -240 0 0 {name=p10 lab=BP}
C {iopin.sym} -500 -200 0 0 {name=p11 lab=BN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=INV1_P W="tcleval($::size(inv1_p_w))" L="tcleval($::size(inv1_p_l))" nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -540 0 1 {name=l12 sig_type=std_logic lab=P1B}
C {lab_pin.sym} -60 -600 0 0 {name=l13 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 -660 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -600 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -330 0 0 {name=INV1_N W="tcleval($::size(inv1_n_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l16 sig_type=std_logic lab=P1B}
C {lab_pin.sym} -60 -330 0 0 {name=l17 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 -270 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -330 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=INV2_P W="tcleval($::size(inv2_p_w))" L="tcleval($::size(inv2_p_l))" nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -540 0 1 {name=l20 sig_type=std_logic lab=CDB}
C {lab_pin.sym} 340 -600 0 0 {name=l21 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 420 -660 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -600 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -330 0 0 {name=INV2_N W="tcleval($::size(inv2_n_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -390 0 1 {name=l24 sig_type=std_logic lab=CDB}
C {lab_pin.sym} 340 -330 0 0 {name=l25 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 420 -270 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=INV3_P W="tcleval($::size(inv3_p_w))" L="tcleval($::size(inv3_p_l))" nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -540 0 1 {name=l28 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 740 -600 0 0 {name=l29 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 820 -660 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -600 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -330 0 0 {name=INV3_N W="tcleval($::size(inv3_n_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -390 0 1 {name=l32 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 740 -330 0 0 {name=l33 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 820 -270 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -330 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -600 0 0 {name=INV7_P W="tcleval($::size(inv7_p_w))" L="tcleval($::size(inv7_p_l))" nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -540 0 1 {name=l36 sig_type=std_logic lab=P1B2}
C {lab_pin.sym} 1140 -600 0 0 {name=l37 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1220 -660 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -600 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -330 0 0 {name=INV7_N W="tcleval($::size(inv7_n_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -390 0 1 {name=l40 sig_type=std_logic lab=P1B2}
C {lab_pin.sym} 1140 -330 0 0 {name=l41 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1220 -270 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -600 0 0 {name=NANDP1 W="tcleval($::size(nand_p_w))" L="tcleval($::size(nand_p_l))" nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -540 0 1 {name=l44 sig_type=std_logic lab=TGC}
C {lab_pin.sym} 1540 -600 0 0 {name=l45 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1620 -660 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -600 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -600 0 0 {name=NANDP2 W="tcleval($::size(nand_keeper_w))" L="tcleval($::size(nand_keeper_l))" nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -540 0 1 {name=l48 sig_type=std_logic lab=TGC}
C {lab_pin.sym} 1940 -600 0 0 {name=l49 sig_type=std_logic lab=CDB}
C {lab_pin.sym} 2020 -660 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -600 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -330 0 0 {name=NANDN1 W="tcleval($::size(nand_n_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -390 0 1 {name=l52 sig_type=std_logic lab=TGC}
C {lab_pin.sym} 1540 -330 0 0 {name=l53 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1620 -270 0 1 {name=l54 sig_type=std_logic lab=NAND_MID}
C {lab_pin.sym} 1720 -330 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -330 0 0 {name=NANDN2 W="tcleval($::size(nand_n_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -390 0 1 {name=l56 sig_type=std_logic lab=NAND_MID}
C {lab_pin.sym} 1940 -330 0 0 {name=l57 sig_type=std_logic lab=CDB}
C {lab_pin.sym} 2020 -270 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -330 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=INV4_P W="tcleval($::size(inv4_p_w))" L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 60 0 1 {name=l128 sig_type=std_logic lab=PH1DB}
C {lab_pin.sym} 740 0 0 0 {name=l129 sig_type=std_logic lab=GB}
C {lab_pin.sym} 820 -60 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 270 0 0 {name=INV4_N W="tcleval($::size(inv4_n_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l132 sig_type=std_logic lab=PH1DB}
C {lab_pin.sym} 740 270 0 0 {name=l133 sig_type=std_logic lab=GB}
C {lab_pin.sym} 820 330 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 270 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CD W="tcleval($::size(unit_w))" L="tcleval($::size(unit_w))" MF="tcleval($::size(cd_units))" model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 540 0 1 {name=l60 sig_type=std_logic lab=CDT}
C {lab_pin.sym} 0 660 0 1 {name=l61 sig_type=std_logic lab=CDB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=DCLAMP W="tcleval($::size(doubler_clamp_w))" L="tcleval($::size(doubler_clamp_l))" nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 660 0 1 {name=l62 sig_type=std_logic lab=CDT}
C {lab_pin.sym} 340 600 0 0 {name=l63 sig_type=std_logic lab=GB}
C {lab_pin.sym} 420 540 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 600 0 1 {name=l65 sig_type=std_logic lab=CDT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=DUP W="tcleval($::size(doubler_up_w))" L="tcleval($::size(doubler_up_l))" nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 660 0 1 {name=l66 sig_type=std_logic lab=GB}
C {lab_pin.sym} 740 600 0 0 {name=l67 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 820 540 0 1 {name=l68 sig_type=std_logic lab=CDT}
C {lab_pin.sym} 920 600 0 1 {name=l69 sig_type=std_logic lab=CDT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=DDOWN W="tcleval($::size(doubler_down_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 540 0 1 {name=l70 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1140 600 0 0 {name=l71 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1220 660 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 600 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=BOTP W="tcleval($::size(bottom_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 540 0 1 {name=l74 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1540 600 0 0 {name=l75 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1620 660 0 1 {name=l76 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1720 600 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=BOTN W="tcleval($::size(bottom_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 540 0 1 {name=l78 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1940 600 0 0 {name=l79 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2020 660 0 1 {name=l80 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2120 600 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {bootstrap_switch.sym} 200 1100 0 0 {name=XHP }
C {lab_pin.sym} 200 910 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 1290 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10 1000 0 0 {name=l84 sig_type=std_logic lab=INP}
C {lab_pin.sym} 380 1020 0 1 {name=l85 sig_type=std_logic lab=SP}
C {lab_pin.sym} 380 1060 0 1 {name=l86 sig_type=std_logic lab=GP}
C {lab_pin.sym} 380 1100 0 1 {name=l87 sig_type=std_logic lab=CBTP}
C {lab_pin.sym} 380 1140 0 1 {name=l88 sig_type=std_logic lab=CBBP}
C {lab_pin.sym} 10 1040 0 0 {name=l89 sig_type=std_logic lab=GB}
C {lab_pin.sym} 10 1080 0 0 {name=l90 sig_type=std_logic lab=PH1DB}
C {lab_pin.sym} 10 1120 0 0 {name=l91 sig_type=std_logic lab=P1B2}
C {lab_pin.sym} 10 1160 0 0 {name=l92 sig_type=std_logic lab=TGC}
C {lab_pin.sym} 10 1200 0 0 {name=l93 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 380 1180 0 1 {name=l94 sig_type=std_logic lab=RCHP}
C {bootstrap_switch.sym} 900 1100 0 0 {name=XHN }
C {lab_pin.sym} 900 910 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 1290 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 710 1000 0 0 {name=l97 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1080 1020 0 1 {name=l98 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1080 1060 0 1 {name=l99 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1080 1100 0 1 {name=l100 sig_type=std_logic lab=CBTN}
C {lab_pin.sym} 1080 1140 0 1 {name=l101 sig_type=std_logic lab=CBBN}
C {lab_pin.sym} 710 1040 0 0 {name=l102 sig_type=std_logic lab=GB}
C {lab_pin.sym} 710 1080 0 0 {name=l103 sig_type=std_logic lab=PH1DB}
C {lab_pin.sym} 710 1120 0 0 {name=l104 sig_type=std_logic lab=P1B2}
C {lab_pin.sym} 710 1160 0 0 {name=l105 sig_type=std_logic lab=TGC}
C {lab_pin.sym} 710 1200 0 0 {name=l106 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1080 1180 0 1 {name=l107 sig_type=std_logic lab=RCHN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1100 0 0 {name=CSP W="tcleval($::size(unit_w))" L="tcleval($::size(unit_w))" MF="tcleval($::size(cs_units))" model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 1040 0 1 {name=l108 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1600 1160 0 1 {name=l109 sig_type=std_logic lab=SP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1100 0 0 {name=CSN W="tcleval($::size(unit_w))" L="tcleval($::size(unit_w))" MF="tcleval($::size(cs_units))" model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 1040 0 1 {name=l110 sig_type=std_logic lab=BN}
C {lab_pin.sym} 2000 1160 0 1 {name=l111 sig_type=std_logic lab=SN}
