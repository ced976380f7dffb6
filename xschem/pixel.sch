v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -740 -620 0 0 0.4 0.4 {}
T {Integrating node} -740 -400 0 0 0.4 0.4 {}
T {Reset} -340 -400 0 0 0.4 0.4 {}
T {Inverters} -40 -400 0 0 0.4 0.4 {}
T {Reset NAND} 760 -400 0 0 0.4 0.4 {}
T {Open-drain requests} 1260 -400 0 0 0.4 0.4 {}
T {W, L, area and perim are tokens that arkmatch views fills from sizings/pixel.toml.} -740 200 0 0 0.3 0.3 {}
N -720 0 -420 0 {}
N -420 0 -280 0 {}
N -280 0 -100 0 {}
N -100 0 -40 0 {}
N -720 0 -720 30 {}
N -720 90 -720 110 {}
N -420 0 -420 30 {}
N -420 90 -420 110 {}
N -100 -300 110 -300 {}
N -100 -300 -100 0 {}
N 170 -300 380 -300 {}
N 380 -300 380 0 {}
N -280 -250 -280 -230 {}
N -340 -200 -320 -200 {}
N -340 -100 -320 -100 {}
N -280 -170 -280 -150 {}
N -280 -150 -280 -130 {}
N -280 -70 -280 0 {}
N 20 -120 20 -100 {}
N 20 100 20 120 {}
N -40 -70 -20 -70 {}
N -40 -70 -40 0 {}
N -40 0 -40 70 {}
N -40 70 -20 70 {}
N 20 -40 20 0 {}
N 20 0 20 40 {}
N 260 -120 260 -100 {}
N 260 100 260 120 {}
N 200 -70 220 -70 {}
N 200 -70 200 0 {}
N 200 0 200 70 {}
N 200 70 220 70 {}
N 260 -40 260 0 {}
N 260 0 260 40 {}
N 500 -120 500 -100 {}
N 500 100 500 120 {}
N 440 -70 460 -70 {}
N 440 -70 440 0 {}
N 440 0 440 70 {}
N 440 70 460 70 {}
N 500 -40 500 0 {}
N 500 0 500 40 {}
N 20 0 100 0 {}
N 100 0 200 0 {}
N 260 0 320 0 {}
N 320 0 380 0 {}
N 380 0 440 0 {}
N 500 0 580 0 {}
N 820 -250 820 -230 {}
N 760 -200 780 -200 {}
N 1080 -250 1080 -230 {}
N 1020 -200 1040 -200 {}
N 760 -50 780 -50 {}
N 820 80 820 100 {}
N 760 50 780 50 {}
N 820 -170 820 -120 {}
N 1080 -170 1080 -120 {}
N 820 -120 1080 -120 {}
N 1080 -120 1140 -120 {}
N 820 -120 820 -80 {}
N 820 -20 820 0 {}
N 820 0 820 20 {}
N 1320 -110 1320 -90 {}
N 1320 -30 1320 -10 {}
N 1260 -60 1280 -60 {}
N 1580 -110 1580 -90 {}
N 1520 -60 1540 -60 {}
N 1580 70 1580 90 {}
N 1520 40 1540 40 {}
N 1580 -30 1580 -10 {}
N 1580 -10 1580 10 {}
N -780 300 -800 300 {}
N -740 250 -740 270 {}
N -740 330 -740 350 {}
N -620 300 -640 300 {}
N -580 250 -580 270 {}
N -580 330 -580 350 {}
N -420 250 -420 270 {}
N -420 330 -420 350 {}
C {devices/iopin.sym} -720 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -720 -530 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -720 -500 0 0 {name=p3 lab=VM}
C {devices/opin.sym} -420 -560 0 0 {name=p4 lab=REQ_Y_N}
C {devices/ipin.sym} -500 -560 0 0 {name=p5 lab=ACK_Y}
C {devices/opin.sym} -420 -530 0 0 {name=p6 lab=REQ_X_N}
C {devices/ipin.sym} -500 -530 0 0 {name=p7 lab=ACK_X}
C {devices/lab_pin.sym} -720 0 0 0 {name=l1 sig_type=std_logic lab=VM}
C {sky130_fd_pr/cap_mim_m3_1.sym} -720 60 0 0 {name=CM model=cap_mim_m3_1 W=SZ_CM_W L=SZ_CM_L MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -720 110 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} -420 60 0 0 {name=D1
model=diode_pw2nd_05v5
area=SZ_D1_AREA
perim=SZ_D1_PERIM
spiceprefix=X
}
C {devices/lab_pin.sym} -420 110 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -300 3 1 {name=CFB model=cap_mim_m3_1 W=SZ_CFB_W L=SZ_CFB_L MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -300 -200 0 0 {name=MRST
W=SZ_MRST_W
L=SZ_MRST_L
nf=1
mult=1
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
C {devices/lab_pin.sym} -340 -200 0 0 {name=l5 sig_type=std_logic lab=RST_N}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -300 -100 0 0 {name=MLR
W=SZ_MLR_W
L=SZ_MLR_L
nf=1
mult=1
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
C {devices/lab_pin.sym} -340 -100 0 0 {name=l6 sig_type=std_logic lab=VAP}
C {devices/lab_pin.sym} -280 -150 0 1 {name=l7 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -70 0 0 {name=MP1
W=SZ_MP1_W
L=SZ_MP1_L
nf=1
mult=1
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 70 0 0 {name=MN1
W=SZ_MN1_W
L=SZ_MN1_L
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
body=VSS
}
C {devices/lab_pin.sym} 20 120 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 240 -70 0 0 {name=MP2
W=SZ_MP2_W
L=SZ_MP2_L
nf=1
mult=1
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
C {devices/lab_pin.sym} 260 -120 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 240 70 0 0 {name=MN2
W=SZ_MN2_W
L=SZ_MN2_L
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
body=VSS
}
C {devices/lab_pin.sym} 260 120 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 480 -70 0 0 {name=MP3
W=SZ_MP3_W
L=SZ_MP3_L
nf=1
mult=1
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
C {devices/lab_pin.sym} 500 -120 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 480 70 0 0 {name=MN3
W=SZ_MN3_W
L=SZ_MN3_L
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
body=VSS
}
C {devices/lab_pin.sym} 500 120 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 0 0 0 {name=l14 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l15 sig_type=std_logic lab=VAP}
C {devices/lab_pin.sym} 580 0 0 1 {name=l16 sig_type=std_logic lab=REQ}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 800 -200 0 0 {name=MPA
W=SZ_MPA_W
L=SZ_MPA_L
nf=1
mult=1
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
C {devices/lab_pin.sym} 820 -250 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l18 sig_type=std_logic lab=ACK_Y}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1060 -200 0 0 {name=MPB
W=SZ_MPB_W
L=SZ_MPB_L
nf=1
mult=1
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
C {devices/lab_pin.sym} 1080 -250 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l20 sig_type=std_logic lab=ACK_X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 -50 0 0 {name=MNA
W=SZ_MNA_W
L=SZ_MNA_L
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
body=VSS
}
C {devices/lab_pin.sym} 760 -50 0 0 {name=l21 sig_type=std_logic lab=ACK_X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 50 0 0 {name=MNB
W=SZ_MNB_W
L=SZ_MNB_L
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
body=VSS
}
C {devices/lab_pin.sym} 820 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 50 0 0 {name=l23 sig_type=std_logic lab=ACK_Y}
C {devices/lab_pin.sym} 1140 -120 0 1 {name=l24 sig_type=std_logic lab=RST_N}
C {devices/lab_pin.sym} 820 0 0 1 {name=l25 sig_type=std_logic lab=Z}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1300 -60 0 0 {name=MNY
W=SZ_MNY_W
L=SZ_MNY_L
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
body=VSS
}
C {devices/lab_pin.sym} 1320 -110 0 1 {name=l26 sig_type=std_logic lab=REQ_Y_N}
C {devices/lab_pin.sym} 1320 -10 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -60 0 0 {name=l28 sig_type=std_logic lab=REQ}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1560 -60 0 0 {name=MNX
W=SZ_MNX_W
L=SZ_MNX_L
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
body=VSS
}
C {devices/lab_pin.sym} 1580 -110 0 1 {name=l29 sig_type=std_logic lab=REQ_X_N}
C {devices/lab_pin.sym} 1520 -60 0 0 {name=l30 sig_type=std_logic lab=ACK_Y}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1560 40 0 0 {name=MNXB
W=SZ_MNXB_W
L=SZ_MNXB_L
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
body=VSS
}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 40 0 0 {name=l32 sig_type=std_logic lab=REQ}
C {devices/lab_pin.sym} 1580 -10 0 1 {name=l33 sig_type=std_logic lab=Y}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -300 -280 0 0 {name=MRB
W=SZ_MRB_W
L=SZ_MRB_L
nf=1
mult=1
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
C {devices/lab_pin.sym} -280 -310 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -320 -280 0 0 {name=l41 sig_type=std_logic lab=VB}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -150 0 0 {name=ML
W=SZ_ML_W
L=SZ_ML_L
nf=1
mult=1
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
C {devices/lab_pin.sym} 20 -180 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l43 sig_type=std_logic lab=VB}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 620 -300 0 0 {name=MFB1
W=SZ_MFB1_W
L=SZ_MFB1_L
nf=1
mult=1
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
C {devices/lab_pin.sym} 640 -330 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l45 sig_type=std_logic lab=VAP}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l46 sig_type=std_logic lab=FB}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 620 -200 0 0 {name=MFB2
W=SZ_MFB2_W
L=SZ_MFB2_L
nf=1
mult=1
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
C {devices/lab_pin.sym} 640 -230 0 1 {name=l47 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l48 sig_type=std_logic lab=ACK_X}
C {devices/lab_pin.sym} 640 -170 0 1 {name=l49 sig_type=std_logic lab=N1}
C {devices/ipin.sym} -500 -500 0 0 {name=p8 lab=VB}
T {Positive feedback} 560 -400 0 0 0.4 0.4 {}
T {Dark-current mirror} -820 220 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} -280 -250 0 1 {name=l50 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l51 sig_type=std_logic lab=LIM}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -760 300 0 0 {name=MK2
W=SZ_MK2_W
L=SZ_MK2_L
nf=1
mult=1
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -600 300 0 0 {name=MK1
W=SZ_MK1_W
L=SZ_MK1_L
nf=1
mult=1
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
C {sky130_fd_pr/diode.sym} -420 300 0 0 {name=D2
model=diode_pw2nd_05v5
area=SZ_D2_AREA
perim=SZ_D2_PERIM
spiceprefix=X
}
C {devices/lab_pin.sym} -800 300 0 0 {name=l52 sig_type=std_logic lab=RK}
C {devices/lab_pin.sym} -740 250 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -740 350 0 1 {name=l54 sig_type=std_logic lab=VM}
C {devices/lab_pin.sym} -640 300 0 0 {name=l55 sig_type=std_logic lab=RK}
C {devices/lab_pin.sym} -580 250 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 350 0 1 {name=l57 sig_type=std_logic lab=RK}
C {devices/lab_pin.sym} -420 250 0 1 {name=l58 sig_type=std_logic lab=RK}
C {devices/lab_pin.sym} -420 350 0 1 {name=l59 sig_type=std_logic lab=VSS}
