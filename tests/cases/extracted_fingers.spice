* extracted_fingers.spice: a netlist in the form that signoff extract writes, for merge_fingers
.subckt cell a b g h vdd vss
X0 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.14818n ps=1.54394m w=5u l=0.13u pre_layout=0
X4 h g h vss sg13_lv_nmos ad=0.17p pd=1.68u as=5.7512p ps=62.88u w=0.5u l=0.13u pre_layout=0
X5 a vdd cap_cmim l=8.2u w=8.2u
X6 a g b vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
Cw0 a b 1.5e-15
.ends cell
