* p10t on sky130A without MN4 and PM4, a deliberate test netlist: the write gate is missing
.subckt p10t BL RBL WL WLB WLPU WLPD RWL VDD VSS
XPM3 NPU WLPU VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPM1 Q QB NPU VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 Q QB NPD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 NPD WLPD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPM2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN6 RBL RWL NRD VSS sky130_fd_pr__nfet_01v8 W=0.52 L=0.15 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XMN1 NRD QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.52 L=0.15 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
.ends p10t
