* temper scan case: resistors that ngspice makes noiseless beside clean ones, each from its own node
.param rbase={10*(1 + 3.8e-3*(temper - 27))} rclean=10 tempered=10
.param rchain={rbase*1}
.func rhot(x) {x*(1 + 3.8e-3*(temper - 27))}

* direct
R1 n1 0 r={10*(1 + 3.8e-3*(temper - 27))}
R2 n2 0 {10*(1 + 3.8e-3*(TEMPER - 27))}

* through a .param chain two deep
R3 n3 0 {rchain}

* value on a continuation line, a comment between
R4 n4 0
* TopMetal2 figures
+ {10*(1 + 3.8e-3*(temper - 27))}

* through a .func, and quoted
R5 n5 0 resistance={rhot(10)}
R6 n6 0 'rbase'

* clean
R7 n7 0 10 tc1=3.8e-3 tc2=1e-6
R8 n8 0 {rclean} tc1=3.8e-3
R9 n9 0 {tempered}
R10 n10 0 10 ; {temper}
R11 n11 0 10 $ {temper}
R12 n12 0 10 // {temper}
R13 n13 0
+ 10 tc1=3.8e-3

* a subcircuit's own rlocal reads temper, the top level one does not
.param rlocal=10
.subckt warm a
.param rlocal={10*(1 + 3.8e-3*(temper - 27))}
R1 a 0 {rlocal}
.ends warm
X1 n14 warm
R15 n15 0 {rlocal}

* a default that reads temper, which the instance's plain value does not undo
.subckt hot a rdefault={10*(1 + 3.8e-3*(temper - 27))}
R1 a 0 {rdefault}
.ends hot
X2 n16 hot rdefault=10
