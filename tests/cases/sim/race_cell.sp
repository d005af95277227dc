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

* kb_detffw_1 as kb_detff_1, with FB's rise and fall on lines of their own,
* Cd on a line from CLK (held at 0 where cut is 1), and W from the later of
* CLK and Cd and from X, on a line of its own (held at stuck times VDD where
* stuck is 0 or 1)
.subckt kb_detffw_1 Q QB W CLK D VDD VSS
bclkb clkb 0 v={vdd}-v(clk)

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

s3 D fint clk 0 latch_f
cf fint 0 1f
bfbuf fbuf 0 v=v(fint)
bfbbuf fbbuf 0 v={vdd}-v(fint)
tf fbuf 0 f 0 z0=50 td={tf}
rf f 0 50
tfb1 fbbuf 0 fb1 0 z0=50 td={tfb}
rfb1 fb1 0 50
tfb2 fbbuf 0 fb2 0 z0=50 td={tfb2}
rfb2 fb2 0 50
bfb fb 0 v={fb_rise_first}*max(v(fb1),v(fb2))+(1-{fb_rise_first})*min(v(fb1),v(fb2))

* X = E XOR F and W, on levels as fractions of VDD
bx x 0 v={vdd}*(v(e)/{vdd}+v(f)/{vdd}-2*v(e)*v(f)/({vdd}*{vdd}))
tcd clk 0 cdline 0 z0=50 td={tcd}
rcd cdline 0 50
bcd cd 0 v=(1-{cut})*v(cdline)
bwcore wcore 0 v=v(x)*(1-max(v(clk),v(cd))/{vdd})
tw wcore 0 wline 0 z0=50 td={tw}
rw wline 0 50
bw W 0 v={stuck} < 0 ? v(wline) : {stuck}*{vdd}

bq Q 0 v=0
bqb QB 0 v={vdd}
.ends kb_detffw_1
