# bias model without Q2's VCE
[corner.typ_0]
ratio = 1.0
rest_ma = 0.23
q1_vce = 0.36
ccs_per_emitter = 8.2e-16
