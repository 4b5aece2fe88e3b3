* stand-in stage: noiseless 50 ohm at the base, a noiseless transconductance into the output, and Q1's VCE
* following the cascode base one for one
Rin base 0 50 noisy=0
Gm out vcc base 0 0.05
Vq1 coll q1c dc 0
Eq1 q1c emit cas 0 1
Remit emit 0 1k noisy=0
