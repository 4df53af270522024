* extracted array lines for the model bench's pair capacitance
.subckt issra_array RBL12 RBL13 RBL14 RBL15 VDDA VSS
Cw0 RBL14 RBL15 4.72809e-15
Cw1 RBL15 RBL14 0.25f
Cw2 RBL13 RBL14 0.1f
Cw3 RBL15 VSS 1.09184e-15
.ends
