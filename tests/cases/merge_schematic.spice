* two matched input devices, one load and two MIM units on the same plates
.subckt cell inp inn out vdd vss
XMA1 out inp tail vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMA2 out inp tail vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMB out inn vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 m=1
XC1 inn vss cap_cmim w=10e-6 l=10e-6 m=1
XC2 inn vss cap_cmim w=10e-6 l=10e-6 m=1
.ends
