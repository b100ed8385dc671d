* three fingers of one device, one drawn the other way round, and an edge finger
.subckt pair OUT G VN VB
X0 OUT G VN VB sg13_hv_nmos ad=0.2p pd=1.7u as=0.2p ps=1.7u w=1u l=0.45u
X1 VN G OUT VB sg13_hv_nmos ad=0.2p pd=1.7u as=0.2p ps=1.7u w=1u l=0.45u
X2 OUT G VN VB sg13_hv_nmos ad=0.2p pd=1.7u as=0.2p ps=1.7u w=1u l=0.45u
X3 OUT G VN VB sg13_hv_nmos ad=0.2p pd=1.7u as=0.4p ps=3.4u w=1u l=0.45u
X4 VN G OUT VB sg13_hv_nmos ad=0.4p pd=3.4u as=0.2p ps=1.7u w=1u l=0.45u
C0 OUT VN 1.5f
X5 OUT G VN VB sg13_hv_nmos ad=0.2p pd=1.7u as=0.2p ps=1.7u w=2u l=0.45u
.ends pair
