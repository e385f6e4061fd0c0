* A made-up extracted netlist for tests/tools/test_reduce_extracted.sh
.subckt cell a b s vdd vss
X0 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u
X1 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u
X2 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.13u
X3 a b cap_cmim l=1.9u w=1.9u m=2
X4 a b cap_cmim l=1.9u w=1.9u
X5 vss vss vss vss sg13_lv_nmos w=2u l=0.13u
X6 g s vdd vdd sg13_lv_pmos w=1u l=0.13u
C0 a b 1f
C1 b a 2f
C2 a fl 3f
C3 fl b 6f
C4 a s 0.5f
C5 a vss 4f
Rfloat0 fl 0 1e15
.ends cell
