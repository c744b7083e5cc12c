v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -140 130 -140 {}
L 4 -130 140 130 140 {}
L 4 -130 -140 -130 140 {}
L 4 130 -140 130 140 {}
L 4 -150 -100 -130 -100 {}
L 4 -150 -60 -130 -60 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 20 -130 20 {}
L 4 -150 60 -130 60 {}
L 4 -150 100 -130 100 {}
L 4 130 -80 150 -80 {}
L 4 130 -40 150 -40 {}
L 4 130 0 150 0 {}
L 4 130 40 150 40 {}
L 4 130 80 150 80 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -152.5 -102.5 -147.5 -97.5 {name=IN dir=inout}
B 5 147.5 -82.5 152.5 -77.5 {name=S dir=inout}
B 5 147.5 -42.5 152.5 -37.5 {name=G dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=CBT dir=inout}
B 5 147.5 37.5 152.5 42.5 {name=CBB dir=inout}
B 5 -152.5 -62.5 -147.5 -57.5 {name=GB dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=PH1DB dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=P1B dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=TGC dir=in}
B 5 -152.5 97.5 -147.5 102.5 {name=PH2B dir=in}
B 5 147.5 77.5 152.5 82.5 {name=RCH dir=out}
T {IN} -125 -108 0 0 0.2 0.2 {}
T {GB} -125 -68 0 0 0.2 0.2 {}
T {PH1DB} -125 -28 0 0 0.2 0.2 {}
T {P1B} -125 12 0 0 0.2 0.2 {}
T {TGC} -125 52 0 0 0.2 0.2 {}
T {PH2B} -125 92 0 0 0.2 0.2 {}
T {S} 125 -88 0 1 0.2 0.2 {}
T {G} 125 -48 0 1 0.2 0.2 {}
T {CBT} 125 -8 0 1 0.2 0.2 {}
T {CBB} 125 32 0 1 0.2 0.2 {}
T {RCH} 125 72 0 1 0.2 0.2 {}
T {VDD} 0 -135 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 120 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 140 -165 0 0 0.25 0.25 {}
