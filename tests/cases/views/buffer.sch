v {xschem version=3.4.7 file_version=1.2
* The unity-gain buffer's OTA as a user places it, a label on each pin named after the pin, for the views tests
}
G {}
K {}
V {}
S {}
E {}
C {fc_ota.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 180 -80 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 80 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 30 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 0 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 -80 0 1 {name=l6 sig_type=std_logic lab=iref}
