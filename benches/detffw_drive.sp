* kb_detffw_1 written through D from kit cells, counting wrong Q
.param vdd=1.2

* One of three decks, one a DET-FF cell, so that sign-off runs them side by
* side. CLK is a straight ramp of 0.0966 ns from 20% to 80% with 3 ns cycles, high
* for 1 ns, and its rising edges at 2 ns + 3 ns k. The data pattern is an
* ideal 50 ps ramp into the kit driver, which changes 1 ns ahead of a rising
* edge, in the low phase, so both edges of a cycle sample the same D. Each
* Q carries 7.7 fF, about the D input of a kit flip-flop and its wire.
.param slew=0.0966n
.param ramp='slew/0.6'
.param edge=50p
.param cq=7.7f

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {2n-ramp/2} {ramp} {ramp} {1n-ramp} 3n)

* bits 1 0 1 1 0 0 1, from D = 0 at the operating point
vdata data 0 pwl(0 0
+ 1n 0 {1n+edge} {vdd}
+ 4n {vdd} {4n+edge} 0
+ 7n 0 {7n+edge} {vdd}
+ 13n {vdd} {13n+edge} 0
+ 19n 0 {19n+edge} {vdd})
vdatab datab 0 pwl(0 {vdd}
+ 1n {vdd} {1n+edge} 0
+ 4n 0 {4n+edge} {vdd}
+ 7n {vdd} {7n+edge} 0
+ 13n 0 {13n+edge} {vdd}
+ 19n {vdd} {19n+edge} 0)

* The bank holds the cell behind five drivers: one sg13g2_buf_1 into 1, 2,
* 3 and 4 D inputs, and one sg13g2_nor2_1 into 2, its other input low.
.subckt bank_detffw clk data datab vdd
xb1 d1 data vdd 0 sg13g2_buf_1
xb2 d2 data vdd 0 sg13g2_buf_1
xb3 d3 data vdd 0 sg13g2_buf_1
xb4 d4 data vdd 0 sg13g2_buf_1
xn2 n2 datab 0 vdd 0 sg13g2_nor2_1
xd11 q11 qb11 w11 clk d1 vdd 0 kb_detffw_1
xd21 q21 qb21 w21 clk d2 vdd 0 kb_detffw_1
xd22 q22 qb22 w22 clk d2 vdd 0 kb_detffw_1
xd31 q31 qb31 w31 clk d3 vdd 0 kb_detffw_1
xd32 q32 qb32 w32 clk d3 vdd 0 kb_detffw_1
xd33 q33 qb33 w33 clk d3 vdd 0 kb_detffw_1
xd41 q41 qb41 w41 clk d4 vdd 0 kb_detffw_1
xd42 q42 qb42 w42 clk d4 vdd 0 kb_detffw_1
xd43 q43 qb43 w43 clk d4 vdd 0 kb_detffw_1
xd44 q44 qb44 w44 clk d4 vdd 0 kb_detffw_1
xd51 q51 qb51 w51 clk n2 vdd 0 kb_detffw_1
xd52 q52 qb52 w52 clk n2 vdd 0 kb_detffw_1
c11 q11 0 {cq}
c21 q21 0 {cq}
c22 q22 0 {cq}
c31 q31 0 {cq}
c32 q32 0 {cq}
c33 q33 0 {cq}
c41 q41 0 {cq}
c42 q42 0 {cq}
c43 q43 0 {cq}
c44 q44 0 {cq}
c51 q51 0 {cq}
c52 q52 0 {cq}
.ends

xdetffw clk data datab vdd bank_detffw

.control
set num_threads=1
let full = @vdd[dc]
tran 10p 23n 0 10p

* Q is read 0.1 ns ahead of the next rising edge and is wrong unless it lies
* within 10% of the rail of the bit. Each driver prints its count over its
* loads and seven bits, and wrong_q sums them.
let bits = vector(7)
let bits[0] = 1
let bits[1] = 0
let bits[2] = 1
let bits[3] = 1
let bits[4] = 0
let bits[5] = 0
let bits[6] = 1
let wrong_q = 0
foreach bank detffw
  foreach driver 1 2 3 4 5
    let wrong = 0
    foreach load 1 2 3 4
      if $driver = 5 & $load > 2
        break
      end
      if $load > $driver & $driver < 5
        break
      end
      let k = 0
      while k < 7
        let at = 4.9e-9 + 3e-9*k
        unlet level
        meas tran level find v(x{$bank}.q{$driver}{$load}) at=$&at
        if abs(level/full - bits[k]) > 0.1
          let wrong = wrong + 1
        end
        let k = k + 1
      end
    end
    echo "wrong_{$bank}_d$driver = $&wrong"
    let wrong_q = wrong_q + wrong
  end
end
print wrong_q
.endc
.end
