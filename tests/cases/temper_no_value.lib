* temper scan case: a resistor line with no value
R1 a 0 10 tc1=3.8e-3
R2 b 0
