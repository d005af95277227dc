* kb_detff_1 setup of D to the rising clock edge, bisected inside ngspice
.param tsu=0 cslew=0.0186n dslew=0.51636n cramp='cslew/0.6' dramp='dslew/0.6'
* D rises, or falls with rising=0
.param rising=1
.csparam rising='rising'
vsupply vdd 0 {vdd}
* a first pulse stores the old D; the measured rising edge is centred on 8 ns and the falling one on 11 ns
vclk clk 0 pwl(0 0 1n 0 '1n+cramp' {vdd} 3n {vdd} '3n+cramp' 0 '8n-cramp/2' 0 '8n+cramp/2' {vdd} '11n-cramp/2' {vdd} '11n+cramp/2' 0)
vd d 0 pwl(0 {(1-rising)*vdd} '8n-tsu-dramp/2' {(1-rising)*vdd} '8n-tsu+dramp/2' {rising*vdd})
xdut q qb clk d vdd 0 kb_detff_1
cq q 0 1f
cqb qb 0 1f
.control
* D is stored when Q lies on the new D's side of half of VDD 2.5 ns after the falling edge
set low = -0.2e-9
set high = 0.8e-9
repeat 10
  let middle = ($low + $high) / 2
  set tried = "$&middle"
  alterparam tsu=$tried
  reset
  tran 1p 14n 0 10p
  meas tran supply find v(vdd) at=13.5n
  meas tran stored find v(q) at=13.5n
  let taken = rising * stored + (1 - rising) * (supply - stored)
  if taken > supply / 2
    set high = "$tried"
  else
    set low = "$tried"
  end
  destroy all
end
echo "setup_low = $low"
echo "setup = $high"
.endc
.end
