* lna_core as an extraction writes it, cut to two fingers of M1 for the study's tests
.subckt lna_core RF_IN RF_DEG LNA_OUT VCAS IREF VSS
X0 cascode RF_IN RF_DEG VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X1 RF_DEG RF_IN cascode VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X2 LNA_OUT VCAS cascode VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X4 IREF RF_IN VSS sky130_fd_pr__res_high_po_0p35 l=19.14
Cw0 RF_IN VSS 1.04e-14
.ends
