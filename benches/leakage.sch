v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current into the VM nodes} -760 -400 0 0 0.6 0.6 {}
T {Figure: leak_pa, the largest of the four VM currents over EN, the select and the level of the other inputs and PAD} -760 -340 0 0 0.35 0.35 {}
C {vsource.sym} -720 -100 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -720 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -70 0 0 {name=l2 sig_type=std_logic lab=0}
C {isource.sym} -560 -100 0 0 {name=Ibias value=1u}
C {lab_pin.sym} -560 -130 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -560 -70 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -440 -100 0 0 {name=Ven value="\{en_on*vdd\}" savecurrent=false}
C {lab_pin.sym} -440 -130 0 0 {name=l115 sig_type=std_logic lab=en}
C {lab_pin.sym} -440 -70 0 0 {name=l165 sig_type=std_logic lab=0}
C {vsource.sym} -320 -100 0 0 {name=Vsel0 value="\{sel_other*vdd\}" savecurrent=false}
C {lab_pin.sym} -320 -130 0 0 {name=l116 sig_type=std_logic lab=sel0}
C {lab_pin.sym} -320 -70 0 0 {name=l166 sig_type=std_logic lab=0}
C {vsource.sym} -200 -100 0 0 {name=Vsel1 value="0" savecurrent=false}
C {lab_pin.sym} -200 -130 0 0 {name=l117 sig_type=std_logic lab=sel1}
C {lab_pin.sym} -200 -70 0 0 {name=l167 sig_type=std_logic lab=0}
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
C {code_shown.sym} -760 260 0 0 {name=sim only_toplevel=false value="* VM0 sits at 0.8 V. The other inputs and PAD are driven to the same level, VSS or VDD.
.param en_on=0 sel_other=0 high=0
Vvm0 vm0 0 0.8
Vvm1 vm1 0 \{high*vdd\}
Vvm2 vm2 0 \{high*vdd\}
Vvm3 vm3 0 \{high*vdd\}
Vpad pad 0 \{high*vdd\}
* The VDD clamp's model puts an inner node 1e-10 Ohm from its strap. The KLU solver converged there in every
* run, where Sparse 1.3 once stopped at tt in the rate-shift bench.
.option klu
.control
set wr_vecnames
foreach en 0 1
  foreach other 0 1
    foreach level 0 1
      alterparam en_on=$en
      alterparam sel_other=$other
      alterparam high=$level
      reset
      op
      wrdata leak_$en$other$level i(vvm0) i(vvm1) i(vvm2) i(vvm3)
      destroy all
    end
  end
end
.endc"}
