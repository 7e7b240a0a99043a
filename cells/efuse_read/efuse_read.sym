v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=FUSE dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RDEN dir=in}
B 5 97.5 17.5 102.5 22.5 {name=Q dir=out}
B 5 97.5 37.5 102.5 42.5 {name=READY dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM[4:0] dir=in}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 42 0 0 0.2 0.2 {hcenter=true}
T {FUSE} 75 -28 0 1 0.2 0.2 {}
T {Q} 75 12 0 1 0.2 0.2 {}
T {READY} 75 32 0 1 0.2 0.2 {}
T {RDEN} -75 -28 0 0 0.2 0.2 {}
T {TRIM[4:0]} -75 12 0 0 0.2 0.2 {}
