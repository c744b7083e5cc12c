* hand-made extracted sampler for tests/wiring.test: halves.spice without the net gp
.subckt sampler VDD VSS INP INN VCM PH1 PH2 SP SN BP BN
X0 cbtp cbbp sky130_fd_pr__cap_mim_m3_1 l=6.75 w=6.75
* positive half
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
Rfloat0 net_n23_34_n0_13 0 1e15
.ends sampler
