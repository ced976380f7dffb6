v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wpair=@wpair lpair=@lpair wmir=@wmir lmir=@lmir wout=@wout lout=@lout mout=@mout wcap=@wcap"
template="name=x1 wpair=6 lpair=4 wmir=12 lmir=2 wout=4 lout=2 mout=1 wcap=8"
}
V {}
S {}
E {}
L 4 -60 -40 60 0 {}
L 4 60 0 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -20 {}
L 4 0 20 0 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=PB dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ENB dir=in}
T {IN} -55 -27 0 0 0.15 0.15 {}
T {PB} -55 -7 0 0 0.15 0.15 {}
T {ENB} -55 13 0 0 0.15 0.15 {}
T {@symname} -10 -5 0 0 0.2 0.2 {}
T {@name} 10 -40 0 0 0.2 0.2 {}
