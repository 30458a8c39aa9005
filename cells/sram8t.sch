v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {8T bitcell, the 6T core with a read stack of its own} -300 -320 0 0 0.5 0.5 {}
T {kit-neutral: nfet and pfet are rendered per kit with cells/sizes} -300 -270 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=RBL}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=WL}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=RWL}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p7 lab=VSS}
C {pfet.sym} 0 -60 0 0 {name=PU1}
C {devices/lab_pin.sym} 20 -90 0 1 {name=lPU1d sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 -60 0 0 {name=lPU1g sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lPU1s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=lPU1b sig_type=std_logic lab=VDD}
C {nfet.sym} 0 80 0 0 {name=PD1}
C {devices/lab_pin.sym} 20 50 0 1 {name=lPD1d sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 80 0 0 {name=lPD1g sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 110 0 1 {name=lPD1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 80 0 1 {name=lPD1b sig_type=std_logic lab=VSS}
C {pfet.sym} 250 -60 0 0 {name=PU2}
C {devices/lab_pin.sym} 270 -90 0 1 {name=lPU2d sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 230 -60 0 0 {name=lPU2g sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 270 -30 0 1 {name=lPU2s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 270 -60 0 1 {name=lPU2b sig_type=std_logic lab=VDD}
C {nfet.sym} 250 80 0 0 {name=PD2}
C {devices/lab_pin.sym} 270 50 0 1 {name=lPD2d sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 230 80 0 0 {name=lPD2g sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 270 110 0 1 {name=lPD2s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 270 80 0 1 {name=lPD2b sig_type=std_logic lab=VSS}
C {nfet.sym} -250 80 0 0 {name=PG1}
C {devices/lab_pin.sym} -230 50 0 1 {name=lPG1d sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -270 80 0 0 {name=lPG1g sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} -230 110 0 1 {name=lPG1s sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -230 80 0 1 {name=lPG1b sig_type=std_logic lab=VSS}
C {nfet.sym} 500 80 0 0 {name=PG2}
C {devices/lab_pin.sym} 520 50 0 1 {name=lPG2d sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 480 80 0 0 {name=lPG2g sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 520 110 0 1 {name=lPG2s sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 520 80 0 1 {name=lPG2b sig_type=std_logic lab=VSS}
C {nfet.sym} 750 80 0 0 {name=RPG}
C {devices/lab_pin.sym} 770 50 0 1 {name=lRPGd sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 730 80 0 0 {name=lRPGg sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 770 110 0 1 {name=lRPGs sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 770 80 0 1 {name=lRPGb sig_type=std_logic lab=VSS}
C {nfet.sym} 750 220 0 0 {name=RPD}
C {devices/lab_pin.sym} 770 190 0 1 {name=lRPDd sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 730 220 0 0 {name=lRPDg sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 770 250 0 1 {name=lRPDs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 220 0 1 {name=lRPDb sig_type=std_logic lab=VSS}
