.include supplies.spice

* the dac sits at its reset code
vcode4 code4_source 0 {vdd}
rcode4 code4_source code4 1k
vcode3 code3_source 0 0
rcode3 code3_source code3 1k
vcode2 code2_source 0 0
rcode2 code2_source code2 1k
vcode1 code1_source 0 0
rcode1 code1_source code1 1k
vcode0 code0_source 0 0
rcode0 code0_source code0 1k
vhalf half_source 0 0
rhalf half_source half 1k

* strip, charge pulse with 2 ns edges, sampling load
xsensor in 0 sensor cdet={cdet}
isignal 0 in dc 0 ac 1 pulse(0 {q/10n} {tpulse} 2n 2n 8n 1)
cload out 0 2p

xdut vdd vddin 0 in out iref vbl phys clk code4 code3 code2 code1 code0 half settle dec saprel
