* Nominal device supply on SKY130
.param vnominal=1.8
