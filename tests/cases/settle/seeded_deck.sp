* supply and bias
Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vdd 1
Vlo lo 0 0
Ibias vdd bias 1u

.subckt pair a b
R1 a b 10k
.ends

Xpair vdd bias pair
.temp 27
.nodeset
+ v(vdd)=3.3
+ v(bias)=1.2
.ic v(bias)=1.2
Cload bias 0 2p

.control
op
print v(bias)
.endc
.end
