* temper scan case: not UTF-8 text
R1 a 0 10 µ
