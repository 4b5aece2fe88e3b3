* stand-in stage: Q1 names a subcircuit that the kit does not have
XQ1 q1c base emit 0 npn13G2x Nx=10
Vq1 coll q1c dc 0
Remit emit 0 1k noisy=0
