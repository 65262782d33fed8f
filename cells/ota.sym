v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
B 5 117.5 -82.5 122.5 -77.5 {name=VDD dir=inout}
L 4 120 -80 100 -80 {}
T {VDD} 95 -85 0 1 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=VSS dir=inout}
L 4 120 -60 100 -60 {}
T {VSS} 95 -65 0 1 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INP dir=in}
L 4 -120 -80 -100 -80 {}
T {INP} -95 -85 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INM dir=in}
L 4 -120 -60 -100 -60 {}
T {INM} -95 -65 0 0 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=O dir=out}
L 4 120 -40 100 -40 {}
T {O} 95 -45 0 1 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VBN dir=in}
L 4 -120 -40 -100 -40 {}
T {VBN} -95 -45 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VPC dir=in}
L 4 -120 -20 -100 -20 {}
T {VPC} -95 -25 0 0 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=VCN dir=inout}
L 4 120 -20 100 -20 {}
T {VCN} 95 -25 0 1 0.15 0.15 {}
T {@symname} -40 -125 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
