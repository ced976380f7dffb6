v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VM0 dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VM1 dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VM2 dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=VM3 dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=SEL0 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=SEL1 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=EN dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=IBIAS dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=PAD dir=inout}
T {VDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 60 0 0 0.2 0.2 {hcenter=true}
T {VM0} -95 -67 0 0 0.2 0.2 {}
T {VM1} -95 -47 0 0 0.2 0.2 {}
T {VM2} -95 -27 0 0 0.2 0.2 {}
T {VM3} -95 -7 0 0 0.2 0.2 {}
T {SEL0} -95 13 0 0 0.2 0.2 {}
T {SEL1} -95 33 0 0 0.2 0.2 {}
T {EN} -95 53 0 0 0.2 0.2 {}
T {IBIAS} 95 -47 0 1 0.2 0.2 {}
T {PAD} 95 -7 0 1 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
