* stand-in stage: Q1's VCE follows the cascode base only up to VCE_LIMIT (set by the test)
Rin base 0 50 noisy=0
Gm out vcc base 0 0.05
Vq1 coll q1c dc 0
Bq1 q1c emit v = min(v(cas), VCE_LIMIT)
Remit emit 0 1k noisy=0
