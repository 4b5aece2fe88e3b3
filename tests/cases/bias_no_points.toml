# bias model with no operating points
[corner.typ_0]
q1_vce = 0.36
q2_vce = 1.12
ccs_per_emitter = 8.2e-16
