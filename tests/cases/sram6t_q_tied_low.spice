* sram6t on sky130A with Q tied to VSS through 1 mOhm, a deliberate test netlist: the forced read of design
* review P4, in which the resistor shorts out PD1
.subckt sram6t BL BLB WL VDD VSS
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.55 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.55 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG1 BL WL Q VSS sky130_fd_pr__nfet_01v8 W=0.62 L=0.15 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
XPG2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 W=0.62 L=0.15 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
RTIE Q VSS 1m
.ends sram6t
