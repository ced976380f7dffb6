v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Spike rate with the readout attached} -760 -400 0 0 0.6 0.6 {}
T {Figures: shift_pct, the largest change of rate_hz from the pixel alone over the seven readout states, with 4 pA} -760 -340 0 0 0.35 0.35 {}
C {vsource.sym} -720 -100 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -720 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -70 0 0 {name=l2 sig_type=std_logic lab=0}
C {isource.sym} -560 -100 0 0 {name=Ibias value=1u}
C {lab_pin.sym} -560 -130 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -560 -70 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -440 -100 0 0 {name=Ven value="\{en_on*vdd\}" savecurrent=false}
C {lab_pin.sym} -440 -130 0 0 {name=l135 sig_type=std_logic lab=en}
C {lab_pin.sym} -440 -70 0 0 {name=l185 sig_type=std_logic lab=0}
C {vsource.sym} -320 -100 0 0 {name=Vsel0 value="pulse(\{sel_other*vdd\} \{(sel_other + toggle)*vdd\} 5m 1u 1u 10m 20m)" savecurrent=false}
C {lab_pin.sym} -320 -130 0 0 {name=l136 sig_type=std_logic lab=sel0}
C {lab_pin.sym} -320 -70 0 0 {name=l186 sig_type=std_logic lab=0}
C {vsource.sym} -200 -100 0 0 {name=Vsel1 value="0" savecurrent=false}
C {lab_pin.sym} -200 -130 0 0 {name=l137 sig_type=std_logic lab=sel1}
C {lab_pin.sym} -200 -70 0 0 {name=l187 sig_type=std_logic lab=0}
C {xschem/readout.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} 0 -100 0 0 {name=l5 sig_type=std_logic lab=vro}
C {lab_pin.sym} 0 100 0 0 {name=l6 sig_type=std_logic lab=0}
C {lab_pin.sym} -120 -60 0 0 {name=l7 sig_type=std_logic lab=link}
C {lab_pin.sym} -120 -40 0 0 {name=l8 sig_type=std_logic lab=vm1}
C {lab_pin.sym} -120 -20 0 0 {name=l9 sig_type=std_logic lab=vm2}
C {lab_pin.sym} -120 0 0 0 {name=l10 sig_type=std_logic lab=vm3}
C {lab_pin.sym} -120 20 0 0 {name=l11 sig_type=std_logic lab=sel0}
C {lab_pin.sym} -120 40 0 0 {name=l12 sig_type=std_logic lab=sel1}
C {lab_pin.sym} -120 60 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 -40 0 1 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 0 0 1 {name=l15 sig_type=std_logic lab=pad}
C {code_shown.sym} -100 160 0 0 {name=readout only_toplevel=false value=".include ../build/views/readout.spice"}
C {vsource.sym} -720 60 0 0 {name=Vro value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -720 30 0 0 {name=l16 sig_type=std_logic lab=vro}
C {lab_pin.sym} -720 90 0 0 {name=l17 sig_type=std_logic lab=0}
C {vsource.sym} -600 60 0 0 {name=Vper value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 30 0 0 {name=l18 sig_type=std_logic lab=vper}
C {lab_pin.sym} -600 90 0 0 {name=l19 sig_type=std_logic lab=0}
C {xschem/pixel.sym} 400 -300 0 0 {name=Xdut}
C {lab_pin.sym} 400 -380 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -220 0 0 {name=l21 sig_type=std_logic lab=0}
C {lab_pin.sym} 280 -330 0 0 {name=l22 sig_type=std_logic lab=vm}
C {lab_pin.sym} 280 -300 0 0 {name=l23 sig_type=std_logic lab=ack_y}
C {lab_pin.sym} 280 -270 0 0 {name=l24 sig_type=std_logic lab=ack_x}
C {lab_pin.sym} 280 -250 0 0 {name=l25 sig_type=std_logic lab=vb}
C {lab_pin.sym} 520 -320 0 1 {name=l26 sig_type=std_logic lab=req_y_n}
C {lab_pin.sym} 520 -280 0 1 {name=l27 sig_type=std_logic lab=req_x_n}
C {benches/periphery.sym} 800 -300 0 0 {name=Xper}
C {lab_pin.sym} 800 -400 0 0 {name=l28 sig_type=std_logic lab=vper}
C {lab_pin.sym} 680 -360 0 0 {name=l29 sig_type=std_logic lab=req_y_n}
C {lab_pin.sym} 680 -320 0 0 {name=l30 sig_type=std_logic lab=ack_y}
C {lab_pin.sym} 680 -280 0 0 {name=l31 sig_type=std_logic lab=req_x_n}
C {lab_pin.sym} 680 -240 0 0 {name=l32 sig_type=std_logic lab=ack_x}
C {lab_pin.sym} 920 -300 0 1 {name=l33 sig_type=std_logic lab=vb}
C {isource.sym} 200 -160 0 0 {name=Iph value="\{iph\}"}
C {lab_pin.sym} 200 -190 0 0 {name=l34 sig_type=std_logic lab=vm}
C {lab_pin.sym} 200 -130 0 0 {name=l35 sig_type=std_logic lab=0}
C {code_shown.sym} 100 -100 0 0 {name=pixel only_toplevel=false value=".include ../build/views/pixel.spice"}
C {code_shown.sym} -760 260 0 0 {name=sim only_toplevel=false value="* The readout reaches VM through Rlink, 1 ohm when attached and 1e18 ohm for the pixel alone.
* Its other inputs and PAD are driven to VSS or VDD, and SEL selects VM's channel 0 or channel 1.
.param iph=4p attached=0 en_on=0 sel_other=0 high=0 toggle=0
Rlink vm link \{1 + (1 - attached)*1e18\}
Vvm1 vm1 0 \{high*vdd\}
Vvm2 vm2 0 \{high*vdd\}
Vvm3 vm3 0 \{high*vdd\}
Vpad pad 0 \{high*vdd\}
.ic v(vm)=0 v(xper.dy)=0 v(xper.dx)=0
* The VDD clamp's model puts an inner node 1e-10 Ohm from its strap. The KLU solver converged there in every
* run, where Sparse 1.3 once stopped at tt in the rate-shift bench.
.option method=gear reltol=1e-5 abstol=1e-15 trtol=1 klu
.control
set wr_singlescale
set wr_vecnames
* States 1 and 2 have EN low, 3 and 4 select channel 0, 5 and 6 select channel 1; even states drive VDD.
* State 7 switches SEL0 every 10 ms, between channel 0 and channel 1.
foreach state 0 1 2 3 4 5 6 7
  alterparam attached=1
  alterparam en_on=1
  alterparam sel_other=0
  alterparam high=0
  alterparam toggle=0
  if $state eq 0
    alterparam attached=0
  end
  if $state lt 3
    alterparam en_on=0
  end
  if $state eq 5
    alterparam sel_other=1
  end
  if $state eq 6
    alterparam sel_other=1
  end
  if $state eq 2
    alterparam high=1
  end
  if $state eq 4
    alterparam high=1
  end
  if $state eq 6
    alterparam high=1
  end
  if $state eq 7
    alterparam toggle=1
  end
  reset
  * End each run at the third rise of VAP, as the rate bench does
  set periods = 2
  set tstop = 220m
  .include rate_stop.spice
  wrdata rate_$state v(vdd) v(xdut.vap) i(vdd)
  delete all
  destroy all
end
.endc"}
