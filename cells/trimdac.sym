v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 -100 180 100 180 {}
L 4 -100 -180 -100 180 {}
L 4 100 -180 100 180 {}
B 5 117.5 -162.5 122.5 -157.5 {name=VDD dir=inout}
L 4 120 -160 100 -160 {}
T {VDD} 95 -165 0 1 0.15 0.15 {}
B 5 117.5 -142.5 122.5 -137.5 {name=VSS dir=inout}
L 4 120 -140 100 -140 {}
T {VSS} 95 -145 0 1 0.15 0.15 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=RST dir=in}
L 4 -120 -160 -100 -160 {}
T {RST} -95 -165 0 0 0.15 0.15 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=TRIM0 dir=in}
L 4 -120 -140 -100 -140 {}
T {TRIM0} -95 -145 0 0 0.15 0.15 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=TRIM1 dir=in}
L 4 -120 -120 -100 -120 {}
T {TRIM1} -95 -125 0 0 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=TRIM2 dir=in}
L 4 -120 -100 -100 -100 {}
T {TRIM2} -95 -105 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=TRIM3 dir=in}
L 4 -120 -80 -100 -80 {}
T {TRIM3} -95 -85 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=TRIM4 dir=in}
L 4 -120 -60 -100 -60 {}
T {TRIM4} -95 -65 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=TRIM5 dir=in}
L 4 -120 -40 -100 -40 {}
T {TRIM5} -95 -45 0 0 0.15 0.15 {}
B 5 117.5 -122.5 122.5 -117.5 {name=INTE dir=inout}
L 4 120 -120 100 -120 {}
T {INTE} 95 -125 0 1 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=INTL dir=inout}
L 4 120 -100 100 -100 {}
T {INTL} 95 -105 0 1 0.15 0.15 {}
B 5 117.5 -82.5 122.5 -77.5 {name=VRST dir=inout}
L 4 120 -80 100 -80 {}
T {VRST} 95 -85 0 1 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VDAC dir=in}
L 4 -120 -20 -100 -20 {}
T {VDAC} -95 -25 0 0 0.15 0.15 {}
T {@symname} -40 -205 0 0 0.2 0.2 {}
T {@name} -40 185 0 0 0.2 0.2 {}
