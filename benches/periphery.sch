v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row and column periphery} -560 -600 0 0 0.5 0.5 {}
T {Each request has a pull-up. A comparator, an RC delay and a second
comparator turn it into the acknowledge.} -560 -550 0 0 0.3 0.3 {}
T {Row} -560 -430 0 0 0.4 0.4 {}
T {Column} -560 -110 0 0 0.4 0.4 {}
T {Bias} -560 170 0 0 0.4 0.4 {}
T {A diode of ten copies of the pixel's 0.42/16 um limiter, fed 10 nA,
so that each limiter carries about 1 nA. It runs from the periphery's
supply, so the pixel's supply current is its own.} -560 200 0 0 0.3 0.3 {}
N -520 -460 -440 -460 {}
N -520 -300 -440 -300 {}
N -440 -300 -440 -310 {}
N -440 -370 -440 -390 {}
N -300 -270 -300 -250 {}
N -300 -330 -300 -360 {}
N -300 -360 -70 -360 {}
N -10 -360 60 -360 {}
N 60 -300 60 -280 {}
N 200 -270 200 -250 {}
N 200 -330 200 -360 {}
N 200 -360 410 -360 {}
N 470 -360 540 -360 {}
N 540 -360 620 -360 {}
N 540 -300 540 -280 {}
N -520 20 -440 20 {}
N -440 20 -440 10 {}
N -440 -50 -440 -70 {}
N -300 50 -300 70 {}
N -300 -10 -300 -40 {}
N -300 -40 -70 -40 {}
N -10 -40 60 -40 {}
N 60 20 60 40 {}
N 200 50 200 70 {}
N 200 -10 200 -40 {}
N 200 -40 410 -40 {}
N 470 -40 540 -40 {}
N 540 -40 620 -40 {}
N 540 20 540 40 {}
C {iopin.sym} -520 -460 0 1 {name=p1 lab=VDD}
C {lab_pin.sym} -440 -460 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {ipin.sym} -520 -300 0 0 {name=p2 lab=REQ_Y_N}
C {res.sym} -440 -340 0 0 {name=RPY
value=100k
format="@name @pinlist @value"}
C {lab_pin.sym} -440 -390 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {bsource.sym} -300 -300 0 0 {name=BQY
VAR=V
FUNC="\{v(VDD)/2*(1+tanh((v(VDD)/2-v(REQ_Y_N))/0.05))\}"
format="@name @pinlist V=@FUNC"}
C {lab_pin.sym} -300 -250 0 0 {name=l3 sig_type=std_logic lab=0}
C {res.sym} -40 -360 3 0 {name=RDY
value=1k
format="@name @pinlist @value"}
C {lab_pin.sym} -300 -360 0 0 {name=l4 sig_type=std_logic lab=QY}
C {capa.sym} 60 -330 0 0 {name=CDY
value=1n
format="@name @pinlist @value"}
C {lab_pin.sym} 60 -360 0 1 {name=l5 sig_type=std_logic lab=DY}
C {lab_pin.sym} 60 -280 0 0 {name=l6 sig_type=std_logic lab=0}
C {bsource.sym} 200 -300 0 0 {name=BAY
VAR=V
FUNC="\{v(VDD)/2*(1+tanh((v(DY)-v(VDD)/2)/0.05))\}"
format="@name @pinlist V=@FUNC"}
C {lab_pin.sym} 200 -250 0 0 {name=l7 sig_type=std_logic lab=0}
C {res.sym} 440 -360 3 0 {name=REY
value=1k
format="@name @pinlist @value"}
C {lab_pin.sym} 200 -360 0 0 {name=l8 sig_type=std_logic lab=AY}
C {capa.sym} 540 -330 0 0 {name=CEY
value=5p
format="@name @pinlist @value"}
C {lab_pin.sym} 540 -280 0 0 {name=l9 sig_type=std_logic lab=0}
C {opin.sym} 620 -360 0 0 {name=p3 lab=ACK_Y}
C {ipin.sym} -520 20 0 0 {name=p4 lab=REQ_X_N}
C {res.sym} -440 -20 0 0 {name=RPX
value=100k
format="@name @pinlist @value"}
C {lab_pin.sym} -440 -70 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {bsource.sym} -300 20 0 0 {name=BQX
VAR=V
FUNC="\{v(VDD)/2*(1+tanh((v(VDD)/2-v(REQ_X_N))/0.05))\}"
format="@name @pinlist V=@FUNC"}
C {lab_pin.sym} -300 70 0 0 {name=l11 sig_type=std_logic lab=0}
C {res.sym} -40 -40 3 0 {name=RDX
value=1k
format="@name @pinlist @value"}
C {lab_pin.sym} -300 -40 0 0 {name=l12 sig_type=std_logic lab=QX}
C {capa.sym} 60 -10 0 0 {name=CDX
value=1n
format="@name @pinlist @value"}
C {lab_pin.sym} 60 -40 0 1 {name=l13 sig_type=std_logic lab=DX}
C {lab_pin.sym} 60 40 0 0 {name=l14 sig_type=std_logic lab=0}
C {bsource.sym} 200 20 0 0 {name=BAX
VAR=V
FUNC="\{v(VDD)/2*(1+tanh((v(DX)-v(VDD)/2)/0.05))\}"
format="@name @pinlist V=@FUNC"}
C {lab_pin.sym} 200 70 0 0 {name=l15 sig_type=std_logic lab=0}
C {res.sym} 440 -40 3 0 {name=REX
value=1k
format="@name @pinlist @value"}
C {lab_pin.sym} 200 -40 0 0 {name=l16 sig_type=std_logic lab=AX}
C {capa.sym} 540 -10 0 0 {name=CEX
value=5p
format="@name @pinlist @value"}
C {lab_pin.sym} 540 40 0 0 {name=l17 sig_type=std_logic lab=0}
C {opin.sym} 620 -40 0 0 {name=p5 lab=ACK_X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -420 330 0 0 {name=MB
W=0.42
L=16
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
body=VDD
}
C {lab_pin.sym} -400 300 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -440 330 0 0 {name=l19 sig_type=std_logic lab=VB}
C {lab_pin.sym} -400 360 0 1 {name=l20 sig_type=std_logic lab=VB}
C {isource.sym} -300 360 0 0 {name=IB value=10n}
C {lab_pin.sym} -300 330 0 0 {name=l21 sig_type=std_logic lab=VB}
C {lab_pin.sym} -300 390 0 0 {name=l22 sig_type=std_logic lab=0}
C {opin.sym} 620 330 0 0 {name=p6 lab=VB}
