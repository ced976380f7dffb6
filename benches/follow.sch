v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAD against the selected VM} -760 -400 0 0 0.6 0.6 {}
T {Figure: pad_error_mv, each code in turn over 1.6 V down to 0 V, the other inputs at VDD or 0 V} -760 -340 0 0 0.35 0.35 {}
C {vsource.sym} -720 -100 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -720 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -70 0 0 {name=l2 sig_type=std_logic lab=0}
C {isource.sym} -560 -100 0 0 {name=Ibias value=1u}
C {lab_pin.sym} -560 -130 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -560 -70 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -440 -100 0 0 {name=Ven value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -440 -130 0 0 {name=l117 sig_type=std_logic lab=en}
C {lab_pin.sym} -440 -70 0 0 {name=l167 sig_type=std_logic lab=0}
C {vsource.sym} -320 -100 0 0 {name=Vsel0 value="pwl(0 0 1.1m 0 1.1001m \{vdd\} 2.2m \{vdd\} 2.2001m 0 3.3m 0 3.3001m \{vdd\})" savecurrent=false}
C {lab_pin.sym} -320 -130 0 0 {name=l118 sig_type=std_logic lab=sel0}
C {lab_pin.sym} -320 -70 0 0 {name=l168 sig_type=std_logic lab=0}
C {vsource.sym} -200 -100 0 0 {name=Vsel1 value="pwl(0 0 2.2m 0 2.2001m \{vdd\})" savecurrent=false}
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
C {code_shown.sym} -760 260 0 0 {name=sim only_toplevel=false value="* Each code in turn for 1.1 ms: 0.1 ms at 1.6 V, then a 1 ms ramp of its input down to 0 V. Ramping down
* leaves the end where an offset can clip PAD at VSS to the last, so no recovery from it is timed.
* The other inputs sit at VDD while codes 0 and 2 are selected and at 0 V while codes 1 and 3 are.
Vvm0 vm0 0 pwl(0 1.6 0.1m 1.6 1.1m 0 2.2m 0 2.2001m \{vdd\} 3.3m \{vdd\} 3.3001m 0)
Vvm1 vm1 0 pwl(0 \{vdd\} 1.1m \{vdd\} 1.1001m 1.6 1.2m 1.6 2.2m 0 2.2001m \{vdd\} 3.3m \{vdd\} 3.3001m 0)
Vvm2 vm2 0 pwl(0 \{vdd\} 1.1m \{vdd\} 1.1001m 0 2.2m 0 2.2001m 1.6 2.3m 1.6 3.3m 0)
Vvm3 vm3 0 pwl(0 \{vdd\} 1.1m \{vdd\} 1.1001m 0 2.2m 0 2.2001m \{vdd\} 3.3m \{vdd\} 3.3001m 1.6 3.4m 1.6 4.4m 0)
* The VDD clamp's model puts an inner node 1e-10 Ohm from its strap. The KLU solver converged there in every
* run, where Sparse 1.3 once stopped at tt in the rate-shift bench.
.option klu
.control
set wr_singlescale
set wr_vecnames
tran 2u 4.4m 0 10u
wrdata follow.txt v(vdd) v(sel0) v(sel1) v(vm0) v(vm1) v(vm2) v(vm3) v(pad)
.endc"}
