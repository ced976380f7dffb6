v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -340 -420 0 0 0.4 0.4 {}
T {Input pair and mirror} -40 -300 0 0 0.4 0.4 {}
T {Output stage} 360 -300 0 0 0.4 0.4 {}
T {EN low pulls CS to VSS, so the input channel stays off under any VM} -40 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -320 -360 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -320 -330 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -320 -300 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -240 -360 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -320 -270 0 0 {name=p5 lab=PB}
C {devices/ipin.sym} -320 -240 0 0 {name=p6 lab=ENB}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -200 0 0 {name=MT W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=CS}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 200 -200 0 0 {name=MS W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l4 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -100 0 0 {name=M1 W=wpair L=lpair nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l9 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 200 -100 0 0 {name=M2 W=wpair L=lpair nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l10 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l12 sig_type=std_logic lab=DM}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 50 0 0 {name=M4 W=wmir L=lmir nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 20 20 0 1 {name=l13 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 50 0 0 {name=l14 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 20 80 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 200 50 0 0 {name=M3 W=wmir L=lmir nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 220 20 0 1 {name=l16 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 180 50 0 0 {name=l17 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 220 80 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 400 -100 0 0 {name=M7 W=2 L=4 nf=1 mult=mout ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l20 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 50 0 0 {name=M6 W=wout L=lout nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 420 20 0 1 {name=l22 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 380 50 0 0 {name=l23 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 420 80 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -20 0 0 {name=CC model=cap_mim_m3_1 W=wcap L=wcap MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l25 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 600 10 0 1 {name=l26 sig_type=std_logic lab=OUT}
