v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dark current on VM} -760 -400 0 0 0.6 0.6 {}
T {Figure: ivm_fa, the current that the cell drives into VM held at 1.0 V (fA, negative when it discharges VM)} -760 -340 0 0 0.35 0.35 {}
T {Supplies} -760 -240 0 0 0.4 0.4 {}
T {VM held} -400 -240 0 0 0.4 0.4 {}
N -720 -130 -720 -160 {}
N -720 -70 -720 -50 {}
N -600 -130 -600 -160 {}
N -600 -70 -600 -50 {}
N -320 -30 -120 -30 {}
N -320 -30 -320 -80 {}
N -320 30 -320 50 {}
N 0 -80 0 -120 {}
N 0 80 0 100 {}
N -120 0 -160 0 {}
N -120 30 -160 30 {}
N -120 50 -160 50 {}
N 680 0 720 0 {}
N 120 -20 160 -20 {}
N 120 20 160 20 {}
N 560 -100 560 -140 {}
N 440 -60 400 -60 {}
N 440 -20 400 -20 {}
N 440 20 400 20 {}
N 440 60 400 60 {}
C {vsource.sym} -720 -100 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -720 -160 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -50 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -600 -100 0 0 {name=Vper value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -160 0 0 {name=l3 sig_type=std_logic lab=vper}
C {lab_pin.sym} -600 -50 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -320 0 0 0 {name=Vhold value="\{vhold\}" savecurrent=false}
C {lab_pin.sym} -320 -80 0 0 {name=l5 sig_type=std_logic lab=vm}
C {lab_pin.sym} -320 50 0 0 {name=l6 sig_type=std_logic lab=0}
C {code_shown.sym} -420 100 0 0 {name=param only_toplevel=false value=".param vhold=1.0"}
C {xschem/pixel.sym} 0 0 0 0 {name=Xdut}
C {lab_pin.sym} 0 -120 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 100 0 0 {name=l8 sig_type=std_logic lab=0}
C {lab_pin.sym} -160 0 0 0 {name=l9 sig_type=std_logic lab=ack_y}
C {lab_pin.sym} -160 30 0 0 {name=l10 sig_type=std_logic lab=ack_x}
C {lab_pin.sym} -160 50 0 0 {name=l18 sig_type=std_logic lab=vb}
C {lab_pin.sym} 720 0 0 1 {name=l19 sig_type=std_logic lab=vb}
C {lab_pin.sym} 160 -20 0 1 {name=l11 sig_type=std_logic lab=req_y_n}
C {lab_pin.sym} 160 20 0 1 {name=l12 sig_type=std_logic lab=req_x_n}
C {code_shown.sym} -100 160 0 0 {name=pixel only_toplevel=false value=".include ../build/views/pixel.spice"}
C {benches/periphery.sym} 560 0 0 0 {name=Xper}
C {lab_pin.sym} 560 -140 0 0 {name=l13 sig_type=std_logic lab=vper}
C {lab_pin.sym} 400 -60 0 0 {name=l14 sig_type=std_logic lab=req_y_n}
C {lab_pin.sym} 400 -20 0 0 {name=l15 sig_type=std_logic lab=ack_y}
C {lab_pin.sym} 400 20 0 0 {name=l16 sig_type=std_logic lab=req_x_n}
C {lab_pin.sym} 400 60 0 0 {name=l17 sig_type=std_logic lab=ack_x}
C {code_shown.sym} -760 260 0 0 {name=sim only_toplevel=false value=".option reltol=1e-5 abstol=1e-15
.control
set numdgt=7
op
* Vhold carries what the cell drives into VM from its + node to ground
let ivm_fa = i(vhold) * 1e15
print ivm_fa
.endc"}
