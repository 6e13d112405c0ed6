* aegcsa_inject alone, in held at vcm: capacitance at in, then the charge of code 15

vdd VDD 0 {vdd}
vin IN 0 dc {vcm} ac 1
xdut VDD 0 INJ0 INJ1 INJ2 INJ3 IN aegcsa_inject

* pins through the pad resistance, 3 ns edges, all together
vcode CODE 0 pulse(0 {vdd} 20n 3n 3n 1u 2u)
rpin0 CODE INJ0 1k
rpin1 CODE INJ1 1k
rpin2 CODE INJ2 1k
rpin3 CODE INJ3 1k

.control
set wr_singlescale
set wr_vecnames
save i(vin)
ac lin 3 1meg 2meg
let near = -i(vin)
wrdata inject_ac.txt near
tran 0.05n 220n
let current = i(vin)
wrdata inject_charge.txt current
.endc

.end
