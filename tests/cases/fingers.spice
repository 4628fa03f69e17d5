* Fingers as Magic writes them: three of one device (one drawn mirrored), a finger of other
* geometry on the same nets, and a device on other nets
.subckt cell D G S B
X0 D G S B sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 S G D B sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X2 D G S B sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X3 D G S B sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X4 S G 0 B sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X5 D G S B npn13g2 nx=1
Cw0 D S 1.5e-15
.ends cell
