v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -120 -30 -100 -30 {}
L 4 100 -20 120 -20 {}
L 4 -120 0 -100 0 {}
L 4 100 20 120 20 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VM dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=REQ_Y_N dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=ACK_Y dir=in}
B 5 117.5 17.5 122.5 22.5 {name=REQ_X_N dir=out}
B 5 -122.5 27.5 -117.5 32.5 {name=ACK_X dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=VB dir=in}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 40 0 0 0.2 0.2 {hcenter=true}
T {VM} -95 -37 0 0 0.2 0.2 {}
T {ACK_Y} -95 -7 0 0 0.2 0.2 {}
T {ACK_X} -95 23 0 0 0.2 0.2 {}
T {VB} -95 43 0 0 0.2 0.2 {}
T {REQ_Y_N} 95 -27 0 1 0.2 0.2 {}
T {REQ_X_N} 95 13 0 1 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 105 -80 0 0 0.2 0.2 {}
