* small extracted cell for the finger merge
.subckt pair VDD VSS A B Y
X0 Y A mid VSS sg13_hv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2u l=1u pre_layout=0
X1 mid A Y VSS sg13_hv_nmos ad=0.25p pd=2u as=0.5p ps=3u w=2u l=1u pre_layout=0
X2 Y A mid VSS sg13_hv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2u l=1u pre_layout=0
X3 Y B mid VSS sg13_hv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=3u l=1u pre_layout=0
X4 Y A mid VSS sg13_hv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2u l=2u pre_layout=0
X5 Y A VDD VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
X6 VSS Y VSS rppd l=10u w=1u
C0 Y VSS 1.5f
C1 mid VSS 0.7f
.ends pair
