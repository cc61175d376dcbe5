kb_ladder taps, current and power-down
X1 vrlp vrln pd t3 t5 t7 t9 t11 t13 vdd 0 kb_ladder
Vdd vdd 0 {vdd}
Vrlp vrlp_s 0 0.85
Vrln vrln_s 0 0.35
Rrlp vrlp_s vrlp 10
Rrln vrln_s vrln 10
Vpd pd 0 pwl(0 0 200n 0 201n {vddd})
.option method=gear reltol=1e-4
.tran 1n 400n
.control
set num_threads=1
run
meas tran i_ladder_ua avg i(Vrlp) from=150n to=190n
meas tran i_pd_na avg i(Vrlp) from=350n to=390n
meas tran th1_mv avg v(t3) from=150n to=190n
meas tran th3_mv avg v(t7) from=150n to=190n
meas tran th4_mv avg v(t9) from=150n to=190n
let i_ua = -i_ladder_ua*1e6
let ipd = -i_pd_na*1e9
let d62 = (th4_mv - th3_mv)*1e3
echo "ladder_ua = $&i_ua"
echo "pd_leak_na = $&ipd"
echo "thr_62_mv = $&d62"
.endc
.end
