# bias model with a figure that is text
[corner.typ_0]
ratio = 1.0
rest_ma = "0.23"
q1_vce = 0.36
q2_vce = 1.12
ccs_per_emitter = 8.2e-16
