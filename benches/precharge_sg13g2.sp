* Read bitline precharge device on SG13G2
.subckt rbl_precharge drain gate source body
xprecharge drain gate source body sg13_lv_pmos W=2u L=0.13u ng=1
.ends rbl_precharge
