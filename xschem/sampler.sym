v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* sampler: build/netlist/sampler.spice, supplied at simulation"
}
V {}
S {}
E {}
L 4 -130 -120 130 -120 {}
L 4 -130 120 130 120 {}
L 4 -130 -120 -130 120 {}
L 4 130 -120 130 120 {}
L 4 -150 -80 -130 -80 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 0 -130 0 {}
L 4 -150 40 -130 40 {}
L 4 -150 80 -130 80 {}
L 4 130 -60 150 -60 {}
L 4 130 -20 150 -20 {}
L 4 130 20 150 20 {}
L 4 130 60 150 60 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -152.5 -82.5 -147.5 -77.5 {name=INP dir=in}
B 5 -152.5 -42.5 -147.5 -37.5 {name=INN dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=VCM dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=PH1 dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=PH2 dir=in}
B 5 147.5 -62.5 152.5 -57.5 {name=SP dir=inout}
B 5 147.5 -22.5 152.5 -17.5 {name=SN dir=inout}
B 5 147.5 17.5 152.5 22.5 {name=BP dir=inout}
B 5 147.5 57.5 152.5 62.5 {name=BN dir=inout}
T {INP} -125 -88 0 0 0.2 0.2 {}
T {INN} -125 -48 0 0 0.2 0.2 {}
T {VCM} -125 -8 0 0 0.2 0.2 {}
T {PH1} -125 32 0 0 0.2 0.2 {}
T {PH2} -125 72 0 0 0.2 0.2 {}
T {SP} 125 -68 0 1 0.2 0.2 {}
T {SN} 125 -28 0 1 0.2 0.2 {}
T {BP} 125 12 0 1 0.2 0.2 {}
T {BN} 125 52 0 1 0.2 0.2 {}
T {VDD} 0 -115 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 100 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 140 -145 0 0 0.25 0.25 {}
