v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Steps on VM at a select or release} -760 -400 0 0 0.6 0.6 {}
T {Figures: inj_mv at each select and release, powerup_mv when EN rises; VM0, VM2 and VM3 float on 145 fF} -760 -340 0 0 0.35 0.35 {}
C {vsource.sym} -720 -100 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -720 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -70 0 0 {name=l2 sig_type=std_logic lab=0}
C {isource.sym} -560 -100 0 0 {name=Ibias value=1u}
C {lab_pin.sym} -560 -130 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -560 -70 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -440 -100 0 0 {name=Ven value="pwl(0 0 10u 0 10.01u \{vdd\})" savecurrent=false}
C {lab_pin.sym} -440 -130 0 0 {name=l117 sig_type=std_logic lab=en}
C {lab_pin.sym} -440 -70 0 0 {name=l167 sig_type=std_logic lab=0}
C {vsource.sym} -320 -100 0 0 {name=Vsel0 value="pwl(0 \{vdd\} 100u \{vdd\} 100.01u 0 150u 0 150.01u \{vdd\} 200u \{vdd\} 200.01u 0 250u 0 250.01u \{vdd\} 450u \{vdd\} 450.01u 0 500u 0 500.01u \{vdd\} 550u \{vdd\} 550.01u 0 600u 0 600.01u \{vdd\})" savecurrent=false}
C {lab_pin.sym} -320 -130 0 0 {name=l118 sig_type=std_logic lab=sel0}
C {lab_pin.sym} -320 -70 0 0 {name=l168 sig_type=std_logic lab=0}
C {vsource.sym} -200 -100 0 0 {name=Vsel1 value="pwl(0 0 200u 0 200.01u \{vdd\} 250u \{vdd\} 250.01u 0 300u 0 300.01u \{vdd\} 350u \{vdd\} 350.01u 0 550u 0 550.01u \{vdd\} 600u \{vdd\} 600.01u 0 650u 0 650.01u \{vdd\} 700u \{vdd\} 700.01u 0)" savecurrent=false}
C {lab_pin.sym} -200 -130 0 0 {name=l119 sig_type=std_logic lab=sel1}
C {lab_pin.sym} -200 -70 0 0 {name=l169 sig_type=std_logic lab=0}
C {xschem/readout.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} 0 -100 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 100 0 0 {name=l6 sig_type=std_logic lab=0}
C {lab_pin.sym} -120 -60 0 0 {name=l7 sig_type=std_logic lab=vm0}
C {lab_pin.sym} -120 -40 0 0 {name=l8 sig_type=std_logic lab=vm1}
C {lab_pin.sym} -120 -20 0 0 {name=l9 sig_type=std_logic lab=vm2}
C {lab_pin.sym} -120 0 0 0 {name=l10 sig_type=std_logic lab=vm3}
C {lab_pin.sym} -120 20 0 0 {name=l11 sig_type=std_logic lab=sel0}
C {lab_pin.sym} -120 40 0 0 {name=l12 sig_type=std_logic lab=sel1}
C {lab_pin.sym} -120 60 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 -40 0 1 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 0 0 1 {name=l15 sig_type=std_logic lab=pad}
C {code_shown.sym} -100 160 0 0 {name=readout only_toplevel=false value=".include ../build/views/readout.spice"}
C {capa.sym} 240 60 0 0 {name=Cpad value=10p}
C {lab_pin.sym} 240 30 0 0 {name=l16 sig_type=std_logic lab=pad}
C {lab_pin.sym} 240 90 0 0 {name=l17 sig_type=std_logic lab=0}
C {code_shown.sym} -760 260 0 0 {name=sim only_toplevel=false value="* VM0, VM2 and VM3 float at 0.5, 1.4 and 3.0 V. Channel 1, whose input is held at 0 V and then at VDD,
* is selected between the others, so each select and release starts from its output.
C0 vm0 0 145f
C2 vm2 0 145f
C3 vm3 0 145f
.ic v(vm0)=0.5 v(vm2)=1.4 v(vm3)=3.0
Vvm1 vm1 0 pwl(0 0 400u 0 410u \{vdd\})
* Codes 1 0 1 2 1 3 1 from 100 us and again from 450 us, 50 us apart
* The VDD clamp's model puts an inner node 1e-10 Ohm from its strap. The KLU solver converged there in every
* run, where Sparse 1.3 once stopped at tt in the rate-shift bench.
.option klu
.control
set wr_singlescale
set wr_vecnames
tran 10n 750u 0 1u
wrdata injection.txt v(vdd) v(en) v(sel0) v(sel1) v(vm0) v(vm2) v(vm3)
.endc"}
