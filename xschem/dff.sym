v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 10 -70 10 {}
L 4 70 -10 90 -10 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -92.5 -12.5 -87.5 -7.5 {name=CLK dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=D dir=in}
B 5 87.5 -12.5 92.5 -7.5 {name=Q dir=out}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 75 -52 0 0 0.2 0.2 {}
T {CLK} -65 -14 0 0 0.2 0.2 {}
T {D} -65 6 0 0 0.2 0.2 {}
T {Q} 65 -14 0 1 0.2 0.2 {}
