flutail common-mode overload bench
.include $ROOT/spice/flutail_analog.spice

* supplies; the bench buffers and the output load have their own
VDD VDD 0 {vdd}
VIO vio 0 {vdd}

* excursions of 1 us from 0.7 us, 1.5 us apart, each returning to the other
* side: both to VSS twice, both to 0.2 V twice, INP to VDD, INP to VSS and
* both to VDD twice, back to 0.8 V with INN at 0.8 V; then both to VSS twice
* back to 0.65 V and both to VDD twice back to 0.9 V, centred on the common
* mode. INP alone leaves from the side that it forces. The twelve returns are
* 20 mV apart and are then repeated 3 mV apart. The calibrated residual is
* under 1 mV, so the returns are taken about 0 V
Vp inp_src 0 pwl(0 0.82 0.7u 0.82 0.701u 0 1.7u 0 1.701u 0.78 2.2u 0.78 2.201u 0 3.2u 0 3.201u 0.82
+ 3.7u 0.82 3.701u 0.2 4.7u 0.2 4.701u 0.78 5.2u 0.78 5.201u 0.2 6.2u 0.2 6.201u 0.82 6.7u 0.82
+ 6.701u {vdd} 7.7u {vdd} 7.701u 0.78 8.2u 0.78 8.201u 0 9.2u 0 9.201u 0.82 9.7u 0.82 9.701u {vdd}
+ 10.7u {vdd} 10.701u 0.78 11.2u 0.78 11.201u {vdd} 12.2u {vdd} 12.201u 0.82 12.7u 0.82 12.701u 0
+ 13.7u 0 13.701u 0.64 14.2u 0.64 14.201u 0 15.2u 0 15.201u 0.66 15.7u 0.66 15.701u {vdd}
+ 16.7u {vdd} 16.701u 0.89 17.2u 0.89 17.201u {vdd} 18.2u {vdd} 18.201u 0.91 18.7u 0.91 18.701u 0
+ 19.7u 0 19.701u 0.797 20.2u 0.797 20.201u 0 21.2u 0 21.201u 0.803 21.7u 0.803 21.701u 0.2
+ 22.7u 0.2 22.701u 0.797 23.2u 0.797 23.201u 0.2 24.2u 0.2 24.201u 0.803 24.7u 0.803 24.701u {vdd}
+ 25.7u {vdd} 25.701u 0.797 26.2u 0.797 26.201u 0 27.2u 0 27.201u 0.803 27.7u 0.803 27.701u {vdd}
+ 28.7u {vdd} 28.701u 0.797 29.2u 0.797 29.201u {vdd} 30.2u {vdd} 30.201u 0.803 30.7u 0.803
+ 30.701u 0 31.7u 0 31.701u 0.6485 32.2u 0.6485 32.201u 0 33.2u 0 33.201u 0.6515 33.7u 0.6515
+ 33.701u {vdd} 34.7u {vdd} 34.701u 0.8985 35.2u 0.8985 35.201u {vdd} 36.2u {vdd} 36.201u 0.9015)
Vn inn_src 0 pwl(0 0.8 0.7u 0.8 0.701u 0 1.7u 0 1.701u 0.8 2.2u 0.8 2.201u 0 3.2u 0 3.201u 0.8
+ 3.7u 0.8 3.701u 0.2 4.7u 0.2 4.701u 0.8 5.2u 0.8 5.201u 0.2 6.2u 0.2 6.201u 0.8 9.7u 0.8
+ 9.701u {vdd} 10.7u {vdd} 10.701u 0.8 11.2u 0.8 11.201u {vdd} 12.2u {vdd} 12.201u 0.8 12.7u 0.8
+ 12.701u 0 13.7u 0 13.701u 0.66 14.2u 0.66 14.201u 0 15.2u 0 15.201u 0.64 15.7u 0.64 15.701u {vdd}
+ 16.7u {vdd} 16.701u 0.91 17.2u 0.91 17.201u {vdd} 18.2u {vdd} 18.201u 0.89 18.7u 0.89 18.701u 0
+ 19.7u 0 19.701u 0.8 20.2u 0.8 20.201u 0 21.2u 0 21.201u 0.8 21.7u 0.8 21.701u 0.2 22.7u 0.2
+ 22.701u 0.8 23.2u 0.8 23.201u 0.2 24.2u 0.2 24.201u 0.8 27.7u 0.8 27.701u {vdd} 28.7u {vdd}
+ 28.701u 0.8 29.2u 0.8 29.201u {vdd} 30.2u {vdd} 30.201u 0.8 30.7u 0.8 30.701u 0 31.7u 0
+ 31.701u 0.6515 32.2u 0.6515 32.201u 0 33.2u 0 33.201u 0.6485 33.7u 0.6485 33.701u {vdd}
+ 34.7u {vdd} 34.701u 0.9015 35.2u 0.9015 35.201u {vdd} 36.2u {vdd} 36.201u 0.8985)
Rp inp_src INP 10k
Rn inn_src INN 10k

xdut VDD 0 IBIAS EN VCM INP INN cal eq trim0 trim1 trim2 trim3 trim4 trim5 trim6 rdy cmp OUT flutail_analog

* output load: one cell input and 20 fF
xout_load out_load OUT vio 0 sg13g2_inv_1
Cout OUT 0 20f

.options method=gear reltol=1e-4
.include $ROOT/benches/search.inc

.control
save v(out) v(inp_src) v(inn_src) v(xdut.y)

* a 2 ns step limit in place of the 1 ns print step moves the delays by
* under 0.6 ns at tt and saves a third of the CPU time
tran 1n 36.7u 0 2n

set wr_singlescale
set wr_vecnames
wrdata overload.txt v(inp_src) v(inn_src) v(out) v(xdut.y)
.endc
.end
