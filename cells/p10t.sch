v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {P10T low-leakage bitcell} -300 -320 0 0 0.5 0.5 {}
T {kit-neutral: nfet and pfet are rendered per kit with cells/sizes} -300 -270 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=RBL}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=WLB}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=WLPU}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=WLPD}
C {devices/iopin.sym} -300 40 0 0 {name=p7 lab=RWL}
C {devices/iopin.sym} -300 80 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 120 0 0 {name=p9 lab=VSS}
C {pfet.sym} 0 -200 0 0 {name=PM3}
C {devices/lab_pin.sym} 20 -230 0 1 {name=lPM3d sig_type=std_logic lab=NPU}
C {devices/lab_pin.sym} -20 -200 0 0 {name=lPM3g sig_type=std_logic lab=WLPU}
C {devices/lab_pin.sym} 20 -170 0 1 {name=lPM3s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 1 {name=lPM3b sig_type=std_logic lab=VDD}
C {pfet.sym} 0 -60 0 0 {name=PM1}
C {devices/lab_pin.sym} 20 -90 0 1 {name=lPM1d sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 -60 0 0 {name=lPM1g sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lPM1s sig_type=std_logic lab=NPU}
C {devices/lab_pin.sym} 20 -60 0 1 {name=lPM1b sig_type=std_logic lab=VDD}
C {nfet.sym} 0 80 0 0 {name=MN3}
C {devices/lab_pin.sym} 20 50 0 1 {name=lMN3d sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 80 0 0 {name=lMN3g sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 110 0 1 {name=lMN3s sig_type=std_logic lab=NPD}
C {devices/lab_pin.sym} 20 80 0 1 {name=lMN3b sig_type=std_logic lab=VSS}
C {nfet.sym} 0 220 0 0 {name=MN2}
C {devices/lab_pin.sym} 20 190 0 1 {name=lMN2d sig_type=std_logic lab=NPD}
C {devices/lab_pin.sym} -20 220 0 0 {name=lMN2g sig_type=std_logic lab=WLPD}
C {devices/lab_pin.sym} 20 250 0 1 {name=lMN2s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=lMN2b sig_type=std_logic lab=VSS}
C {pfet.sym} 250 -60 0 0 {name=PM2}
C {devices/lab_pin.sym} 270 -90 0 1 {name=lPM2d sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 230 -60 0 0 {name=lPM2g sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 270 -30 0 1 {name=lPM2s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 270 -60 0 1 {name=lPM2b sig_type=std_logic lab=VDD}
C {nfet.sym} 250 80 0 0 {name=MN5}
C {devices/lab_pin.sym} 270 50 0 1 {name=lMN5d sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 230 80 0 0 {name=lMN5g sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 270 110 0 1 {name=lMN5s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 270 80 0 1 {name=lMN5b sig_type=std_logic lab=VSS}
C {nfet.sym} 500 80 0 0 {name=MN4}
C {devices/lab_pin.sym} 520 50 0 1 {name=lMN4d sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 480 80 0 0 {name=lMN4g sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 520 110 0 1 {name=lMN4s sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 520 80 0 1 {name=lMN4b sig_type=std_logic lab=VSS}
C {pfet.sym} 500 -60 0 0 {name=PM4}
C {devices/lab_pin.sym} 520 -90 0 1 {name=lPM4d sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 480 -60 0 0 {name=lPM4g sig_type=std_logic lab=WLB}
C {devices/lab_pin.sym} 520 -30 0 1 {name=lPM4s sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 520 -60 0 1 {name=lPM4b sig_type=std_logic lab=VDD}
C {nfet.sym} 750 80 0 0 {name=MN6}
C {devices/lab_pin.sym} 770 50 0 1 {name=lMN6d sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 730 80 0 0 {name=lMN6g sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 770 110 0 1 {name=lMN6s sig_type=std_logic lab=NRD}
C {devices/lab_pin.sym} 770 80 0 1 {name=lMN6b sig_type=std_logic lab=VSS}
C {nfet.sym} 750 220 0 0 {name=MN1}
C {devices/lab_pin.sym} 770 190 0 1 {name=lMN1d sig_type=std_logic lab=NRD}
C {devices/lab_pin.sym} 730 220 0 0 {name=lMN1g sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 770 250 0 1 {name=lMN1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 220 0 1 {name=lMN1b sig_type=std_logic lab=VSS}
