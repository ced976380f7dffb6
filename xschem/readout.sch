v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -840 -620 0 0 0.4 0.4 {}
T {Bias and enable} -840 -500 0 0 0.4 0.4 {}
T {Select decoding, break before make} -40 -500 0 0 0.4 0.4 {}
T {Followers and multiplexer} -40 20 0 0 0.4 0.4 {}
T {Pad buffer and clamps} 1660 20 0 0 0.4 0.4 {}
T {RPADC is the metal1 strap from PAD to the VDD clamp, drawn as the kit's metal resistor (0.125 Ohm).} 1660 60 0 0 0.3 0.3 {}
T {Each gate closes only after its own decoded select has stayed low for the weak pull-up's delay, and opens at once.} -40 -540 0 0 0.3 0.3 {}
T {IBIAS sinks 1 uA from the diode MB. EN low pulls IBIAS to VDD, so every tail and output current source is off.} -840 -540 0 0 0.3 0.3 {}
C {devices/iopin.sym} -820 -580 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -820 -550 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -700 -580 0 0 {name=p3 lab=VM0}
C {devices/iopin.sym} -700 -550 0 0 {name=p4 lab=VM1}
C {devices/iopin.sym} -580 -580 0 0 {name=p5 lab=VM2}
C {devices/iopin.sym} -580 -550 0 0 {name=p6 lab=VM3}
C {devices/ipin.sym} -460 -580 0 0 {name=p7 lab=SEL0}
C {devices/ipin.sym} -460 -550 0 0 {name=p8 lab=SEL1}
C {devices/ipin.sym} -340 -580 0 0 {name=p9 lab=EN}
C {devices/iopin.sym} -340 -550 0 0 {name=p10 lab=IBIAS}
C {devices/iopin.sym} -220 -580 0 0 {name=p11 lab=PAD}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -800 -400 0 0 {name=MB W=2 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} -780 -430 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -780 -370 0 1 {name=l3 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -650 -400 0 0 {name=MOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} -630 -430 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -670 -400 0 0 {name=l5 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -630 -370 0 1 {name=l6 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -800 -200 0 0 {name=MENP W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} -780 -230 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -820 -200 0 0 {name=l8 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -780 -170 0 1 {name=l9 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -800 -100 0 0 {name=MENN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} -780 -130 0 1 {name=l10 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -820 -100 0 0 {name=l11 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -780 -70 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -650 -200 0 0 {name=MS0P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} -630 -230 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -670 -200 0 0 {name=l14 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} -630 -170 0 1 {name=l15 sig_type=std_logic lab=S0B}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -650 -100 0 0 {name=MS0N W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} -630 -130 0 1 {name=l16 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} -670 -100 0 0 {name=l17 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} -630 -70 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -500 -200 0 0 {name=MS1P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} -480 -230 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l20 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} -480 -170 0 1 {name=l21 sig_type=std_logic lab=S1B}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -500 -100 0 0 {name=MS1N W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} -480 -130 0 1 {name=l22 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l23 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} -480 -70 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -400 0 0 {name=MA0P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l27 sig_type=std_logic lab=ND0}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 -400 0 0 {name=MB0P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l29 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l30 sig_type=std_logic lab=ND0}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 200 -400 0 0 {name=MC0P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l32 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l33 sig_type=std_logic lab=ND0}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 -300 0 0 {name=MA0N W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l34 sig_type=std_logic lab=ND0}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l35 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l36 sig_type=std_logic lab=N0A}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 -200 0 0 {name=MB0N W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l37 sig_type=std_logic lab=N0A}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l38 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l39 sig_type=std_logic lab=N0B}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 -100 0 0 {name=MC0N W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l40 sig_type=std_logic lab=N0B}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l41 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 -200 0 0 {name=MD0P W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l44 sig_type=std_logic lab=ND0}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l45 sig_type=std_logic lab=G0}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 100 -100 0 0 {name=MD0N W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l46 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l47 sig_type=std_logic lab=ND0}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 200 -200 0 0 {name=ME0P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l50 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l51 sig_type=std_logic lab=G0B}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 200 -100 0 0 {name=ME0N W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l52 sig_type=std_logic lab=G0B}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l53 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 100 0 0 {name=MT0N W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 20 70 0 1 {name=l55 sig_type=std_logic lab=OUT0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l56 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l57 sig_type=std_logic lab=SN}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 100 0 0 {name=MT0P W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 120 70 0 1 {name=l58 sig_type=std_logic lab=OUT0}
C {devices/lab_pin.sym} 80 100 0 0 {name=l59 sig_type=std_logic lab=G0B}
C {devices/lab_pin.sym} 120 130 0 1 {name=l60 sig_type=std_logic lab=SN}
C {xschem/follower.sym} 100 300 0 0 {name=XF0 wpair=8 lpair=6 wmir=16 lmir=3 wout=4 lout=2 mout=1 wcap=10}
C {devices/lab_pin.sym} 100 240 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 360 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 280 0 0 {name=l63 sig_type=std_logic lab=VM0}
C {devices/lab_pin.sym} 20 300 0 0 {name=l64 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 320 0 0 {name=l65 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 180 300 0 1 {name=l66 sig_type=std_logic lab=OUT0}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 400 -400 0 0 {name=MA1P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l68 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l69 sig_type=std_logic lab=ND1}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 500 -400 0 0 {name=MB1P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l71 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l72 sig_type=std_logic lab=ND1}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 600 -400 0 0 {name=MC1P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l74 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l75 sig_type=std_logic lab=ND1}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 -300 0 0 {name=MA1N W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l76 sig_type=std_logic lab=ND1}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l77 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l78 sig_type=std_logic lab=N1A}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 -200 0 0 {name=MB1N W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l79 sig_type=std_logic lab=N1A}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l80 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l81 sig_type=std_logic lab=N1B}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 -100 0 0 {name=MC1N W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l82 sig_type=std_logic lab=N1B}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l83 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 500 -200 0 0 {name=MD1P W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l86 sig_type=std_logic lab=ND1}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l87 sig_type=std_logic lab=G1}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 500 -100 0 0 {name=MD1N W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l88 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l89 sig_type=std_logic lab=ND1}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 600 -200 0 0 {name=ME1P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l92 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l93 sig_type=std_logic lab=G1B}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 -100 0 0 {name=ME1N W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l94 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l95 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 100 0 0 {name=MT1N W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 420 70 0 1 {name=l97 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 380 100 0 0 {name=l98 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 420 130 0 1 {name=l99 sig_type=std_logic lab=SN}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 500 100 0 0 {name=MT1P W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 520 70 0 1 {name=l100 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 480 100 0 0 {name=l101 sig_type=std_logic lab=G1B}
C {devices/lab_pin.sym} 520 130 0 1 {name=l102 sig_type=std_logic lab=SN}
C {xschem/follower.sym} 500 300 0 0 {name=XF1 wpair=8 lpair=6 wmir=16 lmir=3 wout=4 lout=2 mout=1 wcap=10}
C {devices/lab_pin.sym} 500 240 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 360 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 280 0 0 {name=l105 sig_type=std_logic lab=VM1}
C {devices/lab_pin.sym} 420 300 0 0 {name=l106 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 420 320 0 0 {name=l107 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 580 300 0 1 {name=l108 sig_type=std_logic lab=OUT1}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 800 -400 0 0 {name=MA2P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l110 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l111 sig_type=std_logic lab=ND2}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 900 -400 0 0 {name=MB2P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l113 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l114 sig_type=std_logic lab=ND2}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1000 -400 0 0 {name=MC2P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l116 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l117 sig_type=std_logic lab=ND2}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 -300 0 0 {name=MA2N W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l118 sig_type=std_logic lab=ND2}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l119 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l120 sig_type=std_logic lab=N2A}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 -200 0 0 {name=MB2N W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l121 sig_type=std_logic lab=N2A}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l122 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l123 sig_type=std_logic lab=N2B}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 -100 0 0 {name=MC2N W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l124 sig_type=std_logic lab=N2B}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l125 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 900 -200 0 0 {name=MD2P W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l128 sig_type=std_logic lab=ND2}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l129 sig_type=std_logic lab=G2}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 900 -100 0 0 {name=MD2N W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l130 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l131 sig_type=std_logic lab=ND2}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1000 -200 0 0 {name=ME2P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l134 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l135 sig_type=std_logic lab=G2B}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1000 -100 0 0 {name=ME2N W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l136 sig_type=std_logic lab=G2B}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l137 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 100 0 0 {name=MT2N W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 820 70 0 1 {name=l139 sig_type=std_logic lab=OUT2}
C {devices/lab_pin.sym} 780 100 0 0 {name=l140 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 820 130 0 1 {name=l141 sig_type=std_logic lab=SN}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 900 100 0 0 {name=MT2P W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 920 70 0 1 {name=l142 sig_type=std_logic lab=OUT2}
C {devices/lab_pin.sym} 880 100 0 0 {name=l143 sig_type=std_logic lab=G2B}
C {devices/lab_pin.sym} 920 130 0 1 {name=l144 sig_type=std_logic lab=SN}
C {xschem/follower.sym} 900 300 0 0 {name=XF2 wpair=8 lpair=6 wmir=16 lmir=3 wout=4 lout=2 mout=1 wcap=10}
C {devices/lab_pin.sym} 900 240 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 360 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 280 0 0 {name=l147 sig_type=std_logic lab=VM2}
C {devices/lab_pin.sym} 820 300 0 0 {name=l148 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 820 320 0 0 {name=l149 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 980 300 0 1 {name=l150 sig_type=std_logic lab=OUT2}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1200 -400 0 0 {name=MA3P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l152 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l153 sig_type=std_logic lab=ND3}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1300 -400 0 0 {name=MB3P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l155 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l156 sig_type=std_logic lab=ND3}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1400 -400 0 0 {name=MC3P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l158 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l159 sig_type=std_logic lab=ND3}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1200 -300 0 0 {name=MA3N W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l160 sig_type=std_logic lab=ND3}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l161 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l162 sig_type=std_logic lab=N3A}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1200 -200 0 0 {name=MB3N W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l163 sig_type=std_logic lab=N3A}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l164 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l165 sig_type=std_logic lab=N3B}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1200 -100 0 0 {name=MC3N W=1.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l166 sig_type=std_logic lab=N3B}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l167 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1300 -200 0 0 {name=MD3P W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l170 sig_type=std_logic lab=ND3}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l171 sig_type=std_logic lab=G3}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1300 -100 0 0 {name=MD3N W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l172 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l173 sig_type=std_logic lab=ND3}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1400 -200 0 0 {name=ME3P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l176 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l177 sig_type=std_logic lab=G3B}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1400 -100 0 0 {name=ME3N W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l178 sig_type=std_logic lab=G3B}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l179 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1200 100 0 0 {name=MT3N W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l181 sig_type=std_logic lab=OUT3}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l182 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l183 sig_type=std_logic lab=SN}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1300 100 0 0 {name=MT3P W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X body=VDD}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l184 sig_type=std_logic lab=OUT3}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l185 sig_type=std_logic lab=G3B}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l186 sig_type=std_logic lab=SN}
C {xschem/follower.sym} 1300 300 0 0 {name=XF3 wpair=8 lpair=6 wmir=16 lmir=3 wout=4 lout=2 mout=1 wcap=10}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 360 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l189 sig_type=std_logic lab=VM3}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l190 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l191 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1380 300 0 1 {name=l192 sig_type=std_logic lab=OUT3}
C {xschem/follower.sym} 1800 300 0 0 {name=XBUF wpair=24 lpair=4 wmir=24 lmir=3 wout=64 lout=1 mout=16 wcap=22}
C {devices/lab_pin.sym} 1800 240 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 360 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 280 0 0 {name=l195 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l196 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1720 320 0 0 {name=l197 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1880 300 0 1 {name=l198 sig_type=std_logic lab=PAD}
C {sky130_fd_pr/diode.sym} 2000 300 0 0 {name=DCN model=diode_pw2nd_05v5 area=100 perim=40 spiceprefix=X}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l200 sig_type=std_logic lab=PAD}
C {sky130_fd_pr/diode.sym} 2100 300 0 0 {name=DCP model=diode_pd2nw_05v5 area=4 perim=8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l201 sig_type=std_logic lab=PADC}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_generic_m1.sym} 2200 300 0 0 {name=RPADC W=1 L=1 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 2200 270 0 1 {name=l203 sig_type=std_logic lab=PAD}
C {devices/lab_pin.sym} 2200 330 0 1 {name=l204 sig_type=std_logic lab=PADC}
