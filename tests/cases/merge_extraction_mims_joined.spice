* as merge_extraction.spice, with the two MIM units drawn as one of the same area

.subckt cell vss vdd out inp
+ inn
X0 out inp tail vss sg13_lv_nmos ad=0.4p pd=4.4u as=0.4p ps=4.4u w=2u l=0.5u
X1 tail inp out vss sg13_lv_nmos ad=0.4p pd=4.4u as=0.4p ps=4.4u w=2u l=0.5u
X2 out inp tail vss sg13_lv_nmos ad=0.4p pd=4.4u as=0.4p ps=4.4u w=2u l=0.5u
X3 tail inp out vss sg13_lv_nmos ad=0.4p pd=4.4u as=0.4p ps=4.4u w=2u l=0.5u
X4 vdd inn out vdd sg13_lv_pmos ad=0.6p pd=6.4u as=0.6p ps=6.4u w=3u l=0.3u
X5 vss vss vss vss sg13_lv_nmos ad=0.4p pd=4.4u as=0.4p ps=4.4u w=2u l=0.5u
X6 inn vss cap_cmim l=14.142u w=14.142u

C0 out inp 1.5f
C1 inn out 0
C2 a_10_20# out 0.2f
.ends
