v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped switch, one half} -560 -560 0 0 0.6 0.6 {}
T {gate boost} -40 -520 0 0 0.4 0.4 {}
T {input switch} -40 -170 0 0 0.4 0.4 {}
T {hold} -40 180 0 0 0.4 0.4 {}
T {recharge NOR2} -40 530 0 0 0.4 0.4 {}
N 20 -370 20 -340 {lab=CBT}
N -60 -400 -20 -400 {lab=G}
N 20 -460 20 -430 {lab=VDD}
N 20 -400 120 -400 {lab=CBT}
N 420 -370 420 -340 {lab=G}
N 340 -400 380 -400 {lab=TGC}
N 420 -460 420 -430 {lab=CBT}
N 420 -400 520 -400 {lab=CBT}
N 820 -460 820 -430 {lab=CBT}
N 740 -400 780 -400 {lab=GB}
N 820 -370 820 -340 {lab=G}
N 820 -400 920 -400 {lab=VSS}
N 0 -110 0 -80 {lab=CBT}
N 0 -20 0 10 {lab=CBB}
N 420 -110 420 -80 {lab=CBB}
N 340 -50 380 -50 {lab=G}
N 420 -20 420 10 {lab=IN}
N 420 -50 520 -50 {lab=BD}
N 820 -110 820 -80 {lab=S}
N 740 -50 780 -50 {lab=G}
N 820 -20 820 10 {lab=IN}
N 820 -50 920 -50 {lab=BD}
N 1220 -110 1220 -80 {lab=BD}
N 1140 -50 1180 -50 {lab=G}
N 1220 -20 1220 10 {lab=IN}
N 1220 -50 1320 -50 {lab=BD}
N 20 240 20 270 {lab=CBB}
N -60 300 -20 300 {lab=RCH}
N 20 330 20 360 {lab=VSS}
N 20 300 120 300 {lab=VSS}
N 420 240 420 270 {lab=BD}
N 340 300 380 300 {lab=RCH}
N 420 330 420 360 {lab=VSS}
N 420 300 520 300 {lab=VSS}
N 820 240 820 270 {lab=G}
N 740 300 780 300 {lab=PH1DB}
N 820 330 820 360 {lab=DIS}
N 820 300 920 300 {lab=VSS}
N 1220 240 1220 270 {lab=DIS}
N 1140 300 1180 300 {lab=P1B}
N 1220 330 1220 360 {lab=VSS}
N 1220 300 1320 300 {lab=VSS}
N 20 680 20 710 {lab=NOR_MID}
N -60 650 -20 650 {lab=PH2B}
N 20 590 20 620 {lab=VDD}
N 20 650 120 650 {lab=VDD}
N 420 680 420 710 {lab=RCH}
N 340 650 380 650 {lab=G}
N 420 590 420 620 {lab=NOR_MID}
N 420 650 520 650 {lab=VDD}
N 820 590 820 620 {lab=RCH}
N 740 650 780 650 {lab=PH2B}
N 820 680 820 710 {lab=VSS}
N 820 650 920 650 {lab=VSS}
N 1220 590 1220 620 {lab=RCH}
N 1140 650 1180 650 {lab=G}
N 1220 680 1220 710 {lab=VSS}
N 1220 650 1320 650 {lab=VSS}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 -320 0 0 {name=p3 lab=IN}
C {iopin.sym} -500 -280 0 0 {name=p4 lab=S}
C {opin.sym} -500 -240 0 0 {name=p5 lab=G}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=CBT}
C {iopin.sym} -500 -160 0 0 {name=p7 lab=CBB}
C {ipin.sym} -500 -120 0 0 {name=p8 lab=GB}
C {ipin.sym} -500 -80 0 0 {name=p9 lab=PH1DB}
C {ipin.sym} -500 -40 0 0 {name=p10 lab=P1B}
C {ipin.sym} -500 0 0 0 {name=p11 lab=TGC}
C {ipin.sym} -500 40 0 0 {name=p12 lab=PH2B}
C {opin.sym} -500 80 0 0 {name=p13 lab=RCH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=CLAMP W="tcleval($::size(clamp_w))" L="tcleval($::size(clamp_l))" nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -340 0 1 {name=l14 sig_type=std_logic lab=CBT}
C {lab_pin.sym} -60 -400 0 0 {name=l15 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -460 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -400 0 1 {name=l17 sig_type=std_logic lab=CBT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=CONN W="tcleval($::size(connect_w))" L="tcleval($::size(connect_l))" nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -340 0 1 {name=l18 sig_type=std_logic lab=G}
C {lab_pin.sym} 340 -400 0 0 {name=l19 sig_type=std_logic lab=TGC}
C {lab_pin.sym} 420 -460 0 1 {name=l20 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 520 -400 0 1 {name=l21 sig_type=std_logic lab=CBT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -400 0 0 {name=HELP W="tcleval($::size(helper_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -460 0 1 {name=l22 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 740 -400 0 0 {name=l23 sig_type=std_logic lab=GB}
C {lab_pin.sym} 820 -340 0 1 {name=l24 sig_type=std_logic lab=G}
C {lab_pin.sym} 920 -400 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -50 0 0 {name=CB W="tcleval($::size(unit_w))" L="tcleval($::size(unit_w))" MF="tcleval($::size(cb_units))" model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -110 0 1 {name=l26 sig_type=std_logic lab=CBT}
C {lab_pin.sym} 0 10 0 1 {name=l27 sig_type=std_logic lab=CBB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -50 0 0 {name=PLATE W="tcleval($::size(plate_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=l28 sig_type=std_logic lab=CBB}
C {lab_pin.sym} 340 -50 0 0 {name=l29 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 10 0 1 {name=l30 sig_type=std_logic lab=IN}
C {lab_pin.sym} 520 -50 0 1 {name=l31 sig_type=std_logic lab=BD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -50 0 0 {name=MAIN W="tcleval([expr double($::size(main_w)) / $::size(main_fingers)])" L="tcleval($::size(main_l))" nf=1 mult="tcleval($::size(main_fingers))" model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l32 sig_type=std_logic lab=S}
C {lab_pin.sym} 740 -50 0 0 {name=l33 sig_type=std_logic lab=G}
C {lab_pin.sym} 820 10 0 1 {name=l34 sig_type=std_logic lab=IN}
C {lab_pin.sym} 920 -50 0 1 {name=l35 sig_type=std_logic lab=BD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -50 0 0 {name=BODYT W="tcleval($::size(body_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l36 sig_type=std_logic lab=BD}
C {lab_pin.sym} 1140 -50 0 0 {name=l37 sig_type=std_logic lab=G}
C {lab_pin.sym} 1220 10 0 1 {name=l38 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1320 -50 0 1 {name=l39 sig_type=std_logic lab=BD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=RECH W="tcleval($::size(recharge_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 240 0 1 {name=l40 sig_type=std_logic lab=CBB}
C {lab_pin.sym} -60 300 0 0 {name=l41 sig_type=std_logic lab=RCH}
C {lab_pin.sym} 20 360 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=BODYH W="tcleval($::size(body_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 240 0 1 {name=l44 sig_type=std_logic lab=BD}
C {lab_pin.sym} 340 300 0 0 {name=l45 sig_type=std_logic lab=RCH}
C {lab_pin.sym} 420 360 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=DISU W="tcleval($::size(discharge_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 240 0 1 {name=l48 sig_type=std_logic lab=G}
C {lab_pin.sym} 740 300 0 0 {name=l49 sig_type=std_logic lab=PH1DB}
C {lab_pin.sym} 820 360 0 1 {name=l50 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 920 300 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=DISL W="tcleval($::size(discharge_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 240 0 1 {name=l52 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 1140 300 0 0 {name=l53 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1220 360 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 300 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 650 0 0 {name=NORP1 W="tcleval($::size(nor_p_w))" L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l56 sig_type=std_logic lab=NOR_MID}
C {lab_pin.sym} -60 650 0 0 {name=l57 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 20 590 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 650 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 650 0 0 {name=NORP2 W="tcleval($::size(nor_p_w))" L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 710 0 1 {name=l60 sig_type=std_logic lab=RCH}
C {lab_pin.sym} 340 650 0 0 {name=l61 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 590 0 1 {name=l62 sig_type=std_logic lab=NOR_MID}
C {lab_pin.sym} 520 650 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 650 0 0 {name=NORN1 W="tcleval($::size(nor_n_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=l64 sig_type=std_logic lab=RCH}
C {lab_pin.sym} 740 650 0 0 {name=l65 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 820 710 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 650 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 650 0 0 {name=NORN2 W="tcleval($::size(nor_n_w))" L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 590 0 1 {name=l68 sig_type=std_logic lab=RCH}
C {lab_pin.sym} 1140 650 0 0 {name=l69 sig_type=std_logic lab=G}
C {lab_pin.sym} 1220 710 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 650 0 1 {name=l71 sig_type=std_logic lab=VSS}
