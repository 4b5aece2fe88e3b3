* kpex output written for the tests: net A as one wire of two pieces on LAYER, fed from its port
.SUBCKT wire A B sub!
Rext_1 A A.$1.LAYER 0.5
Rext_2 A.$1.LAYER A.$2.LAYER 2
Cext_1 A.$2.LAYER sub! 1f
Cext_2 B sub! 1f
.ENDS wire
