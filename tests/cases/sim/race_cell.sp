* kb_detff_1 for the race bench's tests, from ideal switches and delay lines
.model shut_low sw(vt=0.6 vh=0 ron=1 roff=1e12)
.model slave sw(vt=0.6 vh=0 ron=1k roff=1e12)
.model latch_f sw(vt={close} vh=0 ron=1 roff=1e12)
.subckt kb_detff_1 Q QB CLK D VDD VSS
bclkb clkb 0 v={vdd}-v(clk)
bcen cen 0 v={moving}*v(clkb)

* clock phases
tc clk 0 c 0 z0=50 td={tc}
rc c 0 50
tce cen 0 ce 0 z0=50 td={tce}
rce ce 0 50

* E latch pair; the slave's 10 ps RC puts E 6.9 ps after its line's delay
s1 D m clkb 0 shut_low
cm m 0 1f
bm mbuf 0 v=v(m)
s2 mbuf eint clk 0 slave
cint eint 0 10f
bebuf ebuf 0 v=v(eint)
bebbuf ebbuf 0 v={vdd}-v(eint)
te1 ebuf 0 e1 0 z0=50 td={te1}
re1 e1 0 50
te2 ebuf 0 e2 0 z0=50 td={te2}
re2 e2 0 50
be e 0 v={rise_first}*max(v(e1),v(e2))+(1-{rise_first})*min(v(e1),v(e2))
teb ebbuf 0 eb 0 z0=50 td={teb}
reb eb 0 50

* F latch
s3 D fint clk 0 latch_f
cf fint 0 1f
bfbuf fbuf 0 v=v(fint)
bfbbuf fbbuf 0 v={vdd}-v(fint)
tf fbuf 0 f 0 z0=50 td={tf}
rf f 0 50
tfb fbbuf 0 fb 0 z0=50 td={tfb}
rfb fb 0 50

bq Q 0 v=0
bqb QB 0 v={vdd}
.ends kb_detff_1
