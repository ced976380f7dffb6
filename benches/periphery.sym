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
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 0 120 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=REQ_Y_N dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ACK_Y dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=REQ_X_N dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=ACK_X dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=VB dir=out}
T {VDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {REQ_Y_N} -95 -67 0 0 0.2 0.2 {}
T {ACK_Y} -95 -27 0 0 0.2 0.2 {}
T {REQ_X_N} -95 13 0 0 0.2 0.2 {}
T {ACK_X} -95 53 0 0 0.2 0.2 {}
T {VB} 95 -7 0 1 0.2 0.2 {}
T {@symname} 0 30 0 0 0.25 0.25 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
