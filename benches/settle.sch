v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAD settling after a 1 V step} -760 -400 0 0 0.6 0.6 {}
T {Figure: settle_us, the longer of a rising and a falling step of VM0 into 10 pF and the clamps} -760 -340 0 0 0.35 0.35 {}
C {vsource.sym} -720 -100 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -720 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -70 0 0 {name=l2 sig_type=std_logic lab=0}
C {isource.sym} -560 -100 0 0 {name=Ibias value=1u}
C {lab_pin.sym} -560 -130 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -560 -70 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -440 -100 0 0 {name=Ven value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -440 -130 0 0 {name=l117 sig_type=std_logic lab=en}
C {lab_pin.sym} -440 -70 0 0 {name=l167 sig_type=std_logic lab=0}
C {vsource.sym} -320 -100 0 0 {name=Vsel0 value="0" savecurrent=false}
C {lab_pin.sym} -320 -130 0 0 {name=l118 sig_type=std_logic lab=sel0}
C {lab_pin.sym} -320 -70 0 0 {name=l168 sig_type=std_logic lab=0}
C {vsource.sym} -200 -100 0 0 {name=Vsel1 value="0" savecurrent=false}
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
C {code_shown.sym} -760 260 0 0 {name=sim only_toplevel=false value="* Channel 0 selected, VM0 steps from 0.3 to 1.3 V and back
Vvm0 vm0 0 pwl(0 0.3 10u 0.3 10.01u 1.3 60u 1.3 60.01u 0.3)
Vvm1 vm1 0 0.8
Vvm2 vm2 0 0.8
Vvm3 vm3 0 0.8
* The VDD clamp's model puts an inner node 1e-10 Ohm from its strap. The KLU solver converged there in every
* run, where Sparse 1.3 once stopped at tt in the rate-shift bench.
.option klu
.control
set wr_singlescale
set wr_vecnames
tran 10n 110u 0 100n
wrdata settle.txt v(vdd) v(vm0) v(pad)
.endc"}
