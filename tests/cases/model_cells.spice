* cells for the model bench's netlist reading
.subckt issra_bitcell WBL WBLB WWL RWL RWLB RBL VDDA VSS
X0 VSS qb q VSS sg13_lv_nmos ad=72f pd=0.87u as=65.5f ps=0.805u w=0.2u l=0.13u pre_layout=0
X3 rd qb VDDA VDDA sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X4 RBL RWLB rd VDDA sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u
+ w=0.3u l=0.13u pre_layout=0
X8 rd qb VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.25u l=0.13u pre_layout=0
X9 RBL RWL rd VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.35u l=0.13u pre_layout=0
Cw0 RBL RWL 1.5699e-16
.ends
.subckt issra_read_decoder CLKB CK VDDP VSS
XMCK1P CKN CLKB VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPCN[3] PN3 CK PS3 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
CW0 PN3 VSS 12.2f m=1
.ends
.subckt issra_read_buffer RBL QB VDDP VSS
XMSN SN RBL VSS VSS sg13_lv_nmos w=600n l=130n ng=1 m=1
