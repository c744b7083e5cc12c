v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Settling testbench} -200 -400 0 0 0.6 0.6 {}
T {supplies} -40 -200 0 0 0.4 0.4 {}
T {clocks} 480 -200 0 0 0.4 0.4 {}
T {device under test} -40 330 0 0 0.4 0.4 {}
T {readout} 760 330 0 0 0.4 0.4 {}
T {reset 1.5 ns before the middle of the gap between PH1 and PH2, transfer from PH2 rise + 2 ns to PH2 fall - 2 ns, each edge at least 1 ns from a clock edge} 760 380 0 0 0.3 0.3 {}
T {inputs} 1740 -200 0 0 0.4 0.4 {}
T {a transfer in every period, as in the integrator} 1380 170 0 0 0.3 0.3 {}
T {steps during hold of periods 7, 16 and 23, at 0.72 of the period} 1740 230 0 0 0.3 0.3 {}
T {csample is the nominal Cs, cs_units MIM units of (unit_w + 0.15) um square at 2 fF/um2} -40 1000 0 0 0.3 0.3 {}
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
N 1340 550 1340 580 {lab=vgp}
N 1300 520 1260 520 {lab=xfer}
N 1300 540 1280 540 {lab=0}
N 1560 490 1560 460 {lab=bn}
N 1560 550 1560 580 {lab=vgn}
N 1520 520 1480 520 {lab=xfer}
N 1520 540 1500 540 {lab=0}
N 1780 490 1780 460 {lab=vgp}
N 1780 550 1780 580 {lab=vcm}
N 1960 490 1960 460 {lab=vgn}
N 1960 550 1960 580 {lab=vcm}
N 900 730 900 700 {lab=qp}
N 900 790 900 820 {lab=0}
N 1080 730 1080 700 {lab=qn}
N 1080 790 1080 820 {lab=0}
N 1260 730 1260 700 {lab=qp}
N 1260 790 1260 820 {lab=0}
N 1440 730 1440 700 {lab=qn}
N 1440 790 1440 820 {lab=0}
N 1680 730 1680 700 {lab=qp}
N 1680 790 1680 820 {lab=0}
N 1640 760 1600 760 {lab=rst}
N 1640 780 1620 780 {lab=0}
N 1900 730 1900 700 {lab=qn}
N 1900 790 1900 820 {lab=0}
N 1860 760 1820 760 {lab=rst}
N 1860 780 1840 780 {lab=0}
N 1120 -30 1120 -60 {lab=rst}
N 1120 30 1120 60 {lab=0}
N 1420 -30 1420 -60 {lab=xfer}
N 1420 30 1420 60 {lab=0}
N 1780 -30 1780 -60 {lab=inp}
N 1780 30 1780 60 {lab=0}
N 2100 -30 2100 -60 {lab=inn}
N 2100 30 2100 60 {lab=0}
C {vsource.sym} 0 0 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 0 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 60 0 0 {name=l2 lab=0}
C {vsource.sym} 160 0 0 0 {name=vss value=0 savecurrent=false}
C {lab_pin.sym} 160 -60 0 1 {name=l3 sig_type=std_logic lab=vss}
C {gnd.sym} 160 60 0 0 {name=l4 lab=0}
C {vsource.sym} 320 0 0 0 {name=vcm value=\{vcm\} savecurrent=false}
C {lab_pin.sym} 320 -60 0 1 {name=l5 sig_type=std_logic lab=vcm}
C {gnd.sym} 320 60 0 0 {name=l6 lab=0}
C {vsource.sym} 520 0 0 0 {name=vph1 value="pulse(0 \{vdd\} \{ph1_delay\} \{clock_edge\} \{clock_edge\} \{ph1_width\} \{tper\})" savecurrent=false}
C {lab_pin.sym} 520 -60 0 1 {name=l7 sig_type=std_logic lab=ph1}
C {gnd.sym} 520 60 0 0 {name=l8 lab=0}
C {vsource.sym} 820 0 0 0 {name=vph2 value="pulse(0 \{vdd\} \{ph2_delay\} \{clock_edge\} \{clock_edge\} \{ph2_width\} \{tper\})" savecurrent=false}
C {lab_pin.sym} 820 -60 0 1 {name=l9 sig_type=std_logic lab=ph2}
C {gnd.sym} 820 60 0 0 {name=l10 lab=0}
C {sampler.sym} 300 600 0 0 {name=xdut}
C {lab_pin.sym} 300 430 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 770 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 520 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 110 560 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 110 600 0 0 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 110 640 0 0 {name=l16 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 110 680 0 0 {name=l17 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 490 540 0 1 {name=l18 sig_type=std_logic lab=sp}
C {lab_pin.sym} 490 580 0 1 {name=l19 sig_type=std_logic lab=sn}
C {lab_pin.sym} 490 620 0 1 {name=l20 sig_type=std_logic lab=bp}
C {lab_pin.sym} 490 660 0 1 {name=l21 sig_type=std_logic lab=bn}
C {switch_ngspice.sym} 900 520 0 0 {name=s_sp model=readsw}
C {lab_pin.sym} 900 460 0 1 {name=l22 sig_type=std_logic lab=sp}
C {lab_pin.sym} 900 580 0 1 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 520 0 0 {name=l24 sig_type=std_logic lab=xfer}
C {gnd.sym} 840 540 0 0 {name=l25 lab=0}
C {switch_ngspice.sym} 1120 520 0 0 {name=s_sn model=readsw}
C {lab_pin.sym} 1120 460 0 1 {name=l26 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1120 580 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1040 520 0 0 {name=l28 sig_type=std_logic lab=xfer}
C {gnd.sym} 1060 540 0 0 {name=l29 lab=0}
C {switch_ngspice.sym} 1340 520 0 0 {name=s_bp model=readsw}
C {lab_pin.sym} 1340 460 0 1 {name=l30 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1340 580 0 1 {name=l31 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1260 520 0 0 {name=l32 sig_type=std_logic lab=xfer}
C {gnd.sym} 1280 540 0 0 {name=l33 lab=0}
C {switch_ngspice.sym} 1560 520 0 0 {name=s_bn model=readsw}
C {lab_pin.sym} 1560 460 0 1 {name=l34 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1560 580 0 1 {name=l35 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1480 520 0 0 {name=l36 sig_type=std_logic lab=xfer}
C {gnd.sym} 1500 540 0 0 {name=l37 lab=0}
C {vsource.sym} 1780 520 0 0 {name=vvgp value=0 savecurrent=false}
C {lab_pin.sym} 1780 460 0 1 {name=l38 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1780 580 0 1 {name=l39 sig_type=std_logic lab=vcm}
C {vsource.sym} 1960 520 0 0 {name=vvgn value=0 savecurrent=false}
C {lab_pin.sym} 1960 460 0 1 {name=l40 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1960 580 0 1 {name=l41 sig_type=std_logic lab=vcm}
C {cccs.sym} 900 760 2 0 {name=fqp vnam=vvgp value=1}
C {lab_pin.sym} 900 700 0 1 {name=l42 sig_type=std_logic lab=qp}
C {gnd.sym} 900 820 0 0 {name=l43 lab=0}
C {cccs.sym} 1080 760 2 0 {name=fqn vnam=vvgn value=1}
C {lab_pin.sym} 1080 700 0 1 {name=l44 sig_type=std_logic lab=qn}
C {gnd.sym} 1080 820 0 0 {name=l45 lab=0}
C {capa.sym} 1260 760 0 0 {name=cqp value=\{csample\} m=1}
C {lab_pin.sym} 1260 700 0 1 {name=l46 sig_type=std_logic lab=qp}
C {gnd.sym} 1260 820 0 0 {name=l47 lab=0}
C {capa.sym} 1440 760 0 0 {name=cqn value=\{csample\} m=1}
C {lab_pin.sym} 1440 700 0 1 {name=l48 sig_type=std_logic lab=qn}
C {gnd.sym} 1440 820 0 0 {name=l49 lab=0}
C {switch_ngspice.sym} 1680 760 0 0 {name=s_rp model=readsw}
C {lab_pin.sym} 1680 700 0 1 {name=l50 sig_type=std_logic lab=qp}
C {gnd.sym} 1680 820 0 0 {name=l51 lab=0}
C {lab_pin.sym} 1600 760 0 0 {name=l52 sig_type=std_logic lab=rst}
C {gnd.sym} 1620 780 0 0 {name=l53 lab=0}
C {switch_ngspice.sym} 1900 760 0 0 {name=s_rn model=readsw}
C {lab_pin.sym} 1900 700 0 1 {name=l54 sig_type=std_logic lab=qn}
C {gnd.sym} 1900 820 0 0 {name=l55 lab=0}
C {lab_pin.sym} 1820 760 0 0 {name=l56 sig_type=std_logic lab=rst}
C {gnd.sym} 1840 780 0 0 {name=l57 lab=0}
C {vsource.sym} 1120 0 0 0 {name=vrst value="pulse(0 1 \{rst_delay\} \{read_edge\} \{read_edge\} \{rst_width\} \{tper\})" savecurrent=false}
C {lab_pin.sym} 1120 -60 0 1 {name=l58 sig_type=std_logic lab=rst}
C {gnd.sym} 1120 60 0 0 {name=l59 lab=0}
C {vsource.sym} 1420 0 0 0 {name=vxfer value="pulse(0 1 \{xfer_delay\} \{read_edge\} \{read_edge\} \{xfer_end-xfer_delay-read_edge\} \{tper\})" savecurrent=false}
C {lab_pin.sym} 1420 -60 0 1 {name=l60 sig_type=std_logic lab=xfer}
C {gnd.sym} 1420 60 0 0 {name=l61 lab=0}
C {vsource.sym} 1780 0 0 0 {name=vinp value="pwl(0 \{vcm\} \{7*tper+step_at\} \{vcm\}
+ \{7*tper+step_at+step_edge\} \{input_high\} \{16*tper+step_at\} \{input_high\}
+ \{16*tper+step_at+step_edge\} \{vcm\} \{23*tper+step_at\} \{vcm\}
+ \{23*tper+step_at+step_edge\} \{input_low\})" savecurrent=false}
C {lab_pin.sym} 1780 -60 0 1 {name=l62 sig_type=std_logic lab=inp}
C {gnd.sym} 1780 60 0 0 {name=l63 lab=0}
C {vsource.sym} 2100 0 0 0 {name=vinn value="pwl(0 \{vcm\} \{7*tper+step_at\} \{vcm\}
+ \{7*tper+step_at+step_edge\} \{input_low\} \{16*tper+step_at\} \{input_low\}
+ \{16*tper+step_at+step_edge\} \{vcm\} \{23*tper+step_at\} \{vcm\}
+ \{23*tper+step_at+step_edge\} \{input_high\})" savecurrent=false}
C {lab_pin.sym} 2100 -60 0 1 {name=l64 sig_type=std_logic lab=inn}
C {gnd.sym} 2100 60 0 0 {name=l65 lab=0}
C {code_shown.sym} 0 1080 0 0 {name=params only_toplevel=true value="tcleval(.param vdd=$::design(vdd) vcm=$::design(vcm) csample=[format %.8g [expr \{$::size(cs_units) * 2e-15 * ($::size(unit_w) + 0.15)**2\}]]
.param tper=[expr \{1.0 / $::design(clock_hz)\}] clock_edge=$::design(edge_ns)n
.param ph1_delay=$::design(ph1_rise_ns)n ph1_width=[expr \{$::design(ph1_fall_ns) - $::design(ph1_rise_ns) - $::design(edge_ns)\}]n
.param ph2_delay=$::design(ph2_rise_ns)n ph2_width=[expr \{$::design(ph2_fall_ns) - $::design(ph2_rise_ns) - $::design(edge_ns)\}]n
.param read_edge=0.5n rst_width=1.5n rst_delay=[expr \{($::design(ph1_fall_ns) + $::design(edge_ns) + $::design(ph2_rise_ns)) / 2.0 - 1.5\}]n
.param xfer_delay=[expr \{$::design(ph2_rise_ns) + 2\}]n xfer_end=[expr \{$::design(ph2_fall_ns) - 2\}]n
.param input_low=$::design(input_low) input_high=$::design(input_high)
.param step_at=\{0.72*tper\} step_edge=\{tper/250\})"}
C {code_shown.sym} 900 1080 0 0 {name=control only_toplevel=true value=".model readsw sw vt=0.5 vh=0.05 ron=100 roff=1e10
.tran \{tper\} \{33*tper\} 0 \{tper/2500\}
.control
set num_threads=1
option method=gear rshunt=1e12
run
let sample = v(qp) - v(qn)
let residual = v(inp) - v(sp) + v(bp) - v(inn) + v(sn) - v(bn)
let opening = v(xdut.gb) - v(vcm)
let input = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata settle_edge.dat residual opening input
linearize sample
wrdata settle.dat sample
.endc"}
