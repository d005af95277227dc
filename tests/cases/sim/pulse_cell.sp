* kb_detffw_1 for the pulse bench's tests, from gated integrators, delay lines and level detectors
.param steep=200

* Each latch node is a capacitor charged toward its input by a current that
* a smooth step of CLK gates, so that where a latch shuts does not depend on
* the simulator's time points. Levels are read at half VDD by steep tanh
* detectors, and 10 Gohm to ground gives each node a DC path.
*
* D reaches the master through two lines, so that its rise takes mrise and
* its fall mfall (m_rise_first is 1 where mrise is the shorter), and the
* master shuts as CLK rises through mshut, so that with 20.5 ps and 0.3 V a
* change at the rising edge is never taken. Its detector is the steepest,
* so that a master left just past half VDD at the end of the setup search
* still reads as a level. The slave passes the master while CLK is above
* 1.0 V, clear of the master at any mshut up to 0.9 V, and E reaches the
* C-element and W's gate through a line of slave, so that a CLK pulse
* shorter than slave less Cd's 60 ps leaves W open on a stale E, which sets
* the least CLK high time.
*
* D reaches F through two lines, so that its rise takes frise and its fall
* ffall (rise_first is 1 where frise is the shorter), and then through an
* RC of ftau. F shuts as CLK falls through close, and its output follows
* its latch node by 10 ps. W's gate keeps the term E·FB where keep_efb is 1 and EB·F where keep_ebf
* is 1. Q is held at half VDD where stuck is 1.
.subckt kb_detffw_1 Q QB W CLK D VDD VSS

* E latch pair
tmr d 0 mr 0 z0=50 td={mrise}
rmr mr 0 50
tmf d 0 mf 0 z0=50 td={mfall}
rmf mf 0 50
bdm dm 0 v={m_rise_first}*max(v(mr),v(mf))+(1-{m_rise_first})*min(v(mr),v(mf))
bmaster 0 m i=1m*(v(dm)-v(m))*0.5*(1-tanh(50*(v(clk)-{mshut})/{vdd}))
cm m 0 1f
rlm m 0 1e10
bmbuf mbuf 0 v={vdd}*0.5*(1+tanh(5000*(v(m)/{vdd}-0.5)))
bslave 0 eint i=10m*(v(mbuf)-v(eint))*0.5*(1+tanh(50*(v(clk)-1.0)/{vdd}))
cint eint 0 10f
rleint eint 0 1e10
bedet edet 0 v={vdd}*0.5*(1+tanh(5000*(v(eint)/{vdd}-0.5)))
te edet 0 e 0 z0=50 td={slave}
re e 0 50

* F latch
tfr d 0 fr 0 z0=50 td={frise}
rfr fr 0 50
tff d 0 ff 0 z0=50 td={ffall}
rff ff 0 50
bfin fin 0 v={rise_first}*max(v(fr),v(ff))+(1-{rise_first})*min(v(fr),v(ff))
rft fin fslow {1+ftau/1f}
cft fslow 0 1f
bflatch 0 fint i=1m*(v(fslow)-v(fint))*0.5*(1+tanh(50*(v(clk)-{close})/{vdd}))
cf fint 0 1f
rlfint fint 0 1e10
bfdet fdet 0 v={vdd}*0.5*(1+tanh({steep}*(v(fint)/{vdd}-0.5)))
tfout fdet 0 f 0 z0=50 td=10p
rfout f 0 50

* X and W, W open from Cd falling, 60 ps after CLK, to CLK rising
bxor xor 0 v={vdd}*(v(e)*({vdd}-v(f))+({vdd}-v(e))*v(f))/({vdd}*{vdd})
bx x 0 v={vdd}*({keep_efb}*v(e)*({vdd}-v(f))+{keep_ebf}*({vdd}-v(e))*v(f))/({vdd}*{vdd})
tcd clk 0 cd 0 z0=50 td=60p
rcd cd 0 50
bopen open 0 v=v(x)*(1-max(v(clk),v(cd))/{vdd})
bw W 0 v={vdd}*0.5*(1+tanh({steep}*(v(open)/{vdd}-0.5)))

* Q takes E where E and F agree while W's enable is open
bqint 0 qint i=0.2m*(v(e)-v(qint))*(1-max(v(clk),v(cd))/{vdd})*(1-v(xor)/{vdd})
cqi qint 0 1f
rlqint qint 0 1e10
bqd qd 0 v={vdd}*0.5*(1+tanh({steep}*(v(qint)/{vdd}-0.5)))
tq qd 0 qline 0 z0=50 td=80p
rq qline 0 50
bq Q 0 v={stuck} ? {vdd}/2 : v(qline)
bqb QB 0 v={vdd}-v(Q)
.ends kb_detffw_1
