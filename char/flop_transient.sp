* sg13g2_dfrbp_1 clocked for 10 ns, to time one flop transient
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 30p 30p 0.97n 2n)
vd d 0 pulse(0 {vdd} 0.5n 30p 30p 1.97n 4n)
vreset reset_b 0 {vdd}
xdut q qn clk d reset_b vdd 0 sg13g2_dfrbp_1
cq q 0 10f
cqn qn 0 10f
.end
