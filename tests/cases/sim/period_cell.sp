* kb_detff_1 for the period bench's tests, from ideal switches and delay lines
.model closes_high sw(vt={vdd/2} vh=0 ron=100 roff=1e12)
.subckt kb_detff_1 Q QB CLK D VDD VSS
bclk clkin 0 v=v(clk)
bclkb clkb 0 v={vdd}-v(clk)

* inputs and outputs restored to the rails about VDD/2
bdin din 0 v={vdd/2}*(1+tanh(10*(v(d)-{vdd/2})))

* E: D taken by a master while CLK is low and passed on by a slave while
* CLK is high, so that it holds D at the rising edge until the next one
sm din m clkb 0 closes_high
cm m 0 10f
rml m 0 1e12
bm mbuf 0 v=v(m)
se mbuf e clkin 0 closes_high
ce e 0 10f
rel e 0 1e12
beb ebuf 0 v={vdd/2}*(1+tanh(10*(v(e)-{vdd/2})))

* F: D followed while CLK is high and held from the falling edge
sf din f clkin 0 closes_high
cf f 0 10f
rfl f 0 1e12

* H integrates CLK, 1 V for each ns of high time between 50% points, and HS
* holds it from 100 ps after the falling edge, when CLK is low and H still.
* H is cleared once CLK and the delayed copy are both within 50 mV of VSS.
bh 0 h i=10u*v(clkin)/{vdd}
ch h 0 10f
rh h 0 1e12
tl clkin 0 cl 0 z0=50 td=100p
rl cl 0 50
bclb clb 0 v={vdd}-v(cl)
bclear h 0 i=v(h)*1m*min(1, max(0, 20*(v(clkb)-({vdd}-0.05))))*min(1, max(0, 20*(v(clb)-({vdd}-0.05))))
bhb hb 0 v=v(h)
shs hb hs cl 0 closes_high
chs hs 0 10f
rhs hs 0 1e12

* In the low phase QI takes E through two switches in series, closed while
* CLK is low and where the samples agree, and then a conductance that grows
* from nothing at a high time of tcw1 (storing 1) or tcw0 (storing 0) to gq
* 100 ps later. A pulse just wider than that stores slowly, as a latch
* resolves near its limit, and Q follows QI tpq later.
bagree agree 0 v={vdd}-abs(v(e)-v(f))
bwide wide 0 v=(v(ebuf)*max(0, min(1, (max(v(h), v(hs))-{tcw1*1e9})*10)) + ({vdd}-v(ebuf))*max(0, min(1, (max(v(h), v(hs))-{tcw0*1e9})*10)))/{vdd}
sq1 ebuf n1 clkb 0 closes_high
sq2 n1 n2 agree 0 closes_high
bq3 n2 qi i=(v(n2)-v(qi))*{gq}*v(wide)
cqi qi 0 10f
rqi qi 0 1e12
bqi qib 0 v=v(qi)
tq qib 0 qd 0 z0=50 td={tpq}
rq qd 0 50
bq Q 0 v={vdd/2}*(1+tanh(10*(v(qd)-{vdd/2})))
bqb QB 0 v={vdd}-v(Q)
.ends kb_detff_1
