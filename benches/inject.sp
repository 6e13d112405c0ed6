* aegcsa injection charge of each bit and of code 15, IN held at VCM

* supplies
vdd VDD 0 {vdd}

* IN held near VCM, so the charge lands in vin
vin IN 0 0.95

* one bit at a time, then all four together, 3 ns edges through the pad resistance
* the step stays at 0.1 ns, because coarser steps misread the charge of a fast edge by 1 %
vinj0 P0 0 pwl(0 0 1u 0 1.003u {vdd} 2u {vdd} 2.003u 0 9u 0 9.003u {vdd} 10u {vdd} 10.003u 0)
vinj1 P1 0 pwl(0 0 3u 0 3.003u {vdd} 4u {vdd} 4.003u 0 9u 0 9.003u {vdd} 10u {vdd} 10.003u 0)
vinj2 P2 0 pwl(0 0 5u 0 5.003u {vdd} 6u {vdd} 6.003u 0 9u 0 9.003u {vdd} 10u {vdd} 10.003u 0)
vinj3 P3 0 pwl(0 0 7u 0 7.003u {vdd} 8u {vdd} 8.003u 0 9u 0 9.003u {vdd} 10u {vdd} 10.003u 0)
rinj0 P0 INJ0 1k
rinj1 P1 INJ1 1k
rinj2 P2 INJ2 1k
rinj3 P3 INJ3 1k

* array alone
xinject VDD 0 INJ0 INJ1 INJ2 INJ3 IN aegcsa_inject

.control
set wr_singlescale
set wr_vecnames
save i(vin) v(p0) v(p1) v(p2) v(p3)
tran 0.1n 10.5u 0 0.1n
wrdata inject.txt i(vin) v(p0) v(p1) v(p2) v(p3)
.endc

.end
