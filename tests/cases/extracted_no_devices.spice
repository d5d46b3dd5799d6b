* lna_core as an extraction writes it, cut to two fingers of M1 for the study's tests
.subckt lna_core RF_IN RF_DEG LNA_OUT VCAS IREF VSS
Cw0 RF_IN VSS 1.04e-14
.ends
