* Read bitline precharge device on SKY130
.subckt rbl_precharge drain gate source body
xprecharge drain gate source body sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
.ends rbl_precharge
