* Nominal device supply on SG13G2
.param vnominal=1.2
