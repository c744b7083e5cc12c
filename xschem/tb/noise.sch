v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Track-mode noise testbench} -200 -400 0 0 0.6 0.6 {}
T {supplies} -40 -200 0 0 0.4 0.4 {}
T {clocks, held in track for the operating point} 480 -200 0 0 0.4 0.4 {}
T {device under test} -40 330 0 0 0.4 0.4 {}
T {transfer to VCM from PH2 rise + 2 ns to PH2 fall - 2 ns} 760 330 0 0 0.4 0.4 {}
T {inputs at VCM} 1740 -200 0 0 0.4 0.4 {}
T {holds on labelled nets: open (1e15 Ohm) in the transient, 1 Ohm for op and noise} 760 -480 0 0 0.4 0.4 {}
T {differential sample across the two Cs} 1740 330 0 0 0.4 0.4 {}
N 0 -30 0 -60 {lab=vdd}
N 0 30 0 60 {lab=0}
N 160 -30 160 -60 {lab=vss}
N 160 30 160 60 {lab=0}
N 320 -30 320 -60 {lab=vcm}
N 320 30 320 60 {lab=0}
N 520 -30 520 -60 {lab=ph1}
N 520 30 520 60 {lab=0}
N 820 -30 820 -60 {lab=ph2}
N 820 30 820 60 {lab=0}
N 1120 -30 1120 -60 {lab=xfer}
N 1120 30 1120 60 {lab=0}
N 1780 -30 1780 -60 {lab=inp}
N 1780 30 1780 60 {lab=vcm}
N 2100 -30 2100 -60 {lab=inn}
N 2100 30 2100 60 {lab=vcm}
N 300 460 300 430 {lab=vdd}
N 300 740 300 770 {lab=vss}
N 150 520 110 520 {lab=inp}
N 150 560 110 560 {lab=inn}
N 150 600 110 600 {lab=vcm}
N 150 640 110 640 {lab=ph1}
N 150 680 110 680 {lab=ph2}
N 450 540 490 540 {lab=sp}
N 450 580 490 580 {lab=sn}
N 450 620 490 620 {lab=bp}
N 450 660 490 660 {lab=bn}
N 900 490 900 460 {lab=sp}
N 900 550 900 580 {lab=vcm}
N 860 520 820 520 {lab=xfer}
N 860 540 840 540 {lab=0}
N 1120 490 1120 460 {lab=sn}
N 1120 550 1120 580 {lab=vcm}
N 1080 520 1040 520 {lab=xfer}
N 1080 540 1060 540 {lab=0}
N 1340 490 1340 460 {lab=bp}
N 1340 550 1340 580 {lab=vcm}
N 1300 520 1260 520 {lab=xfer}
N 1300 540 1280 540 {lab=0}
N 1560 490 1560 460 {lab=bn}
N 1560 550 1560 580 {lab=vcm}
N 1520 520 1480 520 {lab=xfer}
N 1520 540 1500 540 {lab=0}
N 800 -690 800 -720 {lab=xdut.cbtp}
N 800 -630 800 -600 {lab=hold_cbp}
N 800 -600 800 -570 {lab=hold_cbp}
N 800 -510 800 -480 {lab=xdut.cbbp}
N 1100 -690 1100 -720 {lab=xdut.cbtn}
N 1100 -630 1100 -600 {lab=hold_cbn}
N 1100 -600 1100 -570 {lab=hold_cbn}
N 1100 -510 1100 -480 {lab=xdut.cbbn}
N 1400 -690 1400 -720 {lab=xdut.gb}
N 1400 -630 1400 -600 {lab=hold_gb}
N 1400 -600 1400 -570 {lab=hold_gb}
N 1400 -510 1400 -480 {lab=0}
N 1820 490 1820 460 {lab=diff_p}
N 1820 550 1820 580 {lab=0}
N 1780 500 1740 500 {lab=sp}
N 1780 540 1740 540 {lab=bp}
N 2080 490 2080 460 {lab=diff}
N 2080 550 2080 580 {lab=diff_p}
N 2040 500 2000 500 {lab=bn}
N 2040 540 2000 540 {lab=sn}
C {vsource.sym} 0 0 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 0 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 60 0 0 {name=l2 lab=0}
C {vsource.sym} 160 0 0 0 {name=vss value=0 savecurrent=false}
C {lab_pin.sym} 160 -60 0 1 {name=l3 sig_type=std_logic lab=vss}
C {gnd.sym} 160 60 0 0 {name=l4 lab=0}
C {vsource.sym} 320 0 0 0 {name=vcm value=\{vcm\} savecurrent=false}
C {lab_pin.sym} 320 -60 0 1 {name=l5 sig_type=std_logic lab=vcm}
C {gnd.sym} 320 60 0 0 {name=l6 lab=0}
C {vsource.sym} 520 0 0 0 {name=vph1 value="dc \{vdd\} pulse(0 \{vdd\} \{ph1_delay\} \{clock_edge\} \{clock_edge\} \{ph1_width\} \{tper\})" savecurrent=false}
C {lab_pin.sym} 520 -60 0 1 {name=l7 sig_type=std_logic lab=ph1}
C {gnd.sym} 520 60 0 0 {name=l8 lab=0}
C {vsource.sym} 820 0 0 0 {name=vph2 value="dc 0 pulse(0 \{vdd\} \{ph2_delay\} \{clock_edge\} \{clock_edge\} \{ph2_width\} \{tper\})" savecurrent=false}
C {lab_pin.sym} 820 -60 0 1 {name=l9 sig_type=std_logic lab=ph2}
C {gnd.sym} 820 60 0 0 {name=l10 lab=0}
C {vsource.sym} 1120 0 0 0 {name=vxfer value="dc 0 pulse(0 1 \{xfer_delay\} \{read_edge\} \{read_edge\} \{xfer_end-xfer_delay-read_edge\} \{tper\})" savecurrent=false}
C {lab_pin.sym} 1120 -60 0 1 {name=l11 sig_type=std_logic lab=xfer}
C {gnd.sym} 1120 60 0 0 {name=l12 lab=0}
C {vsource.sym} 1780 0 0 0 {name=vinp value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 1780 -60 0 1 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1780 60 0 1 {name=l14 sig_type=std_logic lab=vcm}
C {vsource.sym} 2100 0 0 0 {name=vinn value=0 savecurrent=false}
C {lab_pin.sym} 2100 -60 0 1 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2100 60 0 1 {name=l16 sig_type=std_logic lab=vcm}
C {sampler.sym} 300 600 0 0 {name=xdut}
C {lab_pin.sym} 300 430 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 770 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 520 0 0 {name=l19 sig_type=std_logic lab=inp}
C {lab_pin.sym} 110 560 0 0 {name=l20 sig_type=std_logic lab=inn}
C {lab_pin.sym} 110 600 0 0 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 110 640 0 0 {name=l22 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 110 680 0 0 {name=l23 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 490 540 0 1 {name=l24 sig_type=std_logic lab=sp}
C {lab_pin.sym} 490 580 0 1 {name=l25 sig_type=std_logic lab=sn}
C {lab_pin.sym} 490 620 0 1 {name=l26 sig_type=std_logic lab=bp}
C {lab_pin.sym} 490 660 0 1 {name=l27 sig_type=std_logic lab=bn}
C {switch_ngspice.sym} 900 520 0 0 {name=s_sp model=readsw}
C {lab_pin.sym} 900 460 0 1 {name=l28 sig_type=std_logic lab=sp}
C {lab_pin.sym} 900 580 0 1 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 520 0 0 {name=l30 sig_type=std_logic lab=xfer}
C {gnd.sym} 840 540 0 0 {name=l31 lab=0}
C {switch_ngspice.sym} 1120 520 0 0 {name=s_sn model=readsw}
C {lab_pin.sym} 1120 460 0 1 {name=l32 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1120 580 0 1 {name=l33 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1040 520 0 0 {name=l34 sig_type=std_logic lab=xfer}
C {gnd.sym} 1060 540 0 0 {name=l35 lab=0}
C {switch_ngspice.sym} 1340 520 0 0 {name=s_bp model=readsw}
C {lab_pin.sym} 1340 460 0 1 {name=l36 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1340 580 0 1 {name=l37 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1260 520 0 0 {name=l38 sig_type=std_logic lab=xfer}
C {gnd.sym} 1280 540 0 0 {name=l39 lab=0}
C {switch_ngspice.sym} 1560 520 0 0 {name=s_bn model=readsw}
C {lab_pin.sym} 1560 460 0 1 {name=l40 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1560 580 0 1 {name=l41 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1480 520 0 0 {name=l42 sig_type=std_logic lab=xfer}
C {gnd.sym} 1500 540 0 0 {name=l43 lab=0}
C {res.sym} 800 -660 0 0 {name=rhold_cbp value="1e15 noisy=0" m=1}
C {lab_pin.sym} 800 -720 0 1 {name=l44 sig_type=std_logic lab=xdut.cbtp}
C {vsource.sym} 800 -540 0 0 {name=vhold_cbp value=0 savecurrent=false}
C {lab_pin.sym} 800 -480 0 1 {name=l45 sig_type=std_logic lab=xdut.cbbp}
C {lab_pin.sym} 800 -600 0 1 {name=l46 sig_type=std_logic lab=hold_cbp}
C {res.sym} 1100 -660 0 0 {name=rhold_cbn value="1e15 noisy=0" m=1}
C {lab_pin.sym} 1100 -720 0 1 {name=l47 sig_type=std_logic lab=xdut.cbtn}
C {vsource.sym} 1100 -540 0 0 {name=vhold_cbn value=0 savecurrent=false}
C {lab_pin.sym} 1100 -480 0 1 {name=l48 sig_type=std_logic lab=xdut.cbbn}
C {lab_pin.sym} 1100 -600 0 1 {name=l49 sig_type=std_logic lab=hold_cbn}
C {res.sym} 1400 -660 0 0 {name=rhold_gb value="1e15 noisy=0" m=1}
C {lab_pin.sym} 1400 -720 0 1 {name=l50 sig_type=std_logic lab=xdut.gb}
C {vsource.sym} 1400 -540 0 0 {name=vhold_gb value=0 savecurrent=false}
C {gnd.sym} 1400 -480 0 0 {name=l51 lab=0}
C {lab_pin.sym} 1400 -600 0 1 {name=l52 sig_type=std_logic lab=hold_gb}
C {vcvs.sym} 1820 520 0 0 {name=e_diff_p value=1}
C {lab_pin.sym} 1820 460 0 1 {name=l53 sig_type=std_logic lab=diff_p}
C {gnd.sym} 1820 580 0 0 {name=l54 lab=0}
C {lab_pin.sym} 1740 500 0 0 {name=l55 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1740 540 0 0 {name=l56 sig_type=std_logic lab=bp}
C {vcvs.sym} 2080 520 0 0 {name=e_diff value=1}
C {lab_pin.sym} 2080 460 0 1 {name=l57 sig_type=std_logic lab=diff}
C {lab_pin.sym} 2080 580 0 1 {name=l58 sig_type=std_logic lab=diff_p}
C {lab_pin.sym} 2000 500 0 0 {name=l59 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2000 540 0 0 {name=l60 sig_type=std_logic lab=sn}
C {code_shown.sym} 0 1080 0 0 {name=params only_toplevel=true value="tcleval(.param vdd=$::design(vdd) vcm=$::design(vcm)
.param tper=[expr \{1.0 / $::design(clock_hz)\}] clock_edge=$::design(edge_ns)n
.param ph1_delay=$::design(ph1_rise_ns)n ph1_width=[expr \{$::design(ph1_fall_ns) - $::design(ph1_rise_ns) - $::design(edge_ns)\}]n
.param ph2_delay=$::design(ph2_rise_ns)n ph2_width=[expr \{$::design(ph2_fall_ns) - $::design(ph2_rise_ns) - $::design(edge_ns)\}]n
.param read_edge=0.5n xfer_delay=[expr \{$::design(ph2_rise_ns) + 2\}]n xfer_end=[expr \{$::design(ph2_fall_ns) - 2\}]n
.param mid_track=[expr \{($::design(ph1_rise_ns) + $::design(ph1_fall_ns)) / 2.0\}]n)"}
C {code_shown.sym} 900 1080 0 0 {name=control only_toplevel=true value="tcleval(.model readsw sw vt=0.5 vh=0.05 ron=100 roff=1e10
.control
set num_threads=1
option method=gear rshunt=1e12
tran [expr \{1e-3 / $::design(clock_hz)\}] [expr \{4.0 / $::design(clock_hz) + ($::design(ph1_rise_ns) + $::design(ph1_fall_ns) + 4) * 0.5e-9\}] 0 [expr \{1e-3 / $::design(clock_hz)\}]
let cbp = v(xdut.cbtp) - v(xdut.cbbp)
let cbn = v(xdut.cbtn) - v(xdut.cbbn)
let gb = v(xdut.gb)
let half = mean(v(vdd)) / 2
meas tran rise_before when v(ph1)=$&half rise=4
meas tran fall_before when v(ph1)=$&half fall=4
meas tran rise_held when v(ph1)=$&half rise=5
let mid_before = rise_before + (fall_before - rise_before) / 2
let mid_held = rise_held + (fall_before - rise_before) / 2
meas tran cbp_before find cbp at=$&mid_before
meas tran cbn_before find cbn at=$&mid_before
meas tran gb_before find gb at=$&mid_before
meas tran cbp_held find cbp at=$&mid_held
meas tran cbn_held find cbn at=$&mid_held
meas tran gb_held find gb at=$&mid_held
echo cbp_before $&cbp_before > noise_op.txt
echo cbn_before $&cbn_before >> noise_op.txt
echo gb_before $&gb_before >> noise_op.txt
echo cbp_held $&cbp_held >> noise_op.txt
echo cbn_held $&cbn_held >> noise_op.txt
echo gb_held $&gb_held >> noise_op.txt
alter vhold_cbp dc = $&cbp_held
alter vhold_cbn dc = $&cbn_held
alter vhold_gb dc = $&gb_held
alter rhold_cbp = 1
alter rhold_cbn = 1
alter rhold_gb = 1
op
let vgs_p = v(xdut.gp) - v(inp)
let vgs_n = v(xdut.gn) - v(inn)
let vgs_bottom = v(xdut.gb) - v(vcm)
echo vgs_p $&vgs_p >> noise_op.txt
echo vgs_n $&vgs_n >> noise_op.txt
echo vgs_bottom $&vgs_bottom >> noise_op.txt
noise v(diff) vinp dec 20 1k 100G
setplot noise1
let psd = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat psd
.endc)"}
