* stand-in stage: the base shorted to ground, so the admittance there is infinite
Vshort base 0 dc 0
Gm out vcc emit 0 0.05
Vq1 coll q1c dc 0
Eq1 q1c emit cas 0 1
Remit emit 0 1k noisy=0
