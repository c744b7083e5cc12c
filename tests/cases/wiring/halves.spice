* hand-made extracted sampler for tests/wiring.test, values chosen so that each sum is easy by hand
.subckt sampler VDD VSS INP INN VCM PH1 PH2 SP SN BP BN
X0 cbtp cbbp sky130_fd_pr__cap_mim_m3_1 l=6.75 w=6.75
X1 SP gp INP xhp_bd sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.35
* positive half
Cw0 gp VSS 1e-15
Cw1 gp PH1 2e-15
Cw2 GP gb 5e-16
Cw3 gp net_n23_34_n0_13 2.5e-16
Cw4 gp gn 1e-16
Cw5 gp cbtp 1e-13
Cw6 gp cbbp 3e-15
Cw7 gp xhp_bd 4e-15
Cw8 gp SP 6e-15
Cw9 cbtp VSS 1e-14
Cw10 cbtp VDD 2e-15
Cw11 cbtp cbbp 5e-14
Cw12 cbtp sp 1e-15
Cw13 SP VSS 2e-14
Cw14 SP BP 1.5e-14
Cw15 SP SN 5e-15
Cw16 xhp_bd VSS 7e-15
Cw17 cbbp xhp_bd 2e-15
* negative half
Cw20 gn VSS 2e-15
Cw21 gn ph2b 1e-15
Cw22 gn cbtn 1e-13
Cw23 gn xhn_bd 5e-15
Cw24 gn cbbn 1e-15
Cw25 cbtn VSS 8e-15
Cw26 cbtn cbbn 4e-14
Cw27 cbtn SN 2e-15
Cw28 SN VSS 1e-14
Cw29 SN gn 3e-15
Cw30 SN INN 4e-15
Cw31 SN
+ VDD 1e-15
* driven nets
Cw40 p1b VDD 4e-15
Cw41 P1B VSS 6e-15
Cw42 p1b p1b2 2e-15
Cw43 p1b2 VSS 5e-15
Cw44 ph2b VSS 3e-15
Cw45 ph2b VDD 4e-15
Cw46 tgc VSS 1.6e-14
Cw47 tgc ph1db 3e-15
Cw48 ph1db VDD 2e-15
Cw49 rchp VSS 6e-15
Cw50 rchn VSS 4e-15
Cw51 rchn rchp 1e-15
Cw52 gb VDD 1e-14
Cw53 gb CDT 7e-15
Cw54 cdt VSS 2e-14
Cw55 cdt cdb 3e-14
Cw56 cdb gb 8e-15
Cw57 cdb VSS 2.5e-14
Cw58 cdb VDD 3e-15
Rfloat0 net_n23_34_n0_13 0 1e15
.ends sampler
