* kb_ddc_1 for the warning bench's tests, from ideal switches and delay lines
.model shut sw(vt=0.6 vh=0 ron=1 roff=1e12)

* The DET-FF part of every stand-in: E takes D at the rising edge, F follows
* D while CLK is high, Q takes E where E equals F once CE has risen, tce
* after the falling edge, and reaches the port tpq later. Cd is CLK on a
* line of tcd, so the warning enable EN rises tcd after the falling edge
* and falls with the rising edge. X, and so W, is held at 0 where w_dead
* is 1.
.subckt standin_core Q QB W X E F EN CD CLK D VDD VSS
bclkb clkb 0 v={vdd}-v(clk)
s1 D m clkb 0 shut
cm m 0 1f
bm mbuf 0 v=v(m)
s2 mbuf eint clk 0 shut
ceint eint 0 1f
bebuf E 0 v=v(eint)
s3 D fint clk 0 shut
cfint fint 0 1f
bfbuf F 0 v=v(fint)
bx X 0 v=(1-{w_dead})*(v(E)+v(F)-2*v(E)*v(F)/{vdd})

* C-element
tce clk 0 cline 0 z0=50 td={tce}
rce cline 0 50
bqctl qctl 0 v=min({vdd}-max(v(clk),v(cline)),{vdd}-v(X))
s4 E qint qctl 0 shut
cq qint 0 1f
bqbuf qbuf 0 v=v(qint)
tq qbuf 0 qline 0 z0=50 td={tpq}
rq qline 0 50
bq Q 0 v=v(qline)
bqb QB 0 v={vdd}-v(qline)

* warning
tcd clk 0 cdline 0 z0=50 td={tcd}
rcd cdline 0 50
bcd CD 0 v=v(cdline)
ben EN 0 v={vdd}-max(v(clk),v(CD))
bw W 0 v=v(X)*v(EN)/{vdd}
.ends standin_core

.subckt kb_detff_1 Q QB CLK D VDD VSS
cd D 0 5f
bq Q 0 v=0
bqb QB 0 v={vdd}
.ends kb_detff_1

.subckt kb_detffw_1 Q QB W CLK D VDD VSS
xcore Q QB W x e f en cd CLK D VDD VSS standin_core
.ends kb_detffw_1

* QC's own storage: S copies QC while EN is low, and QC takes NOT S on a
* warning, else E, while EN is high. Where paper is 1, QC is Q XOR WH, the
* plan's formula, with WH a latch on X open while EN is high, or while Cd is
* low where wh_open is 1. Where paper is 2 (3) the formula is used only
* after a warning with F at 0 (1), from F taken while EN is high. QC leaves
* through two lines, tq1 and tq2, and rises at the later of the two where
* rise_late is 1, else falls at it. Where spread is above 0, the output is
* the XOR of three copies from tq1 on, spread apart, so that it crosses
* three times for each change. Where stuck is 0 or above, QC is held at stuck times VDD.
.subckt kb_ddc_1 Q QB QC W CLK D VDD VSS
xcore Q QB W x e f en cd CLK D VDD VSS standin_core
benb enb 0 v={vdd}-v(en)

* QC latch and its copy
bqm qm 0 v=v(x)*({vdd}-v(s))/{vdd}+({vdd}-v(x))*v(e)/{vdd}
s5 qm qccore en 0 shut
cqc qccore 0 1f
bqcbuf qcbuf 0 v=v(qccore)
s6 qcpre s enb 0 shut
cs s 0 1f

* the plan's formula
bwhctl whctl 0 v={wh_open} > 0.5 ? {vdd}-v(cd) : v(en)
s7 x wh whctl 0 shut
cwh wh 0 1f
s8 f fh en 0 shut
cfh fh 0 1f
bsel sel 0 v={paper} > 2.5 ? v(fh) : ({paper} > 1.5 ? {vdd}-v(fh) : ({paper} > 0.5 ? {vdd} : 0))
bformula formula 0 v=v(Q)+v(wh)-2*v(Q)*v(wh)/{vdd}
bqcpre qcpre 0 v=v(sel)*v(formula)/{vdd}+({vdd}-v(sel))*v(qcbuf)/{vdd}

* output lines
tq1 qcpre 0 line1 0 z0=50 td={tq1}
rq1 line1 0 50
tq2 qcpre 0 line2 0 z0=50 td={tq2}
rq2 line2 0 50
bqcout qcout 0 v={rise_late} > 0.5 ? min(v(line1),v(line2)) : max(v(line1),v(line2))
tg1 qcpre 0 glitch1 0 z0=50 td={tq1+spread}
rg1 glitch1 0 50
tg2 qcpre 0 glitch2 0 z0=50 td={tq1+2*spread}
rg2 glitch2 0 50
bpair pair 0 v=v(line1)+v(glitch1)-2*v(line1)*v(glitch1)/{vdd}
btriple triple 0 v=v(pair)+v(glitch2)-2*v(pair)*v(glitch2)/{vdd}
bqc QC 0 v={stuck} >= 0 ? {stuck}*{vdd} : ({spread} > 0 ? v(triple) : v(qcout))
.ends kb_ddc_1
